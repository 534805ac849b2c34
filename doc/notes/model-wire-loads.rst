Model wire loads behind the slice
=================================

Two loads of the access model had not followed the slice when the slice began to take its
loads from the drawn column's extraction (``control-wire-loads.rst``) and its capacitors began
to follow the cap corner (``extracted-cap-corner.rst``).

The periphery deck still loaded ENR with a typed-in 18.75 fF, the old estimate of the wire
across the output latches. The slice carries 107.58 fF at the nominal corner: 56.34 fF across
the latches, 48.04 fF for the ENR wire of the 15 undrawn columns and 3.20 fF in the drawn
column. LE and LEB were already right, because the deck includes the generated control block.

The model also summed the extracted capacitors at their nominal value and dropped their
``m={cap_cpara}``, so RBL's wire read 22.654 fF at ss_cold against the 24.919 fF that the slice
simulates under ``cap_wcs``. Only :math:`C_{wire}` was affected (the figure ``rbl_wire_ff`` and
the extra load of ``make model``), because :math:`C_{RBL}(V)` is simulated on the extracted
column under the corner header.

The model now reads ``cap_cpara`` from the corner header and applies each capacitor's own
``m``, and it takes ENR's load from the generated slice netlist and from the netlist
generator's rule for one column. The deck defines no load of its own, and the model fails when
the slice loads ENR with a cell that the deck does not carry.

With both loads in place the model's clock to ENR at tt is 0.2449 ns, the slice's 0.2447 to
0.2456 ns (``signoff sim signoff/outread.toml model --corner tt``, extracted column), where it
read 0.2084 ns before.

Clock to ENR at ss_cold
-----------------------

At ss_cold the same runs give the model 0.7982 ns from clock to ENR against the slice's 0.386
ns, which is the whole of the access error of 17.15 % (2.8072 ns against 2.3963 ns), since ENR
to the far wordline agrees (0.5169 ns against 0.516 ns). The error was there before the loads
changed (0.7408 ns), hidden in part by the light ENR.

The cause is the periphery deck, not the loads. It ramps the supplies over 0.5 ns and clocks
at 1 ns, and at ss_cold the input latches have not settled by then. With LE, RD, CEL and WEL
saved in a scratch copy of the deck at 1.08 V, LE stood at 0.59 V and the latched CE and WE at
0.53 V and 0.45 V at the clock edge, so RD and ENRB resolved only 0.6 ns after it. With the
first clock edge at 2 ns, clock to ENR at 1.08 V was 0.3832 ns, within 3 ps of the slice.

A fixed lead is not enough at the lower supplies of the sweep. At 0.9 V ENR did not rise with
the edge at 4 ns and took 0.7443 ns with it at 8 ns, and at 0.8 V it did not rise with 8 ns.
The deck needs a cycle that settles the latches before the one it measures, and until then the
model's clock to ENR at ss_cold and its read Vmin there are pessimistic. This is not fixed yet.
