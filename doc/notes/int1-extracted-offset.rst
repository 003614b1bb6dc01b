Offset and gain of the channel on the extracted first stage
===========================================================

The first stage was sized against its extraction (12 C_int units, an 82 fF odd node cap,
a 14 fF odd C1 cap and an 86 fF refill trim), and on that netlist integrator1 met its gain
row at all three corners (+1.15, +1.13 and -0.92 %, build/core2/d_tt and the others). The
whole sign-off was then run with galmo_int1's layout key in signoff/galmo.toml, so that every
bench simulated the extracted stage (clean-clone .ci/run, /work/ci1/build/signoff/galmo).

The channel did not hold up there. A fast conversion of +0.40 V at tt read -4.14 % FS
against -0.03 % FS on the schematic, and the seven-point transfer at tt gave a gain 2.5 %
low and an offset of -20.7 mV, with an INL of 0.12 to 0.28 % FS over the corners.
offset1 over its 30 seeds gave a mean of -8.8 mV with a sigma of 1.77 mV, so most of
the error is a systematic offset of the drawn stage, not mismatch. Analog power at tt
rose to 161.6 uW, against 148.4 uW on the schematic.

The layout is not symmetric between the halves. The extraction gives v_f 41 and 53 fF
to other nets, and the - half's v_f couples 17 fF to its own f_gp against 6 fF on the +
half (int1-layout.rst). The join switch and its bootstrap sit on the + side only. We
have not traced which coupling sets the offset.

Until the layout is mirrored net for net, the channel benches simulate the schematic, and
the schematic keeps the sizes that meet the rows there (13 C_int units, 74 fF and 26 fF
odd caps, no refill trim). The drawn core follows the schematic, so its own row in
signoff/int1.toml reads -4.6 % at tt on the extraction and stays open in signoff/pending.
