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
The input latches power up near mid-rail, and LE, the NOR of the clock and the replica
wordlines, is slow to rise at a low supply and -40 C, so only clocking writes them in time.

The deck now clocks row 15 at 200 MHz from 1 ns and measures the third read, after two whole
cycles. The model takes the measured edge from the deck's own parameters and refuses a deck
that measures its first cycle. A measured read completes when ENR rises after its edge and has
fallen by the next one, and the sweep stops after the first supply at which it does not. That
supply and every one below it count as reads that never complete. One cycle ahead is not
enough at 0.9 V. Scratch copies of the deck at ss_cold (schematic periphery, the loads of the
extracted column), which clocked three cycles at 1.08 V and six at 0.9 V, gave:

.. list-table::
   :header-rows: 1

   * - Read
     - CLK to ENR at 1.08 V (ns)
     - CLK to ENR at 0.9 V (ns)
   * - first
     - 0.7982
     - ENR never rises
   * - second
     - 0.3833
     - ENR never rises
   * - third
     - 0.3836
     - 0.7457
   * - fourth
     -
     - 0.7447

At ss_cold ENR did not rise in six cycles at 0.85 V and 0.8 V, and neither did it at fs_hot and
0.85 V (scratch copies of the deck, same models). At ss_cold and 0.8 V LE reached only 0.45 V
in the 2.5 ns that the clock is low, so the latches never open at 200 MHz there. Both lie below
the read window's Vmin at their corner (note "Vmin set by the read window"), so they set no
figure. At fs_hot and 0.9 V the third and fourth reads agree within 2 ps (0.4789 ns and 0.4806
ns).

With the fix the error at ss_cold is 1.64 % (2.3901 ns against 2.3963 ns) where it was
17.15 %, and the bench's figures at the five corners are in "The access model", section
"Agreement with the transistors". Vmin is set by the read window at every corner.

The deck now simulates three cycles at each supply and goes further down the sweep, so the
bench takes longer than the plan's 180 s at every corner. At ss_cold the periphery deck took
59 s for 12 supplies, where it had taken 18 s for 9. The runs of the same command (extracted
column; ss_cold alone, the others two at a time):

.. list-table::
   :header-rows: 1

   * - Corner
     - Supplies simulated
     - Wall time (s)
   * - tt
     - 16
     - 210
   * - ss_cold
     - 12
     - 205
   * - ff_hot
     - 18
     - 213
   * - sf_hot
     - 18
     - 212
   * - fs_hot
     - 12
     - 192
