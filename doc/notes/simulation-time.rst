Simulation time of the transient benches
========================================

With ``reltol=1e-4`` a slice cycle took about 2.5 times longer than with ``reltol=1e-3``, and
on the column the access time moved by less than 1 % between the two at a 50 ps step. At
``reltol=1e-3`` the whole slice still took about 70 ms a time point, almost all of it in
device evaluation, so the function bench (96 cycles) needed about 13 minutes of CPU at tt and
the sum of all runs was close to the CI budget.

The configuration uses ``method=gear reltol=2e-3``. A 30 ns slice run at tt took about 20 %
less CPU than at ``reltol=1e-3``, and Q crossed half supply 10 ps later (2 % of that delay).
The standby bench sets every state with ``.ic`` instead of writing the array, which cut its run
from more than 10 minutes to under 4.
