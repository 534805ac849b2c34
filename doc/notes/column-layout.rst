Column layout
=============

The drawn column holds the 16 cells of one bit on WBL, WBLB and RBL, with the receiver
``outread_rx`` and the write driver ``outread_wdrv`` at its foot. It is drawn by
``layout/outread_column.tcl`` in Magic, and ``make layout`` writes
``build/gds/outread_column.gds``. Coordinates below are in um, with x across the column and y
along it, and y = 0 at the centre of row 0's VSS rail.

Array
-----

Each cell is 6.01 um wide (x from -0.26 to 5.75) and 2.6 um tall. Row r occupies y from 2.6 r
to 2.6 (r + 1). The odd rows are mirrored about the horizontal axis, so every VSS and VDDA rail
(metal1, 0.3 um wide) lies on a row boundary and is shared by the two rows beside it, as are
the substrate tie under each VSS rail and the n-well tie under each VDDA rail. The bitlines and
the supply straps run along the column on metal3, and the wordlines cross each cell on metal2,
0.2 um wide at 0.41 um pitch, over the full 6.01 um.

The VSS strap runs on the cell edge, so that the metal3 track beside RBL across the edge is the
next column's VSS and RBL never runs beside a write bitline. WBL leaves its access contact at
x = 0 through a via1 at x = 0.2 and a metal2 jog at y = 0.45 to 0.65 to its strap at x = 1.51.
In every row a metal1 stub, 0.16 um wide at x = 5.595, runs from the VSS rail up to y = 0.71
between RBL's landing and the next column's WBL landing. The reason and the coupling it removes
are in ``rbl-neighbour-coupling.rst``.

The read port sits right of the storage chain: the read inverter (MRN 0.2/0.13, MRP 0.6/0.35)
on contacts at x = 3.73 and 4.46 and the pass gate (MTN 0.3/0.13, MTP 0.45/0.3) on contacts at
4.46 and 5.14, with their gates at x = 4.095 and 4.80. Each contact keeps 0.11 um (Cnt.f) from
the 0.35 um and 0.3 um PMOS gates beside it. RWL and RWLB reach the pass gate through poly from
contacts at x = 5.545, 0.18 um of metal1 clear of RBL's metal1 strap. The storage pair (PMOS
0.15/0.5, NMOS 0.2/0.13) and the write accesses (0.2/0.13) are as first drawn. The read port's
earlier sizes, and the longer read gates that widened the pitch from 5.86 um by 0.15 um, are in
``read-port-resize.rst``.

.. list-table::
   :header-rows: 1

   * - net
     - layer
     - position
   * - VSS, WBL, WBLB, VDDA, RBL
     - metal3, 0.2 um wide
     - x = 0, 1.51, 3.02, 3.73, 5.14
   * - VSS stub between the landings
     - metal1, 0.16 um wide
     - x = 5.595, y = 0 to 0.71 from each VSS rail
   * - RWL, WWL, RWLB of an even row r
     - metal2, 0.2 um wide
     - y = 2.6 r + 1.06, + 1.47, + 1.88
   * - RWL, WWL, RWLB of an odd row r
     - metal2, 0.2 um wide
     - y = 2.6 (r + 1) - 1.06, - 1.47, - 1.88

Foot
----

The receiver sits directly below the array and shares row 0's VSS rail. Its n devices hang from
that rail, and its p devices stand on a VDD rail at y = -3.0. The write driver is mirrored below
the VDD rail, with its own VSS rail at y = -9.62, and the driver's p devices share the receiver's
n-well. It holds two inverters of 1.2/0.13 and 0.6/0.13 um, on DB at x = 0.505, which drives
WBL, and on D at x = 2.095, which drives WBLB. From left to right the receiver holds the local ENR inverter, the RBL inverter and the
bus holder.

