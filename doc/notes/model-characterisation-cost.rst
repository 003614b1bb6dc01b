Cost of the model's characterisation
====================================

Every model bench (transfer, sndr, sndr_long) characterises the blocks at its own corner
before it runs the model. The decks run one at a time from a pool of one
(scripts/spice_jobs.tcl), because sign-off gives each bench run one core, so the
characterisation's cost is the sum of its decks. The sndr bench now prints the DNL too, so
one characterisation a corner serves SNDR and DNL.

We ran the decks of the previous revision and of this one through the same driver at tt,
on the extracted first stage and the other blocks' schematics, with two decks at a time on
a machine loaded with other work (build/model/work/before_tt, after_tt and final_tt, with
header and netlist from signoff sim transfer at tt). The times below are the CPU seconds of
each ngspice run, sampled every 5 s from /proc, so each may read up to 5 s short.

.. list-table:: One-thread time of each deck at tt (CPU s)
   :header-rows: 1

   * - Deck
     - Before
     - After
     - What changed
   * - stage1 (packet sequence)
     - 678
     - 678
     - unchanged length (see below); f_gp read in collect as well
   * - stage2 (packet sequence)
     - 343
     - 315
     - node 1 charged by current pulses instead of driven through 2 kOhm
   * - loss1
     - 360
     - about 300
     - per-cycle readings over six cycles after the step, steady decay from cycle 2
   * - loss2
     - 238
     - about 215
     - as loss1
   * - latches
     - 92
     - 68
     - ten bisection steps instead of 13
   * - noise1, noise2
     - about 12
     - about 8
     - five points a decade instead of ten
   * - Tcl before the first deck
     - about 80
     - under 1
     - netlist searched as text (model-characterisation-traps.rst)

The loss decks were timed with eight cycles after the step (364 and 259 s); the figures
above scale them to the six they now run. In all, the characterisation takes about 26
minutes of one thread against about 30 before. In the transfer runs of this revision the
decks took 28 minutes of wall time at ff_hot and 24 at ss_cold (build/model/transfer_ff_hot
and transfer_ss_cold, loss decks at six cycles), and each fast conversion 4 to 6 minutes,
so a transfer bench takes a little over an hour of one thread on this machine.

A shorter stage-1 sequence
--------------------------

Stage 1's sequence costs the most, so we tried four held inputs (+-0.3 and +-0.15 V) of
five cycles each, 21 cycles against 31, which ran in 457 s (build/model/work/after_tt).
Its fit looked as good (0.137 mV rms against 0.152 mV), but the middle DAC levels moved
by 1.2 to 1.7 mV: the level spacing went from 0.3336, 0.3334 and 0.3339 V to 0.3341,
0.3338 and 0.3323 V. Each level is then fitted from five cycles, and the model's fine
mode is sensitive to exactly that. With every other parameter of the short run and the long
run's stage-1 levels, the model's fine-mode SNDR with stage-1 noise off read 75.4 dB at tt;
with the short run's levels it read 63.9 dB, and its DNL showed a missing code. The
sequence therefore keeps its 31 cycles.

The short run also showed that trim_gain and the gain traded against each other. The
stage-1 trim unit now sits on the P refill and only adds its step, so the stage-1 fit holds
trim_gain at zero. On the same logs that brought the gains of the long and short sequences
from 0.41 % apart (-0.20160 and -0.20242) to 0.008 % (-0.202257 and -0.202272).

Other decks
-----------

Ten bisection steps moved the thresholds by at most 26 uV and the common-mode offsets by
0.09 mV (2.55 to 2.64 mV for stage 1). Five noise points a decade lowered every integrated
noise by 0.3 %.

The loss decks count from two cycles after the step. At tt the stage-1 fit over cycles 2
to 8 gives 0.092 %/cycle and over cycles 2 to 6 0.094 %/cycle, with 0.41 % of the step's
packet arriving a cycle late.

Truncation tolerance
--------------------

The stage sequence and loss decks hold XSPICE models (the trim loop), so ngspice runs them
with trtol = 1, as it does the channel decks (channel-step-control.rst). With
``set xtrtol=7`` added to each deck, the decks of the tt transfer run took about a third less
processor time (stage2 148 s against 225 s, loss1 157 against 226, loss2 101 against 156;
build/lead/xt, plain and xt side by side). The loss decks' readings moved by 30 to 60 uV,
the same in every cycle, but stage 2's differential steps moved by 0.16 mV rms and up to
0.29 mV, against a fit residue of 0.43 mV. No tighter run was made to say which of the two
is nearer the converged answer, so the decks keep trtol = 1.
