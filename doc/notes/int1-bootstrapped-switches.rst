Bootstrapped track and join switches
====================================

integrator1 at ss_cold gave a gain error of -43 % in the first cut, because the input
plates sit near 1 V and at 1.62 V and -20 C neither the pfet_01v8 nor the lvt nfet of
the track and join gates conducted there (int1-ss-cold-input.rst).

Each track gate and the join gate is now a single lvt nfet driven from its own
bootstrap (galmo_int1_boot). The bootstrap capacitor is one array unit. It is charged
to vdda while the opposite phase is high (join for the track gates, track for the join
gate) and is then lifted onto the input, so the gate sits at the input plus about
0.9 vdda whatever the plate level. We charge it from vdda rather than vdig because
galmo_int1 has no vdig pin, and the two are equal at every corner. The bottom plate is
grounded by the opposite phase and not by on_b. When on_b grounded it, the plate was
pulled down while the gate was still falling, and the input followed through the
input device just before the sample was taken.

The join bootstrap reaches both plates through two equal devices, so its charge is
common to the halves. The joined plates then remove it, like the common error from
the tail of f_g during track.

In integrator1 the differential plate voltage at the end of track is within 2 uV of
the differential input at tt, ss_cold and ff_hot (build/int1/i1_tt_e,
build/int1/i1_ss_cold_e, build/int1/i1_ff_hot_e). The track gate reaches 2.33 V at
ss_cold with the plate at 0.94 V and 2.62 V at ff_hot (build/int1/l_ss_cold.sp,
l_ff_hot.sp), so the gate oxide sees more than vdda to the substrate. Gate to channel
stays near vdda. The one device with more than vdda between its terminals is the
cascode of the off pull-down, whose drain is the boosted gate.
