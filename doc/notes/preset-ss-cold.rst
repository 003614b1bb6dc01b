Preset switches at ss_cold
==========================

With the first stage repaired, a fast conversion of +0.40 V at ss_cold still read +5.94 % FS
high (build/me/typ2_ss_cold), where tt gave -0.07 % FS. Node 1 read -0.199 V differential
after cycle 1 against -0.080 V at tt, and every later step matched tt. The waveform showed
that the preset had never brought the nodes together. Through the idle cycles and the preset
cycle node 1 sat at 0.84 and 0.96 V, because the stages sense in every idle cycle and the
held input keeps delivering its packet, while the preset pair (nfet_01v8 and pfet_01v8,
W = 3 um, L = 1 um) holds only through its on-resistance. An operating-point deck
(build/me/sw) gave 190 kOhm for that pair at vcm with 1.62 V gates, 425 kOhm at -20 C,
so the node moved by a few mV in the whole preset cycle.

The preset of both stages is now an lvt pair, nfet_01v8_lvt W = 8 um, L = 0.15 um, and
pfet_01v8_lvt W = 8 um, L = 0.35 um. The same deck gives about 3 kOhm at ss and -20 C,
a 5 ns time constant on node 1. Off, each gate sits about 0.9 V beyond its source, so
the lvt threshold adds no channel leakage: the off pair took 0.05 nS at ff and 85 C,
against the 4 nS per half that the loss budget allows. The same fast conversion at
ss_cold then read +0.13 % FS (build/me/typ3_ss).
