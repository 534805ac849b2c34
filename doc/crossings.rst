Corner crossings
================

The specification allows any supply from 1.08 to 1.32 V and any temperature from -40 to 105 C
at every process corner, while the sign-off judges five corners: tt, ss_cold (ss, 1.08 V,
-40 C, passives wcs), ff_hot (ff, 1.32 V, 105 C, passives bcs), and sf_hot and fs_hot (1.08 V,
105 C, passives typical). The corners between them were run once before the corners were
counted as closed. Each block's shortest testbench ran at every crossing below with
``signoff sim``, by hand and outside CI. ``signoff run`` and CI do not repeat these runs.

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 8 10 42

   * - Crossing
     - Process
     - VDD (V)
     - Temp (C)
     - Passives
     - Options
   * - ss cold
     - ss
     - 1.08
     - -40
     - wcs
     - ``--corner ss_cold``
   * - ss hot
     - ss
     - 1.08
     - 105
     - wcs
     - ``--corner ss_cold --at temp=105``
   * - ff low supply
     - ff
     - 1.08
     - 105
     - bcs
     - ``--corner ff_hot --at vdd=1.08``
   * - ff cold
     - ff
     - 1.32
     - -40
     - bcs
     - ``--corner ff_hot --at temp=-40``
   * - sf cold
     - sf
     - 1.08
     - -40
     - typical
     - ``--corner sf_hot --at temp=-40``
   * - fs cold
     - fs
     - 1.08
     - -40
     - typical
     - ``--corner fs_hot --at temp=-40``
   * - ff, slow passives
     - ff
     - 1.32
     - 105
     - wcs
     - ``--corner ff_wcs`` with ``benches/crossings.toml``
   * - ss, fast passives
     - ss
     - 1.08
     - -40
     - bcs
     - ``--corner ss_bcs`` with ``benches/crossings.toml``

Every run used the command ``signoff sim CONFIG BENCH OPTIONS --samples 0 -j 1 --out DIR``
from the project root, with ``signoff/outread.toml`` as CONFIG except for the last two rows.
``benches/crossings.toml`` includes ``signoff/outread.toml`` and adds the corners ``ff_wcs``
and ``ss_bcs``. ``signoff validate`` accepts it, and ``signoff sim`` loaded the kit's res, cap
and hbt sections that it names. No configuration in ``signoff/`` includes it.

The only passive in these testbenches is the PDK's ``cparasitic`` on the estimated wire loads of
the slice and the skew testbench (wordlines across the other 15 columns, ENR, LE, LEB and the
10 fF on Q). It scales by 0.9 at bcs and 1.1 at wcs. The capacitors of the extracted column are
plain capacitors and do not follow the cap corner, and no resistor or HBT is used. The cell,
fight and rblleak testbenches hold no passive, so their passive crossings printed exactly the
figures of ss_cold and ff_hot.

The access testbench printed two points for some commands. The project rows at ss, 1.08 V,
105 C (``read_access_ss_hot``, ``read_window_slack_ss_hot``) add ``at = {temp = 105}`` to
whichever corner is given, so the commands for ss cold, ff low supply, ff with slow passives
and ss with fast passives also simulated that point. Their CPU time below covers both
simulations.

Views
-----

``bwm`` and ``hsnm`` simulate the schematic of the cell. ``fight``, ``rblleak`` and ``skew``
simulate the drawn column, extracted by ``signoff`` from ``build/gds/outread_column.gds``
(capacitance only). ``access`` and ``hold`` simulate the slice: the extracted column with the
schematics of the control block, the row decoder and the output latch and their estimated wire
loads. Before every run that simulates the extracted column,
``signoff run signoff/outread_column.toml --only lvs`` reported an LVS match, and every such
run used the same GDS file. The ``hold`` runs were made through a scratch configuration that
added the same ``[[bench]]`` entry to ``signoff/outread.toml`` (or to
``benches/crossings.toml``) before the entry was appended there. The run at ff cold was
repeated through ``signoff/outread.toml`` afterwards and printed the same figures.

CPU times are the user and system seconds of the whole ``signoff sim`` command, with one
ngspice thread, on the machine that ran them.

Input hold time
---------------

The hold figures in this section are of an earlier state of the design, before the control wire
loads of ``doc/notes/control-wire-loads.rst`` and the gated write data. The present ones are in
the last section.

The input latches are transparent while LE is high. LE is the NOR of CLK, taken straight from
the pin, and the replica wordlines, so the latches close when CLK rises. The upstream logic
launches CE, WE, A and D from flip-flops on the same clock edge, so their launch delay must
exceed the hold time of the latches.

