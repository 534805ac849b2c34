Access model reading fast
=========================

The first cut of the access model started RBL's swing at the moment both wordlines of the far
row passed half the supply, with the cell's full read current, and took the receiver's delay
from ideal voltage ramps on RBL into the schematic receiver, looked up at RBL's slope just below
the threshold. At tt it gave 1.042 ns rising and 1.050 ns falling against 1.169 ns and 1.188 ns
on the slice with the extracted column (``signoff sim signoff/outread.toml access --corner tt``),
9 to 11 % fast. The slice's own waveforms, with RBL and the cell's read node saved, showed where:
RBL took 346 ps from the wordline to the threshold against the model's 294 ps, and the receiver
167 ps against 122 ps.

Two causes were found. The wordlines take 228 ps from 10 to 90 %, so the pass gate is only
partly on for the first 100 ps of the swing. And an ideal ramp drives the receiver's input
whatever its load, while the cell's current also carries the receiver's Miller charge and the
drawn RXO wire.

The model now integrates RBL in time with the cell's current tabulated against both RBL and
the wordline level, driven by the far wordline's waveform from the periphery simulation, and
characterises the drawn receiver (the extracted column with RBL brought out) with constant
currents into RBL, looked up at the net current at the threshold. RBL's capacitance also comes
from the extracted column. The model then read 1.164 ns and 1.157 ns at tt, 2.6 % fast, and
within 3 % at ss_cold, ff_hot and fs_hot in scratch runs of the blocks against the access
figures of the clean-clone CI run before this change (extracted column).
