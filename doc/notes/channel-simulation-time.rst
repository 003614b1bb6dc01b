Channel decks too slow for CI
=============================

The first fast conversion of the whole channel took 7 minutes 46 seconds on one thread, which
put the seven-point transfer near 55 minutes a corner. About 600 of the netlist's 830
transistors were the kit cells of galmo_drivers, where each phase line had a clkinv_8.

A 1 us run of the same deck took 99 s with the default solver, 62 s with KLU and 48 s with KLU
and clkinv_4 output stages, which still switch a 150 fF phase line in well under a nanosecond.
The decks now set `.option klu`, the drivers use clkinv_4, and the transfer bench runs its seven
conversions as seven single-thread ngspice runs side by side. A fast conversion takes about
3.5 minutes at tt.

With clkinv_4 outputs the true and complement lines still cross within 0.074 ns of each other
at ss_cold (controller_smoke, skew_max_ns), and pre, spill and sense never overlap.
