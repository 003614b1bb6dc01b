Stage-2 refill and trim over corners and mismatch
=================================================

Stage 2 drains a common packet from each half in every cycle (background, DAC units and
the transfer tails) and its P refill puts back a little more. The excess of refill over
drain raises node 2's common mode each cycle, and the common-mode latch fires a trim unit,
which drains 28 fC more from both halves, whenever the mean of node 2 is above vcm. The
trim then fires in excess/trim of the cycles, and that duty must stay between 10 and 90 %
at every corner and over mismatch.

With C_int2 at 400 fF, the P refill on pfet_01v8_lvt, the refill MIM of the first cut
(579 fF) and its 20 fC trim, integrator2 printed an excess of +6.6 fC at tt, -1.5 fC at
ss_cold and +11.3 fC at ff_hot (build/drv/i2_tt5, i2_ss5, i2_ff5), so at ss_cold the trim
would never fire and node 2 would fall. Two steps of refill and trim gave:

==============  ===========  ===============  ===============  ===============
Trim, refill    Corner       cm_excess_fc     trim_fc          Duty (approx.)
==============  ===========  ===============  ===============  ===============
48 fF, 591 fF   ss_cold      2.3              23.6             10 %
48 fF, 591 fF   ff_hot       16.8             22.7             74 %
56 fF, 604 fF   ss_cold      5.4              27.8             20 %
56 fF, 604 fF   tt           12.2             28.1             44 %
56 fF, 604 fF   ff_hot       20.6             26.7             77 %
==============  ===========  ===============  ===============  ===============

(build/drv/i2_ss6, i2_ff6, then i2_ss10, i2_tt10, i2_ff10 after MCP became 80 um by 2 um
and C_int2 was drawn again for 400 fF). The refill adds only 0.28 fC per fF of MIM at
ss_cold and 0.41 fC per fF at ff_hot, against the 0.5 fC of a complete transfer, so a larger
refill widens the corner spread as it lifts ss_cold.

Mismatch was measured with both nodes held at vcm, which keeps an open-loop run inside the
window whatever the stage's offset (build/drv/cmq2.sp, five fixed seeds of signoff sim,
runs build/drv/cmq_nom3, cmq_ss3 and cmq_ff3, final sizes). Held at vcm, the nominal excess
is 4.2 fC at ss_cold and 19.4 fC at ff_hot, with trims of 31.3 and 23.7 fC. Over the seeds
the excess was 4.6, -2.6, 0.6, 4.3 and 4.9 fC at ss_cold, where the two halves of one seed
differ by 19 fC, and 19.0, 19.1, 19.6, 16.3 and 20.5 fC at ff_hot (duty up to 86 %). One
seed in five at ss_cold has a negative excess, so node 2 would drift down there with the
trim never firing, and another fires it in 2 % of the cycles.

One fixed refill with a trim that only drains cannot span this. From -8 fC (three sigma
below the mean at ss_cold) to +24 fC (three sigma above it at ff_hot) the excess spans about
32 fC. A 10 to 90 % duty over that span needs a trim near 45 fC at tt, because the trim
itself is 16 % weaker at ff_hot. That is a 110 mV step on node 2, more than the window
leaves for the common mode (node2-window.rst).

We propose a two-sided trim. A second unit on the P side (a MIM on fgp, stepped by its own
enable like the refill MIM) adds charge in the cycles where the common-mode latch reads
node 2 below vcm, and the N trim drains it in the others. The refill is then centred on
the drain (about 8 fC less than today), the excess stays within about +/-16 fC over
corners and seeds, and two trims of about 20 fC hold it. Node 2's common mode then moves
by one 20 fC trim (50 mV) around vcm in most cycles, against 70 mV today and 110 mV for a
single trim that would span the corners. It needs a second enable from the controller, a
unit in galmo_int2 and a line in galmo_drivers. Until then the sizes above (trim 56 fF,
refill 604 fF) are the best single-sided choice. They meet 10 to 90 % at the nominal
corners but not over mismatch at ss_cold. The spread will also shrink once the P refill
ends sense in its own tail, which is the same fix that stage 1 needs for its offset, so
integrator2 and cmq2 should be run again after that.
