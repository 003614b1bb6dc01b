The v_f clamp kicks the plate the follower is tracking
======================================================

A first follower load clamped v_f to vcm in ticks 0 and 1 through a transmission gate,
as the integrator does, with f_g held at vssa. The settling error at the end of track
came out at 16 to 24 % (build/signoff/quant.sim.folexp, tt). Between clamps v_f follows
half of every v_m move, including the join, so it sits 100 to 150 mV away from vcm
when the clamp closes. The clamp pulls it back through C1 while the follower is tracking,
and the plate that must fall ends up 150 to 200 mV above its level, which a 3 uA tail
cannot remove in track.

The follower bench now leaves v_f free, so it shows the follower alone with the step the
join makes. Stage 2 must keep the v_f kick small, for example by clamping v_f only while
the plates are still joined, or the follower tail must grow.
