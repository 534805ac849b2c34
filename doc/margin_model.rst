Margin model
============

The margin model gives the distribution of each way a bit can fail under the PDK's mismatch, the
probability that a bit fails at each supply, and Vmin, the lowest supply from which fewer than
one failing bit is expected in 32 kb (32768 bits). Five margins are counted: the write margin,
the hold SNM and the read fight of the cell, and the read window and the held RBL of the read
path. The first three are taken as linear in the mismatch terms of the devices that set them,
with slopes found on the schematic of the cell and the receiver at the corner's process and
temperature. The read window and the held RBL come from the access model's blocks
(``doc/model.rst``). The code is ``outread/statistics.py``, which the model bench calls as
``statistics.run``.

Margins
-------

Every margin has two sides, and a bit fails when either side reaches 0.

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
     - cell in hold; Q and QB forced in turn, and the side of the largest square in each lobe
       of the butterfly (as the ``hsnm`` bench)
     - lobes q0, q1
     - mV
   * - fight
     - cell with RWL on and receiver with its holder engaged and RXO clamped to the held level,
       RBL forced at the receiver's threshold; ln(cell current / holder current)
     - RBL pulled up, pulled down
     - ln
   * - read
     - the far row's read at 200 MHz; ln(time left in ENR's high time for RBL's swing / the
       swing's time), minus infinity for a read that never completes
     - rising, falling RBL
     - ln
   * - held
     - RBL held by the engaged holder between reads; ln(holder current / leakage of 16 cells
       storing the other value), at its best level between the rail and the threshold
     - held low, held high
     - ln

The fight is taken on the cell and the receiver alone, where the ``fight`` bench takes it on the
column. The threshold is that of a second copy of the receiver with its input tied to its output
and its holder released. The cell's state is held through its write port (WWL high, WBL and WBLB
at the stored value), which in DC is the same as a hold. A read releases the holder before the
wordline rises, so the fight is a state that a read does not reach. It is kept as a margin of
the cell's read current against a holder drawn too strong.

Sensitivities
-------------

