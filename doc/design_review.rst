Design review
=============

The channel plan was reviewed before any circuit was built, by working concrete
cases through it: headroom and range at the worst corner, the common-mode balance,
the logic's sequences, budgets and CPU time. The findings and their fixes are kept
here with the bench or run that covers each. "Pending" means that the covering run
is not in the project yet and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Switched drain capacitance on the integrating node
     - The transfer device's drain sat at vdda after spill and at the node after
       sense, so every cycle exchanged C_d (vdda - v) with the node, a loss of
       0.1 to 0.4 % per cycle against the 0.05 % row.
     - serious
     - A fixed-gate cascode between the bucket and the node, and a spill level vd
       equal to the bucket's level at the end of sense. The P refill has the same.
     - ``loss1`` with clocks running, the kit-cell drivers and the real node-1 loads,
       at 85 C on every corner (row int1_loss_85c). It runs on the schematic now. The
       extracted run waits for the drawn core.
   * - R2
     - The common-mode loop could not hold
     - f_g saw 930 fF in spill with v_f clamped but 630 fF in sense, so every packet
       drained 7 to 10 fC extra and node 1 fell by 7 mV per cycle.
     - serious
     - The v_f clamp opens at the end of fill, the refill exceeds the worst drain by
       about 5 %, and a trim unit larger than the excess is fired by a latch.
     - The channel decks ``transfer``, ``convert_typ`` and ``convert_fine`` print node
       CM extremes, sampled after every sense, and the trim duty at each corner. The
       128-cycle run over mismatch seeds is pending.
   * - R3
     - Stage-2 common mode followed node 1's common mode
     - Each mV of node-1 CM error moved node 2 by 1.6 mV per cycle.
     - serious
     - The two sampling plates of a stage are joined in collect and sense, so only
       the differential half step is delivered.
     - Channel decks print node-2 CM extremes. The run with node-1 CM forced to
       +/-30 mV is pending.
   * - R4
     - Packet-size error of the threshold cancellation
     - Weak-inversion tails made a 15 fC half packet deliver 25 % less.
     - serious
     - A background unit keeps every half packet above about 130 fC, and f_g has the
       same capacitance in spill and sense.
     - ``integrator1`` prints delivered minus nominal charge over a packet sweep. The
       sweep is taken with the background and refill off, so the node falls by up to
       0.2 V and its larger points are confounded. A sweep above the background is
       pending.
   * - R5
     - No channel-gain budget
     - The v_f parasitic enters the channel gain one for one, against a
       conversion_typ window of 0.5 %.
     - serious
     - Channel gain error budget of 0.35 % at tt, with the DAC unit sized against the
       input branch.
     - ``integrator1`` prints the ratio of one DAC unit to a 1/6 V input step, and
       ``convert_typ`` runs on the schematic with wire loads. The extracted run waits
       for the drawn core.
   * - R6
     - Input network floating in sense
     - With v_m floating alone, the transfer device restored f_g while taking 55 % of
       the packet, so the gain was 45 % low.
     - serious
     - The v_m plates stay joined, and the DAC units stay stepped, until fill.
     - ``integrator1`` gain at every corner (row int1_gain_error). The channel decks
       print the largest difference of stage 2's joined plates at the end of sense
       (join2_residual_mv).
   * - R7
     - Cycle 1 with no DAC charge
     - With fb = 0 and no units, the common packet halved and node 2 rose by 197 mV
       in one cycle.
     - moderate
     - Cycle 1 steps two stage-1 units on each half, and stage 2 skips its transfer.
     - The decimator's Icarus test (tests/decimator) checks the enables of cycle 1 and
       that neither stage senses in cycle 0. The channel decks sample node CM from
       cycle 1. The controller's self-checking bench (row controller_checks) is pending.
   * - R8
     - Stage-2 sizes inconsistent
     - C_u2 = 50 fF on 190 fF gave 132 mV thresholds and a node-2 swing beyond its
       window.
     - moderate
     - C_int2 = 214 fF, ladder thresholds from C_u2 (vrefp - vrefn) / C_int2.
     - ``convert_fine`` at ss_cold prints node-2 extremes.
   * - R9
     - Quantization error bound misstated
     - The plan bounded i2 - fb by D, but i2 reaches 6.2 D.
     - minor
     - Reworded as a bounded quantization error. No figure changes.
     - None needed.
