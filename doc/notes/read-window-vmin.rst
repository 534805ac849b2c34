Vmin set by the read window
===========================

The first margin model counted only the cell's write margin, hold SNM and fight, and gave Vmin
0.512 V at tt. A read at that supply never completes. The periphery deck of the access model,
run over a whole 200 MHz cycle at each supply (model bench, ``signoff sim signoff/outread.toml
model --corner tt -j 2``, control block and row decoder schematic), gave at tt:

.. list-table::
   :header-rows: 1

   * - VDD (V)
     - CLK to ENR (ns)
     - ENR high (ns)
     - ENR to half drive of the far pass gate (ns)
   * - 1.2
     - 0.208
     - 2.479
     - 0.292
   * - 0.9
     - 0.439
     - 2.434
     - 0.617
   * - 0.85
     - 0.599
     - 2.344
     - 0.746
   * - 0.8
     - 2.112
     - 0.926
     - after the clock falls
   * - 0.75
     - ENR never rises in the cycle
     -
     -

The read window and the held RBL now enter the bit-fail sum beside the three cell margins. At tt
the read of a rising RBL just misses ENR's high time at 0.90 V (a read margin of -0.002 in ln)
and passes at 0.95 V with 0.31, so Vmin is 0.917 V. It is 1.054 V at ss_cold, 0.783 V at ff_hot,
0.905 V at sf_hot and 0.872 V at fs_hot, each set by the read window. The cell's margins alone
would give 0.512 V at tt and 0.660 V at ss_cold, and 0.524 V or less elsewhere. The held RBL
does not fail anywhere. Its nominal ratio of holder current to the leakage of 16 cells is at
least 18 over the sweeps of the five corners, the least at sf_hot and 0.50 V.

Below about 0.85 V at tt the control block's clock path to ENR slows so steeply that ENR rises
late in the high phase or not at all, and the far wordline takes a further 0.6 to 0.9 ns. A
lower Vmin would need a faster clock-to-wordline path at low supply, or a longer high phase of
the clock than the 2.5 ns of the 200 MHz benches. No change to the circuit was made. The stretch
row ``model_vmin`` (at most 0.9 V) is missed at tt, ss_cold and sf_hot, and met at ff_hot and
fs_hot.
