Galmo datasheet
===============

Galmo is a column-readout converter channel for scientific CCD and CMOS imagers on SKY130.
It digitises one correlated double sample of a pixel, held differentially around 0.9 V, with a
second-order incremental modulator: two dynamic double-sampling charge-transfer integrators
with no OTA, a 2-bit flash quantizer and a matched-filter decimator. A pin selects a fast
conversion of 32 modulator cycles or a fine one of 128, at a 10 MHz modulator clock. The
analog blocks are hand-written SPICE on the kit's devices. The first integrator is drawn,
and every figure below uses its extraction. The controller is synthesisable SystemVerilog
on sky130_fd_sc_hd.

Operation
---------

A start pulse makes the controller preset both integrating nodes for one cycle and then run
P cycles (32 fast, 128 fine). In every cycle the first stage takes the held input less the
fed-back DAC level, the second stage takes node 1 less twice the DAC level, and the three
latches compare node 2 with -62.5, 0 and +62.5 mV. The controller weights each decision
y[k] = 2 t[k] - 3 by the matched-filter weight c[k] and sums them into ``code``, which is
valid for one clock after cycle P + 1. The input estimate is::

    s = (1/6 V) * code / S,  S = 1,674,992 (fast) or 1,717,812,160 (fine)

so +0.40 V reads about 4,019,981 in fast mode. A second start during a conversion is
ignored.

A conversion started before the bias lines have settled after power-up reads wrong, and
the settling time after power-up is not characterised.

Pins
----

The channel (circuits/galmo_channel.spice with its blocks) and the controller
(rtl/galmo_controller.sv) together make the IP. The controller's phase and enable outputs
reach the switches through galmo_drivers inside the channel.

==============  =========  ===============================================================
Pin             Direction  Function
==============  =========  ===============================================================
vinp, vinn      in         differential input, 0.8 V peak-to-peak around vcm, held for
                           the whole conversion, from a source of up to 2 kOhm
vrefp, vrefn    in         references, 1.15 V and 0.65 V
vcm             in         input common mode and node-1 level, 0.9 V
ibias           in         bias current into the channel, 2 uA
vdda, vssa      supply     analog supply and ground
vdig            supply     supply of the switch drivers and the controller
clk             in         controller clock, 160 MHz (16 ticks a modulator cycle)
rst_n           in         asynchronous reset, active low
start           in         starts a conversion when the controller is idle
mode            in         0: fast (32 cycles), 1: fine (128 cycles), taken at start
code[33:0]      out        signed result, held until the next conversion ends
valid           out        high for one clock when code is new
busy            out        high from start until valid
==============  =========  ===============================================================

Timing
------

==========================================  ============================================
Item                                        Value
==========================================  ============================================
controller clock                            160 MHz, 6.25 ns a tick
modulator cycle                             16 ticks, 100 ns
start to the first cycle (cycle 0, preset)  1 to 16 ticks
fast conversion, cycle 0 to valid           550 clocks (3.44 us)
fine conversion, cycle 0 to valid           2086 clocks (13.04 us)
phases                                      doc/signals.rst (tick by tick)
==========================================  ============================================

Operating conditions
--------------------

==========================  ==========================================================
Condition                   Range
==========================  ==========================================================
vdda and vdig               1.62 to 1.98 V
temperature                 -20 to 85 C
input                       +-0.40 V differential around vcm
input source                2 kOhm, 2 ns edges (as in every bench)
corners judged              tt (1.8 V, 27 C); ss_cold (ss, 1.62 V, -20 C, res and cap
                            high); ff_hot (ff, 1.98 V, 85 C, res and cap low)
==========================  ==========================================================

Results
-------

Every figure in the table comes from the clean-clone ``.ci/run`` of 8ff6b3d
(``signoff run signoff/galmo.toml``), with the first stage simulated from its C-only
extraction and the other blocks from their hand-written SPICE. signoff's own tables call
that mix "schematic". The rows of the transfer, conversions, gain, offset, loss and power are
on transistors with the controller in d_cosim. The SNDR, DNL and agreement rows use the model,
whose parameters come from block runs at the same corner, and whose noise is an estimate from
.noise. The controller and flow rows are RTL and layout figures at one corner. A star marks a
missed figure; each stands in signoff/pending with its reason.

.. include:: results.rst

