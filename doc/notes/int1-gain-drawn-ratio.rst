First-stage gain against its drawn capacitor ratio
==================================================

integrator1 used to hold the stage gain against 0.2, the ratio of 0.3 pF to 1.5 pF.
The 1.5 pF is the node's designed total: C_int with the node's wiring, the cascode
drains, the preset pair and the inputs of the follower and the common-mode latch. The
specification's row names the drawn capacitor ratio instead. integrator1 now values the
MIMs of galmo_int1_half by role with the kit's model at its own corner (C1 is XC1*, C2
XC2*, C_int XCI*, written from the schematic by scripts/drawn_caps.tcl) and prints
gain_error_pct against C1 C2 / (C1 + C2) / C_int. On the core of 5affb7f that read -16.2,
-15.9 and -18.3 % at tt, ss_cold and ff_hot (``signoff sim signoff/int1.toml integrator1
--corner tt,ss_cold,ff_hot``, extracted), where the old figure had read +1.44, +1.75 and
-1.12 %. About a sixth of the capacitance that sets the gain was not drawn capacitors.

Where it sat
------------

Copies of the tt deck with parts of the extraction's capacitors taken out (scratch runs,
not kept):

==============================================  ==========
Netlist                                         Gain error
==============================================  ==========
as extracted                                    -16.2 %
without the node's wiring                       -4.2 %
without v_f's wiring                            -20.7 %
without any wiring (the schematic)              -10.2 %
==============================================  ==========

The node carried 243.5 fF of wiring. Each of its thirteen C_int units brings its own
fringe from the metal4 top plate to the metal3 bottom plate, 4.7 fF on a 100 fF unit
plus 0.7 fF to the substrate (Magic's extraction of a lone unit), and the units were
spread over the common-centroid array, so the node ran a track through most of its
channels and a trunk down the bank. v_f's wiring couples mostly into C1 and C2 and adds
gain. The schematic's 10 % is the node's devices and loads, about 140 fF. Of those the
P cascode (W = 160 um, L = 2 um) is about 69 fF, 40 fF of it drain junction, the N
cascode about 10 fF and the preset pair about 7 fF (schematic runs with one junction
at a time set to zero, or the cascode halved).

Attempts
--------

integrator1 on the extraction at tt, ss_cold and ff_hot, each attempt on top of the ones
before unless stated:

1. C_int's units out of the array into a device row between the two cascodes. Node
   wiring 170.1 fF, gain error -13.95, -13.99 and -15.75 %.
2. The P cascode at W = 40 um, L = 0.5 um, a quarter of its node load: -9.63, -10.04 and
   -11.09 %, but 20.6 mV of P saturation margin at ss_cold against the 50 mV the plan
   asks. At W = 80 um, L = 1 um the margin held and the error was -10.86, -11.13 and
   -12.47 %, but loss1 read 0.141 and 0.143 % a cycle at tt and ff_hot (with attempt 4's
   layout) against 0.096 and 0.097 %. At W = 80 um, L = 2 um the margin at ff_hot fell to
   41 mV and loss1 read 0.110 % there. The cascode stays at W = 160 um, L = 2 um.
3. The node's devices first in their rows, next to the bank, and the preset pair at
   W = 4 um: -10.03, -10.56 and -11.32 % with the cascode of W = 80 um, L = 1 um.
4. C_int as one MIM of 26.4 um, whose fringe is about a quarter of thirteen units':
   -7.34, -8.31 and -8.14 % with the same cascode and preset pair.

A core with attempts 1, 3 and 4, the cascode back at W = 160 um, L = 2 um and the
preset pair at W = 8 um (preset-ss-cold.rst) was then sized as a candidate. Its node
carries 130.9 fF of wiring (243.5 on the landed core), v_f 155.3 fF (163.1), f_g
253.5 fF (249.5) and f_gp 224.9 fF (249.7). C_int was set to 25.52 um (1.33 pF) so that
the stage gain stays near 0.2, XC1X to 6.35 um for the conversion gain and XCR7 to
3.5 um for the common-mode excess (0.62, 0.32 and 0.60 of a trim step). It read:

==========================================  ======================  ======================
Figure                                      Landed core             Candidate
                                            (tt, ss_cold, ff_hot)   (tt, ss_cold, ff_hot)
==========================================  ======================  ======================
int1_gain_error (%)                         -16.16, -15.86, -18.31  -10.54, -11.30, -11.47
int1_gain_error at the ten crossings (%)    -14.52 to -19.16        -9.94 to -12.35
loss1 at 85 C (% a cycle)                   0.096, 0.107, 0.097     0.093, 0.107, 0.094
conversion_typ (% FS)                       -0.104                  -0.093
conversion_fine (% FS)                      +0.125, -0.054, -0.242  +0.030, -0.026, -0.409
sndr_fast, sndr_fine at ff_hot (dB)         56.3, 62.0              55.3, 59.6
fine_s1_quiet_db, dnl_lsb12 at ff_hot       64.8 dB, 0.57 LSB       60.7 dB, 1.00 LSB
==========================================  ======================  ======================

(integrator1, loss1, convert_typ, convert_fine and sndr by ``signoff sim`` on the
candidate, extracted; the landed core's column is the clean-clone run of 5affb7f, with
its gain error from integrator1's present deck.) The fast-mode SNDR at ff_hot fell below
its 56 dB row, which the landed core meets, so the candidate was not adopted and the
landed core stays. The characterisation at ff_hot put the + half's DAC levels -2.16,
+2.40 and +0.84 mV from the - half's, against -0.40, -0.58 and +0.32 mV on the landed
core, which is the floor of sndr-ff-hot-floor.rst. The DAC plates couple to f_g exactly
as before, so the levels moved with the node side. The candidate took the node's
couplings to Y and to f_gp from 13 and 33 fF to 1 and 3 fF, and both nets end sense at
a level that depends on the packet. That is the likely path, and it was not traced.

The conversion gain moved with the layout
-----------------------------------------

On the candidate the fast conversion of +0.40 V first moved from -0.104 to about
+0.45 % FS at the same stage gain, while integrator1's DAC ratio stayed at 0.989. Two
things the DAC ratio does not see set it. The stage gain itself moves the conversion by
about +0.06 % FS a % (C_int alone from 25.95 to 25.35 um moved it from +0.162 to
+0.416 % FS), and sub-fF couplings change with each redraw: a smaller XC1X drawn in its
slot took away a 1.4 fF coupling from each input plate to the other half's f_gp, which
moved the input charge by about 0.6 %. So XC1X was set against convert_typ at tt, as
before (int1-extracted-gain.rst): 6.23, 6.35 and 6.10 um read -0.184, -0.093 and
-0.283 % FS.

Why 2 % is out of reach here
----------------------------

2 % of C_int is about 27 fF. With C_int as one plate the node still carries its own
fringe (about 17 fF), the P cascode (about 69 fF), the N cascode, the preset pair, the
follower's gate and the latch's input (about 25 fF together) and the tracks that join
three device rows and the port, about 140 fF against C_int's 1.33 pF. The P cascode is
the largest part, and its size is held by the loss row and the P saturation margin
(attempt 2). C1 and C2 are units in the array, whose fringe adds about 5 % to Cs, and
that takes back part of what the node loses. A gain within 2 % of the drawn ratio needs
a C_int several times larger against the same loads, so a smaller stage gain (stage 2's
sampling capacitors, windows and ladder set again for it) or a Cs and C_int scaled up
together (stage-1 charge and power with them). Neither is in this design, so the row
stays in signoff/pending with the landed core's figures.
