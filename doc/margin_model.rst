Margin model
============

The margin model gives the distribution of the cell's three margins under the PDK's mismatch,
the probability that a cell fails, and the lowest supply at which fewer than one failing bit is
expected in 32 kb (32768 bits). Each margin is taken as linear in the mismatch terms of the
devices that set it: the threshold of every device, and for the fight also its width, length
and current factor. The slopes are found on the schematic of the cell and the receiver at the
corner's process and temperature, and the sigma of each term comes from the PDK's mismatch
model. The code is ``outread/statistics.py``, called as ``statistics.run`` by the model bench,
or on its own as the command bench ``python3 -m outread.statistics bench``.

Margins
-------

Every margin has two sides, and the margin is the smaller of the two.

.. list-table::
   :header-rows: 1
   :widths: 12 52 18 8

   * - Margin
     - Circuit and condition
     - Sides
     - Unit
   * - bwm
     - cell with WWL high; one write bitline falls from VDD with the other at VDD, and the
       margin is the bitline voltage at which the storage nodes cross (as the ``bwm`` bench)
     - write 0, write 1
     - mV
   * - hsnm
     - cell in hold; Q and QB forced in turn, and the side of the largest square in each
       lobe of the butterfly (as the ``hsnm`` bench)
     - lobes q0, q1
     - mV
   * - fight
     - cell with RWL on and receiver with its holder engaged and RXO clamped to the held
       level, RBL forced at the receiver's threshold; the margin is ln(cell current / holder
       current), so a ratio of 1 is a margin of 0
     - RBL pulled up, pulled down
     - ln

The fight is taken on the cell and the receiver alone, where the ``fight`` bench takes it on
the column. The threshold is that of a second copy of the receiver with its input tied to its
output and its holder released. The cell's state is held through its write port (WWL high,
WBL and WBLB at the stored value), which in DC is the same as a hold.

Sensitivities
-------------

The cell's and the receiver's subcircuits are read from ``$SIGNOFF_NETLIST`` and copied with a
voltage source in series with every gate, and with the W, L and m of every device written as
expressions of parameters of the copy. The slope of each side against each term is the central
difference of a shift up and a shift down, and the nominal margin comes from the same decks
with every shift at zero. The curve arithmetic is that of ``outread/margins.py``.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Term
     - Shifted in the copy
     - Step
   * - threshold
     - gate source; a positive shift lowers the NMOS gate and raises the PMOS gate
     - +-10 mV
   * - width
     - W
     - +-10 nm
   * - length
     - L
     - +-5 nm
   * - current factor
     - m, scaled
     - +-2 %

The PDK varies the current factor through the PSP model's mobility factor ``factuo``, which its
nominal subcircuit fixes at 1, so the copy scales m in its place and with it the whole current
of the device. In a separate ngspice run of single devices at ss_cold (1.08 V, -40 C), with a
copy of the PDK's model file in which ``factuo`` was made a parameter, ``factuo`` moved 83 to
99 % of the current that m moves (a short PMOS the least, the 0.15/5 um NMOS the most). The
current factor terms are therefore slightly pessimistic.

Only devices whose channel reaches the measured nodes without passing through a held pin are
shifted, because no DC current flows into a gate and the others cannot move the margin.

.. list-table::
   :header-rows: 1
   :widths: 10 24 40 26

   * - Margin
     - Measured nodes
     - Shifted devices
     - Terms
   * - bwm
     - Q, QB
     - MPU1, MPD1, MPU2, MPD2, MA1, MA2
     - threshold
   * - hsnm
     - QB with Q forced, Q with QB forced
     - the same six, each only on its own curve
     - threshold
   * - fight
     - RBL of the cell, RBL and RXO of the receiver
     - cell MRP, MRN, MTN, MTP; receiver MRP, MRN, MHPL, MHP, MHN, MHNL, MTN, MTP
     - threshold, width, length, current factor

The write margin and the hold SNM keep to thresholds. In a scratch run of the model's decks
with all four terms, on the schematic at the corner's supply alone, the sigma of the write margin at ss_cold, 1.08 V, rose from 20.6 to
20.8 mV, and that of the hold SNM from 7.04 to 7.07 mV at ss_cold and from 11.96 to 12.15 mV at
ff_hot, 1.08 V. These are within the uncertainty of the Monte Carlo comparison below. The write
margin would need 36 more decks of about 1.6 s each, and the hold SNM's deck would hold 49
variants in place of 13.

