Node-2 window at ss_cold
========================

With C_int2 at 400 fF (one DAC2 unit moves node 2 by 62.5 mV, and the ladder thresholds are
derived from the same ratio), node 2 must stay where the stage-2 cascode MC and the P
cascode MCP are both saturated. We measured that window as the range of node levels over
which the net charge that stage 2 puts on its node in a cycle stays within 0.5 fC (2 % of
a DAC unit) of its value at vcm. A scratch deck (build/drv/window2.sp, run build/drv/win_ss2)
forces node2p through a source and integrates its current over one cycle, two units on
each half, with the P refill devices on pfet_01v8_lvt (MCP 80 um by 2 um) and the P bias
levels near vdda - 0.39 V:

==========  ================  ==========
Node (V)    Net charge (fC)   Change
==========  ================  ==========
0.70        -8.12             +1.95
0.75        -9.31             +0.76
0.80        -9.71             +0.36
0.85        -9.99             +0.07
0.90        -10.07            0
0.95        -10.08            -0.01
1.00        -10.06            +0.01
1.05        -10.03            +0.04
1.10        -10.21            -0.15
1.15        -10.59            -0.52
1.20        -11.38            -1.31
1.25        -13.07            -3.00
==========  ================  ==========

**The node-2 window at ss_cold is 0.78 to 1.15 V** (0.37 V). The bottom is set by MC, whose
source ends sense at vd (0.66 V here), and the top by MCP, whose source ends sense near
1.245 V. With a 1 fC criterion the window would be 0.73 to 1.18 V.

The swing that node 2 needs, per half, after sense:

========================================  =============================
Part                                      Size
========================================  =============================
signal at the largest i2 (1.07 V)         +/-100 mV (g2 = 0.1875)
quantizer latch offsets, 3 sigma (15 mV)  +/-7.5 mV
common-mode latch offset, 3 sigma         +/-7.5 mV
trim step (28 fC on 400 fF)               70 mV below the target
common-mode excess at ss_cold (5 fC)      13 mV above the target
========================================  =============================

With the common-mode target at vcm = 0.9 V, node 2 then spans 0.73 to 1.03 V at ss_cold,
0.30 V. That is narrower than the window but sits too low. It misses the bottom by about
50 mV, while 120 mV of the window is left unused at the top. The bottom would reach
the window (0.785 V) only with no trim step at all.

The swing fits if node 2 is centred higher. A common-mode target and preset level for node
2 of about 0.99 V put it at 0.82 to 1.12 V, inside the window with 30 to 40 mV to spare at
each end. The ladder of galmo_quant already passes 0.994 V (22 units above vrefn), so the
reference can come from a tap there, fed to the common-mode latch of stage 2 and to a preset
level input of galmo_int2 that is apart from the v_f clamp level. That changes the ports of
galmo_quant and galmo_int2 and the wiring in galmo_channel, and it is not built yet. The
other way, a lower vd for stage 2 alone, needs its own spill level line from galmo_bias.