.. list-table::
   :header-rows: 1

   * - devices
     - W/L (um)
     - gate position
   * - MEP, MEN (ENR inverter)
     - 0.3/0.13, 0.15/0.13
     - x = 0.545
   * - MRP, MRN (RBL inverter)
     - 0.45/0.13, 0.9/0.13
     - x = 1.115
   * - MHPL, MHP, MTP (receiver's p row)
     - 0.15/1, 0.15/0.13, 0.15/0.13
     - x = 2.63, 3.375, 3.945
   * - MTN (receiver's n row)
     - 0.15/0.13
     - x = 4.515
   * - MHN, MHNL (strip at x = 5.215)
     - 0.15/0.13, 0.15/8
     - y = -1.05, and y = -1.4 to -9.4

The holder's p stack and MTP share one strip of p diffusion. It runs from the VDD contact at
x = 1.91 through MHPL and MHP, which meet at HP without a contact, to the HOLD contact at
x = 3.66, and through MTP to the RBL contact at x = 4.23. MHNL's 8 um gate cannot lie across
the column, so MHN and MHNL sit on one strip of n diffusion, 0.15 um wide, along the right edge.
The strip leaves the HOLD contact at (4.80, -0.55), which MTN shares, and ends at a source
contact on the driver's VSS rail, which lies 3 um below the driver's n devices because of it.
HN is the stretch of strip between the two gates and has no contact. The foot's n-well spans
x from -0.26 to 4.69 and y from -4.95 to -1.84, where it encloses the receiver's 0.45 um PMOS by
0.31 um (NW.c). The strip keeps 0.46 um from the n-well of a column abutted on its right, which
starts at x = 5.75 (NW.d asks for 0.31 um).

The two long devices are always on. MHNL's gate has a poly contact under the VDD rail at
x = 4.92, and MHPL's gate continues on poly down to a contact on the bottom VSS rail at
x = 2.83.

RBL comes down from the array on metal3, jogs from x = 5.14 to 4.23 and drops through via stacks
onto the RBL contacts of MTN and MTP. Metal1 takes it from the n contact to the RBL inverter's
gate. HOLD runs on metal1 from the n contact to x = 5.33, down the right edge to y = -1.9 and
back to the p contact. RXO runs on metal2 at y = -1.9 from the RBL inverter's drains past the
contact on MHP's gate to x = 4.92, where it rises to the contact on MHN's gate at y = -1.05. ENR
and ENRB cross the receiver on metal2 at y = -1.46 and -1.05. The foot's n-well is tied at
(3.6, -3.8), right of the driver, and the bottom VSS rail carries a substrate tie at x = 3.5.

Ports
-----

Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - where
   * - WWL0 to WWL15, RWL0 to RWL15, RWLB0 to RWLB15
     - metal2
     - each row's track, at the left edge
   * - VSS
     - metal3
     - the strap at x = 0
   * - VDDA
     - metal3
     - the strap at x = 3.73
   * - VDD
     - metal1
     - the foot's rail at y = -3.0
   * - ENR
     - metal2
     - the receiver's ENR track at y = -1.46
   * - RXO
     - metal1
     - the receiver output at x = 1.40
   * - D, DB
     - metal1
     - the inputs of the WBLB and the WBL inverter

Size
----

.. list-table::
   :header-rows: 1

   * - dimension
     - value
   * - width, the pitch across (cell edge to cell edge)
     - 6.01 um
   * - row pitch along the column
     - 2.6 um
   * - array, 16 rows
     - 41.6 um
   * - foot, row 0's VSS rail centre to the bottom VSS rail centre
     - 9.62 um
   * - height between the outer rail edges (y from -9.77 to 41.75)
     - 51.52 um
   * - bounding box, with the pSD of the two end ties (y from -9.80 to 41.78)
     - 6.01 by 51.58 um
   * - area
     - 310.00 um²
   * - three-column leaf, bounding box and area
     - 18.03 by 51.58 um, 929.99 um²

The foot grew by 3 um with the holder's 0.15/8 um NMOS, and the pitch by 0.15 um with the
longer gates of the read port. The areas are the figures ``outread_column.area_um2`` (309.9958)
and ``outread_three_columns.area_um2`` of ``signoff run signoff/outread_column.toml``, run on the
GDS of ``make netlist layout pex`` of the drawing described here, which ended in SIGNOFF PASS.
The same run found no violation in the kit's KLayout decks on the column and on the
three-column leaf, matched both to their schematics in LVS (174 devices and 55 ports for the
column, with the ten devices of ``outread_rx``, and 522 devices and 63 ports for the leaf), and
caught the planted ``swapped_rwl`` fault. The project's rule script (``python3 -m
outread.rules``, run by ``make layout`` on both GDS files) reports no violation.

Three columns abutted at the pitch in the same orientation form the leaf
``outread_three_columns``, drawn by the same script into
``build/gds/outread_three_columns.gds``. Its schematic is three ``outread_column`` instances
that share the wordlines and supplies, with their own D, DB, ENR and RXO (ENR0 to ENR2), because
ENR does not cross the cell edge. The column configuration checks it with DRC and LVS, so that
every shared edge is checked, and the ``neighbour`` bench simulates its extraction.

Capacitance
-----------

Every figure here is of the extracted layout as drawn now, from the netlists that the pex check
of the sign-off run above wrote (``netlists/outread_column.spice`` and
``netlists/outread_three_columns.spice`` in the run's folder, the same capacitors as
``build/extracted`` after ``make pex``). Magic extracts wire capacitance only (metal and poly),
and gate and junction capacitance come from the device models. A net's figure is the sum of
every capacitor in that netlist with the net on either terminal, whatever the other terminal is
(VSS, which is also the substrate, VDD, VDDA or another signal). A coupling between two of the
nets below is therefore counted in both. The figures are nominal, before the cap corner factor.

.. list-table::
   :header-rows: 1

   * - net
     - total (fF)
     - to VSS, VDD and VDDA (fF)
     - to other signals (fF)
   * - RBL
     - 15.27
     - 7.05
     - 8.22
   * - WBL
     - 14.42
     - 5.82
     - 8.60
   * - WBLB
     - 11.20
     - 5.76
     - 5.44
   * - RWL8
     - 2.47
     - 0.32
     - 2.15
   * - RWLB8
     - 2.29
     - 0.40
     - 1.89
   * - WWL8
     - 3.59
     - 0.37
     - 3.23
   * - HOLD (``xrx_hold``)
     - 0.83
     - 0.36
     - 0.47

Row 8 stands for every row. Over the 16 rows RWL ranges from 2.467 to 2.475 fF, RWLB from 2.291 to
2.294 fF and WWL from 3.593 to 3.595 fF. Of a row's WWL figure, 1.38 fF is coupling to its RWL and
1.38 fF to its RWLB, the neighbouring metal2 tracks. The largest part of HOLD's figure to other
signals is 0.23 fF to RXO, the holder's own input. The whole column carries 147.94 fF of wire
capacitance (``outread_column.wiring_fF`` of the sign-off run above), and the three-column leaf
444.89 fF.

RBL is split below for the column alone and for the middle column of the three-column leaf,
where both neighbours are drawn. The left column's write bitlines lie a whole cell away from
the middle RBL, and the next column's VSS strap stands between RBL and the next column's WBL on
metal3 (``rbl-neighbour-coupling.rst``).

.. list-table::
   :header-rows: 1

   * - RBL to
     - column alone (fF)
     - middle of three columns (fF)
   * - VSS
     - 4.70
     - 5.47
   * - VDDA
     - 2.14
     - 2.23
   * - VDD
     - 0.20
     - 0.20
   * - its own WBLB
     - 0.29
     - 0.29
   * - the next column's WBL
     -
     - 0.21
   * - the next column's WBLB
     -
     - 0.06
   * - the left column's WBL and WBLB
     -
     - below 0.001
   * - the 48 wordlines
     - 5.25
     - 5.53
   * - the cells' read nodes and the receiver's own nodes
     - 2.68
     - 2.89
   * - total
     - 15.27
     - 16.89

WBL, between the VSS strap and WBLB since the tracks were reordered, carries 5.25 fF to VSS and
1.55 fF to WBLB, against 7.94 fF in all before the reordering. In the middle of the leaf it
carries 15.43 fF, 5.97 fF of it to VSS. It is driven by the write driver, so only the write is
slower.

In the macro configuration the column and the three-column leaf are simulated from
``build/pex``, which ``make pex`` writes from Magic's extraction with every capacitor scaled by
the kit's cap corner factor (``extracted-cap-corner.rst``). The slice and the macro netlists take
the wire loads of the columns that they do not draw from the same file.

Column bench
------------

The ``column`` bench simulates the extracted column alone, writes every row and reads it back in
both polarities, and prints ``bit_errors``. In the sign-off run above it found no bit error in
33 bits at tt, ss_cold and ff_hot.

The 33 bits are the 16 rows read once in each polarity and one read of row 0 ahead of the first
read of a 1, which is scored like the others.
