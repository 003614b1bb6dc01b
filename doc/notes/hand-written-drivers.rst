Hand-written switch drivers
===========================

galmo_drivers was built from sky130_fd_sc_hd cells (inv_2, clkinv_4, inv_1, inv_4). The
kit's netlists give every finger a device of its own and no junction areas, so the drivers
were 406 of the channel's 670 MOS devices and most of a channel run's time. A fast
conversion (convert_typ at tt) took 3 minutes 47 seconds of one thread in the coordinator's
run of the committed tree (build/base_typ.time).

The drivers are now inverter chains with exactly one nfet_01v8 and one pfet_01v8 per stage,
each with its junction areas, 150 devices in all, so the channel has 414. Every phase gets
its true output in two stages and its complement in three, on separate paths from the
controller output. The first stage of the true path is small (fanout about 5), so it is as
slow as the three lightly loaded stages of the complement path, and the two crossings land
within 20 ps of each other. The pfets are three times the width of their nfet, which gives
nearly equal rise and fall. This was tuned in a scratch deck of 48 pair variants
(build/drv/scratch/gen_pairs2.py) at tt, ss_cold and ff_hot before the real cell was
written.

Output stages are sized from the gates that hang on each line plus about 100 fF of wire:

==============================  ====================  ==========================
Lines                           Estimated load        Output stage (nfet, pfet)
==============================  ====================  ==========================
pre, clamp, spill, sense,       105 to 150 fF         4.5 um, 13.5 um
sense2, step, complements
track, join, complements        110 to 140 fF, and    6.75 um, 20.25 um
                                the bootstrap drive
preset, preset_b                about 210 fF          6.75 um, 20.25 um
strobe                          about 130 fF          4.5 um, 13.5 um
unit enables                    about 30 fF           1 um, 3 um
==============================  ====================  ==========================

The preset lines are heavy because each reaches four preset gates of 3 um by 1 um. The
smoke deck now loads track, join and preset with 220 fF and every other phase line with
150 fF.

Results
-------

controller_smoke (build/drv/smoke2_tt, smoke2_ss, smoke2_ff), code 68136 at every corner:

=========  ===========  ===========  ===========  =========
Corner     skew_max_ns  pre_rise_ns  pre_fall_ns  driver_uw
=========  ===========  ===========  ===========  =========
tt         0.0097       0.148        0.137        130.6
ss_cold    0.0087       0.206        0.162        104.7
ff_hot     0.0183       0.127        0.133        182.5
=========  ===========  ===========  ===========  =========

The kit-cell version kept 0.13 ns of skew at tt and 0.18 ns at ss_cold. Each smoke run now
takes about 30 seconds.

convert_typ at tt was run on the committed cells with only galmo_drivers replaced
(build/drv/headnew.toml, run build/drv/typ_headnew), so that the comparison with the
coordinator's run differs in nothing else:

=============  ================  ============  =========
Drivers        Time, one thread  error_pct_fs  analog_uw
=============  ================  ============  =========
kit cells      3 min 47 s        -0.189        134.7
hand-written   1 min 14 s        -0.240        134.7
=============  ================  ============  =========

A fast conversion is now well inside its budget of 4 minutes. A fine conversion, about 3.5
fast ones long, would take about 4.3 minutes; it has not been run with these drivers. The conversion error moved by 0.05 % FS. We have not traced that
shift, since the first stage's track and join switches and their drive are being rebuilt.

With the first stage's bootstrapped switches in the tree as well, the same conversion took
3 minutes on a loaded machine (build/drv/typ3, -0.027 % FS). Run again side by side with
the committed-cells case under the same load, with ``rusage all`` added (build/drv/prof_typ3
and prof_typ_headnew), it took 109 s against 88 s. Of the 104 s of transient analysis,
74 s went to device evaluation, 13 s to KLU factoring and 4 s to solving, over 34,833
time points (4,987 rejected) and 125,646 iterations on 2,550 equations. The bootstraps add
5 % more time points and 10 % more iterations. The device models are now most of the cost,
so fewer devices is still the main lever.
