Model wire loads behind the slice
=================================

Two loads of the access model had not followed the slice when the slice began to take its
loads from the drawn column's extraction (``control-wire-loads.rst``) and its capacitors began
to follow the cap corner (``extracted-cap-corner.rst``).

The periphery deck still loaded ENR with a typed-in 18.75 fF, the old estimate of the wire
across the output latches. On the present column (6.01 um pitch) the slice carries 108.68 fF at
the nominal corner: 57.48 fF across the latches, 48.00 fF for the ENR wire of the 15 undrawn
columns and 3.20 fF in the drawn column (the generated slice netlist and the extracted column,
read by the model at tt). LE and LEB were already right, because the deck includes the
generated control block.

The model also summed the extracted capacitors at their nominal value and dropped their
``m={cap_cpara}``, so at ss_cold it would read RBL's wire as the 15.265 fF of the nominal corner
against the 16.791 fF that the slice simulates under ``cap_wcs`` (``rbl_wire_ff`` of the model
bench at tt and at ss_cold, extracted column). Only :math:`C_{wire}` was affected (the figure
``rbl_wire_ff`` and the extra load of ``make model``), because :math:`C_{RBL}(V)` is simulated
on the extracted column under the corner header.

The model now reads ``cap_cpara`` from the corner header and applies each capacitor's own
``m``, and it takes ENR's load from the generated slice netlist and from the netlist
generator's rule for one column. The deck defines no load of its own, and the model fails when
the slice loads ENR with a cell that the deck does not carry.

With both loads in place the model's clock to ENR at tt is 0.2472 ns, the slice's 0.2479 to
0.2485 ns over the reads of the access bench (``signoff sim signoff/outread.toml model --corner
tt`` for the model, the fitted check point of ``make model`` for the slice, extracted column).

Clock to ENR at ss_cold
-----------------------

On the read port before it was widened, the same bench gave an access error of 17.15 % at
ss_cold, almost all of it in clock to ENR. The cause was the periphery deck, not the loads. It
ramped the supplies over 0.5 ns and clocked at 1 ns, and at ss_cold the input latches had not
settled by then. LE stood at 0.59 V and the latched CE and WE at 0.53 V and 0.45 V at the clock
edge (scratch copy of the deck at 1.08 V), so RD and ENRB resolved only 0.6 ns after it.

A fixed lead is not enough at the lower supplies of the sweep. The input latches power up near
mid-rail, and LE, the NOR of the clock and the replica wordlines, is slow to rise at a low
supply and -40 C, so only clocking writes them in time. The deck therefore clocks 200 MHz reads
from 1 ns and measures the third, after two whole cycles. The model takes the measured edge
from the deck's own parameters and refuses a deck that measures its first cycle. Scratch copies
of the deck on the present design at ss_cold (schematic periphery, the loads of the extracted
column, the address held at row 15 as the deck had it then, four cycles at each supply) gave:

.. list-table::
   :header-rows: 1

   * - Read
     - CLK to ENR at 1.08 V (ns)
     - CLK to ENR at 0.9 V (ns)
   * - first
     - 0.7958
     - ENR never rises
   * - second
     - 0.3880
     - ENR never rises
   * - third
     - 0.3879
     - 0.7548
   * - fourth
     - 0.3880
     - 0.7518

The model bench at ss_cold now gives 0.3908 ns from clock to ENR and an access error of
1.22 % (section "The far row at low supply" for the deck it ran).

The far row at low supply
-------------------------

``make model`` stopped at tt with "at 0.9 V the far row's wordlines do not reach their rails",
on the read port before it was widened and again on the present one with the settling cycles
in place. The deck's ENR rose and fell in time at 0.9 V, but RWL15 never rose. A scratch copy of
the deck at tt and 0.9 V, with the address latches and LE saved, showed the latches holding row
5, the state that they had resolved to from mid-rail at power-up.

LE rises only after the replica read wordline has fallen. At 0.9 V the replica wordline crossed
mid-rail 1.31 ns after the clock's fall and LE 2.16 ns after it, 0.33 ns ahead of the next edge,
and LE peaked at 0.64 V, so the latches were never written. With the address held at row 15,
whether the measured read found row 15 depended on the latches' power-up state. The first runs
of the model bench on this design read another row at tt from 0.8 V to 0.9 V but row 15 at 0.7 V
and 0.75 V, and at sf_hot another row from 0.7 V to 0.85 V and at 0.6 V but row 15 at 0.65 V.
ENR still rose and fell there, so those reads counted as complete. The bench gave them an
infinite swing, and ``make model`` stopped on them.

The deck now reads row 0 in its two reads ahead and switches the address to row 15 about
0.4 ns ahead of the measured edge, the ``t_su`` of the access bench, through a kit buffer. The
measured read reaches row 15 only when LE has opened the latches in time, whatever their
power-up state. A measured read completes only when the far row's pass-gate drive also reaches
95 % of the supply before the clock falls, and the deck stops after the first supply at which
it does not. The model no longer stops there, because such a read is one that does not
complete: an infinite access in ``make model`` and every bit failing in Vmin. Scratch copies of
the new deck (the loads of the extracted column) gave LE's crossing of mid-rail ahead of the
measured edge, against the address's 0.45 ns:

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - LE at mid-rail ahead of the edge (ns)
     - Row 15 read
   * - tt
     - 1.2
     - 1.43
     - yes
   * - tt
     - 1.0
     - 0.88
     - yes
   * - tt
     - 0.95
     - 0.65
     - yes
   * - tt
     - 0.9
     - 0.32
     - no, the latches keep row 0
   * - ss_cold
     - 1.2
     - 1.17
     - yes
   * - ss_cold
     - 1.08
     - 0.73
     - yes
   * - ss_cold
     - 1.05
     - 0.57
     - yes
   * - ss_cold
     - 1.0
     - 0.22
     - no, the latches keep row 0

At ss_cold and 1.08 V, the bottom of the supply range, LE leads the address by 0.27 ns. No
change to the control block was made here.

With the new deck ``make model`` completes, and its check points are in "The access model",
section "Agreement with the transistors". The far row's read does not complete at 0.9 V at tt,
so the sweep's access there is infinite. Between the model bench's runs on this design with the
fixed address and those with the new deck, the access figures at the corner's supply moved by at
most 3 ps, and Vmin by at most 6 mV (fs_hot, 0.9008 V to 0.9066 V, where the later address slows
the read at 0.9 V). The periphery sweep stops at a higher supply than before at every corner but
fs_hot. Wall times are from the runs with the new deck, at most two at a time on a shared
machine:

.. list-table::
   :header-rows: 1

   * - Corner
     - Supplies simulated, fixed address
     - Supplies simulated, switched address
     - Wall time, switched address (s)
   * - tt
     - 16
     - 11
     - 200
   * - ss_cold
     - 12
     - 9
     - 207
   * - ff_hot
     - 18
     - 15
     - 211
   * - sf_hot
     - 18
     - 12
     - 194
   * - fs_hot
     - 12
     - 12
     - 191

Every run takes longer than the plan's 180 s (``signoff sim signoff/outread.toml model --corner
C``, extracted column).
