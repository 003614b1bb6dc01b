Stage and conversion gain after the core's redraw
=================================================

These runs were made on the tree of d2343b2, whose redrawn core did not land
(int1-redraw-not-landed.rst); the benches it names there (integrator1's held runs E and F,
int1_branches) are not in the landed tree.

The redrawn core puts 43 fF less on v_f, 56 fF less on the node, 87 fF
less on f_g and 103 fF less on f_gp of each half than the old one, on the same schematic.
The odd capacitors had been sized on the old extraction, and two rows moved out of their
limits with it.

Stage gain
----------

integrator1 on a first cut of the new floorplan, with the old odd capacitors, read -1.01 %
at tt and -3.93 % at ff_hot (``signoff sim signoff/galmo.toml integrator1 --corner
tt,ff_hot``, build/h/i1_v4, extracted layout), against +1.44 % and -1.12 % on the old
core. Most of the v_f wiring that went away coupled v_f to v_m and to f_g, where it had
added to C1 and C2, about 18 fF to each. Cs is their series value, so it fell by about
2.7 %, which outweighs what the shorter node wiring gave back. The spread over the
corners stayed near 3 %. A smaller XCIX alone (2.62 um, 16 fF) brought the stage
back to +1.19, +1.62 and -1.56 % at tt, ss_cold and ff_hot (``signoff run
signoff/int1.toml``, build/h/int1_prev).

Conversion gain
---------------

With that XCIX, one fast conversion of +0.40 V at tt read -1.38 % FS against the row's
0.25 % (``signoff sim signoff/galmo.toml convert_typ --corner tt --at vin=0.40 --at
mode=0``, build/h/typ). integrator1's DAC ratio had gone from 0.988 to 1.038. Besides the
smaller Cs, DAC unit 2 no longer couples 1.7 fF to the other half's f_g: on the new core
the three units couple 5.1 to 5.3 fF to their own f_g and at most 0.6 fF to the other
one, so they are now alike, and unit 2 is larger for it.

XC1X, which sets the conversion gain, was already 6.97 um against the slot's 7 um, so C1
got a second odd capacitor, XC1Y (w = l = 3.8 um, 32 fF), and XCIX went to 4.66 um
(47 fF) to hold the stage gain. XC1Y takes the slot next to the middle rows, so v_f
stays between C1, C2 and the clamp. With both, the conversion reads -0.024 % FS at tt
(build/h/typ4, same command) and integrator1 reads (``signoff run signoff/int1.toml
--out build/h/int1 -j 2``, extracted layout):

=======  ==========  =========  =========  =======
Corner   Gain error  DAC ratio  CM excess  Trim
=======  ==========  =========  =========  =======
tt       +1.14 %     0.986      21.3 fC    50.3 fC
ss_cold  +1.65 %     0.971      7.2 fC     49.8 fC
ff_hot   -1.70 %     0.977      20.3 fC    50.2 fC
=======  ==========  =========  =========  =======

The common-mode excess fell by about 16 fC at every corner against the old core (37.2,
18.6 and 36.1 fC in the README's results); which part of the wiring moved it was not
traced. It stays positive and below half a trim step, but at ss_cold it is 0.14 of a
step. XCR6 and XCR7 were left as they were, since no row depends on it directly.
