Array standby in the worst reachable state
==========================================

The standby limit holds in every state that the pins can reach with the clock stopped. The
``standby`` bench had held only the checkerboard and its inverse, with D at word 15 and RBL at
word 0, which are complements in every column. It now also holds all ones, where every cell
stores 1, D carries 0000 and every RBL holds 0, as after a read of a word of zeros followed by
writes of FFFF to every row.

Failure
-------

In that state the array drew 1.172 uA at ff_hot against the 1.0 uA limit, and the checkerboard
0.735 uA (``signoff sim signoff/outread.toml standby --corner ff_hot``, macro with the extracted
column). The input latches are transparent while CLK is low, so the write drivers followed D
and held WBL low and WBLB high. Each cell then leaked from VDDA through its off write access
from the high storage node into WBL, and through its off pass gate from the read inverter's
high output into RBL, on top of its storage pair and read inverter. The checkerboard never put
a cell into both states at once, because RBL and WBL disagreed in every column.

Fix
---

The write data is gated in the control block. The latched D of each bit reaches its column as
two lines, D and DB, which are both low except in a write, from the input latches closing after
CLK rising until they reopen after every wordline is low. The write driver is two inverters on
those lines, and its input inverter was removed from the column. Both bitlines of every column
therefore stay at VDD between writes and with the clock stopped, whatever the pins hold. A high
storage node then faces a high bitline, and the low node's access is fed from VDD through the
write driver, so no write access leaks from VDDA in standby.

.. list-table::
   :header-rows: 1

   * - state (ff_hot, macro, extracted column)
     - array before (uA)
     - array now (uA)
     - whole macro now (uA)
   * - checkerboard and its inverse
     - 0.735
     - 0.623
     - 3.158
   * - all ones, RBL held 0
     - 1.172
     - 0.950
     - 3.504

The figures before the change are from ``signoff sim signoff/outread.toml standby --corner
ff_hot``, and those after it from the clean-clone CI run. All ones sets the figure. Its remaining VDDA current is the pass gate into
the held 0, the read inverter's off NMOS, the off pull-down and the off pull-up of every cell.
The whole macro rises in the checkerboard, because the low node's access leakage now comes from
VDD in every cell and the gating cells leak too.

In a write the wordline can rise before the driven bitline falls. The gated data is started by
the buffered clock and ended by a lightly loaded inverse of the latch enable, once every
wordline is low. In scratch copies of the ``access`` deck on the slice with the extracted column,
WWL of the far row rose 0.09 ns before WBLB fell at ss_cold and 0.03 ns before it at ff_hot, so
the written row saw both bitlines high for that time. Every bit of the row is written in the
same cycle. At ss_cold the cell flipped 0.91 ns after ENW rose and 1.77 ns before WWL fell, and
both bitlines were high again 1.86 ns after WWL fell, 0.13 ns before the next CLK rising. With
the gated data ended by LEB itself, the bitline had fallen 0.42 ns after WWL rose, and ENW to
the cell flipping took 1.15 ns against the plan's 1.2 ns.

Cost
----

The average power at tt rose from 288.3 to 371.0 uW (limit 400 uW, clean-clone CI run, macro
with the extracted column). Every write now pulls one bitline of each of the 16 columns low and
restores it, and the enable WDE with its 32 gates switches on every write. The split between
these was not measured. Read access and the read window moved by less than 17 ps at every corner.
The walk testbench stopped on 'timestep too small' at fs_hot, 166 ns into the run, with its
0.2 ns step, and now runs with a 0.1 ns step.

With mismatch
-------------

The ``leakage`` bench takes its statistical figure over the same three states and now models
both bitlines high in each of them. At ff_hot on the schematic cell it gives 0.997 uA nominal,
a mean of 1.091 uA and 1.136 uA at mean plus 3 sigma in all ones, against the project's 0.9 uA
row, while the checkerboard gives 0.724 uA there. The row is listed as unmet. ``make mc`` ran 30
samples of the macro's ``standby`` bench on the extracted column (``signoff sim benches/mc.toml
standby --corner ff_hot --samples 30``): a mean of 1.037 uA with a standard deviation of
0.0164 uA, 1.086 uA at mean plus 3 sigma, from 0.989 to 1.067 uA. So 29 of the 30 arrays drew
more than the specification's 1.0 uA in all ones, whose row is judged nominal and is met. With both
bitlines high, the cell's VDDA current in all ones is three NMOS off with the full supply
across them (pull-down, read inverter and pass gate) and two PMOS (pass gate and pull-up). In
this kit the least leaking NMOS is 0.2/0.13 um, at 0.87 nA at ff_hot, since a narrower one leaks
more and a longer one leaks more, so three of them already take 0.67 uA of the array.
