Bus holder too strong for the read path
=======================================

The first holder sizing gave a fight ratio of 2.3 in a DC run of one cell's read path against
the holder at the receiver threshold, against the required 4, so a slow cell could not be
relied on to flip a held RBL at ss_cold.

Each holder leg is now a minimum switch device in series with a long, narrow device whose gate
is tied on (PMOS 0.15/2 um, NMOS 0.15/8 um). The same DC run, one cell and the receiver at the
five corners and at ss, 1.08 V, 105 C, gave a ratio of at least 5.8 pulling RBL up (ss_cold) and
at least 14 pulling it down, while the holder still carries at least 19 times the leakage of 16
cells storing the opposite value at ff_hot. That run was a scratch deck on the schematic, not kept. The ``fight`` and
``rblleak`` benches that will hold these ratios at every corner are not built yet.
