# Galmo

Galmo is a column-readout converter channel for scientific CCD and CMOS imagers on SKY130.
Each pixel's correlated double sample (0.8 V peak-to-peak differential around 0.9 V) is
digitised on its own by a second-order incremental modulator with a 2-bit flash quantizer and
a matched-filter decimator. A pin selects a fast mode of 32 cycles or a fine mode of 128 cycles
at a 10 MHz modulator clock.

There is no OTA anywhere in the channel. Both integrators are dynamic double-sampling (DDS)
charge-transfer stages. One nfet_01v8 transfer device is filled, spilled to its own threshold
and then senses against that same threshold, so its Vth and its mismatch cancel, and a fixed-gate
cascode hands the packet to the integrating node. A mirrored P-type DDS stage on pfet_01v8_lvt
refills the common charge that the N side takes. The first stage samples its input through
bootstrapped lvt switches, so that the plates track at 1.62 V and -20 C. A latch per stage reads
the node common mode and fires a trim unit. Stage 1 trims one way, with a unit that takes charge
off its P refill, and stage 2 both ways around its own level (vcm2, 0.978 V). The second stage
reads node 1 through source followers and carries the algorithm's gain of two as a doubled DAC
charge.

A real-number SystemVerilog model of the two stages and the quantizer (model/galmo_model.sv)
drives the real controller, so its codes pass through the same decimator. Its parameters come
from short block decks that each model bench runs at its own corner, one deck at a time
(scripts/characterise.tcl): each stage's gain with a cubic, its DAC levels, its steady loss
and the share of a packet that arrives a cycle late, and the latch thresholds and offsets. Its
noise is an estimate from .noise of each phase configuration, referred to the input through
the measured Cs/C_fg and Cs/C_fgp. The datasheet is doc/datasheet.rst.

```
 vinp/vinn ──► galmo_int1 ──► node1± ──► galmo_follower ──► galmo_int2 ──► node2± ──► galmo_quant ──► t[2:0]
  (2 kOhm)      bootstrapped               (gate read)       N-DDS, P refill,          3 latches, ladder     │
                track and join,                               DAC2 units, trim up       at vcm2               │
                N-DDS, P refill,                              and down                                        │
                DAC1 units, trim                                    ▲   └─ galmo_latch (cm2, vcm2)           │
                      ▲     └─ galmo_latch (cm1)                    │                                          │
                      └──────── galmo_drivers (hand-written inverters) ◄── galmo_controller (SystemVerilog) ◄──┘
 galmo_bias (ibias 2 uA) ─► vg vcas vd vgp vcasp vdp vnb                 phases, preset, count, decimator ─► code, valid
```

## Results

Every figure below comes from the clean-clone `.ci/run` of 8ff6b3d (`signoff run
signoff/int1.toml` and `signoff run signoff/galmo.toml`, both SIGNOFF OPEN), with the
controller running in d_cosim and the switches driven by galmo_drivers. The first stage is the
drawn core, simulated from its C-only extraction in every bench; the other blocks are
hand-written SPICE with junction areas. signoff's tables call a row on this mix "schematic",
because five of the six blocks are. The SNDR, DNL and agreement rows use the model, with
parameters from block runs at the same corner and its noise estimated from .noise. The
datasheet, doc/datasheet.rst, gives every row with its plots.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| One fast conversion of +0.40 V (conversion_typ) | within +/-0.25 % FS | -0.104 % FS | | | convert_typ |
| Analog power (power_typ) | at most 150 uW | 143.9 uW | | | convert_typ |
| Fast-mode INL, 7 points (fast_inl) | at most 0.1 % FS | 0.015 % FS | 0.030 % FS | 0.039 % FS | transfer |
| Model against transistors, 7 points (model_agreement) | at most 0.1 % FS | 0.043 % FS | 0.049 % FS | 0.068 % FS | transfer |
| One fine conversion of -0.30 V (conversion_fine) | within +/-0.5 % FS | +0.125 % FS | -0.054 % FS | -0.242 % FS | convert_fine |
| First-stage gain against its drawn capacitor ratio (int1_gain_error), extracted | within +/-2 % | -16.16 % | -15.86 % | -18.31 % | integrator1 (both configurations) |
| First-stage offset sigma, 30 samples (int1_offset_sigma) | at most 1.5 mV | 1.62 mV | | | offset1 |
| Node loss per cycle at 85 C, steady (int1_loss_85c) | at most 0.05 % | 0.096 % | 0.107 % | 0.097 % | loss1 |
| Fine-mode SNDR, model (sndr_fine) | at least 66 dB | 65.9 dB | 67.6 dB | 62.0 dB | sndr |
| Fast-mode SNDR, model (sndr_fast) | at least 56 dB | 58.9 dB | 59.4 dB | 56.3 dB | sndr |
| Fine-mode SNDR, model, stretch (sndr_fine_72) | at least 72 dB | 65.9 dB | 67.6 dB | 62.0 dB | sndr |
| Fine-mode DNL at 12 bits, model, stretch (dnl_fine_12b) | at most 0.5 LSB | 0.62 LSB | 0.66 LSB | 0.57 LSB | sndr |
| Controller bench: checks, failures, unknown outputs after reset | at least 1000, 0, 0 | 229292, 0, 0 | | | controller (Icarus) |
| Stock flow: violations; setup and hold slack at slow, then at fast, 5 % derate | 0; at least 0 ns | 0; 0.032, 0.133; 1.468, 0.214 ns | | | flow |

