Holder leakage bench stopping in the supply ramp
================================================

The first 300-sample run of the ``rblleak`` bench at ff_hot (``make mc``) lost 8 samples
(71, 76, 103, 181, 211, 248, 283, 290). Each stopped near 0.93 ns, in the supply ramp, with a
time step too small at the inner node of the kit buffer that drives D. The other 292 samples
met both rows, and the 30-sample row in CI had not met the case.

The bench now sets ``reltol=1e-4``, as the tool notes advise for MOS runs that stop this way.
Samples 71 and 103, rerun from the decks signoff wrote with only that option added, finished
with holder to leakage ratios of 241.5 and 204.3, against 241.5 and 204.4 from runs with a 5 ps
step at the default tolerance. The 300-sample run was then repeated with the option in the
bench. The one crossing sample of ``doc/crossings.rst`` that stopped the same way (ff at
1.08 V) was not rerun.