The ``hold`` testbench measures both on the slice. Kit buffers (``sg13g2_buf_8``) drive CLK and
the input pins. Five cycles write 0 to row 15, read it, write 1 to it, perform a
no-operation and read it again. After each CLK rising edge the inputs change to the next
cycle's values a hold delay later, and at the edges that start the write of 1 and the second
read every input changes at once. A first run at 300 ps measures the rising and falling delay
of each driver and moves its source, so that every later run switches the pins the hold delay
after CLK at the pins. In the second run of every search the falling CE and the rising D
switched within 2.2 ps of the intended delay (``pin_delay_error_ps``). Seven halvings between
-100 and 300 ps follow. A run fails when a latched input crosses VDD/2 while CLK is high, when a
wordline that the cycle must not fire rises above VDD/10, or when a read of row 15 returns the
wrong value. ``t_hold_ps`` is the least delay that passed, 3.125 ps above the largest that
failed. A negative value means that an input may change that long before CLK rises at the pin.

A kit flip-flop (``sg13g2_dfrbpq_1``) on CLK, loaded by one input latch as each macro pin is,
gives the launch delay from CLK rising to its output at VDD/2, rising and falling.
``hold_margin_ps`` is the smaller of the two less ``t_hold_ps``. The testbench is the
``[[bench]]`` named ``hold`` in ``signoff/outread.toml``, and the row ``hold_margin_fast_cold``
holds its margin to at least 50 ps at ff, 1.32 V, -40 C in every ``signoff run``.

At ff, 1.32 V, -40 C the hold time is -6.25 ps and the flip-flop launch delay is 100.0 ps
rising and 100.3 ps falling, so the hold margin is 106.3 ps. LE falls 41.5 ps after CLK. The
run at -9.375 ps failed only because the latched D took the falling D after the write of 1, as a
scratch copy of the testbench that names the nodes that moved showed at this crossing. Clock
skew that delays the macro's CLK against the clock of the launching flip-flops is taken straight
from this margin. It is the least margin of the twelve runs below.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 18 12 10

   * - Corner or crossing
     - CLK to LE falling (ps)
     - t_hold_ps
     - Launch rising / falling (ps)
     - hold_margin_ps
     - CPU (s)
   * - tt
     - 61.2
     - -15.625
     - 152.4 / 150.1
     - 165.7
     - 154.9
   * - ss_cold (ss cold)
     - 94.6
     - -25
     - 247.8 / 244.1
     - 269.1
     - 149.4
   * - ff_hot
     - 47.5
     - -9.375
     - 107.6 / 108.7
     - 116.9
     - 153.8
   * - sf_hot
     - 87.0
     - -6.25
     - 188.5 / 190.9
     - 194.8
     - 141.6
   * - fs_hot
     - 71.4
     - -28.125
     - 193.0 / 191.3
     - 219.4
     - 138.6
   * - ff cold
     - 41.5
     - -6.25
     - 100.0 / 100.3
     - 106.3
     - 167.2
   * - ss hot
     - 100.0
     - -31.25
     - 244.1 / 242.5
     - 273.8
     - 153.8
   * - ff low supply
     - 64.9
     - -12.5
     - 151.9 / 154.2
     - 164.4
     - 150.9
   * - sf cold
     - 84.0
     - 0
     - 196.2 / 199.9
     - 196.2
     - 170.7
   * - fs cold
     - 69.2
     - -28.125
     - 201.6 / 197.0
     - 225.2
     - 142.9
   * - ff, slow passives
     - 49.6
     - -6.25
     - 107.8 / 109.2
     - 114.0
     - 156.7
   * - ss, fast passives
     - 90.4
     - -31.25
     - 247.6 / 243.1
     - 274.4
     - 150.4

Results at the crossings
------------------------

No block stopped working and no figure missed a limit at any crossing. Each figure is
compared with the limit of the row that judges it, although ``read_access``, ``write_margin``
and ``hold_snm`` are bound at one corner each and the other rows at every corner. The write
margin and the hold SNM are judged by their rows as mean minus 3 sigma of 30 mismatch samples.
The runs here are nominal (``--samples 0``), so for those two a figure above the limit is
necessary but not sufficient. Access times are from CLK rising to Q, worst of rising and
falling data, and the access testbench reads 10 bits in each run. The limit is given in
brackets in the first row of each testbench.

