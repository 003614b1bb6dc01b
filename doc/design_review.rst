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
     - ``loss1`` with clocks running, the switch drivers and the real node-1 loads, at
       85 C on every corner, on the extracted first stage (row int1_loss_85c).
   * - R2
     - The common-mode loop could not hold
     - f_g saw 930 fF in spill with v_f clamped but 630 fF in sense, so every packet
       drained 7 to 10 fC extra and node 1 fell by 7 mV per cycle.
     - serious
     - The v_f clamp opens at the end of fill, the refill exceeds the worst drain by
       about 5 %, and a trim unit larger than the excess is fired by a latch.
     - The channel decks ``transfer``, ``convert_typ`` and ``convert_fine`` print node
       CM extremes, sampled after every sense, and the trim duty at each corner.
       ``make mc`` runs a fast conversion over 10 seeds at each corner and records the
       trim duties and node CM in doc/mismatch.rst.
   * - R3
     - Stage-2 common mode followed node 1's common mode
     - Each mV of node-1 CM error moved node 2 by 1.6 mV per cycle.
     - serious
     - The two sampling plates of a stage are joined in collect and sense, so only
       the differential half step is delivered.
     - Channel decks print node-2 CM extremes. ``integrator2`` with node 1 held 30 mV
       below and above vcm (``--at node1_cm=0.87,0.93``) moved stage 2's common-mode
       excess by 0.13 fC against trims of 22 and 26 fC (doc/mismatch.rst).
   * - R4
     - Packet-size error of the threshold cancellation
     - Weak-inversion tails made a 15 fC half packet deliver 25 % less.
     - serious
     - A background unit keeps every half packet above about 130 fC, and f_g has the
       same capacitance in spill and sense.
     - ``packet_sweep`` prints delivered minus nominal charge over a packet sweep above
       the background, with the refill on, at every corner (``make corners``, outside the
       sign-off).
   * - R5
     - No channel-gain budget
     - The v_f parasitic enters the channel gain one for one, against a
       conversion_typ window of 0.5 %.
     - serious
     - Channel gain error budget of 0.35 % at tt, with the DAC unit sized against the
       input branch.
     - ``integrator1`` prints the ratio of one DAC unit to a 1/6 V input step (0.988 at
       tt on the extracted stage, where C1 is sized for the channel's conversion gain,
       notes/int1-extracted-gain.rst), and ``convert_typ`` runs on the extracted stage.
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

First-cut review
----------------

