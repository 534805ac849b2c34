Design review
=============

The plan was reviewed before design work from the requirements and the plan alone, and a
second time later from the plan and the specification. Each finding below was worked as a
concrete case. The table gives the failing case, its severity, the fix taken in the design, and
the test or run that covers it. A finding whose covering part is not built yet names that part
and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A write followed by new D from an upstream flip-flop. With latches that reopen at CLK
       falling, the next data reached WBL for up to 120 ps while WWL was still on at ss_cold.
     - serious
     - The input latches open on not-CLK gated by a replica wordline driven from ENR and ENW,
       so they open only after every wordline is low. Benches launch inputs from kit
       flip-flops on CLK rising.
     - ``function`` at every corner, inputs from flip-flops (hold case), and the ``hold``
       bench at ff, 1.32 V, -40 C (row ``hold_margin_fast_cold``). There the hold time was
       -6.25 ps against a flip-flop launch of 100 ps (``signoff sim signoff/outread.toml hold
       --corner ff_hot --at temp=-40``, extracted column).
   * - R2
     - An address that just meets the latch setup reached the predecoded lines after ENR rose,
       so the old row stayed selected and took the new D.
     - serious
     - The setup time covers the predecoded lines settling 50 ps before ENR and ENW rise, at
       every corner, and is one datasheet number.
     - ``access`` at every corner, all inputs switched exactly t_su before CLK rising
       (row ``setup_bit_errors``).
   * - R3
     - CLK to ENR cannot be 80 ps with ENR driving about 106 fF, so access and the read window
       were budgeted too short.
     - serious
     - Sized custom clock path with budgets of 0.25 ns (tt) and 0.45 ns (ss_cold). The read
       window is ENR high, which ENR to receiver output must fit.
     - ``access``, and ``function`` at ss, 1.08 V, 105 C.
   * - R4
     - Kit latches cost about 26 fJ a cycle each on their clock pins, which alone came to
       about 215 uW at tt.
     - serious
     - Custom input latches on one shared clock pair, at most 6 fF of clocked load each.
     - ``power`` at tt.
   * - R5
     - Slow and hot is slower than slow and cold in this PDK, and no corner covered ss,
       1.08 V, 105 C, where the read chain could miss the 2.25 ns window.
     - serious
     - Function and access also run at ss_cold with the temperature at both ends of the range.
     - rows ``no_bit_errors_ss_hot`` and ``read_access_ss_hot``.
   * - R6
     - A held RBL after reading a 1 from a row that is then written 0: all 16 cells drive the
       opposite level into off transmission gates. Holding a 1 is worst at fs_hot and holding
       a 0 at sf_hot.
     - serious
     - Holder sized for 16 leaking cells with a ratio of at least 3 for both polarities at
       every corner, and at least 4 times weaker than one cell's read path at the receiver
       threshold. The sf corner is at 1.08 V, 105 C.
     - ``rblleak`` (RBL held 1 us against 16 cells storing the opposite value, both
       polarities) and ``fight`` (the cell's read path against the holder at the receiver
       threshold) at every corner on the extracted column, each with 30 samples at its worst
       corner (rows ``holder_to_leak_ratio``, ``rxo_flips``, ``fight_ratio`` and their
       mismatch rows); ``make mc`` runs both with 300 samples.
   * - R7
     - March C- on a held RBL expects equal data in consecutive reads, so a row with a dead
       read path returns the held value and passes.
     - serious
     - Row-stripe data background (data XOR A0) in the self-test, and a held-RBL fault on an
       inner row in the model's memory.
     - ``bist`` bench (``make bist``, cocotb in Icarus against ``outread/memory.py``): the
       tests ``held_rbl_whole_row`` (row 10) and ``held_rbl_one_column`` (row 6) each report
       the right first failing address and bit, and
       ``tests/test_memory.py`` shows a solid background missing the same fault. Row
       ``logic_bench`` in every ``signoff run``.
   * - R8
     - The planted logic fault (down elements counting up) passes on a fault-free memory and
       on single-cell faults.
     - serious
     - The model's memory injects coupling faults both ways and an address-decoder fault, and
       the bench checks each element's address order.
     - ``bist`` bench: the coupling tests with the aggressor above and below the victim, the
       decoder tests and ``element_order``, which checks each element's address order. The
       fault entry ``march_up`` (down elements counting up) fails four of them
       (``element_order``, both aggressor-above coupling tests and ``reset_during_run``) and
       so row ``logic_bench``, in the fault check of every ``signoff run``.
   * - R9
     - On the slice the shared periphery dominates the read energy, so the repeated to
       alternating ratio read about 89 %.
     - serious
     - The energy bench runs on the whole macro with 0x0000 and 0xFFFF rows against equal
       rows, from total VDD and VDDA energy per read.
     - ``energy`` at every corner.
   * - R10
     - A configuration of kind models has no DRC, LVS or extraction, so the drawn column and
       its layout fault could not be judged.
     - serious
     - A configuration of kind analog for the drawn column, whose layout the models
       configuration then uses.
     - ``signoff/outread_column.toml``: DRC, LVS, extraction of capacitance, the ``column``
       bench at tt, ss_cold and ff_hot (row ``column_bit_errors``), and the swapped wordline
       fault, which must fail LVS.
   * - R11
     - A slice with 15 full cells on each row and a 288-cycle walking one took about 22 min a
       corner.
     - serious
     - The 15 cells beside the drawn column load each row as one ``outread_wlload``, the
       four gate-connected devices of a cell with the kit device's own m of 15. The walking
       one is 32 cycles, energy uses 2 x 8 reads, each bench has a CPU budget, and the
       transient benches use KLU, without which every run at -40 C took two to three times
       longer.
     - the CI wall time that ``.ci/run`` prints, 1147 s and 1285 s in two clean-clone runs with
       the extracted column, and 1472 s and 1495 s once the model, March and flow benches were added. The
       function, walk, access, power and energy benches are still over their CPU budgets
       (pending).
   * - R12
     - The slice loaded ENR with one output latch instead of 16, so access read fast.
     - minor
     - The slice carries the other 15 output latches and the full-width ENR wire.
     - ``access``.
   * - S1
     - A predecoder NAND2 with the same complement on both inputs aliases words 0 and 2 (and
       8 and 10). The one-column function bench gives aliased rows equal data, so it passes,
       and the macro runs measured only current, so swapped or open columns passed too.
     - serious
     - The case held. With that predecoder in a copy of the design, ``function`` at tt read no
       error and ``walk`` read 14 (``signoff sim`` on the schematic). The walking one is now written to all 16 words of the whole
       macro and read back on all 16 outputs, so every word holds a different value.
     - ``walk`` at every corner (row ``macro_bit_errors``).
   * - S2
     - The setup time covered only the address. A WE that falls just inside the setup time
       could reach the ENR/ENW gating after CLK and cut a write pulse into the row being read.
     - serious
     - The case held. With 0.30 ns, a scratch run of the slice schematic at ss_cold left the latched write select 23 ps
       ahead of the clock at the ENW gate. t_su is now 0.40 ns, set by the WE path, with CE
       and WE settled before the clock reaches the ENR/ENW gates.
     - ``access`` at every corner switches all inputs exactly t_su before CLK rising, with a
       write to read change, and checks every read (row ``setup_bit_errors``).

