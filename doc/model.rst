The access model
================

``outread/model.py`` computes the read access of the far row, clock edge to Q, from simulations
of the blocks of the read path at the corner, and compares it with the transistors. The command
bench ``model`` runs it at every corner of ``signoff/outread.toml``. It prints the model's access,
the access of the slice with the extracted column simulated at the same corner, and their
difference as ``access_error_pct`` (row ``model_access_agreement``, at most 15 %). The margin
distributions and Vmin that the same bench prints are described in ``doc/margin_model.rst``.

Equations
---------

A read that moves RBL takes

.. math::

   t_{access} = t_{CLK \to ENR} + t_{ENR \to V_{th}} + t_{rx}(I_{th}) + t_{olat}(I_{th})

The second term is the time from ENR rising until RBL reaches the receiver's threshold
:math:`V_{th}`. It is found by integrating

.. math::

   \frac{dV_{RBL}}{dt} = \frac{I_{cell}(V_{RBL}, w(t)) + I_{hold}(V_{RBL})}{C_{RBL}(V_{RBL}) + (k - 1)\,C_{wire}}

from the rail that RBL held, where :math:`w(t)` is the drive of the selected cell's pass gate
(the lower of RWL and VDD less RWLB at the far column) after ENR rises, and :math:`k` the RBL load
against the drawn one. The integration stops when RBL settles short of :math:`V_{th}`, and the
access is then infinite. The receiver and output latch delays are looked up at the net current
:math:`I_{th}` into RBL at the threshold, linearly in its logarithm. The worse of rising and
falling data is the access, and the error is the worse of the two edges against the transistors.

Blocks
------

Every parameter comes from a short simulation at the corner, through the corner's header and
the netlist that signoff writes for the bench. The decks are in ``benches/model/``.

.. list-table::
   :header-rows: 1

   * - deck
     - circuit
     - parameter
   * - ``periphery.sp``
     - control block and row decoder, with the far row's 16 columns of gate load and its wire
       (16 times the extracted column's RWL15 and RWLB15 capacitance), and the 16 ENR loads
     - :math:`t_{CLK \to ENR}` and :math:`w(t)`
   * - ``readpath.sp``
     - a selected cell storing each value, and the receiver with its holder released as through
       a read, in DC against RBL and the wordline level
     - :math:`I_{cell}(V, w)` and :math:`I_{hold}(V)`
   * - ``rblcap.sp``
     - the extracted column with RBL brought out as a port, every row unselected, RBL ramped
     - :math:`C_{RBL}(V)` and :math:`V_{th}` of the drawn receiver
   * - ``receiver.sp``
     - the extracted column's receiver and the output latch, Q loaded by a kit flip-flop and
       10 fF, RBL driven by a constant current of 5 to 160 uA each way
     - :math:`t_{rx}(I)` and :math:`t_{olat}(I)`

:math:`C_{wire}` is the sum of the capacitors on ``rbl`` in the extracted netlist, coupling
counted to ground. The cell current uses the schematic cell. Leakage of the 15 unselected
cells is left out, because it is some nA against tens of uA.

The holder is released while ENR is high, so :math:`I_{hold}` during a read is only the
leakage of its transmission gate, and a holder drawn too strong does not change the model's
access. It lowers the fight ratio, which the margin model computes with the holder engaged.

Agreement with the transistors
------------------------------

``make model`` sweeps the model at tt over VDD from 0.9 to 1.32 V and RBL loads from 1 to 4
times the drawn one (``build/model/access_sweep.csv``), and simulates the slice at the fitted
point and at two points off it. The last run (``signoff sim benches/model.toml model_sweep
--corner tt``, model against the slice with the extracted column) gave:

.. list-table::
   :header-rows: 1

   * - point
     - VDD (V)
     - RBL load
     - model (ns)
     - transistors (ns)
     - error (%)
   * - fitted
     - 1.2
     - 1
     - 1.1605
     - 1.1842
     - 2.59
   * - twice the RBL load
     - 1.2
     - 2
     - 1.3130
     - 1.3786
     - 5.35
   * - low supply
     - 1.0
     - 1
     - 1.8770
     - 1.9045
     - 3.53

For twice the load an extra kit capacitor equal to the drawn RBL wire (15.2 fF) is added inside
a copy of the extracted column. The model reads fast at every point, most at twice the load,
because it takes the receiver's delay from a constant current, while the cell's current falls as
RBL passes the threshold.
