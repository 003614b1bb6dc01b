P trim run of integrator2 left the window
=========================================

integrator2 measures the P trim unit of stage 2 in a fifth run. Its first version was run
B (two units on each half) with the P trim added, so that the drain of the second unit
nearly cancelled the trim. At ss_cold that run printed ``trim_up_fc = 20.6`` (build/cm/i2_ss2),
while the same unit gave 25.8 to 26.6 fC with the nodes held at their level (cmq,
build/cm/cmq_ss2). Its nodes read 1.17 to 1.24 V in cycles 3 and 4, above the top of the
node-2 window at ss_cold (1.15 V), where the P cascode no longer delivers the whole packet.

The nodes started high. A debug run of the same case (build/cm/dbg2) showed node 2 between
1.13 and 1.20 V through the preset cycles, although the preset level was 0.99 V. The
standard-threshold preset pair of that time barely conducted at ss_cold, so the node kept
most of what each preset cycle's sense put on it. The trim run has a net gain of about
+6 fC a cycle and settled highest.

Run E now steps three units on each half with the P trim. It nearly cancels like run D
and keeps its nodes at 0.89 to 1.04 V, and the unit is read as the CM step of E less that
of B plus one unit step. The same case then printed ``trim_up_fc = 23.8`` (build/cm/i2_ss3).
The preset pair has since moved to lvt devices, which hold the node much harder at ss_cold.
