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
     - ``function`` at every corner, inputs from flip-flops (hold case). The crossing run at
       ff, 1.32 V, -40 C is not run yet (pending).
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
     - ``rblleak`` and ``fight`` benches, not built yet (pending). The holder sizes were set
       from a DC run of one cell and the receiver at all five corners and at ss, 105 C.
   * - R7
     - March C- on a held RBL expects equal data in consecutive reads, so a row with a dead
       read path returns the held value and passes.
     - serious
     - Row-stripe data background (data XOR A0) in the self-test, and a held-RBL fault on an
       inner row in the model's memory.
     - ``bist`` bench, not built yet (pending).
   * - R8
     - The planted logic fault (down elements counting up) passes on a fault-free memory and
       on single-cell faults.
     - serious
     - The model's memory injects coupling faults both ways and an address-decoder fault, and
       the bench checks each element's address order.
     - ``bist`` bench and its fault entry, not built yet (pending).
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
     - ``signoff/outread_column.toml``, not built yet (pending).
   * - R11
     - A slice with 15 full cells on each row and a 288-cycle walking one took about 22 min a
       corner.
     - serious
     - Wordline loads are the four gate-connected devices of a cell (``outread_wlcap``), the
       walking one is 32 cycles, energy uses 2 x 8 reads, each bench has a CPU budget, and the
       transient benches use KLU, without which every run at -40 C took two to three times
       longer.
     - the CI wall time that ``.ci/run`` prints. The function, access, power and energy benches
       are still over their CPU budgets (pending).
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
