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

Fourth attempt: the stage-2 deck moves node 1 as the channel does. Stage 1's sense charges
the 1.5 pF node through its cascode, a current source in effect, so the deck now charges
node 1 with current pulses in ticks 12 to 15 of the cycle before and leaves it floating
behind the harness's 1 Gohm, and node 1 is read at 97 ns as stage 2's input. Both loss
decks now fit the steady decay from two cycles after the step (0.094 %/cycle for stage 1
at tt against 0.040 % counted from the step). With that alone the stage-2 parameters came
out within 0.03 % of the old deck's (gain -0.9377 against -0.9380, 0.51 mV of residue),
so the drive of node 1 was not what limited stage 2. A first version of the pulses ran to
99.5 ns, past the 97 ns reading, and put a false memory term of 0.107 into the fit.

What did limit both stages is the part of each packet that arrives a cycle late. The loss
deck measures 0.42 % for stage 1 at tt, and it acts on the whole packet, DAC units
included, which change in every cycle. The fits took it only through the memory term,
which sees the input's change alone, so the DAC levels came out short. With the deferral
on the whole packet (and the memory term held at zero, so that it is not counted twice),
the stage-1 residue fell from 0.186 to 0.060 mV, and the residue is smallest for a deferral
of 0.37 to 0.40 %, close to what the loss deck measures. Stage 2's loss deck reads node 2
with about 1 mV of scatter from cycle to cycle, so its deferral is fitted instead, as the
one that leaves the smallest residue: 0.62 % at tt, with 0.43 mV of residue against 0.51.
The stage-2 DAC levels then come out within 0.3 mV of their drawn values.

At ss_cold no stage-2 deferral inside 0 to 2 % fits better than the memory term, because
stage 2 there loses 0.53 %/cycle and delivers 8 % of a packet a cycle late
(int2-ss-cold-transfer.rst), so stage 2 keeps its memory term at that corner.

The figures below come from the model with the current characterisation code, run on the
block logs of ``signoff sim signoff/galmo.toml transfer --corner CORNER --out
build/model/transfer_CORNER`` (extracted first stage, other blocks schematic) and held
against the transistor codes of the same runs (build/model/work/refit_folder.tcl and
agree.tcl; at tt the stage-1 and stage-2 sequence decks were rerun in
build/model/work/final_tt). The tt bench run itself stopped at its old 45-minute time-out
after three conversions, and the other four were run with the bench's own decks
(build/model/work/points.tcl).

.. list-table:: Model against transistors, fast transfer (% FS)
   :header-rows: 1

   * - Corner
     - Previous revision
     - This revision
     - Conversions compared
   * - tt
     - 0.180
     - 0.043
     - 7
   * - ss_cold
     - 0.102
     - 0.049
     - 4 of 7 (-0.4 to 0 V)
   * - ff_hot
     - 0.247
     - 0.068
     - 7

The previous parameters held against today's tt conversions still read 0.180 % FS, so the
faster solver settings of the channel decks did not move the transistor side by a
visible amount.

Every corner now meets the row's 0.1 % FS. The goal of 0.05 % is met at tt, where the
largest difference is 0.34 mV at 0 V, about what the
transistor reference itself moves with its solver tolerance. At ff_hot the goal is missed by
the point at -0.133 V (0.54 mV; the others are within 0.42 mV): the transistors' transfer
bends by 3 mV between -0.4 and +0.4 V there, and the model follows the bend only to about
0.5 mV. The ss_cold figure covers the four conversions that had finished, and stage 2 at
ss_cold still has 1.38 mV of fit residue. Two of the three further attempts are used; what
limits ff_hot now is stage 1's fit there (0.16 mV of residue against 0.06 mV at tt).


The clean-clone sign-off run of 5affb7f, with the transfer bench whole at each corner and
all seven conversions, read 0.043, 0.049 and 0.068 % FS at tt, ss_cold and ff_hot, so the
row is met at every corner and the 0.05 % goal is missed at ff_hot only.
