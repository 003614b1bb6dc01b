Quantizer thresholds move with the latch kickback
=================================================

The first galmo_quant had no capacitance on its ladder taps. In the quant bench
(build/signoff/quant.sim.quant, tt) the t2 latch already switched at the bottom of its
search range, 60 mV against the 116.7 mV tap difference. Each latch draws about 7 fC of
channel charge through its gates when it fires. A tap of about 34 kOhm with only gate
capacitance on it drops by hundreds of millivolts, so the reference pair loses its
current during the decision and every threshold falls toward zero.

We put a MIM capacitor on each tap and sized it so that the taps dip as far as node2
does. Node2 carries four latch gates per side on 214 fF (three quantizer latches and the
stage-2 common-mode latch), while each tap carries two. The threshold is steep in this
capacitance, so it was tuned on the bench with node2 left floating:

=========  ===================  ==================
Tap cap    t2 threshold (tt)    Node2 kick (peak)
=========  ===================  ==================
none       below 60 mV          not measured
162 fF     123.2 mV             87 mV (3 gates)
111 fF     120.6 mV             108 mV
84 fF      106.2 mV             108 mV
106 fF     117.9 mV             108 mV
=========  ===================  ==================

The 162 fF row had no common-mode latch on node2. An earlier run that drove node2
through 2 kOhm gave 110.6 mV with 162 fF, because a driven node2 barely moves, so node2
must float in this bench. The real cure is less kickback, which costs offset.
