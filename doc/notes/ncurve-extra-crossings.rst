N-curve with five crossings at ff_hot
=====================================

The first cell sizing gave an N-curve with five zero crossings at ff_hot instead of three, so
SVNM, SINM, WTV and WTI had no single answer and the margin code refused the curve. The
pull-down devices were too weak against the write access devices at the fast corner, so the
low storage node rose far enough during the sweep to bend the curve back through zero.

The pull-downs were widened to w = 0.3 um (access w = 0.2 um). The ``ncurve`` bench on the
schematic (``signoff sim signoff/outread.toml ncurve --corner CORNER``) then gave one curve with three crossings: SVNM 394 mV, SINM 45.8 uA, WTV 691 mV and
WTI -4.23 uA at ff_hot, and 410 mV, 71.1 uA, 627 mV and -4.01 uA at tt.