The channel meets its conversion, linearity, power, fast-mode SNDR and model-agreement rows at
all three corners, the controller passes its bench and reset test, and the controller goes
through the stock OpenROAD flow with no violation and positive slack at both corners. The
first stage misses its loss and offset rows after three recorded attempts each, and its gain
against the drawn capacitor ratio by 16 to 18 %, because about a sixth of the node's
capacitance is wiring, junctions and loads. Four recorded attempts and the analysis of
doc/notes/int1-gain-drawn-ratio.rst show that row out of reach in this design. Fine-mode SNDR
misses at tt and ff_hot on the first stage's noise estimate. All four planted faults
(floating dummies in the layout, and a C1 unit on f_g that the fast conversion of `make typ`
catches, both in signoff/int1.toml; a DAC unit drawn at half its area and a decimator weight
off by one cycle, in signoff/galmo.toml) are caught.
Every open item, with its reason, is in `signoff/pending`.

loss1 now reads the steady decay, fitted over the cycles after the step's own packet has
arrived. Counted from the cycle after the step, as it was before, the same records read 0.075,
0.081 and 0.079 %, because part of the step's packet arrives a cycle late
(doc/notes/int1-loss-85c.rst). The channel decks now run with a converged step control, which
moved conversion_typ from -0.054 to -0.104 % FS (doc/notes/channel-step-control.rst).

A few more figures of the same runs, at tt unless named:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| differential plate error at the end of track | 0.007 mV | 0.013 mV | 0.005 mV | integrator1 |
| DAC unit 2 against a 1/6 V input step | 0.989 | 0.982 | 0.976 | integrator1 |
| smallest P saturation margin, node at vcm + 0.14 V | 86 mV | 88 mV | 55 mV | integrator1 |
| stage-1 common-mode excess and trim per cycle | 37.2, 53.1 fC | 18.6, 52.6 fC | 36.1, 53.1 fC | integrator1 |
| N transfer, end of sense above spill level, end current | 8.2 mV, 4.1 uA | 5.8 mV, 3.8 uA | 4.7 mV, 4.9 uA | integrator1 |
| P refill, end of sense above spill level, end current | 14.2 mV, 5.2 uA | 30.8 mV, 4.6 uA | 17.9 mV, 5.8 uA | integrator1 |
| lowest f_g, highest f_gp | 89 mV, 1.878 V | 139 mV, 1.694 V | 39 mV, 2.062 V | integrator1 |
| share of a step's packet that arrives a cycle late, 85 C | 0.61 % | 0.73 % | 0.54 % | loss1 |
| node 1 common mode after sense, fine conversion | 0.875 to 0.924 V | 0.849 to 0.919 V | 0.871 to 0.922 V | convert_fine |
| node 2 common mode after sense, fine conversion | 0.919 to 1.085 V | 0.902 to 1.077 V | 0.897 to 1.104 V | convert_fine |
| trim duty, stage 1 and stage 2 (down, up), fine conversion | 0.74; 0.62, 0.38 | 0.38; 0.51, 0.48 | 0.76; 0.50, 0.50 | convert_fine |
| analog power: vdda, references | 126.3, 17.6 uW | | | convert_typ |
| offset1 mean over 30 samples | +0.75 mV | | | offset1 |
| Cs/C_fg and Cs/C_fgp, stage 1 | 0.170, 0.209 | 0.177, 0.214 | 0.164, 0.201 | sndr (characterisation) |
| model noise per cycle, stage 1 input-referred | 1.22 mV | 1.05 mV | 1.41 mV | sndr (characterisation) |
| fine-mode SNDR with stage-1 noise off | 73.8 dB | 78.0 dB | 64.8 dB | sndr |
| fit residue, stage 1 and stage 2 | 0.06, 0.43 mV | 0.08, 1.38 mV | 0.16, 0.28 mV | sndr (characterisation) |
| drawn core: area | 141,296 um2 | | | int1.toml |

