Wordline load of the other 15 columns
=====================================

The slice stood in for the 15 columns beside the drawn one with 240 ``outread_wlcap``
instances, four wordline-gated devices each, which were about 40 % of its devices and of its
run time. A row's 15 loads are now one ``outread_wlload``, whose four kit devices carry the
kit's own m of 15 (passed to the device model as its multiplier, never on an own subcircuit),
and the replica row in the control block uses one ``outread_wlload`` and one ``outread_wlcap``.

A scratch deck drove one row driver into its wire and either 16 separate ``outread_wlcap`` or
one ``outread_wlload`` and one ``outread_wlcap``, at tt and at ss_cold. WWL, RWL and RWLB
switched at the same times in both to the femtosecond, on and off: at ss_cold RWL rose 350.1 ps
and RWLB fell 356.0 ps after ENR, and WWL rose after 211.4 ps. The copies share one mismatch
draw, which a load does not need.

The same was done for ENR. The slice loaded it with 15 receivers and 15 output latches, 300
devices of which only the enable gates and their local inverters see ENR. They are now one
``outread_enrload``, ten kit devices with m of 15, whose terminals off ENR sit where an idle
column holds them. A scratch deck drove ENR from a kit ``sg13g2_buf_4`` into its 11.52 fF wire,
one full receiver and output latch, and either the 15 separate pairs or the one load. ENR rose
151.4 ps and 151.9 ps after the buffer's input at ss_cold and fell after 134.4 ps and 135.0 ps,
and at ff_hot it rose after 79.5 ps and 79.7 ps and fell after 67.9 ps and 68.2 ps, with the 10
to 90 % edges within 0.6 ps. The access bench at ss_cold then took 91 s of CPU a run, against
159 to 185 s with the full loads and 240 wordline loads.
