Wiring couplings that moved the stage gain and the DAC
======================================================

The runs below were made on successive point-symmetric layouts while this change was
built (extracted first stage, other blocks on their schematics); none of those layouts was
committed. On the point-symmetric core the channel converted with no offset to speak of (0.4 mV at
0 V, a fast conversion at tt on the extraction), but its gain moved by whole percent
from one layout revision to the next, while the schematic sizes stayed put. Three
couplings of the wiring did it, each from two tracks or trunks of unlike nets side by
side for the length of the array:

- The input plate v_m beside f_g and the node (38 and 48 fF): the input then reached the
  bucket and the node directly, around the sampling pair, and the DAC ratio of
  integrator1 read 1.05 at tt.
- v_f beside vssa (100 fF to ground): the sampled charge divided into the wiring.
- The DAC unit 0 plate beside the P bucket f_gp (19 fF, adjacent trunks): each step of
  that unit kicked 9 fC into the refill, so the DAC levels were unequal, and a fast
  conversion of +0.40 V at tt read -2.08 % FS.

The tracks and trunks of the array nets now follow one order (net_order in the layout
script): v_m, v_f and f_g side by side, so that v_f's wiring couples into C1 and C2
rather than to ground; vssa and Y between them and the node; f_gp beside its own refill
plate; then the bias line vcasp as a shield before the N plates. v_m now couples 7 fF to
f_g and nothing to the node, v_f 24 fF to vssa, and no DAC plate more than 0.2 fF to f_gp.
The same fast conversion then read -0.65 % FS, with the stage gain on the extraction
1.3 % high.