The drawn core is the one of a4ba43e, whose extraction carried 6,617 fF of wiring. Stage 2 on
its own (integrator2, schematic, `signoff sim signoff/galmo.toml integrator2 --corner
tt,ss_cold,ff_hot` on an earlier revision with the same stage 2) has a gain error of +0.45,
+0.53 and -1.67 % at tt, ss_cold and ff_hot, and its trim must fire in 0.69, 0.58 and 0.59 of
the cycles. At ss_cold stage 2 defers 8 % of a step's packet in the characterisation's loss
deck, which is not traced yet (doc/notes/int2-ss-cold-transfer.rst).

DAC unit 2 reads 0.989 rather than 1 because the three DAC units of a half differ by up to
3.3 % on the extraction, and C1 is sized for the channel's conversion gain
(doc/notes/int1-extracted-gain.rst). In the sign-off run a fast conversion took 200 to 330 s
of one thread and a fine one 862 to 882 s, with the other runs of the sign-off beside them
(doc/cost.rst).

## Design notes

Node 1 sits at vcm (0.9 V) and node 2 at vcm2 (0.978 V), which a res_high_po divider inside
galmo_channel makes from the references. **The node-2 window at ss_cold is 0.78 to 1.15 V**:
below it the stage-2 N cascode leaves saturation, above it the P cascode does
(doc/notes/node2-window.rst). Node 2 needs about 0.30 V of it for the signal at the largest
i2, 3-sigma latch offsets and one trim step, and vcm2 centres that span in the window.

The first-stage trim only drains, because its refill (six units and two odd caps) exceeds the
N drain by 19 to 37 fC at every corner against a 53 fC trim (integrator1 on the extraction).
Its unit steps down on the P refill's floating gate, so it takes charge off the refill and
never passes through the N transfer with the signal (doc/notes/sndr-trim-and-noise.rst). Stage 2 drains in the cycles where its latch
reads node 2 above vcm2 (trim2) and adds charge in the others (trim2_up), because its excess
changes sign between the corners and over mismatch (doc/notes/node2-two-sided-trim.rst).

The preset switches of both nodes are lvt pairs, because a standard-threshold pair at vcm
barely conducts at 1.62 V and -20 C (doc/notes/preset-ss-cold.rst).

## Drawn core

![galmo_int1 layout](doc/galmo_int1.png)

`make core` draws galmo_int1 with layout/galmo_int1.tcl in Magic, from the kit's
`sky130::*_draw` generators, and runs DRC (Magic and KLayout), netgen LVS and C-only
extraction through signoff/int1.toml. The script draws the + side (XP, its track bootstrap
and one half of the plate join) and lays every shape down a second time turned by 180
degrees about the centre of the MIM array, which makes the - side, so the two halves carry
the same wiring net for net and the channel reads 0.18 mV at 0 V (transfer at tt)
(doc/notes/int1-symmetric-core.rst). The MIM units of both halves (6.91 um square, about
100 fF) share one array of 10 by 10 slots in a ring of dummies, planned so that each half's
C1, C2 and C_int have their centroid within 0.2 slot of the array's centre. The + devices
sit in rows above the array with their trunks on its left, on a grid of straight tracks and
trunks. It is DRC clean and matches the schematic in 141,296 um2 (233.5 by 605 um), and
every bench of both configurations simulates its extraction (doc/notes/int1-layout.rst).

