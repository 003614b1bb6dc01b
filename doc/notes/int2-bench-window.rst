Stage-2 block bench left the node window
========================================

integrator2 holds galmo_int2 under galmo_drivers and galmo_bias, reads a held node 1
(1.5 pF behind 1 Gohm) through galmo_follower, and loads node 2 with galmo_quant and the
stage-2 common-mode latch, as in the channel. Its first version copied the run plan of
integrator1, four runs of six cycles, with the DAC-ratio run adding a third unit on the
+ half and the trim run stepping the trim unit on both halves, each read over two cycles.

At ss_cold that plan printed ``unit_step_mv = 42.8``, ``dac_ratio = 0.727`` and
``trim_fc = 11.2`` (build/drv/i2_lvt_ss), against 63.4 mV, 1.04 and 20.3 fC once fixed
(build/drv/i2_lvt_ss4, same circuit).
With C_int2 near 400 fF, an extra unit or a trim moves node 2 by 60 mV a cycle, and the
preset release added up to 65 mV more in the first cycle. The + node of the DAC run fell to
0.68 V and the trim run's nodes to 0.70 V, below the window of node 2 at ss_cold
(node2-window.rst), where MC no longer delivers the whole packet.

Two changes keep node 2 inside its window:

- Each figure now comes from one cycle (tick 15 of cycles 3 and 4). The DAC run puts three
  units on the + half and one on the - half against node 1 at -2/15 V, and the trim run one
  unit on each half with the trim, so that each run nearly cancels itself. The unit step
  is then the residue of the DAC run against the input gain of runs A and B.
  At tt and ff_hot, where the window is wide enough for the old DAC run, the two ways give
  the same unit step within 0.4 % (build/drv/i2alt).
- The preset opens at tick 4 instead of tick 0. Opened together with the strobe, it held
  node 2 while the latches kicked it and then let go, so the kick was trapped on the node.

The first cycle after the preset still moves one node by up to 65 mV at ss_cold and 45 mV
at tt, more than its packet. We have not found why, and no figure reads that cycle.
