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

The holder is now a weak inverter from RXO to a node HOLD (PMOS 0.15/1 um, NMOS 0.15/5 um),
always driven, and a minimum transmission gate from HOLD to RBL that is off while ENR is high.
During a read RBL sees only the two drains of the gate, and HOLD follows RXO to the level just
read, so when the gate closes again HOLD and RBL agree and nothing is shared. The NMOS length
trades the fight against the gate load on RXO: 4, 5 and 6 um gave fight ratios of 5.3, 6.4 and
7.4 and read window slacks of 907, 869 and 830 ps at ss_cold.

With 5 um, ``signoff sim signoff/outread.toml fight`` on the schematic printed a fight ratio of
at least 6.38 (ss_cold, pulling RBL up) and 12.4 pulling down, with 30 samples at ss_cold a mean
of 6.50, a sigma of 0.35 and a mean less 3 sigma of 5.45. The access bench at ss_cold gave
1.710 ns and a window slack of 869 ps, and 835 ps at 105 C (``signoff sim signoff/outread.toml
access --corner ss_cold``). Against the previous holder the read is 130 ps slower at ss_cold,
the price of the 0.75 um2 of gate on RXO.
