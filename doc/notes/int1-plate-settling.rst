Sampling plate not settled at the end of spill
==============================================

In the first integrator1 run at tt the stage gain came out 17 % high and the DAC
ratio 0.82. The debug run showed v_m of each half still 20 to 40 mV away from its
input when track opened. The spill step of f_g kicks v_m through C2 and C1, and the
track gate (W = 1 um nfet and pfet, L = 0.15 um) was near 20 kOhm at 0.9 V, because
the pfet barely conducts there. The kick therefore decayed with a time constant of
about 9 ns, a large part of the 18.75 ns spill, and the remainder depended on the
input level.

We widened the track gate to W = 4 um and made its nfet an lvt device, and made the
join gate an lvt device of W = 2 um. The next run gave a gain error of -2.2 % and a DAC
ratio of 0.992.
