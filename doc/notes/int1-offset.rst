Offset from the refill transfer
===============================

offset1 over 30 mismatch samples at tt gave a sigma of 6.57 mV against a goal of 1 mV.
Integrating the cascode currents per half (build/dev/int1/offdbg.sp) showed that the
N drain differed between halves by 0.58 fC (sigma) and the P refill by 1.74 fC. The
refill ends sense about 25 mV above its spill level, and the difference of that step
between halves (0.9 mV sigma) tracks the refill mismatch. The MIM mismatch alone is
small (0.076 % for a 100 fF unit, measured with build/dev/int1/mim.sp).

Attempts: a P transfer device three times wider (W = 120 um) made it worse (2.2 fC);
wider P spill and sense switches together with the new bias levels gave 4.97 mV. The
figure is still missed. The next step is to find why the refill does not end at its
spill level, which is the same mechanism that sets the common-mode excess.
