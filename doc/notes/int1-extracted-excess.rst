Negative common-mode excess on the extracted layout
===================================================

With C1 and C2 turned and the array regrouped, integrator1 on the extracted galmo_int1
printed a common-mode excess of -10.7 fC at tt, -13.9 fC at ss_cold and -21.5 fC at
ff_hot (build/core2/a_tt, a_ss_cold, a_ff_hot). The schematic with the same devices gives
+26.6 fC at tt and +17.8 fC at ff_hot (build/core2/s_tt, s_ff_hot), and the earlier
layout gave +2 to +10 fC. A negative excess means the refill no longer covers the N
drain, and the trim, which only adds drain, cannot hold the common mode.

We reran a_tt on its extracted netlist with groups of wiring capacitors removed
(build/core2/e1 to e3). Without every capacitor on f_g the excess became +17.0 fC, so
the extra coupling of the DAC and background plates into f_g is a large part of the
drain. Without the plate couplings of both the N units and the refill units it stayed
at -11.6 fC, because the refill units gain about as much. The P refill also ends its
sense 17 to 19 mV above its spill level on the extracted netlist, against 7 mV on the
schematic, and leaves part of its charge behind. We did not separate the rest further.

The refill got an eighth, odd unit XCRX of w = l = 6.4 um (86 fF), sized against the
extracted layout. The excess is now 25.7 fC at tt, 9.7 fC at ss_cold and 12.4 fC at
ff_hot against a trim of 52 to 54 fC (build/core2/d_tt, d_ss_cold, d_ff_hot). It was
not run over mismatch, and loss1 was not rerun on the extracted core.
