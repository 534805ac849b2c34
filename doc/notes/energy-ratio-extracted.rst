Read energy ratio on the extracted column
=========================================

The stretch row ``read_energy_ratio`` asks that a read of repeated data cost at most 40 % of a
read of alternating data. On the schematic it was 42.8 to 46.2 %. With the drawn column
extracted in all 16 columns of the macro, the clean-clone CI run (``signoff run
signoff/outread.toml``, energy bench) gave 55.6 to 56.2 %: 826 fJ against 1474 fJ a read at tt,
where the schematic gave 574 fJ against 1281 fJ.

A repeated read leaves RBL where it is, so what it costs is spent whatever the data: the clock
path, ENR, the row decoder and drivers, the wordlines and the output latches. The extraction
gives each column 3.52 fF of WWL, 2.27 fF of RWL and 2.22 fF of RWLB a row, against the 0.72 fF
a column that the schematic estimated from a planned pitch of 3.6 um, and the drawn pitch is
5.86 um. How much of the 252 fJ added to a repeated read the wordlines take, and how much the
drawn devices' own capacitance, was not separated by a run. The row stays missed and pending
with its figures. The design was not changed for it in this issue.
