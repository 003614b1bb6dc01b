Crossed corners
===============

The sign-off corners put slow process with cold and low supply, and fast process with hot
and high supply. ``make crossed`` runs each block's shortest bench once at the crossings
that the supply and temperature ranges allow, from sweeps/crossed.toml, which includes the
sign-off configuration and adds ten corners. CI does not run it. Every figure below is from
the schematic, in the run ``make crossed`` of this revision (build/crossed, the same
circuits as the clean-clone sign-off run of the README).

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
integrator1        gain_error_pct (row int1_gain_      -2 to 2 %        -2.04 %     ff_hot_1v62     missed
                   error)
integrator1        plate_error_mv                      at most 0.1 mV   0.0020 mV   fs_cold         met
integrator1        p_margin_mv                         at least 0       47.4 mV     ff_hot_1v62     met
integrator1        cm_excess_fc, against a 50 fC trim  5 to 45 fC       14.7 fC     ss_cold_1v98    met
integrator2        trim_duty                           0.1 to 0.9       0.70        tt_cold         met
integrator2        node2_cm_min                        at least 0.78 V  0.929 V     fs_hot          met
integrator2        node2_cm_max                        at most 1.15 V   0.996 V     fs_cold         met
follower           follower_settle_pct                 at most 0.1 %    0.108 %     ff_rc_high      missed
latch              latch_delay_ns                      at most 5 ns     1.61 ns     ss_rc_low       met
quant              quant_th_err_mv                     -3 to 3 mV       0.000 mV    sf_hot          met
controller_smoke   skew_max_ns                         at most 0.2 ns   0.022 ns    fs_hot          met
=================  ==================================  ===============  ==========  ==============  ========

The gain of both stages at each crossing:

==============  ===================  ==================  ===================
Corner          integrator1 gain     integrator2 gain    integrator2 duty
==============  ===================  ==================  ===================
ss_cold_1v98    +0.39 %              +1.76 %             0.55
ff_hot_1v62     -2.04 %              -3.67 %             0.61
ss_rc_low       -1.44 %              -3.29 %             0.59
ff_rc_high      +0.72 %              +0.82 %             0.62
sf_cold         +0.31 %              +1.24 %             0.54
fs_cold         -0.34 %              -0.63 %             0.67
sf_hot          -0.67 %              -0.22 %             0.55
fs_hot          -0.30 %              -0.92 %             0.49
tt_cold         +1.06 %              +1.29 %             0.70
tt_hot          -0.80 %              -1.24 %             0.57
==============  ===================  ==================  ===================

The quantizer's threshold error is taken from the ladder's own
taps, so it shows the ratio only and reads zero; resistor mismatch is not in it.

What failed and what was done
-----------------------------

The first crossed run (build/crossed_blocks) found stage 2 broken at ss_cold_1v98, with
a gain error of -68 % and a common-mode excess of -40 fC, short of its refill at sf_cold
(trim duty 0.03) and 6 % low in gain at fs_cold. A weak v_f clamp and a weak refill plate
driver caused all three, and both were mended (int2-supply-crossing.rst,
int2-np-crossings.rst). The figures above are after that change.

Two misses remain, listed in signoff/pending:

- First-stage gain at ff_hot_1v62, -2.04 % against 2 %. The DAC ratio reads 0.988 there,
  and stage 2 loses gain at the same corners with res and cap low (ff_hot_1v62, ss_rc_low),
  where its DAC ratio falls to 0.96 (int2-dac-ratio-corners.rst). The mechanism is not
  found.
- Follower settling at ff_rc_high, 0.108 % against 0.1 %. Tails of 5 uA settle to 0.047 %
  there, but they put analog power at tt over its row, so the follower stays at 4.5 uA
  (follower-crossed-settling.rst). The error is the same in every cycle, so it enters the
  i1 to i2 path as a gain, where the channel is 6 times less sensitive than in stage 1.
