Read energy of repeated data: three attempts
============================================

A read of repeated data leaves RBL where the bus holder keeps it, so what it costs is spent
whatever the data. The stretch row ``read_energy_ratio`` asks that such a read cost at most
40 % of a read of alternating data. On the extracted column the ``energy`` bench gave 825.8 fJ
against 1473.6 fJ a read at tt, or 56.04 % (``signoff sim signoff/outread.toml energy --corner
tt`` on a scratch copy of the project before the attempts below). Every figure in this note
comes from the macro or the slice with the drawn column extracted in it, and the other blocks
as schematics with their estimated wire loads.

Where a repeated read goes
--------------------------

The deck that this run wrote was copied, and each block group was given its own supply source
with the bench's ramp. The energy of each source was integrated over the bench's two windows of
8 reads. The groups add up to 1473.8 fJ and 825.8 fJ, within 0.2 fJ of the bench's own figures.
The same split was run on the decks of attempts 1 and 2.

.. list-table::
   :header-rows: 1

   * - group
     - alternating (fJ a read)
     - repeated (fJ a read)
   * - ENR and ENW gates (``nand2_2``, ``inv_8`` and the ENW pair), charging ENR with its wire
       and its 49 loads
     - 255.2
     - 255.6
   * - row drivers of rows 0 to 3, which drive the selected wordlines
     - 165.4
     - 162.3
   * - replica row driver
     - 111.8
     - 111.5
   * - latch enable pair (``nor3_2``, ``inv_4``), LE and LEB with the 22 latches' clock gates
     - 104.2
     - 104.0
   * - clock buffer (``buf_4``)
     - 45.8
     - 45.7
   * - predecoders (A0 toggles in both windows)
     - 49.2
     - 43.1
   * - columns on VDD (receivers with their local ENR inverters, write drivers)
     - 214.1
     - 70.2
   * - output latches
     - 196.5
     - 23.4
   * - input latches
     - 9.5
     - 8.8
   * - read and write select gates, the other 12 row drivers, the replica's cell loads
     - 1.0
     - 1.2
   * - cells (VDDA)
     - 321.2
     - -0.1

The data moves 648 fJ a read (RBL on VDDA, the receivers and the output latches with their Q
loads). The ratio reaches 40 % only when a repeated read costs at most 432 fJ, which is 394 fJ
less than now. The replica row, the latch enable pair, the clock buffer, the predecoders and
the input latches together take 313 fJ. Even with all of them gone, a repeated read would cost
513 fJ and the ratio would be 44 %, because ENR and the selected wordlines, which every read
needs, take 418 fJ. Sizing inside the blocks can therefore only narrow the gap, and the three
attempts below measure by how much.

Attempts
--------

Each attempt changed ``spice/outread_ctrl.spice`` in a scratch copy of the project and was run
with ``signoff sim signoff/outread.toml`` at the corners below, one run at a time. Attempts 2
and 3 each start from attempt 1.

.. list-table::
   :header-rows: 1

   * - run
     - alternating (fJ)
     - repeated (fJ)
     - ratio (%)
     - access, tt / ss_cold (ns)
     - window slack, tt / ss_cold (ps)
     - hold margin (ps)
   * - before
     - 1473.6
     - 825.8
     - 56.04
     - 1.188 / 2.024
     - 1229 / 575.2
     - 106.3
   * - attempt 1, replica RWLB unloaded
     - 1435.5
     - 787.7
     - 54.88
     - 1.189 / 2.030
     - 1227 / 570.8
     - 106.3
   * - attempt 2, latch enable pair one size down
     - 1417.2
     - 764.7
     - 53.96
     - 1.188 / 2.026
     - 1228 / 572.4
     - 83.5
   * - attempt 3, clock buffer ``buf_2``
     - 1425.0
     - 773.3
     - 54.27
     - 1.185 / 2.024
     - 1241 / 590.2
     - 110.1

Energy is the ``energy`` bench at tt. Access and window slack are the ``access`` bench at tt and
at ss_cold, where every input is switched exactly t_su before CLK rises. Hold margin is the
``hold`` bench at ff_hot with ``--at temp=-40``. The ``access`` runs also cover ss, 1.08 V,
105 C, and every ``access`` and ``function`` run of these attempts read back with no bit
errors (``setup_bit_errors`` 0, and ``function --corner tt`` 0 errors in 48 bits at 27 C and
at 105 C).