The first stage is also judged on its own in signoff/int1.toml. Its DRC, LVS and extraction
pass, and both of its planted faults are caught, floating dummies by LVS and a C1 unit wired
to f_g by the fast conversion of ``make typ``. Its gain row is missed at the three corners,
because about a sixth of the node's capacitance is not drawn capacitors, and four recorded
attempts show it out of reach in this design (notes/int1-gain-drawn-ratio.rst).

Transfer
--------

The seven-point fast transfer on transistors is straight to 0.015 % FS at tt. Its slope is
about 0.2 % low, and it reads +0.10 mV at 0 V. The model, run on the same seven inputs with
its noise off, stays within 0.043 % FS of it at tt, and within 0.049 and 0.068 % FS at
ss_cold and ff_hot. It owes that to the share of each packet that arrives a cycle late,
which it now applies to the whole packet, DAC units included (notes/model-agreement.rst).
The 0 V point is the weakest test of the model: there the loop comes back within 0.2 mV of
zero every fourth cycle, so its code turns on the solver's rounding
(notes/channel-step-control.rst).

.. figure:: transfer_error.png

   Fast-mode transfer error at tt, transistors (first stage extracted) and model.

Model and noise
---------------

The model (model/galmo_model.sv) moves each stage's differential node by
gain (u + cubic u^3) - loss d per cycle, with u the input (or node 1) plus the DAC level of
the cycle's unit counts, and adds the trim's own terms and a memory of the input's change. The
common mode has its own three-term update, which fires the trims as the channel does. Every
parameter comes from block decks run one at a time at the bench's corner
(scripts/characterise.tcl): a sequence of 31 cycles for stage 1 and 21 for stage 2 with each
step read, a loss deck for each stage of two runs of six cycles after a step, fitted for the
steady decay and for the share of a packet that arrives a cycle late, the latch thresholds
and common-mode offsets by bisection, and .noise of the track and sense configurations. The
late share acts on the whole packet, DAC units included (notes/model-agreement.rst). The model's noise is an estimate from
that .noise, because devices are silent in a transient run: 1.22 mV per cycle at the first
stage's input at tt (1.05 and 1.41 mV at ss_cold and ff_hot), mostly from the four transfer
tails. The N tails are referred through Cs/C_fg and the refill's through its own Cs/C_fgp,
which the characterisation measures at 0.170 and 0.209 at tt.

SNDR and DNL
------------

The sndr bench converts a coherently sampled sine of 0.8 V peak-to-peak differential (512
conversions, 31 cycles, no back-off) in each mode. Fine mode is limited by the first stage's
noise estimate and misses 66 dB at tt and ff_hot; fast mode meets 56 dB at every corner. The
bench also prints the fine-mode SNDR with the first stage's noise off, 73.8, 78.0 and 64.8 dB
at tt, ss_cold and ff_hot, so ff_hot keeps a floor that is not that noise.
``make sndr-long`` sweeps the amplitude (doc/sndr_long.rst).

.. figure:: sndr_spectrum.png

   Fine-mode output spectrum of the full-scale sine at tt (model).

.. figure:: sndr_amplitude.png

   SNDR against input amplitude at each corner (model, make sndr-long).

The same bench, after the same characterisation, converts a fine-mode ramp with the model's
noise on, 32 conversions a 12-bit code, and takes the DNL from the histogram over +-0.40 V.
The ramp runs 1 % past each end, so that a channel a little short of full gain still reaches
every code (notes/dnl-ramp-ends.rst). At that count each code
carries about 0.15 LSB rms of counting scatter, which the bench's figure includes.
``make sndr-long`` of 06d5f5f, with the earlier model and a ramp that stopped at +-0.40 V,
counted 128 a code and read 0.79, 0.62 and 0.29 LSB at tt, ss_cold and ff_hot. Its tt
figure came mostly from the half-empty end codes of that ramp, and it has not been rerun
with this model.

.. figure:: dnl.png

   Fine-mode DNL at 12 bits at tt (model, 32 conversions a code).

Drawn core
----------

.. figure:: galmo_int1.png

   The first integrator as drawn (make core): 233.5 by 605 um.

Open items
----------

Rows and parts not met stand in signoff/pending with their reasons: fine-mode SNDR, the
first stage's gain against its drawn capacitor ratio, its loss at 85 C and offset, the share
of a packet that arrives a cycle late, and the CI time, with the design options named in
their notes.
