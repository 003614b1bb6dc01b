Stage-1 refill and trim over the corners
========================================

The first cut's refill exceeded the N drain by -37 fC at ss_cold and +29 fC at ff_hot,
against a 30 fC trim, so the trim could not hold the common mode at either end. Most of
that spread came from the refill not finishing at ss_cold (int1-refill-plate-driver.rst,
int1-p-refill-headroom.rst). With those fixed, one fixed refill of seven units spans
the three corners, and the trim is one unit (50 fC), which moves the node common mode
by 33 mV:

=========  ==============  =========  ====================================
Corner     Excess (fC)     Trim (fC)  Trim duty in loss1, 85 C
=========  ==============  =========  ====================================
tt         26.6            50.5       0.47 (build/int1/loss_tt_e)
ss_cold    24.5            47.7       0.59 (build/int1/loss_ss_cold_e)
ff_hot     17.7            49.8       0.40 (build/int1/loss_ff_hot_e)
=========  ==============  =========  ====================================

The excess is printed by integrator1 at the mean DAC load of 1.5 units a half
(build/int1/i1_tt_e, build/int1/i1_ss_cold_e, build/int1/i1_ff_hot_e). It is positive
and below half a trim unit at every corner, and the latch loop of loss1 fires the trim
in 40 to 60 % of the cycles. Note that loss1 runs ss_cold at 85 C, where the excess
differs from the -20 C figure in the table. A two-sided or two-step trim is not needed
at these corners. The excess was not run over mismatch here, and the crossed corners
(sf and fs) were not run.
