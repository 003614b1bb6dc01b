Spill and sense still end apart
===============================

Each DDS should end spill and sense in the weak-inversion tail of its own transfer
device, with an end current near C_fg nUt/T (about 2 uA), so that the end of sense
lands within 5 mV of the end of spill. integrator1 now prints both end levels and the
end current for the N transfer device MT and the P transfer device MTP. The end current
is the slope of f_g over the last 2 ns of sense times the capacitance of f_g, which the
bench takes from the step of the trim unit (N) or of the refill MIM (P) on f_g.

The stronger refill plate driver brought the P refill from 35 mV above its spill level
at ss_cold in a scratch run (build/int1/sense.sp) to 17 mV (build/int1/i1_ss_cold_c). Neither device meets the 5 mV yet. In build/int1/i1_tt_c,
build/int1/i1_ss_cold_c and build/int1/i1_ff_hot_c the N side ends sense 16 to 20 mV
above its spill level with 3.3 to 4.2 uA, and the P side 10 to 17 mV above with 4.3 to
5.6 uA.

Three causes were seen in the scratch runs (build/int1/sense.sp, with 0 V sources in
build/int1/int1_probe.spice):

- vgp ends sense about 6 mV above its spill value, because the gates of the four P
  transfer devices of both stages kick it in collect and sense, and its replica at
  0.5 uA cannot settle it within a cycle. That alone moves the end of sense by 6 mV.
- In spill, f_g also sees the sampling pair through the plate that tracks the input
  (300 fF more than in sense, where the joined plates float for the common mode). The
  heavier f_g ends its tail lower, which we estimate at about 7 mV on the N side.
- Sense starts from twice the excursion of spill and through the cascode, so the tail
  of sense starts later. With a cascode of W = 40 um, L = 1 um, MTP still carried
  45 uA, limited by the cascode, 1 ns into sense at ss_cold.

The spill kicks on the shared lines do not settle within spill either. At ss_cold vd
ends spill 86 mV below its value before spill and vdp 67 mV above it
(build/int1/q_lv.sp). Since each transfer device stays saturated, this moves the end
levels only through its drain, but the lines are not yet as stiff as they should be.

A P transfer device of a quarter of the gate area (W = 20 um, L = 0.5 um), a P cascode
of W = 80 um, L = 1 um with a sense switch of W = 24 um, and N spill and sense switches
of W = 8 um did not move the end levels by more than 3 mV (build/int1/s_v1.sp,
s_v2.sp, s_v3.sp at ss_cold), so they were not kept. The open remedies are a stiffer
vgp (a follower like vdp's) and a spill-phase f_g capacitance equal to that of sense.

On the extracted core, with the N level 60 mV lower (power-extracted-core.rst), the N
transfer ends sense 7.5, 5.6 and 4.2 mV above its spill level at tt, ss_cold and ff_hot,
with 4.3, 3.9 and 5.2 uA, and the P refill 13.9, 29.6 and 17.7 mV above, with 5.2, 4.6 and
5.8 uA (integrator1 in the clean-clone sign-off run). The N side is now near the 5 mV goal;
the P side at ss_cold is further from it than on the schematic (15 mV), because f_gp carries
about 250 fF of wiring on the extraction.
