Bias levels off by the pfet mirror ratio
========================================

The first debug run of integrator1 at tt (build/dev/int1/dbg.sp) showed vd at 0.9 V
instead of 0.57 V and vcas at 1.64 V, so the cascode MC sat in triode and the node
reached the bucket directly. The pfet reference diode (W = 2 um, L = 2 um) needs about
1.17 V of source-gate voltage at 1.2 uA, and the narrow W = 1 um copies carried 0.76 to
0.8 uA instead of the 0.5 uA we assumed, so the resistor string carried 1.56 uA.

We kept the mirrors and recomputed the string from the simulated branch currents (about
325 Ohm per um of a 1 um wide res_high_po). We also gave every bias line a larger MIM,
because vg moved by 0.25 V in each spill with 1 pF on it.
