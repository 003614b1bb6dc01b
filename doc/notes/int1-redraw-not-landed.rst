Redrawn first stage: the sign-off run and why it went back
==========================================================

A redrawn first stage was built and run through the whole sign-off: the core drawn by a
layout script of 399 lines with the trunks of f_g, f_gp, v_f and the node in the array's
centre gap (int1-redraw-gain.rst), Y's two MIM units taken off so that MC recharges Y
before the node is read (int1-transfer-tails.rst), the node's odd cap set again, and DAC
unit 1 drawn 1.7 % smaller so that the thermometer code's middle step, twice unit 1,
equals its outer steps, unit 0 plus unit 2 (sndr-ff-hot-floor.rst). The clean-clone
``.ci/run`` of d2343b2 gave SIGNOFF PASS for signoff/int1.toml and SIGNOFF FAIL for
signoff/galmo.toml, because three rows that the landed core meets moved out. The landed
core is therefore still the one of the run of 5affb7f, and every figure of the README and
the datasheet is from that run. The redrawn core's figures (first stage extracted):

=====================================  ======================  ======================
Figure                                 Run of 5affb7f          Run of d2343b2
                                       (tt, ss_cold, ff_hot)   (tt, ss_cold, ff_hot)
=====================================  ======================  ======================
conversion_typ (% FS)                  -0.104                  +0.285 (missed)
conversion_fine (% FS)                 +0.125, -0.054, -0.242  -0.187, -0.517, -0.385
model_agreement (% FS)                 0.043, 0.049, 0.068     0.051, 0.078, 0.110
fast_inl (% FS)                        0.015, 0.030, 0.039     0.017, 0.021, 0.044
int1_gain_error (%)                    +1.44, +1.75, -1.12     +1.09, +1.93, -1.85
int1_loss_85c (% a cycle)              0.096, 0.107, 0.097     0.104, 0.112, 0.108
loss1 deferred part (% of a packet)    0.61, 0.73, 0.54        0.10, 0.15, 0.04
int1_offset_sigma (mV)                 1.62                    1.57
power_typ (uW)                         143.9                   141.2
sndr_fine (dB)                         65.9, 67.6, 62.0        66.2, 67.4, 63.6
sndr_fast (dB)                         58.9, 59.4, 56.3        58.8, 59.6, 57.1
fine_s1_quiet_db (dB)                  73.8, 78.0, 64.8        79.1, 76.7, 69.7
dnl_fine_12b (LSB)                     0.62, 0.66, 0.57        0.51, 0.55, 0.55
wiring of f_g, f_gp, v_f, node (fF)    250, 250, 163, 244      166, 159, 124, 209
=====================================  ======================  ======================

(fine_s1_quiet_db of d2343b2 is taken from the codes its sndr bench wrote, model.log in
each mode's folder, with the bench's own SNDR procedure, because the run's log was read
before the bench had printed it.)

The conversion rows moved because the smaller unit 1 takes about 0.6 % off the DAC's
full scale, and C1 was not set again for it: the channel's gain rose, so the fast
conversion of +0.40 V read high and the fine one of -0.30 V low. About 7 fF less on C1
(XC1Y) would bring both back, by the 0.51 % FS of conversion error for each % of DAC
ratio of int1-extracted-gain.rst. With XC1Y at 3.32 um (about 25 fF) in place of 3.8 um,
one fast conversion of +0.40 V at tt read +0.037 % FS at 141.2 uW (``signoff sim
signoff/galmo.toml convert_typ --corner tt --at vin=0.40 --at mode=0``, extracted); the
fine conversions at the three corners and the rest of the sign-off were not run on it. The model's agreement at ff_hot
moved from 0.068 to 0.110 % FS, and why was not traced. The stage gain spread over 3.8 %
of the row's 4 %.

What the run showed is worth keeping for the next attempt: the transfers defer a fifth of
what they did, the fine-mode floor without stage-1 noise rose by 5 dB at tt and ff_hot,
fine mode met its row at tt, and the wiring fell by a third on f_g and f_gp.