Review of the first landed design
---------------------------------

The first whole-circuit design on the schematic was read and simulated block by block. Its
findings were repairs of the issue that drew the column. The figures in the covering column
come from ``signoff run`` on both configurations unless the row names a scratch run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The read window, not the 4.0 ns limit, bounds the read path. The receiver output
       settled only 401 ps before ENR fell at ss_cold, and 51 ps with the RBL wire load
       doubled, so extraction alone could use up the window.
     - serious
     - The read path was sped up (V2 to V4). The access bench prints ``window_slack_ps``.
     - rows ``read_window_slack`` (every corner) and ``read_window_slack_ss_hot``, on the
       extracted column: 575.2 ps at ss_cold, 585.1 ps at ss, 1.08 V, 105 C, and 931 ps or
       more at the other corners.
   * - V2
     - The holder's always-on long devices hung their channels on RBL, and the series node of
       the off leg floated.
     - serious
     - The holder is a weak inverter into HOLD behind a transmission gate that is off while
       ENR is high. Its weakness is in always-on long devices at the rails, behind minimum
       devices on RXO. Reviewed first (H1 to H3 below).
     - ``fight`` (ratio and ``holder_load_ff``), ``rblleak``, and the access window slack.
       The fight ratio is 7.12 or more at the corners and 5.91 at fs, 1.08 V, -40 C, on the
       extracted column.
   * - V3
     - A read of 1 was limited by the cell's pass gate, and RBL reached only 76 % of VDD when
       ENR fell at ss_cold.
     - moderate
     - The read inverter and transmission gate were resized for the rising edge (the note on
       read speed against leakage).
     - access window slack; ``rblleak``.
   * - V4
     - The receiver's minimum PMOS made reads of 0 slow, and its threshold moved from 0.35 to
       0.44 VDD over the corners.
     - moderate
     - Receiver PMOS 0.3/0.13 um and NMOS 0.9/0.13 um.
     - ``access``; ``fight`` prints the threshold at every corner.
   * - V5
     - Inputs launched by kit flip-flops arrived only 58 ps after the input latches closed at
       ff, 1.32 V, -40 C.
     - moderate
     - The hold time is characterised at the crossing and stated with its margin.
     - row ``hold_margin_fast_cold`` (at least 50 ps, 106.3 ps measured), and the ``hold``
       bench at every corner and crossing in the crossings document.
   * - V6
     - The ss 105 C rows gave as reason that slow and hot is slower than slow and cold, which
       is false for reads.
     - minor
     - The reason now names the other end of the temperature range at slow process and low
       supply.
     - the configuration.
   * - V7
     - The wordline skew was probed at the row driver, not at the far cell.
     - minor
     - The skew bench measures RWL against RWLB at the pins of the far cell. The drawn
       column's RWL15 is the wordline at the far column in the slice. Wordline wire
       resistance is not modelled, at about 60 ohm for 16 columns against about 30 fF.
     - ``skew`` at every corner.
   * - V8
     - The access bench read each 0 before the holder had pulled RBL to the rail after a read
       of 1, so its worst case was 40 to 70 ps short.
     - minor
     - Each value is read after RBL has been held at the opposite rail for a full cycle.
     - ``access``.

