Array leakage near the standby limit
====================================

At ff_hot, 1.32 V, a minimum NMOS at minimum length leaks about 0.9 nA, and every cell has
several devices off at any time, so with minimum-length devices the 256 cells came close to the
1 uA limit in a DC estimate of one column (a scratch deck on the schematic, not kept).

The pull-ups went to 0.15/0.5 um, the read inverter's PMOS to 0.45/0.3 um and the pass gate's
PMOS to 0.3/0.2 um. The same DC estimate, a checkerboard with both bitlines low, then gave
57.8 nA a column, about 0.93 uA for the array. The ``standby`` bench on the macro gives the
figure that counts: 0.806 uA at ff_hot in ``signoff run``, on the schematic.
