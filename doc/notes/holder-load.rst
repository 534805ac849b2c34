Bus holder loading RBL
======================

In the first receiver each holder leg was a minimum switch on RXO in series with a long device
whose gate was tied on (PMOS 0.15/2 um, NMOS 0.15/8 um), with the long device's drain on RBL.
The long devices' channels stayed on RBL whatever RXO did, and the series node of the leg that
was off floated. On a scratch column deck at ss_cold (one cell read through 16 on RBL, 9.6 fF of
wire, sharp wordline edges) RWL to RXO took 1118 ps for a read of 1 with that holder and 930 ps
with the holder below, and ENR to RXO settled took 1576 ps against 1347 ps.

Each leg is now a device gated by RXO with its drain on RBL (0.15/0.5 um) behind a release
switch to its rail, PMOS on ENR and NMOS on a local ENRB. While ENR is high the selected cell
drives RBL alone, and only the two drains hang on it. Between reads the legs hold the level
the receiver last saw, and their inner nodes sit behind the RXO-gated devices, so nothing that
floats can share charge with RBL. The ``fight`` and ``rblleak`` benches hold the holder against
a read and against 16 leaking cells.

The cell's read path and the receiver were resized in the same scratch runs (see the note on
read speed against leakage). After both changes the ``access`` bench on the slice schematic
gave a read window slack of 784 ps at ss_cold and 1367 ps at tt, against 401 ps and 1200 ps
before (``signoff sim signoff/outread.toml access --corner ss_cold``, and ``--corner tt``).

That holder was too strong engaged, and was replaced by a weak inverter behind a transmission
gate (the note on the holder fight).
