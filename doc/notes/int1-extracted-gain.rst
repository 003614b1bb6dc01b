Stage-1 gain on the extracted layout
====================================

The first integrator is sized against its extracted netlist (signoff extract
signoff/int1.toml galmo_int1), not against the schematic alone. C1 and C2 have their
top plates on v_f, C_int has its top plates on the node, and three odd capacitors take
up what the wiring adds. Every figure below is from integrator1 on the extracted
galmo_int1 of the current layout, with the follower tails at 2.5 times the reference:

=======  ==========  =========  ===========  =========  =======  ================  =====================
Corner   Gain error  DAC ratio  Plate error  CM excess  Trim     node1 CM          Run
=======  ==========  =========  ===========  =========  =======  ================  =====================
tt       +1.15 %     1.0002     0.031 mV     25.7 fC    53.4 fC  0.849 to 0.904 V  build/core2/d_tt
ss_cold  +1.14 %     0.9963     0.110 mV     9.7 fC     53.7 fC  0.840 to 0.911 V  build/core2/d_ss_cold
ff_hot   -0.92 %     0.9924     0.018 mV     12.4 fC    52.3 fC  0.827 to 0.903 V  build/core2/d_ff_hot
=======  ==========  =========  ===========  =========  =======  ================  =====================

The odd capacitors and what each one sets:

========  ===================  ====================================================
Cap       Size                 Sets
========  ===================  ====================================================
XC1X      w = l = 2.53 um      DAC ratio at tt, about 0.074 % per fF
XCIX      w = l = 6.25 um      stage gain, beside twelve C_int units
XCRX      w = l = 6.4 um       common-mode excess, beside seven refill units
========  ===================  ====================================================

How we got there
----------------

On the first layout, integrator1 gave a gain error of -14.7 % at tt, -14.1 % at ss_cold
and -17.7 % at ff_hot, with a DAC ratio of 1.04 to 1.085 (build/core/int1_tt_ext7,
build/core/int1_ss_cold_ext, build/core/int1_ff_hot_ext), where the schematic gave
+0.74 % and 1.0002 at tt. C_int alone could not bring the gain back into the row,
because the spread between ss_cold and ff_hot (3.6 %) came from wiring that does not
follow the MIM corner. The kit moves the MIM by about 14 % either way at cap high and cap
low, while the extracted wiring stays put, so every fF of wiring on v_f or on the node widens the
spread.

Turning the plates and regrouping the array (int1-layout.rst) cut the v_f parasitic to
other nets from about 130 fF to 41 and 53 fF and the node's total from about 320 fF to
265 fF. With the old counts the same row then gave -4.5 %, -5.0 % and -6.3 % with a DAC
ratio of 0.995 at tt (build/core2/a_tt, a_ss_cold, a_ff_hot), a spread of 1.8 %.
C_int lost one unit with XCIX grown to centre the three corners, and XC1X was then
trimmed for the DAC ratio from a sweep of its size on the extracted netlist
(build/core2/v1 to v3).

The common-mode excess of the same runs was negative (-10.7 fC at tt, -13.9 fC at
ss_cold, -21.5 fC at ff_hot), see int1-extracted-excess.rst. XCRX brings it back between
zero and one trim unit at every corner.

The schematic alone no longer meets these figures, because the wiring it lacks is part
of the sizing. At tt it gives a gain error of +6.0 %, a DAC ratio of 1.010 and a
common-mode excess of 72 fC (build/core2/s2_tt, with the follower tails at 2.25 times). signoff/galmo.toml therefore gives
galmo_int1 its layout, so that every bench of the sign-off simulates the extracted
core. Its integrator1 at tt says so and repeats the figures above (build/core2/galmo_tt2).
