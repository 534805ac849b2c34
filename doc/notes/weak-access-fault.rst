Planted fault with weak write accesses not caught
=================================================

The planted fault draws the cell's two write accesses at the pull-ups' size, 0.15/0.5 um, in
place of 0.2/0.13 um, and was meant to fail the write margin. It does not. With the patch the
``bwm`` bench at ss_cold gave 358.8 mV at mean minus 3 sigma of 30 samples, against 295.8 mV
without it (``signoff sim signoff/outread.toml bwm --corner ss_cold --samples 30``, schematic).
The worst of 30 samples was still 287.9 mV at 0.15/1.0 um and 130.3 mV at 0.15/2.0 um.

The cause is the NMOS of this PDK, whose threshold falls as its length grows (its off current at
ff_hot is 3.7 nA/um at 0.13 um and 19.7 nA/um at 0.3 um), while its drive at ss_cold hardly
changes. A longer access pulls its storage node down about as hard, and the access on the other
side lifts the low node further from WBLB, so the cell flips at a higher bitline voltage. The
fault entry stays in the configuration and is listed as a miss in ``signoff/pending``. The
design was not changed to catch it.
