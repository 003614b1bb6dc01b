Smoke deck aborted with a time step too small
=============================================

The first ``controller_smoke`` run used ``tran 10p 3480n``. ngspice caps its internal step at
the print step, so with about 480 kit transistors in galmo_drivers the run covered only 484 ns
in 3.5 minutes, and then aborted with "Timestep too small" at node ``vssa#branch``, the 0 V
source that fed the drivers' ground.

The deck now prints at 1 ns (edges still get small steps from the breakpoints of the bridges)
and ties the drivers' vssa port straight to ground. The abort did not come back, and the whole
conversion runs in about 2 minutes. The cause of the abort was not isolated, because the
double clocking of the controller (cosim-double-clock.rst) was fixed in the same round.
