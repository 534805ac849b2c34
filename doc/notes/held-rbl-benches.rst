Benches for the held read bitline
=================================

RBL is never precharged. The selected cell's read inverter drives it through the transmission
gate (RWL on the NMOS, RWLB on the PMOS), and between reads the weak bus holder in
``outread_rx`` keeps the level the receiver last saw. The holder legs (MHP and MHN, 0.15/0.5 um,
gates on RXO, drains on RBL) reach their rails through the switches MHPE (gate ENR) and MHNE
(gate ENRB), so the holder is released while ENR is high. Three failures belong to this
bitline: the cell losing the fight against the holder, the holder losing against the leakage of
16 cells, and a skewed RWL/RWLB pair slowing or corrupting a read. Each has its own bench.

The three benches are plain ngspice decks on the column (``outread_column``: 16 cells, the
write driver and the receiver). Every input reaches the column through a PDK standard cell fed
by a PWL source, the supplies ramp from 0, and every cell state is set by writing through WWL
and WBL. The decks probe and force the column's inner net ``xdut.rbl``.

Instruments on RBL and RXO
--------------------------

The currents are read with RBL held by a voltage source, and with RXO clamped by a second
source to the level that the holder holds. The clamp keeps the holder's gates at full drive
while RBL sits at the receiver threshold, which is the holder's strongest state at that voltage
before the receiver switches. Where a run needs the column on its own, the source sits behind a
resistor of 1e15 ohm, which leaks about 1 fA. Where it measures, the resistor is 1 ohm. The
resistor value changes only between runs of a deck (``alterparam`` and ``reset``), never within
a transient.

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
     - holder and the leakage of 16 gates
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
``fight_ratio_released`` divides the cell current by the whole current of window d, because with
ENR high the released holder cannot be told apart from the gate leakage. Counting all of it
against the cell gives a lower bound.

``holder_load_ff`` is taken on a separate ``outread_rx`` with ENR tied high (the read state).
Its RBL pin is ramped from 0 to VDD in 2 ns and back, and the charge that the pin takes is
compared with the charge of a bare inverter of the receiver's own devices (PMOS 0.3/0.13 um,
NMOS 0.9/0.13 um). The difference, divided by VDD and averaged over both ramps, is the load of
the released holder: the two drains, their overlap with the swinging RXO, and the inner nodes
that the legs connect to RBL. Averaging the two ramps cancels the charge that leaks at a level.
The reference inverter copies the receiver's sizes, so it must be resized with the receiver.
The measure uses no device names, so it also runs on an extracted receiver.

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

Note that the leakage is everything that RBL draws at the threshold with the holder released,
which includes the drain leakage of the holder legs and of the receiver as well as the 16
gates. A scratch copy of the fs_hot deck that saved device currents (schematic, not kept) gave
5.2 nA from the 16 gates and 3.6 nA from MHN's drain, against 8.6 nA measured for a held 1, so
the ratio is slightly pessimistic.

``rbl_excursion_mv`` is the largest distance of RBL from its rail during either hold.
``rxo_flips`` counts the crossings of VDD/2 by RXO inside both holds. A hold that does not start
from cells storing the opposite value adds 1000 to ``rxo_flips``. In a scratch copy of the tt
deck, a 50 uA pulse of 10 ns out of RBL in each hold gave ``rxo_flips = 2``.

skew
----

``benches/skew.sp`` writes and reads row 15 at 200 MHz. The row carries the load of the other 15
columns (``outread_wlload``) and 11.52 fF of wire on WWL, RWL and RWLB, as in the slice. The
output latch ``outread_olat`` follows RXO, and Q drives a ``sg13g2_dfrbpq_1`` and 10 fF. After a
first read that sets RBL to 0, each skew gets a write of 1, a read of 1, a write of 0 and a read
of 0, so every read moves RBL.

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

All figures below are from the schematic of the column as it stood without its estimated
bitline loads, which the extraction of the drawn column is to supply. Each corner was run as
``signoff sim signoff/outread.toml BENCH --corner CORNER --samples 0 --out
build/signoff/heldrbl-BENCH-CORNER``. The fight runs left out ``--samples 0`` and also ran the
mismatch row, and rblleak at fs_hot is the run with 30 samples (see below). The DC ratios do not depend on the missing bitline capacitance. The skew bench's
delays do, so they are shorter than the slice's until the extraction is used.

.. list-table:: fight
   :header-rows: 1

   * - corner
     - threshold (mV)
     - cell up (uA)
     - holder holding 0 (uA)
     - cell down (uA)
     - holder holding 1 (uA)
     - ratio up
     - ratio down
     - fight_ratio_released
     - holder_load_ff
   * - tt
     - 541.5
     - 31.19
     - 24.99
     - 70.54
     - 8.41
     - 1.248
     - 8.39
     - 50292
     - 1.715
   * - ss_cold
     - 550.8
     - 18.96
     - 17.23
     - 39.79
     - 6.12
     - 1.100
     - 6.51
     - 3.22e5
     - 1.514
   * - ff_hot
     - 547.5
     - 53.73
     - 26.51
     - 92.97
     - 10.43
     - 2.027
     - 8.91
     - 3179
     - 1.931
   * - sf_hot
     - 515.4
     - 22.73
     - 14.90
     - 43.56
     - 5.84
     - 1.525
     - 7.46
     - 2841
     - 1.709
   * - fs_hot
     - 450.0
     - 23.03
     - 16.90
     - 50.55
     - 4.88
     - 1.363
     - 10.36
     - 7568
     - 1.731

