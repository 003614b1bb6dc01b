Two-sided common-mode trim and level of node 2
==============================================

Stage 2 now trims its common mode both ways. The N trim unit (XUT, 44 fF) still steps on
f_g of both halves and drains charge from node 2. A P trim unit (XUQ, 56 fF) sits on the
refill node fgp of each half. Its plate rests at vrefn and steps to vrefp, so the P refill
puts that charge on node 2 as well. The controller raises ``trim2`` in a cycle whose
common-mode latch read found node 2 above its target and ``trim2_up`` in the others, so
one of the two fires in every cycle from cycle 1. ``trim2_up`` comes from galmo_drivers
as a true-only line like the unit enables, and an inverter inside galmo_int2 makes the
complement that the plate drivers need.

With a common-mode excess e per cycle (refill less drain, at the mean of 1.5 units a
half) and trims of Tn and Tu, node 2 holds when the N trim fires in a fraction

    d = (e + Tu) / (Tn + Tu)

of the cycles. With Tn and Tu near 22 fC, d stays within 10 to 90 % for e from about
-17 to +17 fC. The refill MIM (XCR) went from 604 to 563 fF, so that e changes sign between
ss_cold and ff_hot. The single-sided trim of node2-trim-range.rst needed a positive e at
every corner and seed, which failed at ss_cold.

Common-mode level
-----------------

Node 2 is preset to, and trimmed around, its own level vcm2 instead of vcm. vcm2 is
0.978 V, 21 of 32 units of res_high_po above vrefn, made by a divider inside galmo_channel
with a 188 fF MIM. The v_f clamp of stage 2 stays on vcm. We chose a divider of its own
over a tap of the quantizer's ladder. The tap would also take the charge of both node-2
halves at the start of every preset and the kick of the common-mode latch, and both would
land on the quantizer's thresholds. The divider draws 3.6 uA from the references (1.8 uW).
The ladder itself moved to the same level (quant-ladder-level.rst).

We first set the level to 0.994 V (22 units). Node 2 then spanned 0.863 to 1.121 V at
ss_cold and touched 1.151 V in cycle 2 (build/cm/round1/typ_ss), against the window of
0.78 to 1.15 V (node2-window.rst), so the level came down by one unit.

Results
-------

integrator2 (build/cm/i2_tt, i2_ss, i2_ff). ``trim_duty`` is d from the three charges of
the same run.

=========  ============  =======  ==========  ==========  ===============  =========
Corner     cm_excess_fc  trim_fc  trim_up_fc  trim_duty   gain_error_pct   dac_ratio
=========  ============  =======  ==========  ==========  ===============  =========
tt         -3.95         21.92    25.17       0.45        -0.04            1.0001
ss_cold    -4.92         22.05    23.37       0.41        -2.19            1.0243
ff_hot     +3.18         20.65    24.02       0.61        -1.26            0.9576
=========  ============  =======  ==========  ==========  ===============  =========

Node 2's common mode in these runs stayed within 0.924 to 0.965 V at tt, 0.923 to 0.966 V
at ss_cold and 0.954 to 0.976 V at ff_hot (``node2_cm_min``, ``node2_cm_max``).

Mismatch, five fixed seeds with both nodes held at vcm2 (build/cm/cmq.sp, runs
build/cm/cmq_ss and cmq_ff):

=========  ================  ==============  ==============  ============
Corner     Excess (fC)       N trim (fC)     P trim (fC)     N trim duty
=========  ================  ==============  ==============  ============
ss_cold    -8.9 to -5.1      24.6 to 24.9    26.0 to 26.6    0.34 to 0.42
ff_hot     +0.8 to +3.9      18.5 to 18.6    21.4 to 21.5    0.56 to 0.64
=========  ================  ==============  ==============  ============

Fast conversions at +0.40 V (build/cm/typ_ss, typ_tt, typ_ff):

=========  ============  ==========  ==========  =============  ==================
Corner     error_pct_fs  trim2_duty  trim2_up    node2 CM (V)   Each node (V)
=========  ============  ==========  ==========  =============  ==================
tt         +0.059        0.43        0.56        0.906 - 1.070  0.830 - 1.087
ss_cold    +0.163        0.40        0.59        0.911 - 1.071  0.848 - 1.136
ff_hot     +0.564        0.62        0.37        0.933 - 1.106  0.877 - 1.173
=========  ============  ==========  ==========  =============  ==================

The node columns are read at tick 15 of every cycle. At ss_cold node 2 keeps 68 mV to the
bottom of its window and 44 mV to the top from cycle 3 on (0.848 to 1.106 V).

Known limits
------------

The first stage-2 sense, in cycle 2, lifts node 2's common mode by 0.12 V at tt and
ss_cold and 0.15 V at ff_hot, and the largest node level of every run comes from that
cycle (1.136 V at ss_cold, 14 mV below the window's top). The single-sided channel did
the same (0.869 to 1.024 V at ff_hot in build/me/typ_ff_hot), so the cause lies before the
trims, and we have not traced it.

The ff_hot conversion misses its row. It ran after an edit of galmo_int1, and in it the
stage-1 trim fired in 96 % of the cycles with node 1's common mode up to 0.98 V. The same
conversion at the 0.994 V level, before that edit, gave 0.441 % FS with trim1_duty at 0.43
and trim2_duty at 0.62 (build/cm/round1/typ_ff), against 0.350 % FS for the single-sided
channel (build/me/typ_ff_hot), so most of the miss is older than this change. The window
of node 2 has been measured at ss_cold only, and at ff_hot node 2 reached 1.173 V in
cycle 2 and 1.137 V after it.

In the channel the excess is larger than in integrator2 at ff_hot. The first sizing (refill
572 fF) gave d = 0.70 in integrator2 but a trim2_duty of 0.80 in the conversion
(build/cm/i2_ff2, typ_ff_dev), which is why the refill came down by another 9 fF.

Later sizes
-----------

The crossed corners then led to a stronger v_f clamp and refill plate driver in stage 2
(int2-supply-crossing.rst), and the refill came down to 526 fF and C1 and C2 to 784 fF.
The figures above are those of the 563 fF refill. integrator2 with the final sizes is in
int2-supply-crossing.rst and int2-np-crossings.rst.
