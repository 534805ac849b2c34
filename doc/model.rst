The access model
================

``outread/model.py`` computes the read access of the far row, clock edge to Q, from short
simulations of the blocks of the read path at the corner. The command bench ``model`` runs it at
every corner of ``signoff/outread.toml`` together with the access bench on the slice with the
extracted column, and prints their difference as ``access_error_pct`` (row
``model_access_agreement``). The same blocks, simulated at every supply of the margin model's
sweep, give the read window and the held RBL that enter Vmin (``doc/margin_model.rst``).

Access
------

A read that moves RBL takes

.. math::

   t_{access} = t_{CLK \to ENR} + t_{swing} + s \left( t_{rx}(r) + t_{olat}(r) \right)

:math:`t_{swing}` is the time from ENR rising until RBL reaches the receiver's threshold
:math:`V_{th}`, found by integrating

.. math::

   \frac{dV_{RBL}}{dt} = \frac{I_{cell}(V_{RBL}, w(t)) + I_{hold}(V_{RBL})}{C_{RBL}(V_{RBL}) + (k - 1)\,C_{wire}}

from the rail that RBL held. :math:`w(t)` is the drive of the selected cell's pass gate after ENR
rises, the lower of RWL and VDD less RWLB at the far column, so the later of the two wordlines
sets it. :math:`k` is the RBL load against the drawn one. A swing that settles short of
:math:`V_{th}` is infinite, and so is the access.

The receiver and the output latch are characterised against RBL's slope through the threshold.
At load :math:`k` the slope is

.. math::

   \dot V_{th} = \frac{\left| I_{cell}(V_{th}, V_{DD}) + I_{hold}(V_{th}) \right|}{C_{RBL}(V_{th}) + (k - 1)\,C_{wire}}

and :math:`t_{rx}` and :math:`t_{olat}` are interpolated at
:math:`r = \dot V_{th} \, V_{DD,rx} / V_{DD}`, linearly in its logarithm and extrapolated from
the outer pair. :math:`V_{DD,rx}` is the supply at which the receiver was characterised, so the
slope is compared as a fraction of the supply. The worse of rising and falling data is the
access, and the error is the worse of the two edges against the transistors.

At the corner's supply :math:`s = 1`. At another supply of the sweep the receiver and latch
tables of the corner are used, scaled by :math:`s`, the periphery's clock to ENR at that supply
over the one at the corner. The drawn RBL's capacitance is taken at the same fraction of the
supply, and the drawn receiver's threshold is the schematic receiver's at that supply, moved by
the ratio of the two at the corner.

Read window and held RBL
------------------------

The output latch is transparent while ENR is high and closes when ENR falls, so a read must
settle inside ENR's high time :math:`T_{ENR}`. At 200 MHz the clock is high for 2.5 ns, and ENR
follows both clock edges. For each edge the read margin is

.. math::

   m_{read} = \ln \frac{T_{ENR} - s \left( t_{rx} + t_{olat} \right)}{t_{swing}}

A read whose ENR never rises, whose ENR does not fall before the next clock edge, whose swing is
infinite, or whose receiver and latch alone take the whole window has a margin of minus infinity.

Between reads the receiver's holder keeps RBL at the last value read, against the leakage of the
column's cells that store the other value. For RBL held at each rail the margin is

.. math::

   m_{held} = \ln \max_{V} \frac{\left| I_{hold,on}(V) \right|}{16 \, \left| I_{leak}(V) \right|}

over the RBL levels between the held rail and :math:`V_{th}`, where :math:`I_{hold,on}` is the
current of the engaged holder and :math:`I_{leak}` that of one unselected cell storing the other
value, both towards their own rail. The holder keeps the level wherever the ratio exceeds 1. All
16 cells are counted, which includes the one last read.

Blocks
------

Every parameter comes from a short simulation through the corner's header and the netlist that
signoff writes for the bench. The decks are in ``benches/model/``.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Deck
     - Circuit
     - Parameters
   * - ``periphery.sp``
     - control block and row decoder, the far row's 16 columns of gate load and its wire (16 times
       the extracted column's RWL15 and RWLB15 capacitance), and the 16 receivers and output
       latches on ENR with the slice's ENR wire; three 200 MHz reads at each supply of the sweep,
       from the top down, two of row 0 and then the measured one of row 15
     - :math:`t_{CLK \to ENR}`, :math:`T_{ENR}` and :math:`w(t)`
   * - ``readpath.sp``
     - a selected cell storing each value, one receiver with its holder released and one with it
       engaged, in DC against RBL and the wordline, at each supply of the sweep
     - :math:`I_{cell}(V, w)`, :math:`I_{leak}(V) = I_{cell}(V, 0)`, :math:`I_{hold}(V)`,
       :math:`I_{hold,on}(V)` and the schematic receiver's threshold
   * - ``rblcap.sp``
     - the extracted column with RBL brought out as a port, every row unselected, RBL ramped
     - :math:`C_{RBL}(V)` and :math:`V_{th}` of the drawn receiver
   * - ``receiver.sp``
     - the extracted column's receiver and the output latch, Q loaded by a kit flip-flop and
       10 fF, RBL driven by a constant current of 5 to 160 uA each way
     - :math:`t_{rx}(\dot V)` and :math:`t_{olat}(\dot V)`, with the slope measured over a tenth
       of the supply around :math:`V_{th}`

