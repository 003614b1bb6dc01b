Refill MIM plate driver too weak at ss_cold
===========================================

After the P devices moved to pfet_01v8_lvt, a scratch run at ss_cold
(build/int1/sense.sp) still showed the refill ending sense 35 mV above its spill level
with the node common mode falling. Splitting the f_g of the refill into its branches with
0 V sources (build/int1/int1_probe.spice) showed 4.7 uA flowing into it from the refill
MIM at the end of sense. The MIM plate pur had been kicked from vrefp down to 1.01 V when
sense started and f_g fell by 0.2 V, and its driver (a pfet_01v8 of W = 2 um, about
17 kOhm at ss_cold judging by the recovery) pulled it back with a time constant near
12 ns. The refill was short by the MIM times the 50 mV still missing at the end of
sense, about 35 fC a half.

The plate driver of the refill MIM (XURP) is now W = 12 um, and the background's plate
pull-down (XUBN) W = 4 um for the same reason on the N side, where the kick was smaller.
The refill then ends sense 16 mV above its spill level at ss_cold, and the common-mode
excess is +23 fC there (build/int1/i1_ss_cold_b). Stage 2 has the same W = 2 um driver on
its refill MIM.