The first cut was reviewed by reading its netlists, benches and waveforms at tt and
ss_cold, by repeating convert_typ at tt, and by timing a channel run with the kit-cell
drivers and with ideal drivers in their place. A further reading of the revised plan
found R18 to R22.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Input and join switches did not conduct at low supply
     - At ss_cold the plates sit near 1 V, where neither the pfet_01v8 nor the lvt
       nfet conducted, so the + plate ended track 75 mV above its input and the gain
       error was -43 %.
     - serious
     - Each track switch and the join switch is one lvt nfet with its own bootstrap,
       so its gate sits at the input plus about vdda during the phase.
     - ``integrator1`` prints plate_error_mv, the differential plate voltage at the
       end of track against the differential input, at every corner; ``make crossed``.
   * - R11
     - P refill out of headroom at low supply
     - vcasp fell to 60 mV at ss_cold, the P cascode had no drive and the refill fell
       33 fC short.
     - serious
     - P transfer device, P cascode and their replicas on pfet_01v8_lvt, and the P
       bucket level 0.39 V below vdda.
     - ``integrator1`` prints vcasp_v and p_margin_mv with the node at vcm + 0.14 V
       at every corner; ``make crossed`` at sf and fs.
   * - R12
     - Refill transfer incomplete
     - The P bucket ended sense 20 mV above its spill level with 6 uA flowing, so its
       charge followed the cascode's current (offset, corner spread of the excess).
     - serious
     - A stronger sense path (P cascode W = 160 um, sense switch W = 12 um) with the
       direct spill kept, and a stronger refill plate driver.
     - ``integrator1`` prints the end levels of spill and sense and the end current of
       each transfer device at every corner; ``offset1`` over 30 seeds (``make mc``).
       The 5 mV goal gave way to the deferred fraction of R33, which stands in
       signoff/pending.
   * - R13
     - Common-mode trims out of range
     - At ff_hot both trims fired in 96 to 98 % of the cycles, and node 2 reached
       1.44 V in a fine conversion.
     - serious
     - Refill and trim of each stage sized over the corners for a duty between 10 and
       90 %; stage 2 gets a two-sided trim where one refill cannot span corners and
       mismatch.
     - ``integrator1`` and ``integrator2`` print the excess and the trim at every
       corner; the channel decks print trim duties; ``make mc`` holds the common mode
       over 10 seeds a corner.
   * - R14
     - Simulation cost
     - The kit-cell drivers were 406 of 670 devices and 65 % of a channel run, and CI
       took 67 minutes on 8 cores.
     - serious
     - Hand-written inverter chains, one device per polarity and stage, with junction
       areas; block benches sized to their figure's precision.
     - ``convert_typ`` at tt took 1 min 14 s against 3 min 47 s with the kit cells; the
       CI wall time is recorded in the README.
   * - R15
     - Loss above its row at ff_hot
     - loss1 gave 0.068 % a cycle at ff_hot and 85 C while node 1's common mode fell
       from 0.92 to 0.70 V under a fixed trim pattern.
     - moderate
     - loss1 fires the trim from the common-mode latch as the controller does and runs
       32 cycles. A probe of every branch on the node put the loss in the two cascode
       paths, and a stronger P cascode cut the P share.
     - ``loss1`` at 85 C on every corner (row int1_loss_85c, still missed: 0.096, 0.107
       and 0.097 % a cycle in the sign-off run of 5affb7f). Still missed, with three
       attempts recorded (doc/notes/int1-loss-85c.rst).
   * - R16
     - No block bench for stage 2
     - Stage 2 was seen only inside channel runs.
     - moderate
     - An integrator2 block bench.
     - ``integrator2`` at every corner.
   * - R17
     - Repeated bench blocks
     - The packet sweep was seven copies of one block, with the background and refill
       off.
     - minor
     - A loop over the sweep points, background and refill on.
     - ``packet_sweep`` prints sweep_q*_fc at every corner (``make corners``).
   * - R18
     - Node 2 did not fit its window
     - Node 2 swung 0.37 V per half at the largest i2 in a 0.34 V window, with a 90 mV
       trim step on top.
     - serious
     - C_int2 = 400 fF with the ladder at +/-62.5 mV, and the node-2 window stated.
     - ``integrator2``; ``convert_fine`` and ``transfer`` print node-2 extremes at
       every corner.
   * - R19
     - A spill through a copy of the cascode would not complete the refill
     - Spill and sense start from different excursions, so their tails end at levels
       that still depend on the path's current.
     - serious
     - The criterion is on the transfer device: spill and sense end in its own tail.
     - ``integrator1`` prints n_end_ua and p_end_ua at every corner.
   * - R20
     - P cascode without margin at node 1's peak
     - With a replica-biased cascode a lower threshold alone does not raise the top of
       the window.
     - serious
     - pfet_01v8_lvt with the P bucket level lowered, margins taken with the node at
       vcm + 0.14 V.
     - ``integrator1`` prints p_margin_mv at every corner.
   * - R21
     - CI budget stated in wall time only
     - A long process could pass a run's time-out on a smaller machine.
     - serious
     - A budget of 240 core-minutes and no process over 15 minutes here.
     - The whole ``.ci/run`` is timed and recorded in the README.
   * - R22
     - Process crossings as configuration corners
     - A corner added to the sign-off runs every row there, about 40 core-minutes of
       channel runs each.
     - moderate
     - Process and passive crossings stay in ``make crossed`` (sweeps/crossed.toml),
       recorded in doc/crossed.rst, with misses listed in signoff/pending.
     - doc/crossed.rst

Drawn-core findings
-------------------

