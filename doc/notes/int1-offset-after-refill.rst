Offset after the refill changes
===============================

offset1 over 30 fixed-seed samples at tt gave a sigma of 1.63 mV with the bootstrapped
switches, the lvt P refill, its stronger plate driver and sense path, and the MIM unit
array (build/int1/off_tt_e). The first cut gave 4.1 mV and the specification allows
1.5 mV. An earlier state of the same changes, with a P cascode of W = 80 um and C_int
of 14 units, gave 1.65 mV (build/int1/off_tt_c).

The row had its three recorded attempts (int1-offset.rst), so no further attempt was
made here. The refill still ends sense 7 to 15 mV away from its spill level
(int1-transfer-tails.rst), and that step carries the mismatch of the sense path. Chopping
the first stage remains the option if the row has to be met.

Without the MIMs on Y (int1-transfer-tails.rst, a change that did not land), offset1 over the first 12 fixed-seed
samples at tt reads a sigma of 2.07 mV, against 1.82 mV for the circuit before the change
over the same 12 seeds (``signoff sim signoff/galmo.toml offset1 --corner tt --samples
12 -j 2``, build/h/off_c and build/h/off_base, extracted; with fewer devices the same
seeds draw differently, so only the spreads compare). The difference is within what 12
samples can tell apart (about 20 % of a sigma each), but it may be a small loss, and the
30 samples of the clean-clone run of d2343b2 read 1.57 mV on the redrawn core
(int1-redraw-not-landed.rst).
