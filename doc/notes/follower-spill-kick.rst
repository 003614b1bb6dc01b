The follower cannot sink the f_g spill kick
===========================================

In stage 2, f_g rises through MT to its Vth level in spill (ticks 4 to 6) while the
follower still tracks. The rise reaches v_m through C2 and C1 and pushes both plates up,
and the follower can pull a plate down only with its 3 uA tail. In a trial load with an
ideal 0.4 V rise of f_g at the start of tick 4 (build/signoff/quant.sim.folexp,
tt_fgstep_0.4) both plates were still 230 to 275 mV high at the end of track, against
an error under 2 mV at tick 4 just before the rise. The difference of the two plates
held better (transient gain 0.971 against 0.979), because the kick is common, but the
follower was cut off and the result depends on the level.

This is not fixed in the follower. The rise carries about 160 fC per plate into a
400 fF load, and 3 uA needs about 53 ns to remove it. Stage 2 now holds its v_f clamp
through track (the channel drives int2's clamp with track), so the f_g step lands on the
clamp and never reaches the plates. The follower only charges C1 from the joined level to
its new output, which a 4.5 uA tail settles within track.
