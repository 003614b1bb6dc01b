P refill headroom and the vdp level
===================================

At ss_cold the first-cut bias pulled vcasp down to 60 to 110 mV in a scratch run with
the bootstrapped input (build/int1/quick.sp), so the P cascode had no gate drive left
and the refill fell short. The P transfer device, the P cascode and their replicas in
galmo_bias are now pfet_01v8_lvt, and the P bucket level npd is set 0.39 V below vdda
instead of 0.45 V (XR4 is 1169 squares). With the resistors at their high corner npd
is 1.19 V at ss_cold, and vdp ends spill at 1.20 V (build/int1/q_lv.sp, a scratch run).
vcasp is then 0.48 V at ss_cold, and integrator1 prints a P saturation margin of 87 mV
there with the node taken at vcm + 0.14 V (build/int1/i1_ss_cold_e).

The margin is the smallest of two figures, both measured at the end of the phase that
sets the level. The first is the voltage across the P transfer device at the end of
spill and at the end of sense. The second is the cascode source at the end of sense
less vcm + 0.14 V. A saturation voltage of 4 Ut is taken off each, since both devices
end in weak or moderate inversion.

In the first cut vdp sat between 1.32 and 1.39 V at ss_cold, well above npd, because
the spills of the four halves push about 8 uA into it on average and the follower
(W = 40 um) then ran far above the current density of its replica. It is now
W = 160 um, and vdp goes from 1.13 V before spill to 1.20 V at the end of spill
(build/int1/q_lv.sp).

At ff_hot the margin is 52 mV (build/int1/i1_ff_hot_e), set by the gap between the fgp
level and npd, about 0.19 V against 4 Ut = 124 mV at 85 C. Moving npd lower would take
margin from the cascode at ss_cold, so we left it.

Stage 2 takes the same device types on its P transfer device, sense switch and cascode,
because it shares vgp, vcasp and vdp. Its cascode is W = 80 um, L = 2 um rather than the
160 um of stage 1, because its node is a quarter of node 1.
