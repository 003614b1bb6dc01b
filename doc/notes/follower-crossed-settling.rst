Follower settling at ff with res and cap high
=============================================

The first crossed-corner run of the follower bench (build/crossed_blocks, schematic) gave a
settling error onto the stage-2 plates of 0.108 % at ff_rc_high (ff, 1.98 V, 85 C, res and
cap high), against 0.1 %, and 0.007 to 0.045 % at every other crossing. The high MIM corner
enlarges the plates, and at 85 C the follower's gm per uA is lower, so 4.5 uA was just short
there.

The tails are now 2.5 times the reference diode (W = 5 um, L = 2 um), about 5 uA each. The
same bench gives 0.047 % at ff_rc_high and 0.006 to 0.008 % at tt, ss_cold and ff_hot
(build/me/fol). The two tails add about 2 uW at tt.

The 5 uA tails were taken back out. With them, and with the channel simulated on the
schematic, a fast conversion at tt drew 150.6 uW against the specification's 150 uW
(build/me/s_typ_tt), and the tails were the one change that had added power since the
last run under the limit. The follower is back at 4.5 uA, and its settling at ff_rc_high
stays listed as a crossed-corner miss in signoff/pending.