.. list-table::
   :header-rows: 1
   :widths: 14 20 42 14 10

   * - Testbench
     - Crossing
     - Printed figures
     - Against the limits
     - CPU (s)
   * - ``bwm``
     - ss cold
     - bwm_mv 363.5
     - pass (120)
     - 2.6
   * - ``bwm``
     - ss hot
     - bwm_mv 441.3
     - pass
     - 2.7
   * - ``bwm``
     - ff low supply
     - bwm_mv 545.0
     - pass
     - 2.8
   * - ``bwm``
     - ff cold
     - bwm_mv 622.6
     - pass
     - 2.8
   * - ``bwm``
     - sf cold
     - bwm_mv 366.8
     - pass
     - 2.6
   * - ``bwm``
     - fs cold
     - bwm_mv 449.9
     - pass
     - 2.1
   * - ``bwm``
     - ff, slow passives
     - bwm_mv 740.0
     - pass
     - 2.0
   * - ``bwm``
     - ss, fast passives
     - bwm_mv 363.5
     - pass
     - 2.3
   * - ``hsnm``
     - ss cold
     - hsnm_mv 491.4
     - pass (150)
     - 2.3
   * - ``hsnm``
     - ss hot
     - hsnm_mv 441.6
     - pass
     - 2.3
   * - ``hsnm``
     - ff low supply
     - hsnm_mv 369.0
     - pass
     - 2.0
   * - ``hsnm``
     - ff cold
     - hsnm_mv 487.4
     - pass
     - 2.0
   * - ``hsnm``
     - sf cold
     - hsnm_mv 469.6
     - pass
     - 1.7
   * - ``hsnm``
     - fs cold
     - hsnm_mv 447.9
     - pass
     - 1.8
   * - ``hsnm``
     - ff, slow passives
     - hsnm_mv 418.4
     - pass
     - 1.9
   * - ``hsnm``
     - ss, fast passives
     - hsnm_mv 491.4
     - pass
     - 2.1
   * - ``access``
     - ss cold
     - t_access_ns 2.024, window_slack_ps 575.2, bit_errors 0
     - pass (4.0, 250, 0)
     - 161.1
   * - ``access``
     - ss hot
     - t_access_ns 1.982, window_slack_ps 585.1, bit_errors 0
     - pass
     - 76.1
   * - ``access``
     - ff low supply
     - t_access_ns 1.194, window_slack_ps 1200.9, bit_errors 0
     - pass
     - 152.2
   * - ``access``
     - ff cold
     - t_access_ns 0.767, window_slack_ps 1585.1, bit_errors 0
     - pass
     - 89.6
   * - ``access``
     - sf cold
     - t_access_ns 1.577, window_slack_ps 917.0, bit_errors 0
     - pass
     - 81.9
   * - ``access``
     - fs cold
     - t_access_ns 1.543, window_slack_ps 962.8, bit_errors 0
     - pass
     - 85.2
   * - ``access``
     - ff, slow passives
     - t_access_ns 0.865, window_slack_ps 1487.5, bit_errors 0
     - pass
     - 164.1
   * - ``access``
     - ss, fast passives
     - t_access_ns 1.977, window_slack_ps 615.3, bit_errors 0, and at 105 C 1.927, 613.9
       and 0
     - pass
     - 147.1
   * - ``fight``
     - ss cold
     - fight_ratio 7.12 (up 7.12, down 13.99), rx_threshold_mv 563.0
     - pass (4)
     - 10.9
   * - ``fight``
     - ss hot
     - fight_ratio 10.18 (up 10.18, down 18.28), rx_threshold_mv 508.3
     - pass
     - 10.9
   * - ``fight``
     - ff low supply
     - fight_ratio 12.42 (up 12.42, down 16.11), rx_threshold_mv 472.1
     - pass
     - 10.8
   * - ``fight``
     - ff cold
     - fight_ratio 9.04 (up 9.04, down 13.92), rx_threshold_mv 586.7
     - pass
     - 10.8
   * - ``fight``
     - sf cold
     - fight_ratio 8.03 (up 8.03, down 10.97), rx_threshold_mv 560.0
     - pass
     - 11.7
   * - ``fight``
     - fs cold
     - fight_ratio 5.91 (up 5.91, down 16.03), rx_threshold_mv 499.7
     - pass
     - 12.6
   * - ``fight``
     - ff, slow passives
     - fight_ratio 16.14 (up 16.14, down 16.60), rx_threshold_mv 549.6
     - pass
     - 13.0
   * - ``fight``
     - ss, fast passives
     - fight_ratio 7.12 (up 7.12, down 13.99), rx_threshold_mv 563.0
     - pass
     - 12.7
   * - ``rblleak``
     - ss cold
     - holder_to_leak_ratio 27047 (holding 0), rxo_flips 0, rbl_excursion_mv 30.6
     - pass (3, 0)
     - 21.9
   * - ``rblleak``
     - ss hot
     - holder_to_leak_ratio 2112.6 (holding 0), rxo_flips 0, rbl_excursion_mv 47.9
     - pass
     - 16.8
   * - ``rblleak``
     - ff low supply
     - holder_to_leak_ratio 157.2 (holding 0, 316.8 holding 1), rxo_flips 0,
       rbl_excursion_mv 51.2
     - pass
     - 18.0
   * - ``rblleak``
     - ff cold
     - holder_to_leak_ratio 577270 (holding 1), rxo_flips 0, rbl_excursion_mv 14.8
     - pass
     - 18.2
   * - ``rblleak``
     - sf cold
     - holder_to_leak_ratio 44819 (holding 0), rxo_flips 0, rbl_excursion_mv 23.8
     - pass
     - 18.2
   * - ``rblleak``
     - fs cold
     - holder_to_leak_ratio 80402 (holding 0), rxo_flips 0, rbl_excursion_mv 20.0
     - pass
     - 16.8
   * - ``rblleak``
     - ff, slow passives
     - holder_to_leak_ratio 210.7 (holding 0, 471.9 holding 1), rxo_flips 0,
       rbl_excursion_mv 64.1
     - pass
     - 17.5
   * - ``rblleak``
     - ss, fast passives
     - holder_to_leak_ratio 27047 (holding 0), rxo_flips 0, rbl_excursion_mv 30.6
     - pass
     - 18.1
   * - ``skew``
     - ss cold
     - bit_errors 0, access_slowdown_ps 15.4
     - pass (0)
     - 33.4
   * - ``skew``
     - ss hot
     - bit_errors 0, access_slowdown_ps 14.2
     - pass
     - 35.9
   * - ``skew``
     - ff low supply
     - bit_errors 0, access_slowdown_ps 12.4
     - pass
     - 33.3
   * - ``skew``
     - ff cold
     - bit_errors 0, access_slowdown_ps 10.7
     - pass
     - 40.0
   * - ``skew``
     - sf cold
     - bit_errors 0, access_slowdown_ps 16.3
     - pass
     - 32.6
   * - ``skew``
     - fs cold
     - bit_errors 0, access_slowdown_ps 11.8
     - pass
     - 30.3
   * - ``skew``
     - ff, slow passives
     - bit_errors 0, access_slowdown_ps 11.3
     - pass
     - 28.1
   * - ``skew``
     - ss, fast passives
     - bit_errors 0, access_slowdown_ps 15.1
     - pass
     - 28.8

