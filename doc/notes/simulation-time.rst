Simulation time of the transient benches
========================================

With ``reltol=1e-4`` a slice cycle took about 2.5 times longer than with the default
``reltol=1e-3``, and on the column the access time moved by less than 1 % between the two at a
50 ps step. The configuration uses ``method=gear`` with the default tolerances. At those
settings a slice time point costs about 70 ms at tt, almost all of it in device evaluation.

Two further steps failed. With ``reltol=2e-3`` a 30 ns scratch run of the slice schematic took about 20 % less CPU, but the
function bench at tt, 105 C, and the power bench at tt stopped with a time step too small in the
bench's clock buffer, so the setting was dropped. At ss_cold every run took two to three times
as long as at tt with the same number of time points and iterations. The default sparse solver
spent half of a 12 ns slice run refactoring the matrix (15.3 s against 0.76 s at tt), since the
tiny conductances at -40 C upset its pivot choice. With ``.option klu`` in the transient decks
the factoring took 0.35 s and the waveforms matched the sparse solver's. The DC cell benches keep
the default solver.

The standby bench sets every state with ``.ic`` instead of writing the array, which cut its run
from more than 10 minutes to under 4, and the macro benches other than function drive their
inputs through buffers instead of flip-flops, which shortened the walking-one run at tt from
697 s to 608 s of CPU.

On the extracted column the power bench at tt stopped at 141.2 ns with a time step too small at
the inner node of the clock buffer (``sg13g2_buf_8``), in the CI run and again without KLU and
with ``rshunt=1e12`` (scratch copies of the project, ``signoff sim signoff/outread.toml power
--corner tt``). With the transient's step, and so its largest time step, cut from 0.2 ns to
0.1 ns the run finished, at 745 s of CPU and 231.5 uW.
