Node 1 lighter than its estimate
================================

The block benches first loaded node1 with a 20 fF MIM per side in place of the follower,
and drove the switches from ideal sources. With the real loads (galmo_follower, the input
plates of galmo_int2, the common-mode latch) and the kit-cell drivers, integrator1 at tt
(build/dev/int1b/i1) gave a gain error of +0.79 % instead of +0.02 %, and a DAC ratio
of 0.9976 instead of 1.0007. The node step of one DAC unit grew by about 0.55 %, so the
total node capacitance is about 1.492 pF, some 8 fF below the 1.5 pF that C_int1 was
trimmed for. The follower gate is bootstrapped by its source, so it loads node1 far less
than the estimate.

Not changed. Both figures are inside their rows, but the gain uses most of the 1 % stage
budget. Drawing C_int1 at about w = l = 26.62 um (8 fF more than 26.545 um) should bring
the DAC step back to 1.5 pF, and the rest of the gain shift belongs to the input path.
