Stage 2 at ss_cold defers part of its packet
============================================

The model's characterisation fits each stage's step against its packet and reads the
steady decay from a loss deck (model-characterisation-cost.rst). At tt and ff_hot stage 2
behaves as stage 1 does: 0.17 and 0.36 %/cycle of steady decay, and a share of each packet
that arrives a cycle late, which the fit puts at 0.62 and 1.27 %.

At ss_cold (build/model/transfer_ss_cold, extracted first stage, other blocks schematic)
stage 2 decays by 0.53 %/cycle and its loss deck puts 8.0 % of the step's packet into the
next cycle. The sequence fit leaves 1.38 mV of residue against 0.28 to 0.43 mV at the other
corners, and no whole-packet deferral between 0 and 2 % fits it better than the memory term.
Stage 2's node window is narrowest at ss_cold (node2-window.rst), where MC no longer passes
the whole packet, which would fit both readings. We have not traced it further, and the
model keeps stage 2's memory term at that corner.
