Bootstrapped gates loaded by their wiring
=========================================

The first layout with the bootstrapped track and join switches passed DRC and LVS, but
integrator1 at tt on its extracted netlist (build/core/int1_tt_ext3) gave a gain error
of -99.8 % and a plate error of 319 mV, against -0.48 % and 0.0012 mV on the same
schematic (build/core/int1_tt_sch3). Both sampling plates stayed near 1.05 V and 0.8 V
whatever the input, so the track switches never turned on.

Each bootstrap capacitor is a single 100 fF unit. The gate net of the track switch ran
from the bootstrap's rows to XTN through a trunk and the channel across the top, and
extracted at 76 fF, and the capacitor's own plates had been placed in the MIM array,
where the + side's top plate picked up 31 fF from the join bootstrap's bottom plate
next to it. When the switch closed, the capacitor shared its charge with about as much
wiring, so the gate rose only some 0.5 V above the input.

We now draw each bootstrap in two rows of its own, the gate drivers and the capacitor
above and every device on the boosted gate (the track or join switch with them) below,
so that the gate is one short track between the rows. The layout script gives a net
met from both sides of a channel a single track at the border of the two groups for
this purpose. The boosted gates now extract at 8.8 fF and the capacitor's top plate at
28 fF. The next run (build/core/int1_tt_ext4) gave a plate error of 0.016 mV.