The ``hold`` runs at the crossings are in the table of the previous section. The row
``hold_margin_fast_cold`` judges the margin at ff, 1.32 V, -40 C.

Two crossings are worse than the corner that a mismatch row was first placed at, although both
figures pass. The fight ratio pulling RBL up is 5.91 at fs cold against 7.12 at ss_cold. With
30 samples at fs cold its mean less 3 sigma was 5.28 (mean 5.97, sigma 0.229), against 4, so
the row ``fight_ratio_mismatch`` now sits at that crossing (``signoff sim
signoff/outread.toml fight --corner fs_hot --at temp=-40 --samples 30``). The holder to
leakage ratio holding a 0 is 157.2 at ff low supply against 210.7 at ff_hot. With 30 samples at
ff low supply (``signoff sim signoff/outread.toml rblleak --corner ff_hot --at vdd=1.08
--samples 30``) the ratio's mean less 3 sigma was 120.0 (mean 153.7, sigma 11.2, least 135.2),
against 3. In sample 18 the third transient, the 1 us holds, stopped at 1.34 ns during the
supply ramp with a time step too small in the kit buffer that drives D, so signoff voided that
sample and printed no row. Its ratio comes from the second transient, which had finished. The
row ``holder_to_leak_ratio_mismatch`` stays at ff_hot, where all 30 samples ran.

The project rows at ss, 1.08 V, 105 C (``no_bit_errors_ss_hot``, ``read_access_ss_hot`` and
``read_window_slack_ss_hot``) give as their reason the other end of the temperature range at
slow process and low supply, not a slower read. The runs here agree: access is 1.982 ns at ss
hot against 2.024 ns at ss cold, and the window slack is 585.1 ps against 575.2 ps.

