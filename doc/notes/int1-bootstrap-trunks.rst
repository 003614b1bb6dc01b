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
