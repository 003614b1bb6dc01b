Bootstraps of the symmetric core failing at ss_cold
===================================================

The first point-symmetric layout passed DRC and LVS, and integrator1 on its extraction
(``signoff run signoff/int1.toml --only spec``) read -0.36 % at tt and -2.3 % at ff_hot,
but -99.99 % at ss_cold with a plate error of 83 mV. The same schematic, with the join
split into two halves, read -0.11 % at ss_cold (``signoff sim signoff/galmo.toml
integrator1 --corner ss_cold``), so the layout was the cause.

A run of the extracted deck at ss_cold that printed the bootstrap nodes showed that
neither bootstrap ever lifted its gate. When join (or track) rises, XXK has to pull the
node x down to the capacitor's bottom plate before XXH, still on, can hold it up. x and
the bottom plate each carried 38 fF of wiring, because the layout gave every net with
more than one track a trunk in the bank, and these inner nets came last in the bank, some
45 um out. x shared its charge with the bottom plate, which rose to 0.75 V, XXK lost its
gate drive at 1.62 V and -20 C, and x stayed high.

The bank now puts the nets that only join device tracks of one side (the bootstrap's
inner nodes) next to its inner edge, and each bootstrap's capacitor and x drivers start
their row next to the bank. x, the bottom plate and the top plate of the track bootstrap
extract at 20.5, 24.2 and 26.0 fF, less than in the first asymmetric layout (22, 25 and
29 fF), and every corner tracks with a plate error of 0.06 mV or less.

The bank order was not enough. ``make crossed`` on that layout found both bootstraps off
again at fs_cold and at ss_rc_low (plate error 83 mV, gain -100 %), in the same way: x at
1.60 V and the bottom plate at 0.67 V 5 ns into track. XXK and XXH were alike (0.5 um), so
XXK had to win on speed alone, and with 20 fF on x it did not: XXH's current charged the
floating bottom plate, which took XXK's drive away. XXK is now 2 um wide and XXH 0.42 um
wide and 0.3 um long, so XXK wins whatever the race. On the extraction integrator1 then
reads a plate error of 0.018 mV at fs_cold and 0.022 mV at ss_rc_low (``signoff sim
sweeps/crossed.toml integrator1 --corner fs_cold,ss_rc_low``), and 0.007, 0.013 and
0.005 mV at tt, ss_cold and ff_hot (``signoff run signoff/int1.toml``), against 0.012,
0.042 and 0.006 mV before.