The cell's and the receiver's subcircuits are read from ``$SIGNOFF_NETLIST`` and copied with a
voltage source in series with every gate, and with the W, L and m of every device written as
expressions of parameters of the copy. The slope of each side against each term is the central
difference of a shift up and a shift down, and the nominal margin comes from the same decks with
every shift at zero. The curve arithmetic is that of ``outread/margins.py``.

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
nominal subcircuit fixes at 1, so the copy scales m in its place and with it the whole current of
the device. ``factuo`` moves 83 to 99 % of the current that m moves in single devices at ss_cold,
1.08 V (schematic, a copy of the PDK's model file with ``factuo`` made a parameter), so the
current factor terms are slightly pessimistic.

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

The write margin and the hold SNM keep to thresholds, since the other three terms moved their
sigma by at most 1.6 % at ss_cold and ff_hot (schematic, the model's decks with all four terms at
the corner's supply).

The read window's sigma is the fight's sigma of ln(cell current) from the cell's own terms. A
cell with a lower current stretches the swing in proportion, while the receiver and latch delays
are taken as nominal. The held RBL is taken at its nominal value, without mismatch.

The write margin needs one deck for each shift, because a flip in one copy of the cell makes
ngspice step gmin over the whole circuit, which flips every other copy in a shared deck. A coarse
sweep (5 mV) of the nominal cell places a window of +-40 mV around each flip, and each shifted
cell is swept through it in 1 mV steps. A flip outside the window raises an error. The hold SNM
(5 mV steps) has no bistable state, so it is one deck with every shifted copy in it. The fight is
one deck for each of its twelve devices, with the nominal circuit and the eight shifted variants
of that device. A variant that shifts only the cell meets the nominal threshold and holder,
because RBL is forced, so it borrows those of the nominal circuit.

Mismatch
--------

The PDK draws four terms for every MOS device in the section ``mos_<process>_mismatch`` of
``cornerMOSlv.lib``. The code reads the coefficients from the section that belongs to the
header's corner, and checks that each device subcircuit draws every term in the form below, with
the PDK's switch ``(mm_ok != 1 ? 0 : 1)`` as the last argument of ``agauss``, so that the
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
divide their sigma. The sigmas below are those that ``statistics_sensitivity.csv`` of the model
bench at ss_cold lists for the drawn sizes.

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
   * - cell MPD1, MPD2, MA1, MA2, MRN
     - NMOS
     - 0.2/0.13
     - 24.2
     - 3.10
   * - cell MTN
     - NMOS
     - 0.3/0.13
     - 19.7
     - 2.53
   * - cell MRP
     - PMOS
     - 0.6/0.35
     - 4.8
     - 0.72
   * - cell MTP
     - PMOS
     - 0.45/0.3
     - 6.0
     - 0.90
   * - receiver MRP
     - PMOS
     - 0.45/0.13
     - 9.1
     - 1.36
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
     - 0.15/8
     - 3.6
     - 0.46

Failure probability and Vmin
----------------------------

Each side of a linear margin is Gaussian with the nominal value as its mean and
:math:`\sigma^2 = \sum_i (\partial m / \partial x_i \; \sigma_i)^2` over the terms, which are
taken as independent. The mean and sigma of the smaller side are the exact moments of the minimum
of two correlated Gaussians ("The Greatest of a Finite Set of Random Variables", C. E. Clark,
Operations Research, 1961). A bit's failure probability is the sum of the tails of all ten
sides, which bounds their union from above, and is at most 1. A supply at which any shifted copy
has no margin at all (a cell that never flips, a butterfly with one lobe, a cell that pulls RBL
the wrong way), and a side of the read window or the held RBL at minus infinity, count every bit
as failing.

The supply is swept from 0.50 V to 1.30 V in 0.05 V steps, with 1.08 V, 1.32 V and the corner's
own supply added, at the corner's process and temperature. Every margin is found at every
supply. ``vmin_v`` is the lowest supply from which upwards fewer than one failing bit is
expected, with the logarithm of the expected count interpolated linearly between the highest
failing supply and the next one up. When no supply fails, ``vmin_v`` is 0.50 V and
``vmin_is_bound`` is 1, since Vmin is then only known to be at or below 0.50 V. When the top of
the sweep still fails, ``vmin_v`` is printed as ``inf``, which signoff reads as no value, so the
row ``model_vmin`` fails while the other figures are still judged.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Meaning
   * - ``vmin_v``, ``vmin_is_bound``
     - Vmin from every margin, and 1 where it is the bottom of the sweep
   * - ``vmin_<margin>_v``
     - the Vmin that one margin alone would give (``bwm``, ``hsnm``, ``fight``, ``read``,
       ``held``), so that the highest names the margin that sets Vmin
   * - ``<margin>_mean``, ``<margin>_sigma``, ``<margin>_mean_minus_3sigma``
     - for bwm, hsnm (``_mv``) and the fight (``_log``), at the corner's supply
   * - ``fight_ratio_mean_minus_3sigma``
     - exp of the fight's mean - 3 sigma (row ``model_fight_ratio``)
   * - ``p_fail``, ``expected_failing_bits``
     - at the corner's supply, every margin counted

Running
-------

``statistics.run(directory, header_path, netlist_path, temp, vdd_corner, read_terms)`` returns
the figures. ``read_terms`` is called with the sweep and the sigma of ln(cell current) on each
side, and returns the mean and sigma of further two-sided margins at every supply. The model bench
passes the read window and the held RBL this way. Without it only the cell's three margins are
counted, as in the stand-alone command ``python3 -m outread.statistics bench``, which no row uses.
A failed simulation, an ngspice error in a log, or a missing, short or garbled table stops the
bench with a non-zero exit and no figures. The files written are:

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - File
     - Contents
   * - ``statistics_vdd.csv``
     - at every supply, the mean and sigma of bwm, hsnm and the fight, and ``p_fail`` and
       ``expected_failing_bits`` with every margin counted
   * - ``statistics_terms.csv``
     - at every supply, the mean and sigma in ln of each side of the read window and the held
       RBL, and each margin's own failure probability
   * - ``statistics_sensitivity.csv``
     - at the corner's supply, for every side and every term of a shifted device, the term's
       sigma, the slope of the margin against it and its sigma contribution
   * - ``bwm_*``, ``hsnm.*``, ``fight_*``
     - decks, logs and the tables that ngspice wrote

Results
-------

The model bench, ``signoff sim signoff/outread.toml model --corner CORNER``, cell and receiver
schematic, read path with the extracted column. Vmin comes from the read at every corner (the
access model's "Agreement with the transistors" says which part of it fails). A Vmin written
≤ 0.50 is the bottom of the sweep, so it is a bound.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_hot
   * - vmin_v (V)
     - 0.937
     - 1.049
     - 0.795
     - 0.927
     - 0.907
   * - Vmin of bwm / hsnm / fight alone (V)
     - 0.512 / ≤ 0.50 / ≤ 0.50
     - 0.660 / ≤ 0.50 / 0.609
     - ≤ 0.50 / ≤ 0.50 / ≤ 0.50
     - 0.524 / ≤ 0.50 / 0.523
     - ≤ 0.50 / ≤ 0.50 / ≤ 0.50
   * - Vmin of the held RBL alone (V)
     - ≤ 0.50
     - ≤ 0.50
     - ≤ 0.50
     - ≤ 0.50
     - ≤ 0.50
   * - read window margin at the corner's supply (ln)
     - 1.11
     - 0.400
     - 1.56
     - 0.732
     - 0.861
   * - held RBL margin at the corner's supply (ln)
     - 10.5
     - 15.6
     - 5.24
     - 5.49
     - 6.36
   * - fight ratio at mean - 3 sigma
     - 9.02
     - 7.30
     - 9.80
     - 7.98
     - 10.6
   * - supplies at which the periphery was simulated
     - 11
     - 9
     - 15
     - 12
     - 12

Comparison with Monte Carlo
---------------------------

The linear margins were compared with 300 mismatch samples of the benches, each run with
``signoff sim signoff/outread.toml BENCH --corner CORNER --samples 300``. The sample sigma of
300 samples is uncertain by about 4 %. The fight ratio is log-normal, so its mean and sigma in
the table are exp(mu + sigma^2/2) and that mean times sqrt(exp(sigma^2) - 1). The fight was run
on the present read port. The write margin and the hold SNM were run before the read port was
widened, on the same storage devices, and the model bench on the present design gives the same
bwm at ss_cold as then.

.. list-table::
   :header-rows: 1
   :widths: 22 28 25 25

   * - Figure
     - Monte Carlo run
     - Samples: mean / sigma / mean - 3 sigma
     - Model: mean / sigma / mean - 3 sigma
   * - bwm (mV), ss_cold
     - ``bwm --corner ss_cold``, schematic, earlier read port
     - 354.3 / 19.4 / 296.0
     - 353.5 / 20.6 / 291.6
   * - hsnm (mV), ff_hot at 1.08 V
     - ``hsnm --corner ff_hot --at vdd=1.08``, schematic, earlier read port
     - 357.8 / 12.2 / 321.1
     - 358.7 / 12.0 / 322.8
   * - fight ratio, ss_cold
     - ``fight --corner ss_cold -j 1``, extracted column
     - 8.33 / 0.365 / 7.24
     - 8.39 / 0.387 / 7.23
   * - fight ratio, ss_cold
     - ``fight --corner ss_cold --schematic -j 1``
     - 8.37 / 0.362 / 7.28
     - 8.39 / 0.387 / 7.23

In ln, the model's fight has a mean of 2.1259 and a sigma of 0.0461 at ss_cold, against 2.1194
and 0.0438 for the samples on the extracted column and 2.1235 and 0.0434 on the schematic. Its
``fight_ratio_mean_minus_3sigma`` of 7.30 is therefore the samples' exp(mean - 3 sigma) on the
extracted column (7.30), and 0.5 % below that on the schematic (7.34). The read window and the
held RBL have no Monte Carlo comparison.

With the fault ``strong_holder`` (the holder's MHPL and MHNL drawn at 0.15/0.13 um) patched into
a copy of the project and built with ``make netlist layout pex``, the bench printed
``fight_ratio_mean_minus_3sigma = 0.720`` at ss_cold (``signoff sim signoff/outread.toml model
--corner ss_cold``, extracted column), so the row ``model_fight_ratio`` fails on its value. It
printed ``vmin_v = inf`` as well, because the fight fails at the top of the sweep.