:math:`C_{wire}` is the sum of the capacitors on ``rbl`` in the extracted netlist, coupling
counted to ground. The cell currents use the schematic cell. The leakage of the 15 unselected
cells is left out of the swing, because it is some nA against tens of uA. The cell current
tables have 120 by 12 steps at the corner's supply and 30 by 6 at the other supplies.

The periphery deck ramps the supplies in 0.5 ns and clocks from 1 ns with a 5 ns period. The
input latches power up near mid-rail, and LE, a NOR of the clock and the replica wordlines,
rises slowly at a low supply and -40 C, so the first reads after power-up are slow or do not
start at all. Two whole cycles therefore go ahead of the measured one, and the model refuses a
deck that measures its first cycle. The runs behind this are in the note "Model wire loads
behind the slice", section "Clock to ENR at ss_cold".

The reads ahead select row 0. The address switches to row 15 about 0.4 ns (the access bench's
``t_su``) ahead of the measured edge, through a kit buffer as in the access bench, so the
measured read reaches row 15 only when LE has opened the input latches in time. With a fixed
address the latches could keep their power-up state and read another row, or read row 15 at a
supply where LE no longer opens them, depending on how they powered up (note "Model wire loads
behind the slice", section "The far row at low supply").

The measured read completes when ENR rises after its clock edge and falls before the next one,
and the far row's pass-gate drive reaches 95 % of the supply before the clock falls. The deck
stops after the first supply, from the top down, at which it does not, because a lower supply
only slows the gates. That supply and every one below it count as reads that never
complete, and ``periphery_supplies`` gives the number simulated. ENR still high from the read
before at the measured edge also counts as a read that does not complete. The deck parses the
circuit once and changes only the supply between runs.

The holder is released while ENR is high, so :math:`I_{hold}` during a read is only the leakage
of its transmission gate, and a holder drawn too strong does not change the access. It lowers
the fight ratio, which the margin model takes with the holder engaged.

Wire loads
----------

Every wire that the model reads from a netlist is taken at the corner's capacitance. Each
capacitor of the extraction carries ``m={cap_cpara}``, and the kit's ``cparasitic`` scales its
own ``c`` by the same parameter. The model reads ``cap_cpara`` from the corner header that
signoff writes, either set there or in the section of the kit's ``cornerCAP.lib`` that the
header selects (1.0 at ``cap_typ``, 1.1 at ``cap_wcs`` and 0.9 at ``cap_bcs``), and fails when
the header does not set it to a number. :math:`C_{RBL}(V)` needs no factor, because
``rblcap.sp`` simulates the extracted column under the same header.

The periphery deck carries the same loads as the slice. They are plain capacitors at the
corner's value, set by the model, and the deck defines no load of its own.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Net
     - Load
   * - RWL15, RWLB15
     - 16 times the extracted column's capacitance on the net
   * - ENR
     - every capacitor on ENR in the generated slice netlist (the wire of the 15 undrawn columns
       and the wire across the output latches), and the drawn column's ENR counted by the rule
       that the netlist generator applies to each undrawn column, its coupling to the
       receiver's ENRB taken twice
   * - LE, LEB
     - the generated control block's own wires, because the deck includes that netlist
   * - RBL of the receiver
     - the extracted column's :math:`C_{wire}`

The model fails when the slice loads ENR with a cell that the periphery deck does not carry
(the deck has the control block, the row decoder, one receiver and output latch in place of the
drawn column, and ``outread_enrload``). For a load above 1, the slice's extra RBL capacitor in
``make model`` is also a plain capacitor at the corner's value.

Figures
-------

The bench prints these at the corner's supply, and the margin model's figures after them.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Figure
     - Meaning
   * - ``model_access_ns``
     - the model's access, worse edge (``_rise_ns``, ``_fall_ns`` for each)
   * - ``transistor_access_ns``
     - the access bench on the slice with the extracted column, at the same corner
   * - ``access_error_pct``
     - the worse edge's difference between the two, against the transistors
   * - ``clock_to_enr_ns``, ``enr_window_ns``
     - :math:`t_{CLK \to ENR}` and :math:`T_{ENR}`
   * - ``enr_to_wordline_ns``, ``enr_to_rbl_rise_ns``, ``enr_to_rbl_fall_ns``
     - ENR to half drive of the far pass gate, and :math:`t_{swing}` each way
   * - ``read_window_margin_log``, ``held_rbl_margin_log``
     - the smaller side of :math:`m_{read}` and :math:`m_{held}`, nominal
   * - ``receiver_threshold_v``, ``rbl_wire_ff``, ``rbl_total_ff``
     - :math:`V_{th}`, :math:`C_{wire}` and :math:`C_{RBL}(V_{th})`
   * - ``enr_wire_ff``
     - the ENR wire of the periphery deck
   * - ``periphery_supplies``
     - supplies of the sweep at which the periphery was simulated

Running
-------

.. list-table::
   :header-rows: 1
   :widths: 48 52

   * - Command
     - Result
   * - ``signoff sim signoff/outread.toml model --corner tt``
     - the bench at one corner, in ``build/signoff/outread.sim.model/spec/model/tt/``
   * - ``make model``
     - the model at tt over VDD 0.9 to 1.32 V and RBL loads 1 to 4
       (``build/model/access_sweep.csv``), and the slice at four check points
       (``build/model/access_checks.csv``)

For a load above 1 the slice gets an extra kit capacitor of :math:`(k - 1)\,C_{wire}` inside a
copy of the extracted column. ``make model`` characterises every block at each of its supplies,
so its delays are never scaled. A supply at which the measured read does not complete has an
infinite access there.

Agreement with the transistors
------------------------------

At the corners of ``signoff/outread.toml`` (``signoff sim signoff/outread.toml model --corner
C``, model against the access bench on the slice with the extracted column):

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK to ENR (ns)
     - Model (ns)
     - Transistors (ns)
     - Error (%)
     - Vmin (V)
   * - tt
     - 0.2472
     - 1.3057
     - 1.2711
     - 2.72
     - 0.937
   * - ss_cold
     - 0.3908
     - 2.2590
     - 2.2398
     - 1.22
     - 1.049
   * - ff_hot
     - 0.1837
     - 0.8845
     - 0.8632
     - 2.46
     - 0.795
   * - sf_hot
     - 0.3130
     - 1.7310
     - 1.6669
     - 3.85
     - 0.927
   * - fs_hot
     - 0.3192
     - 1.6282
     - 1.5963
     - 2.01
     - 0.907

The model's clock to ENR is that of the periphery deck with the schematic control block and row
decoder. Vmin comes from the far row's read at every corner. At ff_hot, sf_hot and fs_hot the
read window sets it. At tt and ss_cold the highest failing supply (0.9 V and 1.0 V) is one at
which LE opens the input latches too late for the address of the measured read, so row 15 is
not read there. At ss_cold the read window at 1.05 V is close to failing as well (0.77 failing
bits expected in 32 kb).

The check points of ``make model`` (``signoff sim benches/model.toml model_sweep --corner tt``,
model against the slice with the extracted column). The error is the worse edge's, so it can
exceed the difference of the worse edges' times.

.. list-table::
   :header-rows: 1

   * - Point
     - VDD (V)
     - RBL load
     - Model (ns)
     - Transistors (ns)
     - Error (%)
   * - fitted
     - 1.2
     - 1
     - 1.3057
     - 1.2711
     - 2.72
   * - double load
     - 1.2
     - 2
     - 1.5940
     - 1.5615
     - 2.94
   * - quadruple load
     - 1.2
     - 4
     - 2.1407
     - 2.1143
     - 8.89
   * - low supply
     - 1.0
     - 1
     - 2.1086
     - 2.0784
     - 1.82

The model is slower than the slice on both edges at every point. Its rising edge is 1.2 to 2.7 %
slow. Its falling edge is 1.8 to 2.9 % slow at loads 1 and 2 and at 1.0 V, and 8.9 % slow at
four times the load (1.9603 ns against 1.8003 ns). The model starts a falling read from VDD.
At four times the load the access bench's RBL stood at 1.080 V to 1.087 V at the clock edge of
each falling read of row 15. The read of a 1 before it had left RBL at 0.78 V when ENR fell, and
the engaged holder had not pulled it further up by then (scratch copy of the check point's access
deck with RBL saved). At the drawn load RBL stood at 1.188 V to 1.199 V. The shorter swing makes
the slice's falling read faster than the model's.

At 0.9 V the far row's read does not complete at tt, so ``access_sweep.csv`` gives an infinite
access there at every load.
