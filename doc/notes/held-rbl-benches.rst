Benches for the held read bitline
=================================

RBL is never precharged. The selected cell's read inverter drives it through the transmission
gate (RWL on the NMOS, RWLB on the PMOS), and between reads the weak bus holder in
``outread_rx`` keeps the level that the receiver last saw. The holder is a weak inverter from
RXO to the node HOLD, which it drives at all times. Each leg is a long, always-on device at its
rail (MHPL, PMOS 0.15/1 um with its gate at VSS, and MHNL, NMOS 0.15/8 um with its gate at VDD)
in series with a minimum device gated by RXO (MHP and MHN, 0.15/0.13 um) whose drain is HOLD. A
minimum transmission gate (MTN with its gate on ENRB, MTP with its gate on ENR, both
0.15/0.13 um) joins HOLD to RBL only while ENR is low. During a read RBL therefore sees the two
drains of that gate and nothing else of the holder, and no node of the holder floats. The
earlier holders, the first of which lost the fight against the cell while engaged, are
described in ``doc/notes/holder-fight.rst``.

Three failures belong to this bitline: the cell losing the fight against the holder, the holder
losing against the leakage of 16 cells, and a skewed RWL/RWLB pair slowing or corrupting a
read. Each has its own bench.

The three benches are plain ngspice decks on the column (``outread_column``: 16 cells, the
write driver and the receiver). Every input reaches the column through a PDK standard cell fed
by a PWL source, the supplies ramp from 0, and every cell state is set by writing through WWL
and WBL. The decks probe and force the column's inner net ``xdut.rbl``, which keeps its name in
the extracted column.

Instruments on RBL and RXO
--------------------------

The currents are read with RBL held by a voltage source, and with RXO clamped by a second
source to the level that the holder holds. The clamp keeps the holder's gates at full drive
while RBL sits at the receiver threshold, which is the holder's strongest state at that voltage
before the receiver switches. A source that must leave the column to itself sits behind a
resistor of 1e15 ohm, which leaks about 1 fA, and behind 1 ohm while it measures. The resistor
value changes only between runs of a deck (``alterparam`` and ``reset``), never within a
transient. In ``fight`` only the RXO clamp is switched in this way, and RBL is driven directly
by its source in both runs. In ``rblleak`` the sweep, the pull and the clamp each have their own
resistor.

The receiver threshold is found in each deck from a 20 ns sweep of RBL from 0 to VDD with RXO
free, as the RBL level at which RXO equals RBL.

fight
-----

``benches/fight.sp`` writes every row at once and reads row 15. With RBL held at the threshold,
four windows of 4 ns are run for each polarity, and the source current is averaged over the
last 1 ns of each:

.. list-table::
   :header-rows: 1

   * - window
     - row 15
     - ENR
     - what the source sees
   * - a
     - off
     - low (holder engaged)
     - holder and the leakage of 16 cells
   * - b
     - on
     - low
     - cell, holder and leakage
   * - c
     - on
     - high (holder released)
     - cell and leakage
   * - d
     - off
     - high
     - leakage

The cell read current is c less d, and the holder current is d less a. Pulling up, the cell
stores 1 against a holder holding 0 (RXO clamped high). Pulling down, the cell stores 0 against
a holder holding 1 (RXO clamped low). ``fight_ratio`` is the smaller of the two ratios of cell
current to engaged holder current, which is the case of a release that comes after RWL.
``fight_ratio_released`` divides the cell current by the whole current of window d, because
with ENR high the off transmission gate cannot be told apart from the leakage of the cells and
the receiver. Counting all of it against the cell gives a lower bound. The deck sets both ratios
to 0 if row 15 did not store the value written or the clamp did not hold RXO at its rail.

``holder_load_ff`` is taken on a separate ``outread_rx`` with ENR tied high (the read state).
Its RBL pin is ramped from 0 to VDD in 2 ns and back, and the charge that the pin takes is
compared with the charge of a bare inverter of the receiver's own devices (PMOS 0.3/0.13 um,
NMOS 0.9/0.13 um). The difference, divided by VDD and averaged over both ramps, is the load that
the released holder adds to RBL, which is the drains of MTN and MTP. Averaging the two ramps
cancels the charge that leaks at a level. The reference inverter copies the receiver's sizes,
so it must be resized with the receiver. The measure uses no device names and would run on an
extracted receiver as well, but ``outread_rx`` has no layout of its own, so this lone receiver
is always its schematic (``build/netlist/outread_rx.spice``).

