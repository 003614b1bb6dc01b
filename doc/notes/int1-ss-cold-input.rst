Input plate switches at ss_cold
===============================

integrator1 at ss_cold gave a gain error of -41.7 % and a DAC ratio of 1.16, while tt
was within 0.4 %. The debug run at ss_cold showed the + plate 75 mV above its input at
the end of track, and the joined plates 3 mV apart at the end of sense. The plates sit
near 1 V there, and with 1.62 V on the gates the pfet of each gate is off and the lvt
nfet has less than 0.1 V of overdrive.

Widening the track and join nfets to W = 12 um moved the error to +36.9 % and cost 1 %
of DAC ratio at tt, so we went back to the tt sizes. The refill is also short at
ss_cold (excess -33 fC), because vcasp is pulled to about 60 mV and the P cascode runs
out of gate drive. Both are open. Lowering the plate common mode in sense, or gates
that do not depend on vdig near 1 V, are the candidates.
