N-curve with five crossings at ff_hot
=====================================

The first cell sizing gave an N-curve with five zero crossings at ff_hot instead of three, so
SVNM, SINM, WTV and WTI had no single answer and the margin code refused the curve. The
pull-down devices were too weak against the write access devices at the fast corner, so the
low storage node rose far enough during the sweep to bend the curve back through zero.

The pull-downs were widened to w = 0.3 um (access w = 0.2 um). The ``ncurve`` bench on the
schematic (``signoff sim signoff/outread.toml ncurve --corner CORNER``) then gave one curve with three crossings: SVNM 394 mV, SINM 45.8 uA, WTV 691 mV and
WTI -4.23 uA at ff_hot, and 410 mV, 71.1 uA, 627 mV and -4.01 uA at tt.

The read path change later narrowed the pull-downs back to 0.2 um, for the array leakage (the
note on array leakage), and the five crossings came back at ff_hot, at 0.279, 0.549, 0.634,
0.731 and 1.304 V (``signoff sim signoff/outread.toml ncurve --corner ff_hot`` on the
schematic, where the margin code refused the curve). The pull-downs were left at 0.2 um. The
N-curve holds WWL high with both write bitlines at VDD, the read condition of a 6T cell. A read
does not open the write accesses. Since the write data is gated (``standby-worst-state.rst``),
both bitlines are high between writes, so the selected row meets the condition at the start of
a write, from WWL rising until the driven bitline falls (0.09 ns at ss_cold and 0.03 ns at
ff_hot). Every write drives all 16 columns of the row, so each of those cells is written in the
same cycle whatever the curve does. The hold margin with WWL low is judged by ``hold_snm`` and the write
by ``write_margin``. At tt and ss_cold the curve still has three crossings: SVNM 383 mV and
400 mV, SINM 52.6 uA and 39.9 uA, WTV 619 mV and 540 mV, WTI -3.59 uA and -2.58 uA.
