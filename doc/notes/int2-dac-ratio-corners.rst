Stage-2 DAC ratio over corners
==============================

integrator2 compares one DAC2 unit with a 1/15 V step of node 1 through the followers and
the sampling plates. C1 and C2 of stage 2 were redrawn (771 to 787 fF) so that the ratio is
1.000 at tt, which is where the budget asks for the i1 to i2 path within 1 %. The final
runs (build/drv/i2_tt10, i2_ss10, i2_ff10) print:

=========  ==========  ==============  ===============
Corner     dac_ratio   unit_step_mv    gain_error_pct
=========  ==========  ==============  ===============
tt         0.9998      62.49           +0.00
ss_cold    1.0218      62.22           -2.58
ff_hot     0.9575      59.16           -1.13
=========  ==========  ==============  ===============

The followers are not the cause. The follower bench gives a gain of 0.979 to 0.982 at all
three corners (build/drv/fol). At ff_hot the unit step is 5 % below its tt value while
the input path is only 1 % below, so the DAC charge that reaches node 2 falls relative to
the input charge. We have not found the mechanism yet. With the channel's sensitivity of
-0.16 % of gain per 1 % in this path, the 4 % at ff_hot is worth about 0.7 % of gain in a
fast conversion, so it should be traced before the corner rows of the transfer are judged.

C1 and C2 are now 784 fF, after the stage-2 changes for the crossed corners, and the ratio
at tt is 0.991 (build/cross/s4). It still falls to 0.96 at ff_hot and at the crossings with
res and cap low (int2-np-crossings.rst), so the mechanism is still open.
