Wordline loads behind the cell
==============================

The slice simulates one drawn column and loads each wordline with the gates of the other 15
columns (``outread_wlload``), and the replica row with the gates of one cell
(``outread_wlcap``). Both schematics copy the cell's MA1, MA2, MTN and MTP. When the read port
was narrowed and then resized (``read-port-resize.rst``), only the cell was changed, so the loads
kept the first port's MTN 0.4/0.13 um and MTP 0.45/0.2 um against the drawn 0.3/0.13 um and
0.45/0.3 um. RWL carried too much gate and RWLB about a third too little.

Both loads now take the cell's sizes, and ``tests/test_wordline_loads.py`` fails when a load's
device differs from the cell's. The correction moved the read window slack at ss_cold from 422.1
to 419.4 ps and at ss, 1.08 V, 105 C from 408.0 to 408.7 ps (``signoff sim signoff/outread.toml
access --corner ss_cold``, slice with the extracted column, before and after).
