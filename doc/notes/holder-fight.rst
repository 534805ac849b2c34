Bus holder losing the fight with the holder engaged
===================================================

The holder of the first drawn-column cut had each leg gated by RXO with its drain on RBL
(0.15/0.5 um) behind a release switch to its rail. Released, as it is through a read, it
drew nothing that a read could feel. Engaged, it was far too strong: with RBL at the receiver
threshold the cell's read path delivered only 1.10 to 2.03 times the holder's current pulling
RBL up (``fight`` at the five corners on the schematic, lowest at ss_cold, where the NMOS leg
carried 17.2 uA against the cell's 19.0 uA). A read whose holder is released late would have
stalled.

A longer NMOS leg alone lowers the holder current, but it also adds gate load to RXO, so its
length was chosen from scratch runs of ``fight`` and ``access`` at ss_cold (schematic). With
the release switches kept between RBL and each leg, a 0.15/6 um NMOS leg gave a fight ratio of
7.4, but the access bench at ss, 1.08 V, 105 C printed a read window slack of -147 ps. The
floating node between a leg and its switch kept the rail it last saw during the read and, when
ENR fell, dumped that charge onto RBL. RXO dipped below 90 % of VDD for 40 ps after ENR fell,
which the slack counts as a late settling.

A weak inverter from RXO to a node HOLD, always driven, with a minimum transmission gate from
HOLD to RBL that is off while ENR is high, removed the glitch. During a read RBL sees only the
two drains of the gate, and no node floats. With the long NMOS (0.15/5 um) as the inverter's
own device, ``fight`` gave 6.38 at ss_cold and ``access`` a window slack of 869 ps at ss_cold
and 835 ps at 105 C. The review of that holder found its 0.75 um2 gate on RXO had cost about
190 ps of window, and that HOLD, loaded by the same long device, lagged RXO by 0.8 to 1.2 ns. At
ss, 1.08 V, 105 C HOLD was still at 0.30 V when ENR fell on a read of 0, and RXO took a kick of
65 mV as the output latch closed.

The weakness now sits in always-on long devices at the rails (PMOS 0.15/1 um with its gate at
VSS, NMOS 0.15/5 um with its gate at VDD), each behind a minimum device gated by RXO whose drain
is HOLD. RXO carries two minimum gates again, and HOLD only minimum drains, so HOLD follows RXO
quickly. The inner nodes between each pair are tied to their rail through the long device, so
they never float. On the schematic at ss_cold (scratch copies of the project,
``signoff sim signoff/outread.toml fight --corner ss_cold`` and ``access --corner ss_cold``)
this holder gave a fight ratio of 7.19 (30 samples: mean less 3 sigma 6.36), a read access of
1.549 ns and a window slack of 1096 ps, and 1078 ps at 105 C. The schematic column carries no
bitline wire, so these read figures are optimistic.

On the extracted column, which adds 15.2 fF of wire on RBL and the drawn devices' own
capacitance, the same holder gave a fight ratio of 7.12 at ss_cold (30 samples: mean less
3 sigma 6.23), and the access bench a read access of 2.024 ns with a window slack of 575 ps at
ss_cold and 1.982 ns with 585 ps at 105 C (``signoff sim signoff/outread.toml access --corner
ss_cold``). Extraction took about 520 ps of the slack, and the plan's 0.5 ns still holds. The
other corners are in the notes on the held-RBL benches and in the README.