The write margin needs one deck for each shift. A flip in one copy of the cell makes ngspice
step gmin over the whole circuit, which flipped every other copy in a shared deck at the same
point. A coarse sweep (5 mV) of the nominal cell places a window of +-40 mV around each flip,
and each shifted cell is swept through it in 1 mV steps. A flip outside the window raises an
error. The hold SNM (5 mV steps) has no bistable state, so it is one deck with every shifted
copy in it. The fight is one deck for each of its twelve devices, with the nominal circuit and
the eight shifted variants of that device. In one deck with all 97 variants, the operating
point needed gmin stepping and every copy was evaluated until the slowest had converged, which
took twice as long. A variant that shifts only the cell meets the nominal threshold and holder,
because RBL is forced, so it borrows those of the nominal circuit. A corner takes 27 ngspice runs (1 + 13
for bwm, 1 for hsnm, 12 for the fight), 37.7 to 38.6 s on one core on this machine while other
jobs ran (see Results).

Mismatch
--------

The PDK draws four terms for every MOS device in the section ``mos_<process>_mismatch`` of
``cornerMOSlv.lib``. The code reads the coefficients from the section that belongs to the
header's corner, and checks that each device subcircuit draws every term in the form below,
with the PDK's switch ``(mm_ok != 1 ? 0 : 1)`` as the last argument of ``agauss``, so that the
coefficient is one sigma. A device model that lacks a term stops the bench.

.. list-table::
   :header-rows: 1
   :widths: 18 38 20 12 12

   * - Term
     - PDK expression
     - Sigma
     - sg13_lv_nmos
     - sg13_lv_pmos
   * - threshold
     - ``delvto='agauss(0, A/sqrt(m*l*w*1e12), ...)'``
     - A / sqrt(m W L)
     - 3.9 mV um
     - 2.2 mV um
   * - current factor
     - ``factuo='agauss(1, A/sqrt(m*l*w*1e12), ...)'``
     - A / sqrt(m W L)
     - 0.5 % um
     - 0.33 % um
   * - width
     - ``w='agauss(w, dW, ...)'``
     - dW
     - 4 nm
     - 4 nm
   * - length
     - ``l='agauss(l, dL, ...)'``
     - dL
     - 2 nm
     - 2 nm

W and L are in um in the area terms. The PDK draws W and L once for an instance, so m does not
divide their sigma. A minimum device (0.15/0.13 um) has a threshold sigma of 27.9 mV (NMOS) and
15.8 mV (PMOS), the figures of the design review. The width sigma is 2.7 % of a 0.15 um device.

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 20 20

   * - Devices
     - Type
     - W/L (um)
     - Threshold sigma (mV)
     - Current factor sigma (%)
   * - cell MPU1, MPU2
     - PMOS
     - 0.15/0.5
     - 8.0
     - 1.20
   * - cell MPD1, MPD2, MA1, MA2
     - NMOS
     - 0.2/0.13
     - 24.2
     - 3.10
   * - cell MRP
     - PMOS
     - 0.6/0.25
     - 5.7
     - 0.85
   * - cell MRN, MTN
     - NMOS
     - 0.4/0.13
     - 17.1
     - 2.19
   * - cell MTP
     - PMOS
     - 0.45/0.2
     - 7.3
     - 1.10
   * - receiver MRP
     - PMOS
     - 0.3/0.13
     - 11.1
     - 1.67
   * - receiver MRN
     - NMOS
     - 0.9/0.13
     - 11.4
     - 1.46
   * - receiver MHPL
     - PMOS
     - 0.15/1
     - 5.7
     - 0.85
   * - receiver MHP, MTP
     - PMOS
     - 0.15/0.13
     - 15.8
     - 2.36
   * - receiver MHN, MTN
     - NMOS
     - 0.15/0.13
     - 27.9
     - 3.58
   * - receiver MHNL
     - NMOS
     - 0.15/5
     - 4.5
     - 0.58

Failure probability and Vmin
----------------------------

Each side of a margin is Gaussian with the nominal value as its mean and
sigma^2 = sum (slope_i sigma_i)^2 over the terms, which are taken as independent. The mean and
sigma of the smaller side are the exact moments of the minimum of two correlated Gaussians,
which is what a Monte Carlo run of the benches samples. A cell fails when any of the six sides
reaches 0 (a write margin or a lobe at or below 0 V, or a fight ratio at or below 1). Its
failure probability is taken as the sum of the six tails, which bounds the union from above. A
supply at which any shifted copy has no margin at all (a cell that never flips, a butterfly
with one lobe, a cell that pulls RBL the wrong way) counts every bit as failing.

