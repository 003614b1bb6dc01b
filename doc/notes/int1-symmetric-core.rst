Point-symmetric first stage
===========================

The first drawn core mirrored the two halves' devices about the array's axis, but its
wiring was not alike: the join switch and its bootstrap sat on the + side, and the -
half's v_f ran beside its f_gp for longer. In the channel it gave a systematic offset of
-8.8 mV (int1-extracted-offset.rst), so the channel rows had stayed on the schematic.

The layout script now draws the + side alone and lays every shape down a second time
turned by 180 degrees about the centre of the MIM array, which makes the - side
(int1-layout.rst). The join switch, which joins the two sampling plates, became two
switches of 1 um, each with its own bootstrap, one drawn with each side. The two halves
then extract alike net for net: on the current layout v_f of either half has 163.1 fF
of wiring, 61.9 fF of it to its own f_g, and node1p and node1n 243.5 fF each (``signoff
extract signoff/int1.toml``, build/extracted/galmo_int1.spice).

A fast conversion of 0 V at tt on the first layout of this kind read 0.4 mV, and the
seven-point transfer at tt of the current one 0.18 mV at 0 V (clean-clone sign-off run),
against -20.7 mV on the earlier core. The channel's benches now
simulate the extracted stage (galmo_int1's layout key in signoff/galmo.toml).

The split costs one more bootstrap, about 3 uW at tt, which the power changes of
power-extracted-core.rst cover.