Faults met while the first stage was drawn point-symmetric and sized on its extraction,
with the run that covers each. The notes under doc/notes/ give the runs that found them.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Layout asymmetry between the halves
     - The first drawn core put a systematic offset of -8.8 mV and a -4.1 % FS error
       into the channel.
     - serious
     - The + side drawn once and turned by 180 degrees for the - side, the join split
       into two halves (notes/int1-symmetric-core.rst).
     - ``transfer`` and ``offset1`` on the extracted stage in signoff/galmo.toml.
   * - D2
     - Bootstrap inner nodes loaded by far trunks
     - Both bootstraps stayed off at ss_cold, then at fs_cold and ss_rc_low (plate
       error 83 mV, gain -100 %).
     - serious
     - The bootstraps' inner nets take the trunks nearest the devices, and the x
       pull-down XXK is 2 um against a weak 0.42 um by 0.3 um XXH
       (notes/int1-bootstrap-trunks.rst).
     - ``integrator1`` plate_error_mv at every corner and in ``make crossed``, on the
       extraction.
   * - D3
     - Unlike nets side by side along the array
     - The input plate beside f_g and the node, and a DAC plate beside f_gp, moved the
       gain by whole percent and gave -2.08 % FS at +0.40 V.
     - serious
     - One order for the array tracks and trunks, with a shield before the N plates
       (notes/int1-dac-coupling.rst).
     - ``convert_typ``, ``transfer`` and ``integrator1`` on the extraction.
   * - D4
     - Analog power over its row with the wiring of the drawn core
     - 158.5 uW at tt against 150 uW.
     - serious
     - Follower tails of the bias at 0.5 uA, and the N level 60 mV lower
       (notes/power-extracted-core.rst).
     - ``convert_typ`` (row power_typ).
   * - D5
     - Wiring that does not follow the MIM corner
     - The stage gain spans 3.1 % from ss_cold to ff_hot on the extraction against
       1.5 % on the schematic, and the three DAC units of a half differ by up to 3.3 %.
     - moderate
     - C1 and C2 in the centre rows, empty tracks beside v_f and the node, C1 sized for
       the channel's conversion gain (notes/int1-extracted-gain.rst). The DAC units are
       left unequal (signoff/pending).
     - ``integrator1`` and ``convert_fine`` at every corner; ``transfer`` (fast_inl).
   * - D6
     - First-stage trim unit on f_g
     - In the cycles where the common-mode trim fired, its 50 fC went through the N
       transfer's curvature with the signal packet and the stage's gain was 1.4 % higher,
       which the model showed as distortion (61.3 dB fine, 55.7 dB fast at tt).
     - serious
     - The trim unit steps down on the P refill's floating gate instead, and one fixed
       unit on f_gp is removed so that f_gp keeps its capacitance
       (notes/sndr-trim-and-noise.rst).
     - ``sndr`` at every corner; ``integrator1`` (gain, excess against trim).
   * - D7
     - f_g capacitance about six times Cs
     - The four transfer tails, referred through C_fg/Cs, make 1.3 mV of input noise
       per cycle against the plan's 0.7 mV, so fine mode reads 65.4 dB on the model.
     - serious
     - None yet: a larger Cs against C_fg changes the drawn core (signoff/pending).
     - ``sndr`` (row sndr_fine).
   * - D8
     - Stage gain held against 1.5 pF, not the drawn ratio
     - Against C1C2/(C1+C2)/C_int the core read -16.2 to -18.3 %.
     - serious
     - integrator1 values the drawn MIMs; out of reach after four attempts
       (notes/int1-gain-drawn-ratio.rst).
     - ``integrator1`` (row int1_gain_error, signoff/pending).

Corners-and-model review
------------------------

