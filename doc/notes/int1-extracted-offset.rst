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

Until the layout was mirrored net for net, the channel benches simulated the schematic.

Resolved
--------

The core is now drawn point-symmetric: the + side once, and the same shapes turned by 180
degrees as the - side, with the join split into two halves (int1-symmetric-core.rst). A
fast conversion of 0 V at tt on the first such layout read +0.4 mV, and the seven-point
transfer at tt of the current one 0.18 mV at 0 V, so the channel benches now run on the
extracted stage (galmo_int1's layout key in signoff/galmo.toml). The offset row is still
judged over mismatch by offset1, on the extracted stage.