The supply is swept from 0.50 V to 1.30 V in 0.05 V steps, with 1.08 V, 1.32 V and the corner's
own supply added, at the corner's process and temperature. ``vmin_v`` is the lowest supply from
which upwards fewer than one failing bit is expected, with the logarithm of the expected count
interpolated linearly between the last failing point and the next one. When no point fails,
``vmin_v`` is 0.50 V, which only bounds Vmin from above. When the top of the sweep still fails,
the sweep holds no Vmin, and ``vmin_v`` is printed as ``inf``, which signoff reads as no value,
so the row ``model_vmin`` fails. The other figures are printed as usual, so that their rows
are judged on their values.

Use
---

``statistics.run(directory, header_path, netlist_path, temp, vdd_corner)`` returns the figures
at the corner's supply and writes into ``directory``:

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - File
     - Contents
   * - ``statistics_vdd.csv``
     - vdd, mean and sigma of each margin, p_fail and expected_failing_bits at every supply
   * - ``statistics_sensitivity.csv``
     - at the corner's supply, for every side and every term of a shifted device: the term's
       sigma in V, m or relative, the slope of the margin (V or ln) against the term in the
       same unit, and the sigma contribution in mV or ln
   * - ``bwm_*``, ``hsnm.*``, ``fight_*``
     - decks, logs and the tables that ngspice wrote

The command bench prints ``vmin_v``, ``<margin>_mean``, ``<margin>_sigma`` and
``<margin>_mean_minus_3sigma`` (with ``_mv`` or ``_log``), ``fight_ratio_mean_minus_3sigma``,
``p_fail`` and ``expected_failing_bits`` at the corner's supply, and ``statistics_seconds``. It
needs the ngspice start-up file that signoff provides through ``SPICE_USERINIT_DIR``. A failed
simulation, an ngspice error in a log, or a missing, short or garbled table stops it with a
non-zero exit and no figures.

Results
-------

The figures below are from the model, with all four terms on the fight, on the schematic of the
cell and the receiver. They were printed by ``signoff sim CONFIG stats --corner CORNER`` (and
``--at vdd=1.08`` for ff_hot) on a copy of ``signoff/outread.toml`` with one added bench
(``name = "stats"``, ``command = "python3 -m outread.statistics bench"``,
``cell = ["outread_cell", "outread_rx"]``), each into its own ``--out`` folder. Margins are at
the corner's supply. The run times were taken while other jobs shared the machine. The model
bench, ``signoff sim signoff/outread.toml model`` at ss_cold and tt, printed the same margin
figures.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot at 1.08 V
   * - vmin_v (V)
     - 0.512
     - 0.660
     - at most 0.50
   * - bwm mean / sigma / mean - 3 sigma (mV)
     - 519.6 / 19.5 / 461.2
     - 353.5 / 20.6 / 291.6
     - 535.6 / 20.1 / 475.2
   * - hsnm mean / sigma / mean - 3 sigma (mV)
     - 460.7 / 11.3 / 426.7
     - 482.6 / 7.0 / 461.5
     - 358.7 / 12.0 / 322.8
   * - fight ln mean / sigma
     - 2.250 / 0.0411
     - 1.994 / 0.0468
     - 2.560 / 0.0456
   * - fight ratio at mean - 3 sigma
     - 8.39
     - 6.38
     - 11.29
   * - expected failing bits in 32 kb
     - 8.1e-129
     - 4.3e-52
     - 4.3e-116
   * - run time (s, one core)
     - 37.7
     - 38.6
     - 38.1

At ss_cold the write margin sets Vmin. Each of its sides has a sigma of 22.9 mV at 1.08 V, of
which 21.8 mV comes from the write access on the falling bitline (slope -0.90 against MA1 on
write 0). The smaller of the two sides has the lower sigma of the table. At 0.65 V 4.0 failing
bits are expected, and at 0.70 V 0.0034. The fight does not set Vmin at any of the three
corners.

On the side that pulls RBL up at ss_cold, 1.08 V, the fight's sigma of 0.0468 is made of
0.0373 from the thresholds, 0.0264 from the widths, 0.0094 from the current factors and 0.0036
from the lengths. The largest single term after the thresholds is the width of the holder's
0.15/5 um NMOS (MHNL, 0.025), whose 4 nm of width mismatch is 2.7 % of its current while its
threshold sigma is only 4.5 mV.

