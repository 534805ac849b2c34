Control wires sized for the planned column
==========================================

The control block kept two estimates from the plan's 3.6 um column pitch after the column was
drawn at 5.86 um. The latch-reopen replica row carried 11.52 fF on WWLR and RWLR, where a real
row carries 56.3 fF of WWL and 36.3 fF of RWL (16 columns of the extracted 3.52 fF and 2.27 fF).
LE and LEB carried 11.52 fF each, 58 um at 0.2 fF/um, where 16 drawn columns span 93.8 um. The
split of a repeated read's energy showed the first, and the replica's RWLR fell 38 ps ahead of
the selected RWL at tt (scratch runs of the energy and access benches, extracted column). The
replica exists so that the input latches reopen only after the real wordlines are low, so a
replica lighter than a row works against its purpose.

The replica now carries a drawn row's wires and LE and LEB 18.76 fF each. On the slice with the
extracted column (``signoff sim signoff/outread.toml``): read access at ss_cold 2.0223 ns and
window slack 593.8 ps, no bit error in ``function`` at tt, and a repeated read ratio of 56.1 %
at tt, up from 54.3 %. The latches now close later, and the hold time grew from 0 ps to
15.6 ps at sf, 1.08 V, -40 C, the largest of the ``hold`` runs at the five processes at -40 C,
sf, fs and ff at 105 C, tt at 27 C, ss at 105 C and ff at 1.08 V, -40 C. The hold margin to a
kit flip-flop launch at ff, 1.32 V, -40 C is 99.9 ps against the 50 ps of its row.

Loads of the undrawn columns
----------------------------

The slice draws one column, and until now it loaded ENR with the devices of the other 15
receivers and output latches only. Their drawn ENR wire (2.26 fF a column, of which 0.95 fF is
coupling to the receiver's ENRB) was missing, and the wires across the columns (ENR over the
output latches, LE and LEB) were still estimated at 0.2 fF/um. The drawn metal2 tracks extract
0.39 fF/um (RWL, a neighbour on one side) to 0.60 fF/um (WWL, a neighbour on either side).

``spice/gen_netlists.py`` now reads these loads from the drawn column's extraction in
``build/pex`` when it writes the slice, the macro and the control block, so that they follow
the layout. ENR gets every capacitor on the net for each of the 15 columns, with its coupling to
ENRB counted once more because ENRB switches the other way. A wire across the 16 columns takes
row 15's WWL figure per um, the upper end of that range, over 93.8 um.

.. list-table::
   :header-rows: 1

   * - load
     - before (fF)
     - now (fF)
   * - ENR wire of the other 15 columns (slice)
     - 0
     - 48.04
   * - ENR across the output latches (slice and macro)
     - 18.75
     - 56.34
   * - LE and LEB, each
     - 18.76
     - 56.34
   * - replica WWLR and RWLR
     - 56.32 and 36.32
     - 56.34 and 37.04
   * - wordlines of the other 15 columns, a row (WWL, RWL, RWLB)
     - 52.80, 34.05, 33.30
     - 52.82 to 52.86, 34.72 to 34.83, 33.77 to 33.79

The committed netlists carry these figures, and ``make generated`` (``gen_netlists.py --check``)
fails when they no longer match the drawn column. The figures are read at build time rather than
kept in a committed table, because the extraction itself is never committed and the layout will
change again, so there is exactly one source for them.

Effect on the read
------------------

The three changes of this layout revision all slow the read at ss_cold: the shield beside RBL,
these loads, and the drawn column's capacitors scaled to the cap corner
(``extracted-cap-corner.rst``). The access bench at ss_cold was run on the slice with one or two
of them left out (``signoff sim signoff/outread.toml access --corner ss_cold`` on copies of the
project, extracted column).

.. list-table::
   :header-rows: 1

   * - slice
     - t_access_ns
     - window_slack_ps
   * - before this revision (README)
     - 2.022
     - 593.8
   * - shield and cap corner, old loads
     - 2.301
     - 311.5
   * - shield and loads, nominal capacitors
     - 2.327
     - 334.4
   * - shield, loads and cap corner
     - 2.396
     - 262.1

The loads cost about 95 ps of access and 50 ps of slack, the cap corner about 70 ps of each,
and the shield, whose RBL carries 22.65 fF against 15.23 fF, about 210 ps. The window slack at
ss_cold keeps 12 ps over its 250 ps limit. An ENR inverter of twice the size
(``sg13g2_inv_16``) was tried on a copy: the slack grew to 270.9 ps but access slowed to
2.417 ns, because the NAND ahead of it then drives twice the gate load, so it was not kept.