Review of the bus holder change
-------------------------------

The holder change was reviewed before it was drawn, from the specification, the plan and the
netlist of the first transmission-gate holder (weak inverter of PMOS 0.15/1 um and NMOS
0.15/5 um on RXO). The reviewer ran ``fight``, ``rblleak`` and ``access`` on the schematic and
copies of the access deck that saved HOLD, RBL and the output latch's inner node.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - HOLD lagged RXO by 0.82 to 1.20 ns on reads of 0. At ss, 1.08 V, 105 C it was still at
       0.30 V when ENR fell, and RXO took a kick of 64 to 67 mV as the output latch closed.
       With 15 fF more on RBL the kick was 103 mV, and a read of 1 closed the gate with HOLD
       at the old rail. No bit failed, because the cell drives RBL for another 480 ps.
     - minor
     - The long devices moved to the rails, always on, behind minimum devices gated by RXO,
       so HOLD carries only minimum drains.
     - the access window slack (a kick counts as late settling), ``fight``, ``rblleak``. A
       scratch copy of the access deck at ss_cold and at 105 C (schematic) that saved HOLD
       showed HOLD settled at least 765 ps before ENR fell, and RXO moved at most 22 mV in
       the nanosecond after.
   * - H2
     - The long gate on RXO cost about 190 ps of window slack at ss_cold.
     - minor
     - The same change. The slack at ss_cold went from 869 ps to 1096 ps on the schematic.
     - ``read_window_slack``.
   * - H3
     - The figures offered for review were for NMOS lengths of 4 and 6 um, not the 5 um
       drawn.
     - minor
     - The notes quote the runs of the design as drawn.
     - the note on the holder fight.

The reviewer found no fault in the release order (the gate opens 340 ps or more before RWL
rises), in ENR coupling onto a held RBL (at most 7.7 mV), in the hold against 16 leaking cells,
or in power-up with RBL at either rail. It did not run mismatch on the leakage and access
benches, the tt and ff_hot corners, a power-up with ENR high, or the extracted layout.

Review of the drawn column, the model and the self-test
-------------------------------------------------------

