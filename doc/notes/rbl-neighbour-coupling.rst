RBL coupled to the next column's WBL
====================================

In the first drawn column RBL ran on metal3 at x = 4.94 um, and the next column's WBL at
5.86 um, one pitch on from its own WBL at x = 0. The two wires faced each other 0.72 um apart
over the whole array, with nothing between them. A single drawn column could not show this,
because its RBL has no write bitline on that side. On an extraction of three columns abutted at
the 5.86 um pitch, the middle RBL carried 3.23 fF to the right neighbour's WBL, out of 16.97 fF
in all. A held RBL is driven only by the weak bus holder, so every write that changes the
neighbour's bit kicks it.

The ``neighbour`` bench holds the middle column's RBL at 1 and then at 0 against 16 cells
storing the opposite value, while both neighbours write toggling data into one row after
another at 200 MHz. On that layout it gave a kick of 121.7 mV at tt (limit 50 mV), and the
receiver output did not flip.

First fix, a shield strap
-------------------------

A VDDA strap was drawn on metal3 at x = 5.40 um, 0.26 um from RBL and from the next column's
WBL, with a metal2 piece between the landing pads of RBL and of the next WBL. It took the
coupling down to 0.34 fF and the kick at tt to 17.4 mV, but RBL grew to 22.88 fF, most of it
to the strap, and the read window slack at ss_cold fell from 593.8 ps to 262.1 ps
(``control-wire-loads.rst``).

Fix, the metal3 tracks reordered
--------------------------------

The metal3 tracks of a column now run VSS, WBL, WBLB, VDDA and RBL from left to right, so the
track on the cell edge is the VSS strap and the track beside RBL across the edge is the next
column's VSS. No write bitline runs beside RBL on metal3, and the 5.40 um strap is gone.

* VSS takes the track at x = 0. Its via stack sits on the metal1 VSS rail at x = 0, with a
  metal2 pad that reaches right to x = 0.5, away from the left neighbour.
* WBL moves to x = 1.51. The access contact stays at x = 0, its metal1 landing is stretched to
  0.18 um from the Q strap, and a via1 at x = 0.2 meets a metal2 jog at the landing height
  (y = 0.45 to 0.65) that runs to the via2 under the strap.
* The read chain moved 0.05 um right for the longer pass-gate PMOS (``column-layout.rst``), so
  RBL is at x = 4.99, 0.67 um from the next column's VSS strap and 1.06 um from VDDA.

Most of what was left ran between RBL's metal1 landing and metal2 pad and the next column's WBL
landing and jog, 0.58 um to its right. A metal1 stub tied to the VSS rail, 0.16 um wide at
x = 5.445 and reaching to y = 0.71, stands between the two landings in every row. A metal2 piece
between the pads as well took the coupling to almost nothing, but added 1.5 fF to RBL, so it
was not kept.

.. list-table::
   :header-rows: 1

   * - layout
     - RBL to next WBL (fF)
     - RBL total (fF)
     - rbl_kick_mv at tt
   * - no shield, old read port
     - 3.23
     - 16.97
     - 121.7
   * - metal3 strap only, old read port
     - 0.89
     - 21.68
     -
   * - metal3 strap and metal2 piece, old read port
     - 0.34
     - 22.88
     - 17.4
   * - reordered, WBL via1 on its contact
     - 0.54
     - 16.72
     -
   * - reordered, WBL via1 0.2 um right
     - 0.49
     - 16.67
     -
   * - as above, with a metal2 VSS piece between the pads
     - 0.28
     - 18.23
     -
   * - as above, with a metal1 VSS stub and a metal2 VSS piece
     - 0.003
     - 18.74
     -
   * - as above, with the metal1 VSS stub alone (drawn)
     - 0.22
     - 17.24
     - 15.1

The capacitances are Magic's, from ``signoff extract signoff/outread_column.toml
outread_three_columns`` on each layout (middle column, every capacitor on the net, extracted
layout). The rows marked "old read port" are the earlier layouts with the 0.4/0.13 um NMOS and
0.6/0.25 um and 0.45/0.2 um PMOS of the read port. The reordered rows carry the resized read port.
The variants that were not kept were drawn in the layout script, extracted and taken out again.
The drawn layout also holds 0.06 fF from RBL to the next column's WBLB and 0.31 fF to its own
WBLB. RBL to either write bitline of the left column is below 0.001 fF. Of RBL's 17.24 fF,
5.46 fF is to VSS and 2.44 fF to VDDA.

The kicks are from ``signoff sim signoff/outread.toml neighbour --corner C --samples 0 -j 2`` on
the extracted three columns, with the capacitors at the cap corner. On the drawn layout the
receiver output never flipped.

.. list-table::
   :header-rows: 1

   * - corner
     - rbl_kick_one_mv
     - rbl_kick_zero_mv
     - rxo_flips
   * - tt
     - 15.05
     - 15.01
     - 0
   * - ss_cold
     - 13.32
     - 12.01
     - 0
   * - ff_hot
     - 15.64
     - 24.31
     - 0
   * - sf_hot
     - 13.10
     - 32.46
     - 0
   * - fs_hot
     - 12.82
     - 21.14
     - 0

The larger kick holding a 0 at the hot corners is mostly where the held 0 starts, 20 to 31 mV
above VSS, since the longer holder NMOS (0.15/8 um) holds it less firmly against the leakage of
16 cells.
