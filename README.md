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

RESULTS

## Use

Two commands do everything on a fresh machine with the tools below:

```
make typ MODE=fast VIN=0.40     # one conversion on transistors at tt, prints the code and its error
make test                       # unit tests, then the whole sign-off
```

`make typ` takes MODE (fast or fine) and VIN (differential input in volts, within +/-0.40).
`make corners` runs the block and channel benches at tt, ss_cold and ff_hot, and `make mc` runs
the offset bench over 30 fixed-seed mismatch samples.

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
