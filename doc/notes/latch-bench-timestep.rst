Latch bench stopped with a time step too small
==============================================

Runs of the latch bench failed with "Timestep too small" at exactly 135 ns (the stop
time of the delay runs) or at 210 ns (a clock edge), with a step of 2.5e-23 s. It hit 24 of
30 mismatch samples at tt once and the ss_cold run later (build/signoff/quant.sim.latch).
It is a breakpoint that lands a rounding error away from a time point, not a
convergence problem of the circuit. Gear integration, a stop time off the step grid
(134.37 ns) and a different print step (0.04 ns) for the kickback run removed it.