``fight_ratio`` is the ratio up at every corner. It misses the target of 4 everywhere, at
ss_cold by the widest margin (1.10). Pulling down, the ratio is at least 6.5.

.. list-table:: rblleak
   :header-rows: 1

   * - corner
     - holder, held 1 (uA)
     - leakage, held 1 (nA)
     - holder, held 0 (uA)
     - leakage, held 0 (nA)
     - ratio, held 1
     - ratio, held 0
     - rbl_excursion_mv
     - rxo_flips
   * - tt
     - 8.41
     - 3.18
     - 24.99
     - 0.818
     - 2644
     - 30562
     - 0.014
     - 0
   * - ss_cold
     - 6.12
     - 0.111
     - 17.23
     - 0.0388
     - 54895
     - 4.44e5
     - 0.0001
     - 0
   * - ff_hot
     - 10.43
     - 15.72
     - 26.51
     - 17.36
     - 664
     - 1527
     - 2.18
     - 0
   * - sf_hot
     - 5.84
     - 4.13
     - 14.90
     - 8.57
     - 1414
     - 1739
     - 0.535
     - 0
   * - fs_hot
     - 4.88
     - 8.62
     - 16.90
     - 2.34
     - 566.5
     - 7224
     - 0.839
     - 0

Holding a 1 is worst at fs_hot, as planned. Holding a 0 has its lowest ratio at ff_hot (1527),
with sf_hot next (1739). The thresholds are those of the fight bench.

.. list-table:: skew (delays in ps)
   :header-rows: 1

   * - corner
     - skew at the pins, none / late / early
     - RWL to RXO, read 1
     - RWL to RXO, read 0
     - read 1, late / early
     - read 0, late / early
     - access_change_ps
     - access_slowdown_ps
     - bit_errors
   * - tt
     - 0.0 / 50.0 / -50.1
     - 297.0
     - 266.4
     - 305.5 / 278.1
     - 275.9 / 249.1
     - -18.9
     - 9.4
     - 0
   * - ss_cold
     - 0.9 / 50.2 / -49.0
     - 522.9
     - 452.5
     - 533.8 / 502.7
     - 464.1 / 432.8
     - -20.2
     - 11.6
     - 0
   * - ff_hot
     - 0.1 / 50.0 / -49.8
     - 185.2
     - 194.0
     - 191.5 / 165.3
     - 201.8 / 176.5
     - -19.9
     - 7.8
     - 0
   * - sf_hot
     - 0.5 / 50.4 / -49.7
     - 388.2
     - 343.7
     - 399.9 / 367.2
     - 356.5 / 323.2
     - -21.0
     - 12.7
     - 0
   * - fs_hot
     - 0.2 / 50.1 / -50.0
     - 358.1
     - 355.7
     - 365.3 / 341.0
     - 364.1 / 340.8
     - -17.1
     - 8.4
     - 0

A late RWLB slows both reads by 6 to 13 ps. An early one starts the read before RWL, so the
delay from RWL shrinks by about 20 ps. No read failed at +-50 ps.

Mismatch
--------

The mismatch rows run 30 samples at the corner with the lowest ratio of the corner runs.

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - mean
     - sigma
     - mean - 3 sigma
     - run
   * - ``fight_ratio_mismatch``
     - ss_cold
     - 1.106
     - 0.054
     - 0.944
     - ``signoff sim signoff/outread.toml fight --corner ss_cold --out build/signoff/heldrbl-fight-ss_cold``
   * - ``holder_to_leak_ratio_mismatch``
     - fs_hot
     - 551.3
     - 35.0
     - 446.5
     - ``signoff sim signoff/outread.toml rblleak --corner fs_hot --samples 30 -j 2 --out build/signoff/heldrbl-rblleak-fs_hot``

Because ``--corner`` replaces each row's corners, the fight runs at the other four corners also
ran 30 samples. Their mean less 3 sigma was 1.086 at tt, 1.757 at ff_hot, 1.332 at sf_hot and
1.150 at fs_hot.

The run time of one bench run at ss_cold, from ``/usr/bin/time`` around ``signoff sim`` with
one sample, was about 10 s for fight, 21 s for rblleak and 40 s for skew. The fight run at
ss_cold with its 30 samples took 395 s, about 13 s a sample.

The fight ratio pulling up
--------------------------

Holding 0, the holder's NMOS leg has its gate at VDD and carries 15 to 27 uA at the threshold.
The cell pulls RBL up through the read PMOS (0.6/0.25 um) and the pass gate, whose NMOS passes a
high level poorly, and delivers only 19 to 54 uA there. Engaged, the holder therefore takes most
of the cell's current. At ss_cold the net current into RBL is 1.7 uA, so a read of 1 whose
holder is released late would slow down badly or stall. With the holder released, as ENR
ensures in a read, the ratio is above 2800 at every corner. The release order (ENR before RWL)
is what the design relies on, and the target of 4 with the holder engaged is not met.