rblleak
-------

``benches/rblleak.sp`` runs three transients:

1. The threshold sweep.
2. The currents. Every row is written with the value opposite to the held one, RBL is pulled by
   the source from the held rail to the threshold in 5 ns, and RXO is clamped at the held level.
   A 4 ns window with ENR low (holder engaged) is followed by one with ENR high (holder
   released). The holder current is the change on release, and the leakage is the whole current
   with the holder released, counted in magnitude.
3. The holds, with every instrument off. All rows are written 1, row 15 is read so that RBL is
   held at 1, all rows are written 0 and RBL is held for 1 us with ENR low and no row selected.
   The same sequence follows with the values exchanged.

Note that the leakage is the net current that RBL draws at the threshold with the holder
released. Besides the 16 cells it includes the off transmission gate of the holder and the
receiver's gates. Where the net current is a fraction of a nanoampere it can take either sign,
and the deck then still counts its magnitude against the holder.

``rbl_excursion_mv`` is the largest distance of RBL from its rail during either hold.
``rxo_flips`` counts the crossings of VDD/2 by RXO inside both holds. A hold that does not start
from cells storing the opposite value adds 1000 to ``rxo_flips``, and a pull that does not start
from them sets the ratio to 0. In a scratch copy of the tt deck on the extracted column, a
current pulse of 50 uA for 10 ns against the held level in each hold gave ``rxo_flips = 2``.

skew
----

``benches/skew.sp`` writes and reads row 15 at 200 MHz. The row carries the load of the other 15
columns (``outread_wlload``) and the wire of the slice, 52.8 fF on WWL, 34.05 fF on RWL and
33.3 fF on RWLB. The output latch ``outread_olat`` follows RXO, and Q drives a
``sg13g2_dfrbpq_1`` and 10 fF. After a first read that sets RBL to 0, each skew gets a write of
1, a read of 1, a write of 0 and a read of 0, so every read moves RBL.

RWL15 and RWLB15 are driven by ``sg13g2_buf_4`` cells. A first short run measures the residual
skew of the two drivers at both edges, and the RWLB source is shifted to cancel it. The added
skews of +50 ps (RWLB late) and -50 ps (RWLB early) then go on the RWLB source. The deck prints
the skews measured at the cell's pins, RWLB falling less RWL rising at VDD/2.

A read is a bit error if Q after ENR falls, the flip-flop's output after the next clock edge or
RXO after ENR falls is not within 30 % of VDD of its expected rail. The delays are taken from RWL
rising at VDD/2 to RXO and to Q at VDD/2. ``access_change_ps`` is the change against the read
of the same value without added skew that is largest in magnitude, with its sign.
``access_slowdown_ps`` is the largest increase.

Results
-------

Every figure below except ``holder_load_ff`` is from the extracted drawn column. ``signoff/outread.toml`` lists
``outread_column`` as a cell with the layout ``build/gds/outread_column.gds``, so ``signoff
sim`` extracts it with Magic (capacitance only) and simulates that netlist in place of
``spice/outread_column.spice``. The schematic column carries no wire load on RBL, WBL or WBLB,
and the extraction supplies it. Summed over the extracted netlist, RBL has 15.2 fF of wiring
capacitance to ground and to its neighbours, WBL 7.9 fF and WBLB 11.2 fF, and the same
extracted netlist serves every corner. The runs followed a match of the drawn column in
``signoff run signoff/outread_column.toml --only lvs``, with the receiver drawn as described
above.

The kit's standard cells around the column are simulated from their schematics, as are
``outread_wlload`` and ``outread_olat`` in ``skew`` and the lone receiver of
``holder_load_ff``. ``signoff`` lists these cells as schematics after each run and labels
every row of these runs "met on the schematic", although the column under test is extracted.

