Standby leakage of the cell and its spread
==========================================

This note describes the cell and the standby states before the write data was gated, when WBL
followed D with the clock stopped. The present states, with both write bitlines high, and their
figures are in ``standby-worst-state.rst``.

The array's standby current at ff_hot (ff, 1.32 V, 105 C) is 0.902 uA on the extracted column
in the ``standby`` bench, against the 1.0 uA limit. Six mismatch samples of the same bench gave
a mean of 0.980 uA and one array above the limit, because local threshold spread raises the
mean of an exponential leakage. The figures below come from the ``leakage`` bench
(``signoff sim signoff/outread.toml leakage --corner ff_hot -j 2``) on the cell schematic, with
the kit's ff models at 105 C.

Where the current goes
----------------------

Every cell state is set by ``.ic`` and held through a 2 ns transient, with WWL and RWL low,
RWLB high, and WBL, WBLB and RBL driven by ideal sources. Each device terminal has its own sense
source. A device that drops less than 50 mV across its channel only passes the current of the
off device in series with it, so it keeps only its own gate and junction currents. The device
currents then add up to the supply inflows within 0.1 pA. The supply split is measured at the
pins: current that leaves the cell into a bitline or RBL held low came from VDDA, and current
that enters from a bitline or RBL held high comes from VDD through the write driver or the
holder. Currents are per cell, in nA.

================= ======= ========= ======== ============= ========= ====== ====== ======
state             pull-up pull-down write    read inverter pass gate total  VDDA   VDD
                                    access
================= ======= ========= ======== ============= ========= ====== ====== ======
Q=0, WBL=0, RBL=0 0.27    0.90      0.01     1.12          0.04      2.33   2.32   0.01
Q=0, WBL=0, RBL=1 0.27    0.90      0.01     1.12          2.59      4.88   2.30   2.57
Q=0, WBL=1, RBL=0 0.27    0.90      1.75     1.12          0.04      4.07   3.19   0.88
Q=0, WBL=1, RBL=1 0.27    0.90      1.75     1.12          2.59      6.62   3.17   3.44
Q=1, WBL=0, RBL=0 0.27    0.90      1.75     1.47          2.59      6.97   6.09   0.88
Q=1, WBL=0, RBL=1 0.27    0.90      1.75     1.47          0.01      4.39   3.51   0.88
Q=1, WBL=1, RBL=0 0.27    0.90      0.01     1.47          2.59      5.22   5.22   0.01
Q=1, WBL=1, RBL=1 0.27    0.90      0.01     1.47          0.01      2.65   2.64   0.01
================= ======= ========= ======== ============= ========= ====== ====== ======

WBLB is the complement of WBL in every state. The off devices are one pull-down (0.87 nA) and
one pull-up (0.25 nA) in every state, and one device of the read inverter: the PMOS (1.02 nA)
when Q is 0 and the NMOS (1.38 nA) when Q is 1. When WBL disagrees with Q, both write accesses
leak (0.87 nA each), one from the high storage node into its bitline (VDDA) and one from its
bitline into the low storage node (VDD). When RBL disagrees with Q, which the read inverter
drives onto its output, both devices of the pass gate leak (1.38 and 1.21 nA), from VDDA into
RBL when Q is 1 and from the holder through RBL when Q is 0.

The standby bench holds a checkerboard or its inverse. D, and so WBL, carries word 15 and RBL
holds word 0, which are complements in a checkerboard, so RBL is the complement of WBL in every
column. Each pattern puts 64 cells into each of the four states with RBL = not WBL, and the two
patterns give the same nominal sum. Nothing else on VDDA leaks: VDDA reaches only the cells in
the column netlist and only the columns in the macro. The array in that pattern:

============== ============ =========== ==========
device class   array (nA)   VDDA (nA)   VDD (nA)
============== ============ =========== ==========
pull-ups       68.6         68.6        0
pull-downs     229.8        229.8       0
write accesses 224.1        about 112   about 112
read inverter  330.6        330.6       0
pass gate      334.4        about 166   about 166
total          1187.6       910.2       277.4
============== ============ =========== ==========

