Analog power over its row on the extracted core
===============================================

With the channel on an early extracted first stage of this change (not committed), a fast
conversion of +0.40 V at tt drew 158.5 uW (``signoff sim signoff/galmo.toml convert_typ --corner tt``), against the row's
150 uW and 148.4 uW on the schematic. A copy of that deck with a 0 V source in the vdda
pin of each block of galmo_channel split vdda's share: galmo_bias 63.3 uW, galmo_int1
31.0, the followers 17.5, galmo_int2 17.3, the quantizer 4.3 and the two CM latches 3.0;
the references took 17.9 uW. The same split on the schematic gave 60.6 and 29.4 uW for
the bias and stage 1, and 15.7 uW for the references.

Most of galmo_bias's share is not bias current: it is the charge that fills every N
bucket from vssa to its level in each cycle, drawn through the vd follower from vdda, so
it grows with each bucket's capacitance, wiring included, and with the level. The bias
current itself was 9.7 uA, of which the vd follower's tail and the vdp pull-up took 2 and
1.9 uA, though the spills drive both followers far harder than that.

Two changes:

- The vd follower's tail (XM8) and the vdp pull-up (XM14) now carry about 0.5 uA each.
- The N level nfg is 0.30 V instead of 0.36 V (XR2, 570 squares instead of 688), with nd
  0.27 V above it as before, so each N bucket fills 60 mV less. f_g's lowest point in
  integrator1 falls to 47 mV at ff_hot (was 106 mV), still above vssa.

The same fast conversion then drew 145.9 uW at tt (transfer, ``signoff sim
signoff/galmo.toml transfer --corner tt``, all seven inputs between 145.8 and 146.0 uW),
and 146.2 uW in the clean-clone sign-off run of the final revision, whose stronger
bootstrap pull-down (int1-bootstrap-trunks.rst) adds a little.

The lower level takes the buckets closer to vssa at their lowest. In integrator1 on the
extraction f_g of stage 1 reaches 40 mV at ff_hot (clean-clone sign-off run), and
in integrator2 f_g of stage 2 reaches 9 mV there (``signoff sim signoff/galmo.toml
integrator2 --corner ff_hot``, build/int2_corners). Both stay above vssa, so no junction
conducts and the pre-switch stays off.
