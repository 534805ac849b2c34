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

Fix
---

The read port was given back part of its width at longer lengths, which leak less for the
same drive, and the read path around it was made stronger outside the array: the receiver's
PMOS and the read side of the row driver, which sit on VDD, whose current the array's standby
rows on VDDA do not count.

.. list-table::
   :header-rows: 1

   * - device
     - narrowed (W/L um)
     - drawn now (W/L um)
   * - cell MRN
     - 0.2/0.13
     - 0.2/0.13
   * - cell MTN
     - 0.2/0.13
     - 0.3/0.13
   * - cell MRP
     - 0.4/0.25
     - 0.6/0.35
   * - cell MTP
     - 0.3/0.25
     - 0.45/0.3
   * - receiver MRP
     - 0.3/0.13
     - 0.45/0.13
   * - row driver MRNE, MRNB, MRNA
     - 0.6/0.13
     - 1.0/0.13
   * - row driver MGN, MGP
     - 0.3, 0.6
     - 0.45, 0.9
   * - row driver MBP1, MBN1
     - 0.6, 0.3
     - 0.9, 0.45
   * - row driver MLP, MLN, MBP2, MBN2
     - 2.0, 1.0, 2.0, 1.0
     - 3.0, 1.5, 3.0, 1.5

The longer read gates move the read chain's contacts right by 0.15 um, so the cell pitch is
6.01 um. The receiver's wider PMOS needed its well raised by 0.06 um for NW.c.

The sizes were chosen from a set of trial copies of the project, each run at ss_cold with the
``access`` bench on the extracted column and with the ``leakage`` bench.

.. list-table::
   :header-rows: 1

   * - trial
     - window_slack_ps, ss_cold
     - i_array_mean_plus_3sigma_ua
   * - narrowed port (above)
     - 152.1
     - 0.851
   * - the cell's read port alone, three larger sizings
     - 155.0, 250.7, 345.8
     - 0.887, 0.894, 0.912
   * - cell as drawn now, rest unchanged
     - 212.5
     - 0.857
   * - the same, with the read NAND3 widened
     - 294.2
     - 0.857
   * - the same, with the whole read row driver widened
     - 335.0
     - 0.857
   * - the same, with the receiver PMOS at 0.6 um
     - 413.2
     - 0.857
   * - the same, with the receiver PMOS at 0.45 um (drawn)
     - 422.1
     - 0.857

The cell alone could meet the window only past the leakage row. A clocked read inverter in place
of the transmission gate was also tried and rejected at its review (``doc/design_review.rst``,
"Review of the read-port change").

Results of the drawn design
---------------------------

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - corner
     - value
     - limit
   * - read_window_slack (``access``)
     - ss_cold; ss, 1.08 V, 105 C
     - 419.4; 408.7
     - 250 min
   * - read_window_slack (``access``)
     - tt, ff_hot, sf_hot, fs_hot
     - 1182, 1521.1, 825.3, 925.9
     - 250 min
   * - read_access (``access``)
     - ss_cold, tt
     - 2.238, 1.271 ns
     - 4 max
   * - i_array_mean_plus_3sigma_ua (``leakage``, schematic cell)
     - ff_hot
     - 0.857
     - 0.9 max
   * - standby_current (``standby``)
     - ff_hot
     - 0.735 uA
     - 1 max
   * - fight_ratio_mismatch (``fight``, 30 samples, -40 C)
     - ss, tt, ff, sf, fs
     - 7.17, 7.48, 8.68, 6.05, 6.10
     - 4 min
   * - holder_to_leak_ratio_mismatch (``rblleak``, 30 samples)
     - ff_hot
     - 316.6
     - 3 min
   * - hold_margin_fast_cold (``hold``, clean-clone CI run)
     - ff, 1.32 V, -40 C
     - 55.9 ps
     - 50 min

Every figure in this section is from ``signoff sim signoff/outread.toml BENCH --corner C`` on the
slice with the extracted column at the cap corner, but the ``leakage`` figure, which comes from
the cell's schematic. The slice's wordline loads of the other 15 columns and of the replica row
(``outread_wlload`` and ``outread_wlcap``) had kept the first read port's MTN and MTP
(``stale-wordline-loads.rst``). The ss_cold figures above and the hold margin, from the
clean-clone CI run, were run after that correction, and the figures at the other corners before
it.

Lesson
------

The first estimate of the narrowing's cost came from the schematic column, which carries no
wire load on RBL, and gave 54 ps at ss_cold. The extracted column lost 319 ps, because RBL's own
wire is most of the load that the narrowed port drives. Trials of the read port are now run on
the extracted column only.

The ``rblleak`` bench was also run with 30 mismatch samples at sf_hot, where its row does not
apply. There the cells' leakage into the held RBL is below 1 nA and changes sign from sample to
sample, so the ratio has no useful mean and standard deviation (mean minus 3 sigma came out
negative), while the lowest ratio of the 30 samples was 1387 against the row's 3. The row is
judged at ff_hot, where the leakage is largest.

Cost in power
-------------

The wider read gates on RWL and RWLB and the wider read row driver switch on every read. In the
clean-clone CI run after the resize (the macro with the extracted column), the macro's average power at tt is 288.3 uW (limit 400 uW,
239.3 uW before), and a read of repeated data costs 61.7 % of a read of alternating data at tt
(56.1 % before, stretch row 40 %).
