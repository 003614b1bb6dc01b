# Galmo

Galmo is a column-readout converter channel for scientific CCD and CMOS imagers on SKY130.
Each pixel's correlated double sample (0.8 V peak-to-peak differential around 0.9 V) is
digitised on its own by a second-order incremental modulator with a 2-bit flash quantizer and
a matched-filter decimator. A pin selects a fast mode of 32 cycles or a fine mode of 128 cycles
at a 10 MHz modulator clock.

There is no OTA anywhere in the channel. Both integrators are dynamic double-sampling (DDS)
charge-transfer stages. One nfet_01v8 transfer device is filled, spilled to its own threshold
and then senses against that same threshold, so its Vth and its mismatch cancel, and a fixed-gate
cascode hands the packet to the integrating node. A mirrored P-type DDS stage refills the common
charge that the N side takes, and a latch per stage fires a trim unit to hold the node common mode.
The second stage reads node 1 through source followers and carries the algorithm's gain of two as
a doubled DAC charge.

```
 vinp/vinn ──► galmo_int1 ──► node1± ──► galmo_follower ──► galmo_int2 ──► node2± ──► galmo_quant ──► t[2:0]
  (2 kOhm)      N-DDS, P refill,           (gate read)       N-DDS, P refill,          3 latches, ladder     │
                DAC1 units, trim                              DAC2 units, trim                              │
                      ▲     └─ galmo_latch (cm1)                    ▲   └─ galmo_latch (cm2)                 │
                      └──────── galmo_drivers (sky130_fd_sc_hd) ◄── galmo_controller (SystemVerilog) ◄──────┘
 galmo_bias (ibias 2 uA) ─► vg vcas vd vgp vcasp vdp vnb                 phases, preset, count, decimator ─► code, valid
```

## Results

Every figure below comes from `signoff run signoff/galmo.toml` on the schematic (hand-written
SPICE with junction areas and estimated wire loads), with the controller running in d_cosim and
the switches driven by kit cells. No layout exists yet, so nothing here is extracted.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| One fast conversion of +0.40 V (conversion_typ) | within +/-0.25 % FS | -0.189 % FS | | | convert_typ |
| Analog power (power_typ) | at most 150 uW | 134.7 uW | | | convert_typ |
| Fast-mode INL, 7 points (fast_inl) | at most 0.1 % FS | 0.050 % FS | 1.27 % FS | 0.063 % FS | transfer |
| One fine conversion of -0.30 V (conversion_fine) | within +/-0.5 % FS | -0.009 % FS | +10.8 % FS | -0.171 % FS | convert_fine |
| First-stage gain error (int1_gain_error) | within +/-2 % | +0.89 % | -43.1 % | -2.26 % | integrator1 |
| First-stage offset sigma, 30 samples (int1_offset_sigma) | at most 1.5 mV | 4.11 mV | | | offset1 |
| Node loss per cycle at 85 C (int1_loss_85c) | at most 0.05 % | 0.046 % | 1.58 % | 0.068 % | loss1 |

The channel's conversions meet their rows at tt and ff_hot, although at ff_hot both trims
run nearly flat out and the first stage misses its gain and loss rows. At ss_cold (1.62 V,
-20 C) the first stage's input and join switches do not settle, node 1 leaves its window and the
conversions fail. The first-stage offset is about three times its row. The model, SNDR, DNL,
controller bench and flow rows are not built yet.
Every open item, with its reason, is in `signoff/pending`.

A few more figures of the same runs, at tt unless named:

| Figure | Value | Bench |
|---|---|---|
| node 1 common mode after sense, fast conversion | 0.866 to 0.904 V | convert_typ |
| node 2 common mode after sense, fast conversion | 0.856 to 0.995 V | convert_typ |
| node 2 common mode after sense, fine conversion at ff_hot | 0.840 to 1.440 V | convert_fine |
| trim duty, stage 1 and stage 2 | 0.56 and 0.40 | convert_typ |
| stage-2 joined plates at the end of sense, largest difference | 0.006 mV | convert_typ |
| DAC unit against a 1/6 V input step | 0.9974 | integrator1 |

The ideal modulator in the decimator's Icarus test (tests/decimator/run.tcl, real arithmetic,
no circuit) is off by -0.053 % FS at +0.40 V in fast mode, so about -0.14 % FS of the transistor
figure is the circuit's own gain error.

## Use

Two commands do everything on a fresh machine with the tools below:

```
make typ MODE=fast VIN=0.40     # one conversion on transistors at tt, prints the code and its error
make test                       # unit tests, then the whole sign-off
```

`make typ` takes MODE (fast or fine) and VIN (differential input in volts, within +/-0.40).
A fast conversion takes 2.5 to 8.5 minutes of one thread, depending on the machine, and a fine
one about four times as long (doc/notes/ci-time-outs.rst). `make corners` runs the block
and channel benches at tt, ss_cold and ff_hot, and `make mc` runs the offset bench over 30
fixed-seed mismatch samples. The blocks' own characterisation decks run one at a time, for
example `signoff sim signoff/galmo.toml latch --corner tt` (also quant, follower and
controller_smoke).

The project needs the sign-off command `signoff`, which is installed on the machine and is not
part of this repository. It judges every row of the specification, and only a run whose last
line is SIGNOFF PASS is signed off. Items that are not met or not built yet are listed, with
their reasons, in `signoff/pending`, so a run with open items ends in SIGNOFF OPEN.

Other tools used: ngspice 45 with d_cosim, Icarus Verilog 13, Tcl 8.6 and GNU Make, with the
SKY130 PDK under `$PDK_ROOT`.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | hand-written SPICE subcircuits, one block a file |
| rtl/ | the conversion controller and decimator, SystemVerilog |
| benches/ | ngspice decks, the d_cosim wrapper and the shared channel harness |
| scripts/ | Tcl measurement scripts |
| tests/ | tcltest cases of the measurements and the decimator's Icarus test |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | signals and timing, the design review table, and notes on design failures |