Attempt 1 drops the load of the replica's RWLB line. LE is the NOR of CLK, RWLR and WWLR, so
RWLBR fed nothing, yet it carried 16 cells' RWLB gates and 11.52 fF of wire, and the replica
driver charged them on every read. The load devices now have their RWLB pins on VDD and the
wire is gone. The replica's share fell from 111.5 fJ to 74.3 fJ a read. In the split run
RWLR fell 511.6 ps after CLK fell (511.3 ps before) and LE rose at 732.9 ps (730.3 ps), so the
latches reopen as before.

Attempt 2 drove LE with ``sg13g2_nor3_1`` and LEB with ``sg13g2_inv_2`` in place of
``nor3_2`` and ``inv_4``. The latch enable pair fell from 104.1 fJ to 83.5 fJ a read, and the
smaller NOR took 2.4 fJ off the replica. The slower edges cost hold time. At tt LE fell
103.1 ps after CLK rose (78.8 ps) and LEB rose at 181.8 ps (127.9 ps). At ff_hot and -40 C the
hold time went from -6.25 ps to 15.6 ps, and the margin to a kit flip-flop launch from
106.3 ps to 83.5 ps. That still meets the 50 ps row, but the hold time of 0 ns that the README
gives would no longer hold, so the attempt was not taken into the design.

Attempt 3 buffers CLK with ``sg13g2_buf_2`` in place of ``buf_4``. Its only loads are the clock
inputs of the ENR and ENW NAND gates. A scratch deck of kit cells at tt, with the buffer driving
the two NAND gates, ``inv_8`` and 100 fF on ENR, gave CLK to ENR rising in 207.2 ps against
211.4 ps, falling in 179.1 ps against 170.5 ps, and 31.1 fJ against 44.3 fJ a cycle in the
buffer. On the macro the repeated read fell by 14.4 fJ and the alternating read by 10.5 fJ
against attempt 1. Because ENR now rises a little earlier and falls a little later, the window
slack grew to 1241 ps at tt and 590.2 ps at ss_cold, and access at ss_cold was 2.024 ns as
before the attempts. The same clock reaches the ENW gate earlier, which the ``access`` runs
cover with every input switched at t_su. Attempts 1 and 3 were taken into
``spice/outread_ctrl.spice`` together, and the attempt 3 row gives their combined figures.

The read-path figures moved by a few picoseconds between attempts that changed nothing on the
read path. Attempt 1 read 5.8 ps slower at ss_cold and attempt 2, which adds a change off the
path to it, read 4.1 ps faster than attempt 1. The ss_cold decks written before and with
attempt 1 were run again in ngspice with ``reltol=1e-4``. They gave 2.0070 ns and 597.8 ps
before and 2.0069 ns and 597.6 ps with the attempt, while the tighter tolerance alone moved the
figure by 17 ps. The shifts come from the simulator's time steps, not from the circuit.

Changes not built
-----------------

The largest remaining item that sizing cannot reach is the replica row, at 74.3 fJ a read after
attempt 1. A replica driver and load scaled to a quarter of a row would keep its delay and would
save about 50 fJ, but it needs a driver cell of its own beside ``outread_rowdrv``. The 16 data
latches could be clocked only on writes, which would save their share of LE and LEB, about
20 fJ before the wire of a second clock pair, but that is new gating logic. Neither was built,
and both savings are estimates from the split above. With both, and with attempts 1 and 3, a
repeated read would still cost about 700 fJ, or 52 % of an alternating read.

The other two candidates were not tried. The predecoded lines cost 43 fJ a read, most of it in
their wire and in the gates of the four row drivers on each line, so a smaller predecoder
driver would save only its own few femtojoules and would slow the address path that the setup
time covers. Of the 49 loads on ENR, the receivers are drawn with the column, and the row
drivers' ENR devices are on the read path. Only the output latch's local ENR inverter
(0.3/0.15 um) is free to shrink, for an estimated 5 fJ a read.

The replica no longer matches a real row since the column was drawn. It carries 11.52 fF of
wire on RWLR and WWLR, while the extracted row carries 36.3 fF on RWL and 56.3 fF on WWL, so
RWLR fell 38 ps before the selected RWL at tt (511.3 ps against 549.0 ps after CLK fell, in the
split run before the attempts). LE still rose 181 ps after that RWL. The write side was not
measured here.