The VDDA total, 0.910 uA on the schematic cell, is within 1 % of the 0.902 uA of the ``standby``
bench on the extracted column (``signoff sim signoff/outread.toml standby --corner ff_hot
-j 2``). The read port (the read inverter and the pass gate's VDDA share) carries 55 % of the
VDDA current, and the storage pair 33 %.

The figure with mismatch
------------------------

The ``leakage`` bench shifts each of the four mismatch terms of every device (threshold, width,
length and current factor) by one sigma each way, with the sigmas that the kit's mismatch
section gives for the device's size, in one transient of 324 cell copies. Each term's change
of the cell's VDDA current is fitted with a(exp(b x) - 1) through the changes at +1 and -1 sigma,
which makes it a shifted log-normal in the term. A term whose two changes have the same sign,
or lie within the solver's noise, is fitted with the parabola through the three points instead.
The mean, variance, and covariance between the two states of one cell come from a Gauss-Hermite
quadrature of the fit. Terms and cells are independent. The two patterns are summed over the
256 cells, and the worse of the two is taken with Clark's moments of the maximum of two
correlated Gaussian sums.

================================ ===========
figure (ff_hot, schematic cell)  uA
================================ ===========
nominal                          0.910
mean                             0.988
sigma                            0.0111
mean + 3 sigma                   1.022
================================ ===========

The mean is 8.6 % above the nominal figure, which matches the six samples of the ``standby``
bench on the extracted column (0.980 against 0.902 uA, also 8.6 %). The threshold terms alone
give a mean of 0.987 uA. The bench takes about 30 s on one core. The project's row on this
figure asks for at most 0.9 uA at mean + 3 sigma, which the present cell misses by 0.12 uA.

Cuts examined
-------------

Each candidate was a scratch copy of the cell netlist, run through the same bench at ff_hot,
with the read current into RBL held at the receiver's threshold (an ``outread_rx`` replica with
its input tied to its output) at ss_cold and at fs, 1.08 V, -40 C. None is committed.

======================================== ========= ========= ========== ========== ========== ==========
cell                                     nominal   mean + 3  total      read up    read down  read up
                                         (uA)      sigma     nominal    ss_cold    ss_cold    fs -40 C
                                                   (uA)      (uA)       (uA)       (uA)       (uA)
======================================== ========= ========= ========== ========== ========== ==========
present                                  0.910     1.022     1.188      19.33      39.20      22.92
clocked read inverter, same sizes        0.545     0.629     0.767      19.20      39.19      21.07
clocked read inverter, MTP 0.6/0.2 um    0.563     0.647     0.785      22.06      39.19      24.17
read NMOS at 0.2 um, MTP 0.45/0.3 um,    0.695     0.810     0.906      14.66      22.38      17.02
MRP 0.6/0.4 um, pull-ups 0.15/1.0 um
======================================== ========= ========= ========== ========== ========== ==========

In the clocked read inverter, the pass gate moves into the inverter's stacks: VDDA, MRP (gate
QB), MTP (gate RWLB) to RBL, and RBL, MTN (gate RWL), MRN (gate QB) to VSS. Its standby leakage
is one enable device, and only where RBL disagrees with Q, while each off inverter device is
stacked behind an off enable device. Sizing alone narrows the NMOS only to 0.2 um, because in
this kit a 0.15 um NMOS leaks more than a 0.2 um one (1.11 against 0.87 nA at 0.13 um
length), and lengthening an NMOS raises its leakage.

The drawn cell
--------------

The read port drawn after the review of the read-port change (``read-port-resize.rst``) gives
0.744 uA nominal, a mean of 0.825 uA and 0.857 uA at mean + 3 sigma in the ``leakage`` bench
at ff_hot (``signoff sim signoff/outread.toml leakage --corner ff_hot``, schematic cell). Of the
array's nominal current from every supply, 0.967 uA over the 256 cells of the standby patterns,
224 nA is in the write accesses, 226 nA in the read pass gate, 230 nA in the pull-downs, 69 nA
in the pull-ups and 218 nA in the read inverter.

Check against the macro
-----------------------

``make mc`` runs the macro's ``standby`` bench with 30 mismatch samples at ff_hot on the
extracted column (``signoff sim benches/mc.toml standby --corner ff_hot --samples 30``). On the
drawn design it gave a mean of 0.815 uA with a standard deviation of 0.0128 uA (least 0.787,
most 0.854 uA), so 0.8535 uA at mean + 3 sigma, against the ``leakage`` bench's 0.857 uA. The
bench's nominal run gives 0.735 uA against the ``leakage`` bench's 0.744 uA. The statistical
figure sits 0.4 % above the sampled one, and both meet the 0.9 uA row.
