Quantizer thresholds with node 2 above the ladder
=================================================

When node 2 moved up to 0.99 V, the first fast conversion at ss_cold
still missed by far (``error_pct_fs = 5.96``, build/cm/typ_ss_dev), although node 2 now
stayed inside its window. The quant bench, run with the nodes at 0.99 V against the
ladder of the time, showed that the thresholds had shrunk. The taps were centred on
0.9 V, and the thresholds came out at +/-40.3 mV instead of +/-62.5 mV
(``quant_vt2_mv = 40.27``, build/cm/quant_tt).

Each quantizer latch compares the node pair with a reference pair on the same tail. With
the node pair 90 mV above the reference pair, the node pair takes more of the tail
current and its transconductance outweighs that of the reference pair, so the reference
difference counts for less and every threshold shrinks by about a third.

The ladder now follows node 2. It still has 32 units of 4.8 kOhm, but the taps sit 19, 21
and 23 units above vrefn, so tapmid is at 0.978 V, the level of vcm2, and the taps stay
31.25 mV apart. With the taps one unit higher (0.994 V) and the nodes there, the quant
bench gave ``quant_vt2_mv = 62.48`` at tt (build/cm/quant_tt2) and the conversion at
ss_cold 0.20 % FS (build/cm/typ_ss_dev2). The final ladder gives ``quant_vt2_mv = 62.48``
with ``quant_tap_mid = 0.97813`` (build/cm/quant_final). The quant bench now holds its
nodes at that level.

The ladder current and the tap decoupling are unchanged. If node 2's level moves again,
the ladder taps must move with it.
