Fine-mode floor at ff_hot: the stage-1 DAC levels
=================================================

With the first stage's noise off, the sndr bench read 73.8, 78.0 and 64.8 dB in fine
mode at tt, ss_cold and ff_hot (fine_s1_quiet_db, clean-clone run of 5affb7f), so ff_hot
had a floor of its own, 5 dB under the 70 dB that the noise budget leaves room for. We
took that floor apart on the model: the sndr bench's sine in fine mode, every noise term
off, with the ff_hot parameters of that run and one group at a time set to its tt value
(a scratch script around ``galmo::sndr::measure``, build/n13/floor).

=======================================  ============
Parameters at their tt values            Fine (dB)
=======================================  ============
none (ff_hot as characterised)           64.6
stage-1 loss                             64.6
stage-1 deferral                         64.6
stage-1 cubic term                       64.6
stage-1 gain                             64.4
stage-1 DAC levels (wn1 to wp3)          71.6
stage-2 DAC levels                       65.2
stage-2 loss and deferral                64.6
stage-2 gain and cubic term              64.7
every stage-2 term                       65.4
quantizer thresholds                     64.6
=======================================  ============

Only the first stage's DAC levels matter. Its three units a half give four levels, with
m units stepped on the + half and 3 - m on the - half, and the model takes each level
from the characterisation's fit. The steps between them are equal only if the units and
the transfer of each half's packet are. At ff_hot the + half's levels stand -0.40,
-0.58 and +0.32 mV from the - half's (wp1 - wn1 to wp3 - wn3), about 0.3 % of a unit,
against 0.01, 0.01 and 0.37 mV at tt. Setting the + levels to exact multiples of a third
of the span gives:

=========  ==============  ===================
Corner     As fitted (dB)  Equal steps (dB)
=========  ==============  ===================
tt         73.1            78.9
ss_cold    78.5            77.0
ff_hot     64.6            76.7
=========  ==============  ===================

The thermometer code uses unit 0 first on both halves, so the middle step is twice unit 1
and the outer steps are unit 0 plus unit 2. The units' own differences cancel only if
unit 1 is their mean, as a gradient along the units keeps it; on this core their wiring
(int1-extracted-gain.rst) nearly does so at tt. At ff_hot the steps also depend on the
transfer, because the larger packets of a three-unit half lose a larger share (loss1
decays 0.074 % in one-unit cycles and 0.116 % in two-unit cycles there,
int1-loss-85c.rst), which was not separated from the units by a run.

A redrawn core whose middle step came out 1.9 % large read 60.4 and 59.2 dB in fine mode
at tt and ff_hot (sndr bench, build/n13/sndr_pre, extracted). With unit 1 drawn 1.7 %
smaller the same core read 79.1, 76.7 and 69.7 dB with stage-1 noise off
(int1-redraw-not-landed.rst), but it did not land. The check is the characterisation's
levels (model.params, s1_wp1 to s1_wp3 against s1_wn1 to s1_wn3) and fine_s1_quiet_db
at 70 dB or more at every corner.
