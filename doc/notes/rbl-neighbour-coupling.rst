RBL coupled to the next column's WBL
====================================

RBL ran on metal3 at x = 4.94 um, and the next column's WBL at 5.86 um, one pitch on from its
own WBL at x = 0. The two wires faced each other 0.72 um apart over the whole array, with nothing
between them. A single drawn column could not show this, because its RBL has no write bitline on
that side. On an extraction of three columns abutted at the 5.86 um pitch, the middle RBL
carried 3.23 fF to the right neighbour's WBL, out of 16.97 fF in all. A held RBL is driven only
by the weak bus holder, so every write that changes the neighbour's bit kicks it.

The ``neighbour`` bench holds the middle column's RBL at 1 and then at 0 against 16 cells
storing the opposite value, while both neighbours write toggling data into one row after
another at 200 MHz. On the unshielded layout it gave a kick of 121.7 mV at tt (limit 50 mV), and
the receiver output did not flip.

Fix
---

A VDDA strap now runs on metal3 at x = 5.40 um, halfway between RBL and the cell edge, with
0.26 um to RBL and to the next column's WBL. It is tied to every VDDA rail through a via stack.
The strap alone left 0.89 fF, most of it between the metal2 landing pads of RBL and of the next
WBL (the strap is on metal3 only). A metal2 piece at the same x, 0.2 um wide, between the pads
and tied to the strap, took the coupling down to 0.34 fF, about the 0.31 fF that RBL has to its
own WBLB. The pitch, the row height and the area are unchanged. RBL gains 7.4 fF to VDDA, which
slows the read a little (see the access figures in the README).

.. list-table::
   :header-rows: 1

   * - layout
     - RBL to next WBL (fF)
     - RBL total (fF)
     - rbl_kick_mv at tt
   * - without the shield
     - 3.23
     - 16.97
     - 121.7
   * - metal3 strap only
     - 0.89
     - 21.68
     -
   * - metal3 strap and metal2 piece
     - 0.34
     - 22.88
     - 17.4

The capacitances are Magic's, from ``signoff extract signoff/outread_column.toml
outread_three_columns`` on each layout (middle column, every capacitor on the net). The kicks
are from ``signoff sim signoff/outread.toml neighbour --corner tt`` on the extracted three
columns. The unshielded run was made on a copy of the project with the shield's lines taken out
of the layout script.
