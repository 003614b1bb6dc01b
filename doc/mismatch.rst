Mismatch runs
=============

Mismatch is drawn by signoff from fixed seeds, one draw a sample, with every DAC, MIM and
latch unit a separate instance so that each gets its own draw. The first stage is the
drawn core, simulated from its extraction with the kit's mismatch on its devices. The first
two sections are runs of this revision; the last two are older runs on the schematic.

First-stage offset
------------------

offset1 over its 30 seeds at tt, in the clean-clone sign-off run of the README (the same
bench and seeds as the first half of ``make mc``), gave a sigma of 1.62 mV and a mean of
+0.68 mV on the extracted first stage, against the specification's 1.5 mV sigma. The
schematic of the previous revision gave 1.72 mV. The row stays open in signoff/pending. It
had its three recorded attempts before the refill was rebuilt (notes/int1-offset.rst), and
the rebuild took it from 4.1 mV to 1.6 to 1.7 mV (notes/int1-offset-after-refill.rst).

Common-mode hold
----------------

The second half of ``make mc`` runs one fast conversion of +0.40 V on each of 10 seeds at
tt, ss_cold and ff_hot (``signoff sim sweeps/mc.toml convert_typ --samples 10``,
build/mc/cm_hold, on this revision). Both trims must fire in 10 to 90 % of the cycles, and
node 1's common mode after sense should stay within vcm +/-25 mV.

=========  ================  ================  ==================  ==================
Corner     trim1 duty        trim2 duty        node 1 CM (V)       analog power (uW)
=========  ================  ================  ==================  ==================
tt         0.65 to 0.74      0.56 to 0.62      0.851 to 0.922      139.0 to 150.5
ss_cold    0.12 to 0.52      0.46 to 0.59      0.822 to 0.923      116.0 to 131.1
ff_hot     0.68 to 0.77      0.43 to 0.53      0.857 to 0.922      141.3 to 151.2
=========  ================  ================  ==================  ==================

Every trim duty lies inside 10 to 90 %, so both loops hold over the corners and the seeds,
though stage 1's comes within 0.02 of the bound on one seed at ss_cold. Node 1 does not
stay within +/-25 mV. It dips to 0.822 to 0.874 V in every run, because one trim unit moves
it by 38 mV (57 fC on 1.5 pF) and the trim fires on a latch decision made a cycle earlier.
The dip stays inside node 1's window, and the miss is listed in signoff/pending. The
stage-2 trim fires in every cycle one way or the other (trim2 is the share of cycles it
drains). Mismatch moves the analog power by up to 6 uW either way; the power row is the
typical figure of the sign-off run, 146.2 uW.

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