Read path after the read-port resize
------------------------------------

The read port and the read side of the row driver were resized
(``doc/notes/read-port-resize.rst``), so the read path was run again at the crossings with
``signoff sim CONFIG access OPTIONS --samples 0`` on the slice with the extracted column at the
cap corner, after the wordline loads were brought to the cell's sizes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - t_access_ns
     - window_slack_ps
     - bit errors
   * - ss cold
     - 2.238
     - 419.4
     - 0
   * - ss hot
     - 2.212
     - 408.7
     - 0
   * - ff low supply
     - 1.220
     - 1212.4
     - 0
   * - ff cold
     - 0.783
     - 1598.1
     - 0
   * - sf cold
     - 1.699
     - 829.2
     - 0
   * - fs cold
     - 1.652
     - 899.1
     - 0
   * - ff, slow passives
     - 0.932
     - 1461.6
     - 0
   * - ss, fast passives
     - 2.064
     - 568.3
     - 0

Every crossing meets the access limit of 4.0 ns and the window slack row of 250 ps. The slack
is now lower at ss hot than at ss cold. The holder to leakage ratio at ff low supply
(``rblleak``, no mismatch) is 276.9, and the fight ratio's mismatch row at fs cold is 6.10 at
mean less 3 sigma (30 samples).

Write and read path after the write data was gated
--------------------------------------------------

The control block now drives the write data only in a write (``doc/notes/standby-worst-state.rst``),
so the slice's write and read path and its input latches were run again at the crossings with
``signoff sim CONFIG access OPTIONS --samples 0 -j 1`` and ``signoff sim CONFIG hold OPTIONS
--samples 0 -j 1``, on the slice with the extracted column at the cap corner. The ``hold`` row
adds ``at = {temp = -40}``, so its runs are at -40 C but where the command names 105 C.

.. list-table::
   :header-rows: 1

   * - Crossing
     - t_access_ns
     - window_slack_ps
     - bit errors
   * - ss cold
     - 2.254
     - 416.0
     - 0
   * - ss hot
     - 2.229
     - 403.6
     - 0
   * - ff low supply
     - 1.231
     - 1208.7
     - 0
   * - ff cold
     - 0.792
     - 1596.2
     - 0
   * - sf cold
     - 1.708
     - 823.2
     - 0
   * - fs cold
     - 1.663
     - 892.7
     - 0
   * - ff, slow passives
     - 0.940
     - 1459.2
     - 0
   * - ss, fast passives
     - 2.077
     - 565.2
     - 0

.. list-table::
   :header-rows: 1

   * - Crossing (hold runs)
     - CLK to LE falling (ps)
     - t_hold_ps
     - Launch rising / falling (ps)
     - hold_margin_ps
   * - ss, 1.08 V, -40 C
     - 171.2
     - none
     - 249.2 / 244.4
     - none
   * - ss, 1.08 V, 105 C
     - 177.9
     - none
     - 242.6 / 242.7
     - none
   * - ff, 1.08 V, -40 C
     - 109.3
     - 68.75
     - 154.6 / 156.7
     - 85.88
   * - ff, 1.32 V, -40 C
     - 74.8
     - 43.75
     - 101.3 / 101.8
     - 57.56
   * - sf, 1.08 V, -40 C
     - 160.1
     - 121.88
     - 194.6 / 197.2
     - 72.72
   * - fs, 1.08 V, -40 C
     - 127.5
     - 62.5
     - 199.4 / 195.7
     - 133.16
   * - ff, 1.32 V, -40 C, slow passives
     - 83.4
     - 59.375
     - 101.6 / 103.0
     - 42.22
   * - ss, 1.08 V, -40 C, fast passives
     - 161.7
     - 90.625
     - 247.9 / 244.8
     - 154.18

Every crossing meets the access limit of 4.0 ns and the window slack row of 250 ps, with no bit
error. The hold testbench gave no hold time at ss_cold, at either temperature: its first run,
with every input moved 300 ps after CLK rising, already counted latched-input violations (10 at
-40 C, 8 at 105 C), so the search had no passing bound. The same command on the design before
the write data was gated failed in the same way at ss_cold. At ff, 1.32 V, -40 C with the slow
passives the hold margin is 42.22 ps, under the 50 ps of ``hold_margin_fast_cold``, which is
judged with the fast passives. Before the write data was gated it was 44.62 ps there (same
command on that design); the not-LE inverter that ends the write data now loads LE and delays it
by 2 ps. Both are listed in ``signoff/pending``.