The landed design with its drawn column, model, March controller and datasheet was read file by
file, with short runs beside it: a Magic extraction of two drawn columns abutted at their pitch,
the model's periphery deck at tt down to 0.6 V, twelve single-line slips planted in copies of the
model, a March controller that ignores its last two elements, a Q driven unknown in the cocotb
bench, the controller timed in OpenSTA on the slow library, and six mismatch samples of the
standby bench at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The model's Vmin counted only the cell's static margins. At tt the periphery's deck gave
       CLK to ENR 6.44 ns at 0.7 V and no ENR at 0.6 V, while Vmin was published as 0.512 V.
     - serious
     - A bit fails at a supply where its read does not settle inside the ENR window at 200 MHz,
       or where the held RBL loses to leakage. The periphery is characterised at each supply of
       the sweep, and a Vmin at the bottom of the sweep is printed as a bound.
     - the ``model`` bench and its rows at five corners, ``make model``
   * - W2
     - Ten of twelve single-line slips in the model's access assembly passed every test.
     - serious
     - Known-answer tests on small hand-made tables for each term, edge and sign, the worst edge
       taken in both orders, and ``statistics.run()`` with a stubbed bench.
     - ``tests/test_model_answers.py``. The twelve slips, planted again one at a time in copies
       of the model, each failed at least one test.
   * - W3
     - The receiver and latch delays did not follow the RBL load, and the 3x and 4x points were
       never compared with transistors.
     - moderate
     - The delays are looked up at the loaded RBL slope, and ``make model`` compares a 4x load
       with the transistors.
     - ``make model``
   * - W4
     - RBL ran 0.72 um from the next column's WBL: 3.23 fF between two abutted columns.
     - moderate
     - The metal3 tracks were reordered, so RBL faces the next column's VSS track on the cell
       edge. A bench ``neighbour`` on three abutted extracted columns holds the middle RBL at 1
       and at 0 while the neighbours write.
     - ``neighbour`` rows at every corner (kick at most 50 mV, no flip)
   * - W5
     - The slice's ENR, LE and LEB loads for the 15 undrawn columns lacked their wire and the
       coupling to ENRB.
     - moderate
     - ``outread/parasitics.py`` reads the loads from the extracted column, coupling to ENRB
       counted twice, and ``spice/gen_netlists.py`` writes them into the generated control
       netlist.
     - ``access``, ``tests/test_parasitics.py``
   * - W6
     - The extracted capacitors stayed nominal at the cap corners.
     - minor
     - ``make pex`` writes every extracted capacitor with ``m={cap_cpara}``, and the
       ``extracted`` key points at that netlist.
     - ``access`` at ss_cold
   * - W7
     - An unknown Q passed the self-test.
     - moderate
     - The compare fails unless every bit of Q is a known match.
     - cocotb tests ``unknown_q_fails`` and ``unknown_bit_fails``
   * - W8
     - The flow timed Q with a 2.5 ns input delay while the bench delayed Q by 4.0 ns.
     - moderate
     - Q is captured in a register one clock after the read and compared a clock later. One Q
       budget (``q_budget_ns`` and ``q_hold_ns`` in ``flow/constraint.sdc``) is read by both
       the flow and the cocotb bench, which drives Q unknown between them.
     - ``flow`` (setup slack at the slow corner), ``bist``
   * - W9
     - The background held neighbouring columns equal, so a wired-AND bridge between two outputs
       passed, and no test needed the last two March elements.
     - moderate
     - Background 0x5555 XOR {16{A[0] XOR value}}. Tests with a bridge between Q3 and Q4 and two
       coupling faults that only ⇓r1w0 and the final r0 catch.
     - cocotb tests ``bridge_between_outputs``, ``coupling_seen_by_down_r1_w0`` and
       ``coupling_seen_by_last_r0``, ``tests/test_memory.py``
   * - W10
     - One planted circuit fault was caught, and the specification asks for two.
     - serious
     - The fault ``strong_pullups`` (storage pull-ups drawn 0.5/0.15 um in place of 0.15/0.5 um)
       fails the array's standby row with mismatch. The write margin with this fault stayed
       met, so it is not the row that judges it. The fault ``strong_holder`` now changes the
       layout with the schematic, so the extraction still matches and the model's fight ratio
       fails on its own figure. ``weak_access`` stays a listed miss.
     - ``[[fault]]`` entries in ``signoff/outread.toml``. In the clean-clone CI run
       ``strong_pullups`` failed the row at 1.492 uA and ``strong_holder`` at a fight ratio of
       0.720.
   * - W11
     - ``make typical`` failed on a fresh clone without the drawn column, ``make bist`` exited 0
       on failures, and antenna violations were printed but not judged.
     - serious
     - ``typical``, ``corners``, ``mc`` and ``check`` depend on ``layout``; ``make bist`` exits 1
       on a failed test; the row ``logic_antennas`` judges the flow's antenna count.
     - ``make typical`` on a fresh clone with an empty HOME, which drew the column and ended with 0 bit
       errors at tt in 338 s; ``make bist`` on a clone
       with the ``march_up`` fault applied exited 1 with 6 tests failed, and 0 on a clean one;
       ``logic_antennas`` in the clean-clone CI run
   * - W12
     - The array's standby at ff_hot was 0.902 uA nominal and 0.980 uA mean over six mismatch
       samples, with one array over 1.0 uA.
     - serious
     - The cell's leakage split was measured (``doc/notes/standby-leakage-split.rst``) and the
       read port resized (``doc/notes/read-port-resize.rst``). The bench ``leakage`` gives the
       array's standby at mean plus 3 sigma from each cell device's leakage and mismatch.
     - row ``standby_current_mismatch`` at ff_hot, and the 30-sample run of ``make mc``

