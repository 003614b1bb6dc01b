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
the node common mode and fires a trim unit. Stage 1 trims one way, stage 2 both ways around its
own level (vcm2, 0.978 V). The second stage reads node 1 through source followers and carries
the algorithm's gain of two as a doubled DAC charge.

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

Every figure below comes from the clean-clone `.ci/run` of this revision (`signoff run
signoff/int1.toml` and `signoff run signoff/galmo.toml`), with the controller running in d_cosim
and the switches driven by galmo_drivers. The channel rows run on the schematic (hand-written
SPICE with junction areas). The drawn first stage is judged on its own extraction in
signoff/int1.toml, and its figures say extracted.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| One fast conversion of +0.40 V (conversion_typ) | within +/-0.25 % FS | -0.028 % FS | | | convert_typ |
| Analog power (power_typ) | at most 150 uW | 148.4 uW | | | convert_typ |
| Fast-mode INL, 7 points (fast_inl) | at most 0.1 % FS | 0.084 % FS | 0.066 % FS | 0.065 % FS | transfer |
| One fine conversion of -0.30 V (conversion_fine) | within +/-0.5 % FS | +0.034 % FS | -0.440 % FS | -0.219 % FS | convert_fine |
| First-stage gain error (int1_gain_error), schematic | within +/-2 % | +0.42 % | -0.10 % | -1.10 % | integrator1 |
| First-stage gain error (int1_gain_error), extracted | within +/-2 % | -4.6 % | -5.1 % | -6.4 % | integrator1 in int1.toml |
| First-stage offset sigma, 30 samples (int1_offset_sigma) | at most 1.5 mV | 1.72 mV | | | offset1 |
| Node loss per cycle at 85 C (int1_loss_85c) | at most 0.05 % | 0.075 % | 0.081 % | 0.078 % | loss1 |

The channel meets its conversion, linearity and power rows at all three corners on the
schematic. The first stage misses its loss and offset rows, and the drawn first stage misses
its gain row on its extraction, because the schematic keeps the capacitor sizes that meet the
rows there. A layout sized against its own extraction met the gain row (+1.15, +1.13 and
-0.92 %), but it put a systematic offset of -8.8 mV and a 2.5 % gain error into the channel
(doc/notes/int1-extracted-offset.rst), so the channel does not run on it yet. The model, SNDR,
DNL, controller bench and flow rows are not built yet. Every open item, with its reason, is in
`signoff/pending`.

A few more figures of the same runs, at tt unless named:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| differential plate error at the end of track | 0.0013 mV | 0.0021 mV | 0.0010 mV | integrator1 |
| DAC unit against a 1/6 V input step | 1.0001 | 0.9808 | 0.9938 | integrator1 |
| smallest P saturation margin, node at vcm + 0.14 V | 84 mV | 84 mV | 53 mV | integrator1 |
| stage-1 common-mode excess and trim per cycle | 26.0, 50.4 fC | 23.6, 49.0 fC | 18.0, 49.6 fC | integrator1 |
| N transfer, end of sense above spill level, end current | 20.1 mV, 3.5 uA | 17.5 mV, 3.3 uA | 18.7 mV, 4.2 uA | integrator1 |
| P refill, end of sense above spill level, end current | 6.6 mV, 4.7 uA | 15.0 mV, 4.3 uA | 9.2 mV, 5.3 uA | integrator1 |
| node 1 common mode after sense, fine conversion | 0.868 to 0.914 V | 0.866 to 0.923 V | 0.866 to 0.910 V | convert_fine |
| node 2 common mode after sense, fine conversion | 0.940 to 1.100 V | 0.913 to 1.087 V | 0.923 to 1.101 V | convert_fine |
| trim duty, stage 1 and stage 2 (down, up), fine conversion | 0.54; 0.64, 0.36 | 0.50; 0.50, 0.50 | 0.43; 0.55, 0.45 | convert_fine |
| offset1 mean over 30 samples | -0.10 mV | | | offset1 |