With the fault ``strong_holder`` (the holder's MHPL and MHNL drawn at 0.15/0.13 um) patched
into a copy of the project, ``make netlist`` and
``signoff sim signoff/outread.toml model --corner ss_cold`` there printed a fight ln mean and
sigma of 0.125 / 0.0745 and ``fight_ratio_mean_minus_3sigma = 0.906``, so the row
``model_fight_ratio`` failed on its value. At least 2.6 failing bits were expected at every
supply of the sweep (1521 at 1.08 V, 1462 at 1.32 V), so ``vmin_v`` was printed as ``inf`` and
the row ``model_vmin`` had no value. The write margin, the hold SNM and the access figures were the
same as without the fault.

Comparison with Monte Carlo
---------------------------

The model was compared with 300 mismatch samples of the benches, each run with
``signoff sim signoff/outread.toml BENCH --corner CORNER --samples 300 -j 2`` and its own
``--out`` folder. The sample sigma of 300 samples is uncertain by about 4 %. The model's fight
ratio is log-normal, so its mean and sigma in the tables are exp(mu + sigma^2/2) and that mean
times sqrt(exp(sigma^2) - 1). The 300-sample run of ``rblleak`` in ``make mc`` was not part of
this check, and the model was not run at sf_hot, fs_hot or ff_hot at 1.32 V.

With every term
~~~~~~~~~~~~~~~

The model's figures are those of the Results above. The write margin and the hold SNM are
unchanged from the first comparison.

.. list-table::
   :header-rows: 1
   :widths: 22 28 25 25

   * - Figure
     - Monte Carlo run
     - Samples: mean / sigma / mean - 3 sigma
     - Model: mean / sigma / mean - 3 sigma
   * - fight ratio, ss_cold
     - ``fight --corner ss_cold``, extracted column
     - 7.20 / 0.345 / 6.17
     - 7.35 / 0.344 / 6.32
   * - fight ratio, ss_cold
     - ``fight --corner ss_cold --schematic``
     - 7.27 / 0.364 / 6.17
     - 7.35 / 0.344 / 6.32

In logarithms the side that pulls RBL up gives 1.973 / 0.0479 (extracted) and 1.982 / 0.0499
(schematic) in the samples against the model's 1.994 / 0.0468, and the side that pulls it down
2.634 / 0.0597 and 2.622 / 0.0608 against 2.610 / 0.0616. The sigmas now agree within the
sampling error on both sides and both views. The model's mean on the upper side remains 0.012
to 0.021 above the samples', which the linear model does not capture, so its printed
``fight_ratio_mean_minus_3sigma`` of 6.38 is still above the samples' exp(mean - 3 sigma) of
the logarithm, 6.23 (extracted) and 6.25 (schematic), by about 2 %. It is 1.6 times the limit
of 4 of the row ``model_fight_ratio``.

Thresholds only
~~~~~~~~~~~~~~~

The first version of the model shifted the thresholds alone. Its comparison is kept as it was
run.

.. list-table::
   :header-rows: 1
   :widths: 22 28 25 25

   * - Figure
     - Monte Carlo run
     - Samples: mean / sigma / mean - 3 sigma
     - Model: mean / sigma / mean - 3 sigma
   * - bwm (mV), ss_cold
     - ``bwm --corner ss_cold``, schematic
     - 354.3 / 19.4 / 296.0
     - 353.5 / 20.6 / 291.6
   * - hsnm (mV), ff_hot at 1.08 V
     - ``hsnm --corner ff_hot --at vdd=1.08``, schematic
     - 357.8 / 12.2 / 321.1
     - 358.7 / 12.0 / 322.8
   * - fight ratio, ss_cold
     - ``fight --corner ss_cold``, extracted column
     - 7.20 / 0.345 / 6.17
     - 7.35 / 0.274 / 6.52
   * - fight ratio, ss_cold
     - ``fight --corner ss_cold --schematic``
     - 7.27 / 0.364 / 6.17
     - 7.35 / 0.274 / 6.52

The model's fight ratio is log-normal, so its mean and sigma in the table are
exp(mu + sigma^2/2) and that mean times sqrt(exp(sigma^2) - 1). In logarithms the samples give
1.973 / 0.0479 (extracted) and 1.982 / 0.0499 (schematic) against the model's 1.994 / 0.0373.

The write margin and the hold SNM agree within the sampling error. The fight's sigma is low by
about a quarter on both views, so the gap is not the extraction but the mismatch that the model
leaves out. A scratch run of the fight deck at ss_cold, 1.08 V, with each device's current
factor (through ``m``), width and length shifted in place of its threshold, gave a further
0.028 in ln on the side that pulls RBL up. Almost all of it is the width of the holder's
0.15/5 um NMOS (MHNL), whose 4 nm of width mismatch is 2.7 % of its current while its
threshold sigma is only 4.5 mV. With that term the sigma is 0.047, which matches the samples.
The model's fight ratio at mean - 3 sigma (6.56) is therefore optimistic against the samples'
6.17. The fight does not set Vmin at any corner that was run.
