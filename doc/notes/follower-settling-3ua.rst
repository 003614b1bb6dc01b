Follower settling misses 0.1 % at a 3 uA tail
=============================================

With the stage-2 plates (C1 = C2 = 800 fF in series onto f_g, joined in ticks 8 to 14)
and a 0.1 V step per side, the follower bench (build/signoff/quant.sim.follower, tt)
left 0.4 to 0.6 % of the step at the end of track. The error falls by about 0.42 per
tick on both sides, so settling is linear with a time constant near 6.5 ns, not a slew.
The load is 400 fF plus the output's own Cgs and well, and a follower at 3 uA has at
most about 89 uS (weak inversion), so the time constant cannot go below about 5 ns.

Three sizes of the lvt device were tried at tt:

=================  =======  =====================
Follower W/L (um)  DC gain  Error at end of track
=================  =======  =====================
10 / 0.5           0.985    0.61 %
30 / 0.5           0.985    0.60 %
20 / 0.25          0.981    0.41 %
=================  =======  =====================

A wider device adds as much Cgs on the output as it gains in gm. The tail current is
what helps: with the same cell and 4.5 uA per tail the error is 0.02 %, and with 5 uA it
is 0.007 %. We kept 20 / 0.25 and the 3 uA tail. Because the step is half the differential
sample, the residue acts as a gain loss of about 0.2 % on the differential, which the
transient gain (follower_gain_tran) already contains.
