Loss through the drain of MT
============================

loss1 at tt gave 0.13 % per cycle with MT at L = 0.5 um, and 0.12 % at L = 1 um with
MC at L = 2 um. A debug deck (build/dev/int1/lossdbg.sp) that integrates the MC and P
cascode currents for two node levels 0.1 V apart showed 0.19 fC more drain at the higher
node. The bucket X ended sense only 77 mV above f_g, so MT was not saturated in weak
inversion and its drain pulled the end level of f_g along with the node (0.14 V per V
of bucket, against a DIBL of a few hundredths).

We moved the bucket level to 0.55 V and the f_g level to 0.36 V, so that MT ends sense
with about 0.15 V across it, and opened the P spill level to 0.45 V below vdda for the
same reason on the refill side. The node sensitivity fell to 0.09 fC per 0.1 V and loss1
gave 0.041 % per cycle at tt, but 0.057 % at ff_hot, where MT ended sense with 0.116 V
(3.8 Ut) across it. Widening the gap to about 0.27 V (bucket 0.63 V, f_g 0.36 V at tt)
gave 0.034 % at tt and 0.040 % at ff_hot. Longer preset switches made no difference.
