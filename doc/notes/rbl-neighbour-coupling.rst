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
* The read chain moved right with the read port's longer gates, first by 0.05 um to x = 4.99 at
  the 5.86 um pitch, and then by 0.15 um with the pitch (``read-port-resize.rst``). As drawn now,
  RBL is at x = 5.14 on a 6.01 um pitch, 0.67 um from the next column's VSS strap and 1.21 um
  from VDDA, edge to edge.

Most of what was left ran between RBL's metal1 landing and metal2 pad and the next column's WBL
landing and jog, 0.58 um to its right at either pitch. A metal1 stub tied to the VSS rail,
0.16 um wide and reaching to y = 0.71, stands between the two landings in every row, now at
x = 5.595 (5.445 on the 5.86 um pitch). A metal2 piece between the pads as well took the
coupling to almost nothing, but added 1.5 fF to RBL, so it was not kept.

.. list-table::
   :header-rows: 1

   * - layout
     - RBL to next WBL (fF)
     - RBL total (fF)
     - rbl_kick_mv at tt
   * - no shield, first read port, 5.86 um
     - 3.23
     - 16.97
     - 121.7
   * - metal3 strap only, first read port, 5.86 um
     - 0.89
     - 21.68
     -
   * - metal3 strap and metal2 piece, first read port, 5.86 um
     - 0.34
     - 22.88
     - 17.4
   * - reordered, WBL via1 on its contact, narrowed port, 5.86 um
     - 0.54
     - 16.72
     -
   * - reordered, WBL via1 0.2 um right, narrowed port, 5.86 um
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
   * - as above, with the metal1 VSS stub alone
     - 0.22
     - 17.24
     - 15.1
   * - metal1 VSS stub alone, present read port, 6.01 um (drawn now)
     - 0.21
     - 16.89
     - 15.7

The capacitances are Magic's, of the middle column with every capacitor on the net (extracted
layout). The rows of earlier layouts are from ``signoff extract signoff/outread_column.toml
outread_three_columns`` on each layout in its turn. The "first read port" is the 0.4/0.13 um NMOS
and the 0.6/0.25 um and 0.45/0.2 um PMOS, and the "narrowed port" the 0.2/0.13 um NMOS and the
0.4/0.25 um and 0.3/0.25 um PMOS. The variants that were not kept were drawn in the layout
script, extracted and taken out again.

The last row is the layout as drawn now, with the read port of ``read-port-resize.rst`` (MRN
0.2/0.13, MTN 0.3/0.13, MRP 0.6/0.35, MTP 0.45/0.3). Its capacitances are from the pex check of
``signoff run signoff/outread_column.toml`` on that drawing (``netlists/outread_three_columns.spice``
in the run's folder, SIGNOFF PASS). There the middle RBL carries 0.21 fF to the next column's WBL,
0.06 fF to its WBLB and 0.29 fF to its own WBLB, and below 0.001 fF to either write bitline of
the left column. Of its 16.89 fF, 5.47 fF is to VSS and 2.23 fF to VDDA. The column alone, with
no neighbour drawn, carries 15.27 fF on RBL (``column-layout.rst``).

The kicks of the drawn layout are from ``signoff sim signoff/outread.toml neighbour --corner C
--samples 0``, one corner at a time on that drawing, on the extracted three columns with the
capacitors at the cap corner. The receiver output never flipped.

.. list-table::
   :header-rows: 1

   * - corner
     - rbl_kick_one_mv
     - rbl_kick_zero_mv
     - rxo_flips
   * - tt
     - 15.35
     - 15.65
     - 0
   * - ss_cold
     - 13.64
     - 12.41
     - 0
   * - ff_hot
     - 16.53
     - 25.47
     - 0
   * - sf_hot
     - 13.22
     - 32.26
     - 0
   * - fs_hot
     - 13.32
     - 21.74
     - 0

The larger kick holding a 0 at the hot corners is mostly where the held 0 starts, 20 to 30 mV
above VSS, since the longer holder NMOS (0.15/8 um) holds it less firmly against the leakage of
16 cells. The narrowed port on the 5.86 um pitch gave kicks within 1.2 mV of these at every
corner.
