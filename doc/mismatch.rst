Mismatch runs
=============

Mismatch is drawn by signoff from fixed seeds, one draw a sample, with every DAC, MIM and
latch unit a separate instance so that each gets its own draw. All runs below are on the
schematic of this revision.

First-stage offset
------------------

offset1 over its 30 seeds at tt, in the clean-clone sign-off run of the README (the same
run as the first half of ``make mc``), gave a sigma of 1.72 mV and a mean of -0.10 mV,
against the specification's 1.5 mV sigma. The row stays open in signoff/pending. It had
its three recorded attempts before the refill was rebuilt (notes/int1-offset.rst), and the
rebuild took it from 4.1 mV to 1.6 to 1.7 mV (notes/int1-offset-after-refill.rst).

Common-mode hold
----------------

The second half of ``make mc`` runs one fast conversion of +0.40 V on each of 10 seeds at
tt, ss_cold and ff_hot (sweeps/mc.toml, build/mc/cm_hold). Both trims must fire in 10 to
90 % of the cycles, and node 1's common mode after sense should stay within vcm +/-25 mV.

=========  ================  ================  ==================
Corner     trim1 duty        trim2 duty        node 1 CM (V)
=========  ================  ================  ==================
tt         0.49 to 0.59      0.59 to 0.65      0.856 to 0.914
ss_cold    0.34 to 0.59      0.40 to 0.53      0.835 to 0.924
ff_hot     0.40 to 0.49      0.49 to 0.59      0.859 to 0.907
=========  ================  ================  ==================

Every trim duty lies well inside 10 to 90 %, so both loops hold over the corners and the
seeds. Node 1 does not stay within +/-25 mV. It dips to 0.835 to 0.872 V in every run,
because one trim unit moves it by 33 mV (50 fC on 1.5 pF) and the trim fires on a latch
decision made a cycle earlier. The dip stays inside node 1's window, and the miss is listed
in signoff/pending. The stage-2 trim fires in every cycle one way or the other
(trim2 is the share of cycles it drains).

Stage 2 against node 1's common mode
------------------------------------

Design review R3 asks that node 2 hold when node 1's common mode sits 30 mV off. We ran
integrator2 at tt with the node-1 level held at 0.87, 0.90 and 0.93 V
(``signoff sim signoff/galmo.toml integrator2 --corner tt --at node1_cm=0.87,0.9,0.93``,
build/me/r3b). The common-mode excess of stage 2 read 5.21, 5.27 and 5.34 fC against trims
of 21.8 fC down and 26.3 fC up, so the duty moved from 0.655 to 0.657. The joined plates
remove node 1's common mode as intended. This is a block run of three cycles per point,
not the 128-cycle channel run with node 1 forced that the review names, which was not made.

Stage-2 trim over seeds
-----------------------

Before the stage-2 clamp and plate driver changes for the crossed corners, a scratch deck
with both nodes held at vcm2 gave a stage-2 excess of -8.9 to -5.1 fC at ss_cold and +0.8 to
+3.9 fC at ff_hot over five seeds, with N trim duties of 0.34 to 0.64 (build/cm/cmq_ss and
cmq_ff, notes/node2-two-sided-trim.rst). The channel runs above supersede it.