The landed channel, with the first stage drawn and extracted, the model, the controller
bench and the flow, was reviewed by reading the first stage, the bias generator, the
follower and the model, and by runs of ``make typ``, the sndr bench, convert_fine and loss1
with the node difference recorded at every cycle. A further reading of the revised plan
found R30 to R35. Items that change the first stage itself (R23, R24, R29, R30, R31, R33,
R34) are not built yet and stand in ``signoff/pending``. A redrawn core (R29, with Y's MIM
units off for R24 and even DAC steps for R31) and a resize for R23 were built and run, and
neither landed (notes/int1-redraw-not-landed.rst, notes/int1-noise-resize.rst); ff_hot's
floor of R31 is traced to the stage-1 DAC levels (notes/sndr-ff-hot-floor.rst).

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - Floating gate six times the sampling capacitance
     - Cs/C_fg is 0.17 at tt, so the transfer tails make 1.32 mV of input noise a
       cycle (1.53 mV at ff_hot) and fine mode reads 65.4 and 62.9 dB at tt and ff_hot.
     - serious
     - Pending: a larger Cs with C_fg and C_fgp following the largest packet, C1 larger
       than C2, fewer switched plates on f_g and a shallower fill, within 150 uW.
     - The ``sndr`` bench prints s1_cs_over_cfg, s1_cs_over_cfgp and s1_noise_mv from
       its characterisation at every corner (row sndr_fine, pending).
   * - R24
     - Transfer end level depends on the packet and the node
     - loss1 at ff_hot: 0.4 % of the step's packet arrives a cycle late, and the decay is
       0.074 % in cycles with one unit a half against 0.116 % with two.
     - serious
     - Pending: each DDS ends spill and sense in its own tail, with at most 0.1 % of a
       packet deferred.
     - ``loss1`` prints deferred_pct at every corner (signoff/pending).
   * - R25
     - loss1 counted from a cycle where the step was still arriving
     - The deferred part of the step offset the decay, 0.080 % as counted against
       0.096 % a cycle for the steady decay at ff_hot.
     - serious
     - loss1 fits the steady decay after the step's packet has arrived and prints the
       deferred fraction beside it.
     - ``loss1`` at 85 C on every corner (row int1_loss_85c, still missed: 0.096, 0.107
       and 0.097 % a cycle in the sign-off run of 5affb7f).
   * - R26
     - Refill noise referred through the N side's ratio
     - The characterisation divided f_gp's noise by Cs/C_fg, though f_gp carries its
       own set of units and devices.
     - moderate
     - The refill's own Cs/C_fgp is fitted from f_gp in collect, as the N side's is from
       f_g.
     - ``sndr`` prints both ratios at every corner.
   * - R27
     - The sign-off did not fit the machine
     - A whole run held about 40 ngspice processes on 8 cores and ended after 2 hours
       8 minutes with four rows timed out.
     - serious
     - Command benches run their decks from a pool of one, so the run never holds more
       simulator processes than signoff's own slots; one characterisation a corner serves
       SNDR and DNL; shorter decks; a per-bench cost table.
     - The cost table doc/cost.rst from the sign-off run of 5affb7f (76.0 minutes on 8
       cores, 429 core-minutes, still over; ci_time).
   * - R28
     - The model's memory acted on the held input only, and the reference was not
       converged
     - A DC conversion never moved the memory term, and two transistor points moved
       0.04 % FS between the default reltol and 1e-4.
     - moderate
     - The late share of each packet acts on the whole packet in the model, DAC units
       included, and the channel decks run with a step control held against a tighter
       reference on two inputs at two corners (notes/model-agreement.rst,
       notes/channel-step-control.rst).
     - ``transfer`` at every corner (row model_agreement, 0.043, 0.049 and 0.068 % FS in
       the sign-off run of 5affb7f).
   * - R29
     - Layout wiring costs noise, power and simulation time
     - 6.6 pF of wiring in 233.5 by 605 um; a fast conversion took three times as long as
       on the schematic.
     - moderate
     - Pending: the core redrawn for the R23 sizes by a shorter script.
     - int1.toml's extraction (signoff/pending).
   * - R30
     - f_g's window bounds C_fg from below
     - f_g reaches 40 mV above vssa at ff_hot, so C_fg cannot shrink without Cs.
     - serious
     - Pending, with R23: C_fg and C_fgp sized from the largest packets.
     - ``integrator1`` prints fg_min and fgp_max at every corner.
   * - R31
     - 0.8 mV a cycle would still miss 66 dB at ff_hot
     - A floor near 67.4 dB at ff_hot is not stage-1 noise.
     - serious
     - Pending, with R23: stage-1 noise at most 0.6 mV at ff_hot and a noise-free fine
       SNDR of at least 70 dB.
     - ``sndr`` prints fine_s1_quiet_db beside fine_db at every corner.
   * - R32
     - The model's loss deck counted from the step too
     - Its 8-cycle deck took about 0.046 % at ff_hot against 0.096 % for the steady decay.
     - moderate
     - The loss decks fit the steady decay, and the deferral goes to the memory term
       alone.
     - ``sndr`` and ``transfer`` print the fitted loss at every corner.
   * - R33
     - The 5 mV end-of-sense goal conflicts with the spill and sense capacitances
     - Spill sees Cs through the tracking plate and sense does not, so spill ends
       nUt ln(1 + Cs/C_fg) lower whatever the current.
     - moderate
     - The criterion is the deferred fraction of a packet (at most 0.1 %), with the end
       levels printed.
     - ``loss1`` deferred_pct; ``integrator1`` end levels (signoff/pending).
   * - R34
     - A wider reference span reaches stage 2 and the ladder
     - At a 1 V span with today's units a DAC2 unit steps node 2 by 125 mV.
     - moderate
     - Pending, with R23: every unit resized to keep its charge, vcm2 and the ladder
       taps with it.
     - ``integrator2``, ``quant`` and ``convert_fine`` (signoff/pending).
   * - R35
     - The named cost cuts covered half the run
     - Characterisations and channel conversions were about 260 of the 499
       core-minutes.
     - moderate
     - Cuts for the rest: integrator1 without its packet sweep (now ``packet_sweep``,
       run by ``make corners``), and the time of every bench counted.
     - doc/cost.rst.
