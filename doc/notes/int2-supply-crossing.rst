Stage-2 common mode at ss with the high supply
==============================================

The crossed-corner run of integrator2 (build/crossed_blocks, schematic) failed at
ss_cold_1v98 (ss, 1.98 V, -20 C, res and cap high). The common-mode excess was -40.5 fC
against -4.9 fC at ss_cold, so node 2 fell to 0.751 V in the bench, below its window
(node2-window.rst). MC then no longer delivered the whole packet, which is why the gain
error (-67.6 %), the unit step (20.8 mV) and both trims (7 fC) came out at a third of
their values.

We reran the bench circuit at ss, -20 C, res and cap high at 1.62 V and at 1.98 V with the
currents of MC and MCP saved (build/cross/probe, runs a162 and a198). Over one cycle at 1.98 V
the N drain through MC grew by 20 fC and the P refill through MCP fell by 22 fC. Feeding
stage 2 the N bias lines of a second galmo_bias at the other supply changed neither
(runs t2 and t3), so the bias is not the cause. There are two separate causes, one per side.

N drain and the v_f clamp
-------------------------

In the channel the v_f clamp of stage 2 is held through track, so it is on during spill and
off during sense. The clamp was a 0.42 um transmission gate, too weak to hold v_f while f_g
rises in spill. At 1.62 V v_f rose 239 mV during spill, and at 1.98 V it rose 145 mV. The
capacitance of f_g at the end of spill, and with it the level where the weak-inversion tail
of MT ends, therefore moved with vdig and with process. Sense, with v_f floating, returns f_g
above that level by an amount that grew from 45 mV at 1.62 V to 63 mV at 1.98 V, and the
node pays the difference. With the clamp at W = 2 um (nfet) and 4 um (pfet) the drain moved
by 4 fC between the two supplies instead of 20 fC (runs k162 and k198), although v_f still
moved 189 mV at 1.62 V. The clamp's nfet is now an nfet_01v8_lvt of W = 4 um and its pfet
W = 4 um. With it v_f rises 110 mV in spill at ss, 1.62 V and under 1 mV at 1.98 V, and the drain
over one cycle is 312.0 and 302.7 fC (runs f162 and f198), so a spread of 9 fC is left
between the supplies, now the other way round.

P refill and its plate driver
-----------------------------

The refill MIM plate (pur) is pulled up to vrefp by XURP, a pfet_01v8 of W = 2 um whose
n-well sits on vdda. In sense, f_g of the refill falls by about 0.22 V and pulls pur down
through the MIM, and XURP must bring it back before sense ends. Its body sits 0.47 V above its source at 1.62 V
and 0.83 V at 1.98 V, so it recovers more slowly at the high supply, and the refill f_g
ended 45 mV above its spill level at 1.98 V against 33 mV at 1.62 V. Stage 1 had the same
fault at ss_cold and took W = 12 um (int1-refill-plate-driver.rst). With W = 8 um the refill
grew by 32 fC at 1.62 V and 46 fC at 1.98 V, and the gap between the supplies fell from 22
to 8 fC (runs r162 and r198).

XURP is now W = 12 um and the background pull-down XUBN W = 4 um, as in stage 1. The larger
refill then gave an excess of +15 to +23 fC at the sign-off corners (build/cross/s2), so the
refill MIM went from 563 to about 526 fF (XCR 16.07 um square). With these changes the DAC
ratio at tt was 0.987 instead of 1.000 (build/cross/s3), and C1 and C2 went from 787 to about
784 fF (19.65 um square), which brought it to 0.991.

Results
-------

integrator2 after the change, sign-off corners in build/cross/s4 and crossings in
build/cross/x4. The last column is node 2's common mode (``node2_cm_min`` to ``node2_cm_max``).

============  ==============  =========  ============  =======  ==========  =========  ==============
Corner        gain_error_pct  dac_ratio  cm_excess_fc  trim_fc  trim_up_fc  trim_duty  node 2 (V)
============  ==============  =========  ============  =======  ==========  =========  ==============
tt            +0.42           0.991      +5.26         21.80    26.30       0.66       0.971 to 0.989
ss_cold       +0.22           1.024      -1.31         22.59    27.30       0.52       0.939 to 0.974
ff_hot        -1.57           0.962      +0.75         20.67    24.68       0.56       0.943 to 0.971
ss_cold_1v98  +1.80           1.036      +0.82         23.18    26.77       0.55       0.942 to 0.973
sf_cold       +1.27           1.003      -0.07         22.28    26.25       0.54       0.943 to 0.975
fs_cold       -0.60           0.974      +6.07         21.25    26.54       0.68       0.983 to 0.998
ff_hot_1v62   -3.57           0.960      +2.94         20.20    24.25       0.61       0.964 to 0.985
ss_rc_low     -3.32           0.961      +2.91         20.33    25.01       0.62       0.964 to 0.985
sf_hot        -0.05           0.997      +0.50         21.83    26.05       0.55       0.941 to 0.971
fs_hot        -0.78           0.989      -2.13         21.52    25.24       0.49       0.929 to 0.965
tt_cold       +1.32           0.994      +7.36         22.06    26.63       0.70       0.981 to 0.994
tt_hot        -1.08           0.991      +1.05         21.48    25.67       0.57       0.949 to 0.977
ff_rc_high    +1.08           1.024      +3.91         22.74    26.87       0.62       0.959 to 0.982
============  ==============  =========  ============  =======  ==========  =========  ==============

Before the change the same bench gave trim duties of 0.45, 0.41 and 0.61 at tt, ss_cold and
ff_hot, and -2.40 at ss_cold_1v98.

The P trim plate driver (XUQP, W = 1 um) has the same n-well on vdda and was left as it is.
Its charge stays within 24.2 to 27.3 fC over every corner above.
