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