Stage 2 on its own (integrator2, schematic, build/cross/s4 of the stage-2 work) has a gain
error of +0.42, +0.22 and -1.57 % at tt, ss_cold and ff_hot, and its trim must fire in 0.66,
0.52 and 0.56 of the cycles. The hand-written drivers took one fast conversion at tt from
3 min 47 s to 1 min 14 s of one thread on this machine (doc/notes/hand-written-drivers.rst).

## Design notes

Node 1 sits at vcm (0.9 V) and node 2 at vcm2 (0.978 V), which a res_high_po divider inside
galmo_channel makes from the references. **The node-2 window at ss_cold is 0.78 to 1.15 V**:
below it the stage-2 N cascode leaves saturation, above it the P cascode does
(doc/notes/node2-window.rst). Node 2 needs about 0.30 V of it for the signal at the largest
i2, 3-sigma latch offsets and one trim step, and vcm2 centres that span in the window.

The first-stage trim only drains, because one refill of seven units exceeds the N drain by 18
to 26 fC at every corner against a 50 fC trim. Stage 2 drains in the cycles where its latch
reads node 2 above vcm2 (trim2) and adds charge in the others (trim2_up), because its excess
changes sign between the corners and over mismatch (doc/notes/node2-two-sided-trim.rst).

The preset switches of both nodes are lvt pairs, because a standard-threshold pair at vcm
barely conducts at 1.62 V and -20 C (doc/notes/preset-ss-cold.rst).

## Drawn core

![galmo_int1 layout](doc/galmo_int1.png)

`make core` draws galmo_int1 with layout/galmo_int1.tcl in Magic, from the kit's
`sky130::*_draw` generators, and runs DRC (Magic and KLayout), netgen LVS and C-only
extraction through signoff/int1.toml. The MIM units of both halves (6.91 um square, about
100 fF) sit in one array with a ring of dummies, the + half's units mirrored into the - half's
slots, and the transfer devices and cascodes of the two halves mirrored about the array's
axis. The script takes device sizes and nets from circuits/galmo_int1.spice and places them
from its own tables on a grid of straight tracks and trunks. It is DRC clean and matches the
schematic (182 devices, 38 ports) in 95,570 um2. C1, C2 and C_int of each half are not yet
common-centroid, and the halves are not yet mirrored net for net (doc/notes/int1-layout.rst).

## Use

Two commands do everything on a fresh machine with the tools below:

```
make typ MODE=fast VIN=0.40     # one conversion on transistors at tt, prints the code and its error
make test                       # unit tests, then the whole sign-off of both configurations
```

`make typ` takes MODE (fast or fine) and VIN (differential input in volts, within +/-0.40).
A fast conversion takes about 1.5 to 3 minutes of one thread and a fine one about 10 to 14.
`make corners` runs the block and channel benches at tt, ss_cold and ff_hot. `make mc` runs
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

The whole `.ci/run` of this revision took 32.5 minutes on 8 cores and 194 core-minutes, with a
crossed-corner run at low priority beside it. The longest process is a fine conversion of
about 13.5 minutes of one thread.

Other tools used: ngspice 45 with d_cosim, Icarus Verilog 13, Magic, netgen and KLayout,
Tcl 8.6 and GNU Make, with the SKY130 PDK under `$PDK_ROOT`.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | hand-written SPICE subcircuits, one block a file |
| layout/ | the Magic script of the drawn first stage and its picture script |
| rtl/ | the conversion controller and decimator, SystemVerilog |
| benches/ | ngspice decks, the d_cosim wrapper and the shared harnesses |
| scripts/ | Tcl measurement scripts |
| tests/ | tcltest cases of the measurements, the decimator's Icarus test and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| sweeps/ | configurations of the crossed-corner and mismatch runs, outside the sign-off |
| doc/ | signals and timing, the design review table, crossed corners, mismatch, and notes on design failures |