Each corner was run as ``signoff sim signoff/outread.toml BENCH --corner CORNER --samples 0``
with its own ``--out`` folder. The row "ss_cold, 105 C" adds ``--at temp=105`` to
``--corner ss_cold`` (ss, 1.08 V).

.. list-table:: fight, extracted column (holder_load_ff from the receiver's schematic)
   :header-rows: 1

   * - corner
     - threshold (mV)
     - cell up (uA)
     - holder holding 0 (uA)
     - cell down (uA)
     - holder holding 1 (uA)
     - window d, up / down (nA)
     - ratio up
     - ratio down
     - fight_ratio_released
     - holder_load_ff
   * - tt
     - 546.2
     - 30.99
     - 3.41
     - 70.70
     - 4.43
     - 0.099 / -0.072
     - 9.09
     - 15.97
     - 3.14e5
     - 0.277
   * - ss_cold
     - 563.0
     - 18.88
     - 2.65
     - 39.94
     - 2.86
     - 0.0002 / 0.00003
     - 7.12
     - 13.99
     - 1.14e8
     - 0.289
   * - ff_hot
     - 549.6
     - 53.53
     - 3.32
     - 93.13
     - 5.61
     - 16.37 / -11.89
     - 16.14
     - 16.60
     - 3270
     - 0.273
   * - sf_hot
     - 519.9
     - 22.62
     - 1.93
     - 43.67
     - 2.97
     - 7.45 / -0.41
     - 11.72
     - 14.70
     - 3038
     - 0.286
   * - fs_hot
     - 454.8
     - 22.80
     - 2.14
     - 50.72
     - 2.60
     - 1.31 / -5.07
     - 10.68
     - 19.54
     - 10012
     - 0.285
   * - ss_cold, 105 C
     - 508.3
     - 17.35
     - 1.70
     - 38.47
     - 2.10
     - 0.69 / -0.11
     - 10.18
     - 18.28
     - 25230
     - 0.294

``fight_ratio`` is the ratio up at every corner and is lowest at ss_cold (7.12), against the
limit of 4. Pulling down, the ratio is at least 13.99 (ss_cold). With the holder released the
ratio is at least 3038 (sf_hot), and the released holder loads RBL with 0.27 to 0.29 fF.

.. list-table:: rblleak, extracted column (leakage positive where it pulls RBL away from the held level)
   :header-rows: 1

   * - corner
     - holder, held 1 (uA)
     - leakage, held 1 (nA)
     - holder, held 0 (uA)
     - leakage, held 0 (nA)
     - ratio, held 1
     - ratio, held 0
     - rbl_excursion_mv, held 1 / held 0
     - rxo_flips
   * - tt
     - 4.43
     - 0.072
     - 3.41
     - -0.159
     - 61135
     - 21472
     - 26.8 / 29.5
     - 0
   * - ss_cold
     - 2.86
     - -0.00003
     - 2.65
     - -0.098
     - 9.69e7
     - 27047
     - 30.6 / 26.1
     - 0
   * - ff_hot
     - 5.61
     - 11.89
     - 3.31
     - 15.73
     - 471.9
     - 210.7
     - 30.8 / 64.1
     - 0
   * - sf_hot
     - 2.97
     - 0.408
     - 1.93
     - 6.07
     - 7289
     - 317.8
     - 33.8 / 49.7
     - 0
   * - fs_hot
     - 2.60
     - 5.06
     - 2.13
     - 0.313
     - 512.7
     - 6814
     - 35.7 / 43.1
     - 0
   * - ss_cold, 105 C
     - 2.10
     - 0.112
     - 1.70
     - -0.806
     - 18802
     - 2113
     - 43.0 / 47.9
     - 0

``holder_to_leak_ratio`` is lowest at ff_hot holding a 0 (210.7), with sf_hot next (317.8).
Holding a 1, the lowest ratio is also at ff_hot (471.9), ahead of fs_hot (512.7). The thresholds
that ``rblleak`` finds agree with those of ``fight`` within 0.5 mV. At ff_hot the excursion is
set at the start of each hold, just after the opposite value is written into every row, and
not by the leakage. In a scratch copy of the ff_hot deck on the extracted column, RBL reached
its extreme 0.4 ns into each hold, and it was 3.5 mV (held 1) and 5.6 mV (held 0) from its rail
both 100 ns into the hold and at its end.

.. list-table:: skew, extracted column (delays in ps)
   :header-rows: 1

   * - corner
     - skew at the pins, none / late / early
     - RWL to RXO, read 1
     - RWL to RXO, read 0
     - read 1, late / early
     - read 0, late / early
     - RWL to Q, read 1 / read 0
     - access_change_ps
     - access_slowdown_ps
     - bit_errors
   * - tt
     - 0.1 / 50.1 / -50.0
     - 487.8
     - 435.6
     - 493.7 / 470.9
     - 448.0 / 417.2
     - 634.7 / 634.2
     - -18.3
     - 12.4
     - 0
   * - ss_cold
     - 0.9 / 50.5 / -48.9
     - 898.2
     - 764.5
     - 907.7 / 880.5
     - 779.8 / 743.6
     - 1139.0 / 1124.4
     - -20.9
     - 15.4
     - 0
   * - ff_hot
     - -0.05 / 50.0 / -50.2
     - 298.3
     - 312.5
     - 303.0 / 280.1
     - 323.6 / 294.4
     - 390.6 / 436.9
     - -18.2
     - 11.1
     - 0
   * - sf_hot
     - 0.4 / 50.3 / -49.7
     - 643.1
     - 564.6
     - 651.6 / 624.1
     - 580.1 / 543.2
     - 819.7 / 820.4
     - -21.5
     - 15.4
     - 0
   * - fs_hot
     - 0.2 / 50.1 / -49.7
     - 576.5
     - 575.3
     - 582.0 / 561.2
     - 586.3 / 559.9
     - 777.3 / 821.6
     - -15.4
     - 11.0
     - 0
   * - ss_cold, 105 C
     - 0.5 / 50.3 / -49.3
     - 833.3
     - 746.5
     - 840.1 / 815.3
     - 760.7 / 727.9
     - 1084.8 / 1085.7
     - -18.6
     - 14.2
     - 0

A late RWLB slows the read of 1 by 4.7 to 9.5 ps and the read of 0 by 11.0 to 15.4 ps. An early
one starts the read before RWL, so the delay from RWL shrinks by 15.3 to 21.5 ps. No read failed
at +-50 ps.

Mismatch
--------

The mismatch rows run 30 samples at the corner with the lowest ratio of the corner runs above,
on the extracted column. The sigma is the sample standard deviation of the 30 ratios, as
``signoff`` takes it for ``statistic = "3sigma"``.

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - mean
     - sigma
     - mean - 3 sigma
     - lowest sample
     - run
   * - ``fight_ratio_mismatch``
     - ss_cold
     - 7.188
     - 0.318
     - 6.234
     - 6.584
     - ``signoff sim signoff/outread.toml fight --corner ss_cold --samples 30 -j 2``
   * - ``holder_to_leak_ratio_mismatch``
     - ff_hot
     - 206.3
     - 15.1
     - 161.0
     - 181.3
     - ``signoff sim signoff/outread.toml rblleak --corner ff_hot --samples 30 -j 2``

The crossings of the ranges then found a lower fight ratio at fs, 1.08 V, -40 C (5.91), and
30 samples there gave 5.28 at mean less 3 sigma, so ``fight_ratio_mismatch`` was moved to that
crossing. The runs are in the crossings document.

In every ``fight`` sample at ss_cold the ratio up was the lower one, and the ratio down was at least 12.6.
In every ``rblleak`` sample holding a 0 gave the lower ratio, holding a 1 gave at least 350.7,
``rxo_flips`` was 0 and ``rbl_excursion_mv`` was at most 70.0.

Run time
--------

The CPU time of one run, from ``/usr/bin/time`` around ``signoff sim`` with one sample on the
extracted column, was 11.0 to 15.4 s for ``fight``, 18.3 to 22.1 s for ``rblleak`` and 29.2 to
38.4 s for ``skew`` over the six corner runs. The extraction is included. The 30 samples took
340 s of CPU for ``fight`` (173 s on two cores) and 511 s for ``rblleak`` (262 s on two cores).
