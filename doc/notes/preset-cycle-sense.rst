Node 1 left its preset with a 21 mV error
=========================================

The first whole-channel run (convert_typ at tt, +0.40 V) gave a code error of -1.14 % FS.
Node 1 sampled at the end of the preset cycle was 21 mV off differentially, an initial i1 of
about 0.1 V. While idle and in cycle 0 the stages kept sensing, so each cycle put
Cs1 (vin - fb) on a node held only by the preset switch, and with about 25 ns of time
constant on 1.5 pF the switch had not pulled the node back by the time it opened. The matched
filter weights an initial i1 by about 2.5/P, so 0.1 V became 8 mV of error.

The controller now skips sense in cycle 0, which leaves the preset switch a whole cycle to
settle the node, and stage 2 skips cycles 0 and 1. The idle cycles before it still sense, so
the buckets are in their steady state when cycle 1 starts. The rerun gave -0.24 % FS with node 1
exactly at its preset level at the end of cycle 0.