## Use

Two commands do everything on a fresh machine with the tools below:

```
make typ MODE=fast VIN=0.40     # one conversion on transistors at tt, prints the code and its error
make test                       # unit tests, then the whole sign-off of both configurations
```

`make typ` takes MODE (fast or fine) and VIN (differential input in volts, within +/-0.40).
A fast conversion takes 3 to 6 minutes of one thread, and a fine one about 15 minutes.
`make model-check` runs the transfer bench at tt and prints the model against the
transistors on the seven fast-mode points. `make sndr-long` sweeps the model's SNDR against
amplitude in both modes and takes its fine-mode DNL from a ramp of 128 conversions a code at
each corner, and writes doc/sndr_long.rst and doc/sndr_amplitude.csv. `make plots RUN="..."`
draws the datasheet's figures from the files a sign-off run leaves (it installs gnuplot-nox
from Debian's packages when gnuplot is missing). `make results RUN="..."` writes the datasheet's
table of rows, doc/results.rst, from the same run's values.csv, and `make cost RUN="..."` the
table of what each bench of both configurations cost, doc/cost.rst.
`make corners` runs the block and channel benches at tt, ss_cold and ff_hot, with the
first stage's packet sweep (packet_sweep), which the sign-off leaves out. `make mc` runs
offset1 over 30 fixed-seed samples and the common-mode hold of a fast conversion over 10 seeds
at each corner (sweeps/mc.toml). `make crossed` runs each block's shortest bench at the crossed
corners of sweeps/crossed.toml. `make core` draws and checks the first stage. The results of
`make mc` and `make crossed` are kept in doc/mismatch.rst and doc/crossed.rst. The blocks' own
characterisation decks run one at a time, for example `signoff sim signoff/galmo.toml latch
--corner tt` (also integrator2, quant, follower and controller_smoke).

The project needs the sign-off command `signoff`, which is installed on the machine and is not
part of this repository. It judges every row of the specification, and only a run whose last
line is SIGNOFF PASS is signed off. Items that are not met or not built yet are listed, with
their reasons, in `signoff/pending`, so a run with open items ends in SIGNOFF OPEN.

The clean-clone `.ci/run` of 5affb7f took 76.0 minutes on 8 cores and 429 core-minutes of user and system time,
against the 30 minutes and 240 core-minutes the project must fit (signoff/pending, ci_time).
The command benches run their decks one at a time, so the run never holds more ngspice
processes than signoff's slots, which are the machine's cores. Most of the time goes to the
model's block characterisation, about 22 minutes of one thread, which runs nine times (the
transfer and sndr benches at each corner, and the model's planted fault), and to the transfer
bench, whose characterisation and seven conversions make the run's longest chain, about 50
minutes at each corner. doc/cost.rst gives the processor time of every bench at every
corner (370 core-minutes, with the planted faults counted by their wall time only); a sample
of the process count every 10 s of the galmo run found at most 8 ngspice processes.

Other tools used: ngspice 45 with d_cosim, Icarus Verilog 13, Verilator 5 (the model's long
records only; its first codes are held against Icarus's), Magic, netgen and KLayout,
OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and its slang reader, Tcl 8.6 and GNU Make,
with the SKY130 PDK under `$PDK_ROOT`.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | hand-written SPICE subcircuits, one block a file |
| layout/ | the Magic script of the drawn first stage and its picture script |
| rtl/ | the conversion controller and decimator, SystemVerilog |
| model/ | the real-number model of the two stages and the quantizer, SystemVerilog |
| flow/ | the controller's stock-flow configuration, constraints and flow hook |
| benches/ | ngspice decks, the d_cosim wrapper and the shared harnesses |
| scripts/ | Tcl measurement scripts, the block characterisation, the model's benches and the flow script |
| tests/ | tcltest cases of the scripts, the decimator's Icarus test and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| sweeps/ | configurations of the crossed-corner and mismatch runs, outside the sign-off |
| doc/ | the datasheet and its figures, signals and timing, the design review table, the sign-off's cost table, crossed corners, mismatch, the model's long records, and notes on design failures |
