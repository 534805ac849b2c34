Read speed against array leakage
================================

The read inverter and the pass gate leak in every one of the 256 cells, so their widths trade
read speed against the standby current. A first resize of the read path at minimum length (read
PMOS 0.6/0.13, pass gate 0.45/0.13) made the far read 0.4 ns faster at ss_cold but doubled the
leakage of a cell to 7.8 nA at ff_hot, which would have taken the array to about 2 uA against
the 1 uA limit.

A DC point of single devices at ff_hot (1.32 V, 105 C) and ss_cold explains the choice of
lengths. The PMOS off current falls from 8.2 nA/um at 0.13 um to 1.5 nA/um at 0.25 um while its
drive at ss_cold falls by 42 %. The NMOS behaves the other way round in this PDK. Its off current
rises from 3.7 nA/um at 0.13 um to 19.7 nA/um at 0.3 um, and its drive at ss_cold hardly
changes with length. Every NMOS in the cell therefore stays at minimum length, and the read
PMOS is at 0.25 um and the pass gate's PMOS at 0.2 um.

The storage pull-downs went from 0.3 to 0.2 um, since a read never loads the storage nodes.
The cell's read port is 0.6/0.25 um and 0.4/0.13 um, and the pass gate 0.4/0.13 um and
0.45/0.2 um. The scratch cell leakage averaged over its four states is 3.99 nA against 3.6 nA
before, and the ``standby`` bench gave 0.911 uA for the array at ff_hot on the schematic
(``signoff sim signoff/outread.toml standby --corner ff_hot``) against 0.806 uA before. The
plan's target of 0.6 uA is missed; the 1 uA limit is met.
