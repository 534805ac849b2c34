Read port resized for standby leakage
=====================================

The array's standby current at ff_hot was 1.022 uA at mean plus 3 sigma against its 0.9 uA row
(``leakage`` bench), so the read port of the cell was narrowed and the pass-gate PMOS made
longer. The holder's always-on NMOS was made longer to keep the fight ratio that the weaker
pull-up of the cell loses.

.. list-table::
   :header-rows: 1

   * - device
     - before (W/L um)
     - now (W/L um)
     - off current at ff_hot, before and now (nA)
   * - cell MRN
     - 0.4/0.13
     - 0.2/0.13
     - 1.38, 0.87
   * - cell MTN
     - 0.4/0.13
     - 0.2/0.13
     - 1.38, 0.87
   * - cell MRP
     - 0.6/0.25
     - 0.4/0.25
     - 1.02, 0.79
   * - cell MTP
     - 0.45/0.2
     - 0.3/0.25
     - 1.21, 0.68
   * - receiver MHNL
     - 0.15/5
     - 0.15/8
     -

The off currents are single devices at 1.32 V and 105 C with the kit's ff models, drain at the
supply and gate at the source (ngspice operating point, schematic). The resized column is drawn
with the reordered metal3 tracks of ``rbl-neighbour-coupling.rst``.

Results
-------

Leakage and the held-RBL rows are met.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - value
     - limit
   * - i_array_mean_plus_3sigma_ua (``leakage``, schematic cell)
     - ff_hot
     - 0.851
     - 0.9 max
   * - fight_ratio (``fight``, extracted column)
     - ss_cold
     - 6.75
     - 4 min
   * - fight_ratio
     - fs, 1.08 V, -40 C
     - 5.71
     - 4 min
   * - holder_to_leak_ratio (``rblleak``, extracted column)
     - ff_hot, sf_hot, fs_hot
     - 370.7, 1517, 373.6
     - 3 min

The read is much slower than the 55 ps estimated before the change. Both edges lost about 0.31 ns at
ss_cold, because the read inverter and the pass gate lost 40 to 50 % of their drive while the
drawn RBL became only about 30 % lighter. The read window slack at ss_cold is 152.1 ps against
its 250 ps row, and 188.4 ps at ss, 1.08 V, 105 C.

.. list-table::
   :header-rows: 1

   * - read port, reordered layout
     - corner
     - t_access_ns
     - window_slack_ps
   * - old sizes (copy of the project)
     - ss_cold
     - 2.187
     - 471.0
   * - old sizes (copy of the project)
     - ss, 1.08 V, 105 C
     - 2.128
     - 500.1
   * - new sizes
     - tt
     - 1.398
     - 1047.1
   * - new sizes
     - ss_cold
     - 2.498
     - 152.1
   * - new sizes
     - ss, 1.08 V, 105 C
     - 2.428
     - 188.4

Every figure here is from ``signoff sim signoff/outread.toml BENCH --corner C --samples 0`` on
the slice with the extracted column at the cap corner. The old sizes were run on a copy of the
project whose cell schematic and read chains kept the earlier sizes, with the reordered tracks
and the 0.15/8 um holder NMOS. For comparison, the shielded layout with the old read port gave
262.1 ps at ss_cold, so the reordered tracks gave back about 209 ps and the resize took about
319 ps.

The margin model sees the same loss. At ss_cold (``signoff sim signoff/outread.toml model
--corner ss_cold --samples 0``) its access is 2.833 ns against the transistors' 2.498 ns, 13.39 %
apart (row limit 15 %), its read window margin is below zero at the nominal supply, and its Vmin
rises to 1.102 V, set by the read, against the 0.9 V stretch row (0.660 V before). Its fight
ratio at mean minus 3 sigma is 6.02.

No fix is drawn yet. The leakage row has 0.049 uA of room at mean plus 3 sigma, which a partial
return of the read port's width could spend, and the read window slack stays on the pending list
until it is met.
