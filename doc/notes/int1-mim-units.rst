MIM unit array of the first integrator
======================================

Every MIM of galmo_int1 is built from one unit, a cap_mim_m3_1 of w = l = 6.91 um
(99.69 fF at tt), one instance per unit so that each draws its own mismatch. The DAC
unit is one unit, so the unit size is the DAC's. The counts are:

================================  ==================  =====================
Capacitor                         Units               Instances
================================  ==================  =====================
C1 (v_f to v_m)                   6 a half            XC10 to XC15
C2 (v_f to f_g)                   6 a half            XC20 to XC25
DAC                               1 each, 3 a half    XU0, XU1, XU2
Background                        4 a half            XUB0 to XUB3
Trim                              1 a half            XUT
Refill (stepped)                  7 a half            XCR0 to XCR6
Fixed refill                      3 a half            XCF0 to XCF2
C_int (node to vssa)              12 a half           XCI0 to XCI11
N cascode source                  2 a half            XCY0, XCY1
Bootstrap                         1 each, 3 a cell    XCB in XBP, XBN, XBJ
================================  ==================  =====================

The top plate is named first. That is 44 units a half and 91 for the cell. Three
capacitors are not a whole number of units, and each half has one of each, all sized
against the extracted layout (int1-extracted-gain.rst): XC1X (w = l = 2.53 um, 14 fF)
beside C1, XCIX (w = l = 6.25 um, 82 fF) beside C_int and XCRX (w = l = 6.4 um, 86 fF)
beside the refill. The sizing below is that of the schematic alone, before the layout.

With C1 = C2 = 6 units the DAC unit would equal a 1/6 V input step only if no input
charge were lost. With the bootstrapped switches and the first-cut capacitors,
integrator1 at tt gave a DAC ratio of 1.017 where the drawn values give 0.995
(build/int1/i1_tt_a), so the input path delivers 2.2 % less than C1 C2 / (C1 + C2).
XC1X raises the sampling capacitance by that much, and the ratio is then 1.0002
(build/int1/i1_tt_e).

The node's junctions, the cascode drains and the loads of galmo_follower and the
common-mode latch make up the rest of the node's designed total of 1.5 pF, which sets
the stage gain of 0.2. One unit more or less on C_int moves the gain by 6.7 %, and the P
cascode of W = 160 um alone moved it by about 2 %, so XCIX sets the gain. With it the
gain is 0.74 % above 0.2 at tt, 0.02 % at ss_cold and 0.76 % below at ff_hot
(build/int1/i1_tt_e, build/int1/i1_ss_cold_e, build/int1/i1_ff_hot_e). That 0.2 is not
the drawn ratio C1 C2 / (C1 + C2) / C_int that the specification's row names, and
against which integrator1 measures the gain now (int1-gain-drawn-ratio.rst).
