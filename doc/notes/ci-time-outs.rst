Sign-off runs timed out on a slower machine
===========================================

The whole of .ci/run took 24.5 minutes on one 8-core machine. On a second 8-core machine, a
1 us run of the channel deck took 124 s on one thread, where channel-simulation-time.rst
records 48 s for an earlier version of the deck on the first, and
``make typ MODE=fast VIN=0.40`` took 8.4 minutes. There, ``.ci/run`` took 68 minutes and
ended SIGNOFF OPEN with no value for int1_loss_85c, fast_inl and conversion_fine at tt:
their runs hit signoff's default time-out of 30 minutes. The fine conversions at ss_cold and
ff_hot started last, 38 minutes into the run, and they alone took 31 minutes. signoff starts
the runs in the order of the rows in galmo.limits.toml; reordering the benches in
signoff/galmo.toml did not change that order (integrator1 and offset1 still started first).

Looser solver options were tried on the convert_typ deck at tt (build/dev/speed,
schematic). In 1.3 us runs, chgtol = 1e-13 cut the timepoints by 28 % and bypass = 1 the
run time by about 10 %. In whole fast conversions of +0.40 V, chgtol = 1e-13 moved the error
from -0.1893 to -0.2089 % FS and chgtol = 1e-12 to -0.2158 % FS, while chgtol = 1e-15 gave
-0.1893 % FS as the default 1e-14 does. The default is converged and the looser ones are
not, so the channel decks keep the default tolerances; bypass was not taken either.

Fix: signoff/galmo.toml gives the channel and first-stage benches time-outs of 60 to 120
minutes, so that a slower machine still prints their figures. On the slower machine
.ci/run then took 72 minutes, ended SIGNOFF OPEN with exit 0 and printed every figure; that
is still above 30 minutes, and stays open in signoff/pending as ci_time.
