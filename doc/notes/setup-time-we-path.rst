Setup time set by the WE path
=============================

With every input switched 0.30 ns before CLK rising, a scratch run of the slice schematic at ss_cold
(1.08 V, -40 C) showed the latched write select WR falling only 23 ps before the buffered clock
reached the ENW gate, in a read that followed a write. The address path had 111 ps left before
ENR. The WE path runs through the input latch (about 0.24 ns at ss_cold) and the select gate
(about 0.15 ns), and it must settle ahead of the clock buffer output rather than ahead of ENR,
so it and not the address sets the setup time. At tt the same run left 136 ps.

The setup time is 0.40 ns at every corner, which adds 100 ps to each of these margins. The
``access`` bench switches CE, WE, A and D exactly t_su before CLK rising at every corner and
checks every read, including one that exposes a write pulse into the row being read.
