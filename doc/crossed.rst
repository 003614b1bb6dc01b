Crossed corners
===============

The sign-off corners put slow process with cold and low supply, and fast process with hot
and high supply. ``make crossed`` runs each block's shortest bench once at the crossings
that the supply and temperature ranges allow, from sweeps/crossed.toml, which includes the
sign-off configuration and adds ten corners. CI does not run it. The configuration holds
galmo_int1's layout key, so integrator1 simulates the extracted first stage; the other
benches do not include it. The figures below are from two runs: ``make crossed``
(build/crossed) for integrator2, follower, latch, quant and controller_smoke, and
integrator1 again on the landed core, with its gain taken against the drawn capacitor
ratio (``signoff sim sweeps/crossed.toml integrator1 --corner`` the ten
corners, build/crossed_int1).

======================  =======  ======  ======  =========  =================================
Corner                  Process  Supply  Temp.   Res, cap   Why
======================  =======  ======  ======  =========  =================================
ss_cold_1v98            ss       1.98 V  -20 C   high       slow and cold at the high supply
ff_hot_1v62             ff       1.62 V  85 C    low        fast and hot at the low supply
ss_rc_low               ss       1.62 V  -20 C   low        passives against the transistors
ff_rc_high              ff       1.98 V  85 C    high       passives against the transistors
sf_cold, fs_cold        sf, fs   1.62 V  -20 C   typical    N against P, cold
sf_hot, fs_hot          sf, fs   1.98 V  85 C    typical    N against P, hot
tt_cold, tt_hot         tt       1.8 V   -20 C,  typical    both ends of temperature
                                         85 C
======================  =======  ======  ======  =========  =================================

Results
-------

Each row of the sign-off on these benches is judged here, with a few rows of our own
that say what the block must still do. The table gives the worst of the ten crossings.

=================  ==================================  ===============  ==========  ==============  ========
Bench              Figure                              Limit            Worst       Where           Status
=================  ==================================  ===============  ==========  ==============  ========
integrator1        gain_error_pct (row int1_gain_      -2 to 2 %        -19.16 %    ff_hot_1v62     missed
                   error), extracted
integrator1        plate_error_mv, extracted           at most 0.1 mV   0.022 mV    ss_rc_low       met
integrator1        p_margin_mv, extracted              at least 0       51.7 mV     ff_hot_1v62     met
integrator1        cm_excess_fc, extracted, against    5 to 45 fC       40.1 fC     sf_cold         met
                   a 51 to 55 fC trim
integrator2        trim_duty                           0.1 to 0.9       0.72        tt_cold         met
integrator2        node2_cm_min                        at least 0.78 V  0.938 V     fs_hot          met
integrator2        node2_cm_max                        at most 1.15 V   1.003 V     fs_cold         met
follower           follower_settle_pct                 at most 0.1 %    0.108 %     ff_rc_high      missed
latch              latch_delay_ns                      at most 5 ns     1.61 ns     ss_rc_low       met
quant              quant_th_err_mv                     -3 to 3 mV       0.000 mV    sf_hot          met
controller_smoke   skew_max_ns                         at most 0.2 ns   0.022 ns    fs_hot          met
=================  ==================================  ===============  ==========  ==============  ========

The gain of both stages at each crossing:

==============  =====================  ==================  ===================
Corner          integrator1 gain       integrator2 gain    integrator2 duty
                against its drawn
                ratio, extracted
==============  =====================  ==================  ===================
ss_cold_1v98    -14.52 %               +3.35 %             0.59
ff_hot_1v62     -19.16 %               -3.82 %             0.65
ss_rc_low       -18.50 %               -3.59 %             0.68
ff_rc_high      -14.81 %               +2.04 %             0.65
sf_cold         -16.36 %               +1.07 %             0.61
fs_cold         -16.69 %               -0.62 %             0.72
sf_hot          -17.07 %               -0.10 %             0.59
fs_hot          -16.71 %               -0.32 %             0.53
tt_cold         -15.56 %               +1.41 %             0.72
tt_hot          -17.21 %               -1.08 %             0.60
==============  =====================  ==================  ===================

The quantizer's threshold error is taken from the ladder's own
taps, so it shows the ratio only and reads zero; resistor mismatch is not in it.

What failed and what was done
-----------------------------

The first crossed run (build/crossed_blocks) found stage 2 broken at ss_cold_1v98, with
a gain error of -68 % and a common-mode excess of -40 fC, short of its refill at sf_cold
(trim duty 0.03) and 6 % low in gain at fs_cold. A weak v_f clamp and a weak refill plate
driver caused all three, and both were mended (int2-supply-crossing.rst,
int2-np-crossings.rst). The figures above are after that change.

In this revision's ``make crossed`` both bootstraps of the extracted first stage stayed off
at fs_cold and ss_rc_low (plate error 83 mV, gain -100 %), because their x pull-down was no
stronger than its pull-up; it was made so, and every crossing then tracks
(notes/int1-bootstrap-trunks.rst). The integrator1 figures above are after that change.

Two misses remain, listed in signoff/pending:

- First-stage gain against its drawn capacitor ratio, -14.52 to -19.16 % over the ten
  crossings on the extraction against 2 %, as at the sign-off corners: about a sixth of
  the node's capacitance is its own devices, loads and wiring
  (notes/int1-gain-drawn-ratio.rst).
  Stage 2 spans -3.82 to +3.35 % at the same crossings, where its DAC ratio moves from
  0.96 to 1.04 (int2-dac-ratio-corners.rst); its gain has no row.
- Follower settling at ff_rc_high, 0.108 % against 0.1 %. Tails of 5 uA settle to 0.047 %
  there, but they put analog power at tt over its row, so the follower stays at 4.5 uA
  (follower-crossed-settling.rst). The error is the same in every cycle, so it enters the
  i1 to i2 path as a gain, where the channel is 6 times less sensitive than in stage 1.
