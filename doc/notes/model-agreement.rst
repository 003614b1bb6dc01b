Model against transistors on the fast transfer
==============================================

The transfer bench holds the model's seven fast-mode estimates against the transistors'
(the first stage extracted, the other blocks schematic). The row asks for 0.1 % FS; the
model's parameters come from block decks run beside the seven conversions at the same
corner (scripts/characterise.tcl). All figures below are at tt, with the model's noise off
and the transistor codes of the same seven conversions.

First attempt: each half's node step fitted as a cubic of its own packet, as the plan asks.
The per-half steps carried 1.2 to 1.8 mV of residue that no packet, trim or own-node term
explained. A run of 17 cycles with repeated inputs (build/char_try/const1) showed the cause:
each half's step moves by several mV with the common mode of both nodes (-12.3 and -6.1 mV
for the same input and units, 19 mV of common mode apart), which is the refill and trim
keeping the common mode, not the transfer. That part is common to the halves, so we fit the
differential step instead, against the differential packet u = vid + level[m], with an odd
cubic (the halves' packets sit symmetrically about a fixed mean, so even terms cancel). The
common mode gets its own three-term fit (drift, trim step, pull to its level).

Second attempt: that fit with the loss as a free parameter gave 0.61 % FS. The sequence's
node range (0.2 V) is too small to tell the loss from the levels, and a fitted loss of
-0.34 % per cycle alone moved the fast gain by about 0.6 %. The loss now comes from a short
deck of its own (8 cycles after a step, two runs of opposite sign, as loss1 does), which
gave 0.051 % per cycle for stage 1 and 0.029 % for stage 2. Two more terms were found in
the residue: the N trim unit sat on f_g, so the cycles where it fired went through the
transfer's curvature with a 1.4 % larger gain (trim_gain), and a change of input between
cycles leaves a memory of about 0.4 % of the change in the next step. With these the fit's
residue fell from 0.55 to 0.14 mV and the agreement to 0.34 % FS.

Third attempt: the stage-1 sequence changed its input in every cycle, which a held input
never does. It now holds each of five inputs for six cycles that step through all four
unit counts (inputs of +-0.3 V, so that the node stays inside 0.2 V), and stage 2's node 1
moves in ticks 12 to 15 of the cycle before, as stage 1's sense moves it. The agreement
came to 0.18 % FS (signoff sim transfer at tt of the working tree, build/try_transfer;
the clean-clone run of a4ba43e, with the trim moved to the P refill, reads 0.180, 0.102 and
0.247 % FS at tt, ss_cold and ff_hot):
the model reads the fast gain 0.37 % higher than the transistors, and the points scatter
by about 0.7 mV about that line.

What limits it: the stage-2 fit still leaves 0.53 mV of residue (stage 1: 0.18 mV), and
setting the stage-2 DAC levels to their drawn values alone brings the agreement to 0.07 %,
so the stage-2 characterisation is the weak part. A stage-2 deck that floats node 1 during
track behind a transmission gate, so that the followers' gate kick stays on it, gave the
same levels and 0.21 %. The transistor reference is itself only converged to about
0.04 % FS: two of the seven conversions rerun with reltol = 1e-4 instead of ngspice's
default moved by 0.36 mV (0 V) and 0.31 mV (+0.4 V) (build/char_try/tol). The row stays
missed after three attempts.
