SNDR: the first stage's trim and its noise
==========================================

The first sndr run on the model (signoff sim sndr at tt, build/try_sndr, first stage
extracted) read 61.3 dB in fine mode and 55.7 dB in fast mode, against 66 and 56 dB. The
model can be taken apart term by term, so we ran the same sine with single parameters set
to their ideal values (build/char_try/sndr_swap.tcl, noise off).

With the noise off the fine mode read only 63.5 dB, so most of the loss was distortion.
Setting the first stage's trim_gain to zero brought it to 72.7 dB (fast: 58.7 to 67.1 dB);
no other term moved it by more than 0.4 dB. The trim unit sat on f_g with the DAC units, so
in the cycles where the common-mode trim fired its 50 fC went through the N transfer's
curvature together with the signal packet, and the stage's gain was 1.4 % higher in those
cycles. The trim fires in a pattern of its own, so the gain step beats against the DAC
pattern of each input and shows up as harmonics.

Fix: the trim unit now steps down on the P refill's floating gate, where the packet is the
same in every cycle, and one fixed unit on f_gp was removed so that f_gp keeps its
capacitance. The drawn core passes DRC and LVS with the change (make core). integrator1
at tt reads a gain error of +1.44 % (was +1.02 %), a common-mode excess of 37.2 fC and a
trim of 53.1 fC (was 37.6 and 57.5 fC). The characterised trim_gain fell to 0.34 %, and
the sndr bench read 65.4 dB in fine mode and 58.6 dB in fast mode at tt (build/ptrim_sndr).

Fine mode is now set by the first stage's noise. The model takes 1.32 mV per cycle,
input-referred and differential, from .noise (scripts/characterise.tcl): 0.15 mV from the
sampled input and 1.31 mV from the four transfer tails (the N transfer's spill and sense,
and the P refill's), each about 0.1 mV differential on its floating gate and referred to
the input through C_fg/Cs. The characterisation measures Cs/C_fg at 0.16, so C_fg is about
six times Cs (the MT gate, the DAC, background and trim units and the wiring all sit on
f_g), where the plan's budget of 0.7 mV assumed a C_fg near Cs. Fine mode averages over
about 80 cycles, which leaves about 150 uV against a 283 mV rms sine, near 65.5 dB. The
option is to raise Cs against C_fg (a larger C1 and C2, or a smaller MT); that changes the
drawn core and its gain, node window and power, and was not tried here. The .noise estimate
is taken at an operating point where a fixture draws 2 uA through each transfer device; the
sampled figure does not depend on that current, but the refill node's own Cs/C_fg is not
measured and the N side's stands in for it.
