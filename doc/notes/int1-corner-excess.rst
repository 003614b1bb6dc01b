Common-mode excess across corners
=================================

The refill is sized so that it exceeds the mean N drain (background and 1.5 units) by
about 5 % at tt, and integrator1 prints 16.6 fC of excess there against a 30 fC trim
unit. At ff_hot the same run gives 29.4 fC against a trim of 29.0 fC, and at ss_cold
the excess is -36.7 fC, so the trim cannot hold the common mode at either extreme. The
refill ends sense 25 to 30 mV above its spill level at tt, and that step, not the MIM
ratio, sets most of the spread.

Not fixed. The trim unit can be enlarged once the spread is known, but the ss_cold
sign needs the refill transfer to complete, which is the same open item as the offset
(int1-offset.rst) and the P cascode gate drive at ss_cold (int1-ss-cold-input.rst).