After the repairs a clean-clone ``.ci/run`` with an empty HOME passed in 1531 s: SIGNOFF PASS on
the column, and SIGNOFF OPEN on the macro with only the listed fault miss open. Every binding
row was met, the array's standby with mismatch at 0.857 uA (0.9 uA row), the neighbour kick at
32.3 mV at worst (sf_hot, 50 mV row) and the model's access within 4.51 % of the transistors
(sf_hot, 15 % row). The stretch rows of Vmin and of the read energy ratio stay missed and listed.
``make mc`` gave 0.854 uA at mean plus 3 sigma over 30 samples of the macro's standby bench.

Review of the read-port change
------------------------------

The narrowed read port missed the read window (``doc/notes/read-port-resize.rst``). A clocked
read inverter, with RWL and RWLB gating the inverter's own stack in place of the transmission
gate, was drawn in a scratch copy and read by one reviewer given the specification and the plan.
The figures below are from ``access`` on the extracted column of that copy.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The specification has the read inverter drive RBL through a transmission gate. The
       clocked inverter is another cell.
     - serious
     - The change was rejected. The transmission gate stays, and the read port and the read
       path around it were resized instead.
     - ``lvs`` against the cell schematic
   * - C2
     - The clocked inverter left 472.7 ps of window slack at ss, 1.08 V, 105 C, against
       500.1 ps for the transmission-gate port before it was narrowed.
     - moderate
     - As C1. The resized transmission-gate port leaves 408.0 ps there and 422.1 ps at ss_cold.
     - ``read_window_slack``
   * - C3
     - The read starts only when both RWL and RWLB have switched, so it slips by their whole
       skew, about 49 ps.
     - minor
     - As C1.
     - ``skew``
   * - C4
     - The 0.6 um MTP that the clocked inverter needs runs into the RWLB poly (Gat.c and Gat.f,
       and an LVS short).
     - minor
     - As C1. The drawn port keeps its gates on their own poly.
     - ``drc``, ``lvs``

Review of the write-data gating
-------------------------------

The write data is gated in the control block, so that both bitlines stay high between writes
and with the clock stopped (``doc/notes/standby-worst-state.rst``). One reviewer read this
change with the specification and the plan, and ran the standby, leakage, fight and
write-timing cases on a copy.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Every cell 1, D at 0000 and every RBL held 0 drew 1.172 uA at ff_hot.
     - serious
     - Write data gated, both bitlines high between writes: 0.950 uA.
     - ``standby`` over three states
   * - G2
     - The column gained the port DB, and the benches that instantiate the column or the
       three-column leaf directly still passed the old node list, so ``fight`` failed to parse.
     - serious
     - Every direct instance drives D and DB as the control block does, both low but in a
       write.
     - ``fight``, ``rblleak``, ``skew``, ``neighbour``, ``column`` and ``model`` at every corner
   * - G3
     - With both bitlines high, all ones gives 0.997 uA nominal and 1.136 uA at mean plus
       3 sigma on the schematic cell at ff_hot, against the 0.9 uA row, and the mismatch row
       still modelled WBLB as the complement of WBL over the checkerboard alone.
     - serious
     - The ``leakage`` bench models both bitlines high and takes the worst of the three states.
       The row is listed as unmet, since three off NMOS at this kit's least leaking size already
       take 0.67 uA.
     - row ``standby_current_mismatch``, ``signoff/pending``
   * - G4
     - The gated data followed LEB, so at ss_cold the driven bitline fell 0.42 ns after WWL rose
       and ENW to the cell flipping took 1.0 to 1.15 ns, inside the plan's 1.2 ns with little
       margin.
     - minor
     - The drive starts from the buffered clock and ends on a lightly loaded not-LE, so it still
       ends only after every wordline is low. ENW to the flip is 0.91 ns at ss_cold.
     - ``function`` and ``access`` at ss_cold

The reviewer found no fault in the clock-stopped state (LE high, so both lines low), in a
no-operation cycle (WR low), in the gate polarities, or in the reads around a write at ss,
1.08 V, 105 C and -40 C. A write at 55 % clock duty was not run.

Since the row of W10 now fails on the clean design, the fault ``strong_pullups`` changes the
cell's layout with its schematic and is judged by the array's standby row on the extracted
column.
