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

Third attempt, with the real node1 loads and kit-cell drivers in the benches. A debug run
of the P refill at tt (build/dev/int1b/pdbg) showed that the bucket already ends spill
within 23 mV of its level at the end of sense (1.507 V against 1.484 V). The spill
charge of the four halves, about 8 uA on average, pumps vdp from its 1.33 V operating
point to 1.42 V and kicks it to 1.51 V in each spill, which happens to land it near the
sense level. The step comes from the sense itself. The P cascode (W = 20 um, L = 2 um
at vcasp = 0.25 V) limits the first nanoseconds of sense to about 35 uA, so the refill
node falls more slowly than in spill and ends 19.6 mV higher with 6.4 uA still flowing.
A 2 % wider cascode in one half moved the refill by 0.24 fC (0.8 mV of offset) and a 2 %
wider P transfer device by 0.15 fC (0.5 mV).

We tried a cascode of the same gate area but four times the W/L (W = 40 um, L = 1 um),
with the vdp follower in the bias made the same size so that vdp follows the new bucket
level (1.355 V against 1.380 V at the end of sense). The step fell to 16.5 mV, the
cascode sensitivity to 0.044 fC and the transfer-device sensitivity rose to 0.20 fC.
The refill grew by 4.9 fC, so the common-mode excess would be about 20 fC. offset1 with
this refill (build/dev/int1b/off1x, the first 5 samples of the fixed seed) gave a sigma
of 7.6 mV, against 5.2 mV for the unchanged circuit on the same bench and samples
(build/dev/int1b/off5), so the candidate was not kept and circuits/galmo_int1.spice and
circuits/galmo_bias.spice are unchanged.

Neither sensitivity is large enough to explain the spread with the kit's mismatch
(about 1.2 mV of threshold sigma for both devices), so the dominant source is still
unknown. The figure stays missed after three attempts.
