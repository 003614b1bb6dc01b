The shielded core shows the P transfer's tail (not adopted)
===========================================================

We tried a layout script that shields the switched lines from the bias lines: a vssa
track between a switched track and a bias or core-net track wherever a channel would
put them side by side, and a bank of switched trunks, vssa, the bias trunks and vdda in
that order. It took trim to vcas from 47.0 to 0.1 fF, spill to vcas from 31.3 to 0.2 fF,
spill_b to vcasp from 25.9 to 0.3 fF and the refill plates to vcasp from 40 to 0 fF, in
400 lines. It was not adopted, for the reason below, and the landed core keeps these
couplings (int1-trim-vcas-coupling.rst).

With the switched lines shielded from the bias lines, the
N transfers lost most of their deferred charge, as intended, but the P transfers deferred
more, and the stage gain at ss_cold left its row. integrator1 on the extracted layout
(``signoff sim signoff/galmo.toml integrator1 --corner ff_hot,ss_cold -j 2``), before the
change in build/h/i1_before and after it in build/h/i1_v1:

=======  ==========  ==========  ==============  ==============  ============
Corner   Layout      Gain error  deferred_n_pct  deferred_p_pct  held_diff_fc
=======  ==========  ==========  ==============  ==============  ============
ff_hot   before      -2.12 %     0.131           -1.115          0.147
ff_hot   shielded    -1.59 %     0.081           +1.562          0.134
ss_cold  before      +1.62 %     0.137           +1.125          0.138
ss_cold  shielded    +2.94 %     0.026           +2.258          0.138
=======  ==========  ==========  ==============  ==============  ============

The stage's sign-off (``signoff run signoff/int1.toml -j 2``, extracted layout) fails
int1_gain_error with +1.29, +2.94 and -1.59 % at tt, ss_cold and ff_hot (build/h/int1_final),
against +1.14, +1.65 and -1.70 % on an earlier build of the previous order (build/h/int1).
The row allows 2 %. DRC and LVS pass. A first shielded order with vcas beside vcasp in
the bank read the same to 0.01 % (build/h/int1_after), so the bias trunks' own order is
not the cause.

The old wiring put about 110 fF of switched lines on vcasp in each extraction (spill_b
25.9 fF, the pur and pub plates of both halves 80.6 fF, clamp 2.9 fF). Their edges came
at the ends of the spill and the sense. We read the negative deferral at ff_hot as their
push carrying a P transfer past its end level. Without them the P transfer's own tail shows,
1.6 % of a packet at ff_hot and 2.3 % at ss_cold. The shield did not take capacitance
off vcasp (226.3 fF before and 236.2 fF after, build/h/x_before and build/h/x_after), so
the bias line is not softer than before. Which edge carried the old push was not traced.

XCIX cannot bring the row back, because it moves the gain alike at every corner and the
spread from ff_hot to ss_cold is now 4.5 %, more than the 4 % the row allows. The fix
belongs to the P transfer itself (its window, or the vcasp level at ss_cold, where
vcasp_end reads 0.48 V), and the shields can come back once it is fixed. A kick on vcasp from the
phases would only hide the tail at one corner.
