Stage-1 noise: a larger sampling pair and shallow fills (not adopted)
=====================================================================

The model takes stage 1's noise from .noise of f_g and f_gp in the sense configuration,
each referred to the input through the characterised Cs/C_fg and Cs/C_fgp
(scripts/characterise.tcl). With the core before its redraw that gave 1.22, 1.05 and
1.41 mV a cycle at tt, ss_cold and ff_hot, against a target of 0.6 mV at ff_hot. We tried
a stage with 1.4 times the sampling capacitance, the background and the refill taken off
the DAC span, and f_g and the refill node filled to a level just short of their spill
levels instead of to the rails, which pays for the larger charges. Every run below was
made on the core as drawn by the layout script before its redraw (int1-layout.rst), in a
work tree of its own.

The characterised stage-1 noise fell to 0.765, 0.653 and 0.905 mV (run h below), at
0.25 uA more bias per fill line and 148.2 uW in convert_typ at tt (build/h/ct_tt_i).
The model's fine SNDR did not follow: it read 65.7, 66.4 and 60.5 dB at tt, ss_cold and
ff_hot, and 66.5, 68.2 and 61.2 dB with stage-1 noise off, because the stage became less
linear (see Linearity), and fast mode fell to 56.0 dB at ff_hot, at its row's edge. So
the resize was not adopted, and the landed stage keeps its sizes. What it showed is kept
here for the next attempt: the fills work and pay for a larger Cs, a DAC unit split over
two slots brings uneven wiring, and f_g's window is the limit (What limits the noise).

Sizes
-----

Counts are of drawn units (cap_mim_m3_1, 6.91 um square, 99.69 fF at tt) a half. An odd
cap is one MIM of the size given, beside the units of its set.

==============================  ====================  ==========================  =====================
Capacitor                       Before                Now                         Plates switched
==============================  ====================  ==========================  =====================
C1 (v_f to v_m)                 5 + 6.97 um           13 + 6.0 um                 tracks the input
C2 (v_f to f_g)                 6                     6 + 3.9 um                  no
Fixed on f_g (XC2G)             none                  5                           no
DAC unit (XUk, XUkB)            1                     1 + 4.27 to 4.5 um          vrefp / vrefn
Background (XUB)                4, vrefn to vrefp     2 + 4.6 um, vssa to vrefp   yes
Trim (XUT, XUTB)                1                     1 + 4.5 um, as a DAC unit   vrefp / vrefn
Refill (XCR)                    6 + 6.2 + 2.0 um      3 + 6.4 um, vssa to vrefp   yes
Fixed on f_gp (XCF)             2                     5                           no
C_int (XCI)                     12 + 4.4 um           18 + 4.9 um                 no
==============================  ====================  ==========================  =====================

C1 is twice C2 because only C2 is on f_g. The DAC unit sets the scale: a unit is a 1/6 V
step of half-input, so Cs follows it, and so do the trim unit (the characterisation
reads Cs/C_fgp from the trim step against a DAC unit), C_int (the stage gain stays 0.2)
and the refill.

The background and the refill carry constant charges that the common-mode trim corrects,
so they do not need the DAC's span. Stepping them from vssa to vrefp (1.15 V instead of
0.5 V) gives the same charge from plates 2.3 times smaller. A switched plate adds its own
kT C of charge noise to the floating gate, so this takes most of the background's share
of the f_g noise and about half the refill's share of the f_gp noise.

MT stays at W = 60 um, L = 1 um. Its gate is part of the capacitance that f_g needs for
its window anyway, and a narrower MT ends the spill at a higher current density, which
lowers the spill level and narrows the window.

Fill levels
-----------

Each spill charges f_g from its fill level up to the spill level, and that charge comes
from vdda through the vd follower. Filling to vssa made the fill depth the whole spill
level (0.30 V at tt). f_g is now filled to vfn, and the P refill node to vfp, both made
in galmo_bias by flipped followers (XM15 to XM17, XM18 to XM20), each on 0.25 uA:

=====  ===========================================================  =====================
Line   Level                                                        Tracks
=====  ===========================================================  =====================
vfn    vg less the Vgs of XM16, at 20 times MT's end current        the N spill level
       density, so about 3 nUt below nfg (0.18 V at tt)
vfp    vgp plus the Vgs of XM19, at 12 times XM9's density, so       the P spill level
       about 2.5 nUt above npg
=====  ===========================================================  =====================

The fills dump about a picocoulomb into each line at the start of every cycle, more than
a 0.25 uA follower can take within the fill, so each line carries a 20 pF MIM (XC8,
XC9) and the follower only restores the level over the cycle. The dump does not depend
on the code, because the DAC units of the two halves always add up to three, so the
ripple is the same in every cycle. The P refill plate steps back from vrefp to vssa in
the fill (step falls at tick 0), so the P fill still carries the refill charge and saves
only the part between the spill level and vdda.

The first cut (run a below) put 4 pF on each line and 0.5 uA through each follower. The
fills pulled vfp down to 1.55 V at tt, below the P spill level of 1.62 V, so the P spill
never ran and the refill node started sense from the fill level (build/h/lv/tt_b.sp, a
copy of run B of integrator1 with the fill lines saved). The refill then ended sense
100 mV above its spill level at every corner. With 20 pF the fill ends 0.10 V above the
P spill level and 70 mV below the N spill level at tt (build/h/lv/tt_c.sp).

Noise
-----

While sizing, we read the noise from a copy of the characterisation's noise deck, made by
``noise_deck`` in scripts/characterise.tcl from the extracted core of an integrator1 run
at ff_hot, with each device's share printed (``noise ... 1``) and an AC current into
f_g and f_gp at 300 MHz for their capacitance (build/h/probe, mkprobe.tcl and
share2.py). A run takes 20 s, against half an hour for a characterisation.

The characterised figures come from the sndr bench at each corner on run h
(build/h/sndr_tt, build/h/sndr_ss_cold, build/h/sndr_ff_hot, model.params and the
noise1 log in each), which differs from the last run (j) only in four odd caps (runs i and
j), against the transfer runs of the last commit at the same corners.
Noise is input-referred and differential, a cycle. The .noise figures are the
differential f_g and f_gp in the sense configuration.

=========================  =====================  =====================
Figure                     Last commit            Run h
                           tt, ss_cold, ff_hot    tt, ss_cold, ff_hot
=========================  =====================  =====================
s1_noise (mV)              1.21, 1.05, 1.40       0.765, 0.653, 0.905
f_g .noise (uV)            117, 105, 130          83.1, 73.3, 94.2
f_gp .noise (uV)           106, 91.4, 119         76.0, 66.0, 87.7
s1_cs_over_cfg             0.170, 0.178, 0.165    0.178, 0.182, 0.173
s1_cs_over_cfgp            0.209, 0.215, 0.201    0.293, 0.306, 0.272
sampled input (uV)         148, 184, 167          117, 96.9, 134
=========================  =====================  =====================

At ff_hot the N tails now give 0.77 mV and the refill's 0.46 mV (1.12 and 0.84 mV
before): the refill gained most, from its smaller plate and its larger ratio, while
f_g's ratio rose only 5 %, because C_fg grew nearly as fast as Cs.

The drawn core puts 329 fF of wiring on each f_g (177 fF of it to vssa), 234 fF on f_gp,
246 fF on v_f and 290 fF on the node (extraction of build/h/sndr_tt), against 250, 250,
163 and 244 fF at the last commit.

The f_g shares at ff_hot were, before: MT 56 %, the background's pull-down 20 %, the
plate join 11 %, the DAC switches 10 % (the same probe on the extracted core of the
last commit, from its ff_hot transfer run). Now: MT 75 %, the plate join 7 %, the background 6 %, the DAC
switches 9 %. On f_gp: MTP 48 %, the refill plate's pull-up 42 %, the trim 9 %.

What limits the noise
---------------------

f_g's window. f_g spills to 0.25 V at ff_hot, must stay 50 mV clear of vssa and
falls by the whole half-packet in collect, so C_fg has to grow with the largest packet.
The smallest packet, the background alone, must in turn start the sense tail several
nUt below its end, or the transfer's end depends on the packet: with a background of
207 fC on 2.75 pF (run b) packet_sweep at tt read 2.5 fC less than the straight line over
the first 30 fC (build/h/ps_tt_b), ten times the error at the last commit. So both the
background and C_fg scale with Cs, the N tail noise only falls as one over the square
root of Cs, and the refill, which returns the background and the mean DAC charge, costs
power in proportion.

The power. Each femtocoulomb of refill is drawn once from vrefp and once from vdda
(through the P fill), about 0.06 uW per fC at 10 MHz for both halves. Doubling Cs (runs
c and d) needed 460 fC of refill and drew 153.5 uW in convert_typ at tt
(build/h/ct_tt_c), so the scale is 1.4.

The gain spread over the corners. With the same background, more capacitance on f_g starts
the sense tail nearer its end, so the gain falls at ff_hot, where nUt is largest, and
rises at ss_cold. Together with the wiring of the larger array (below) the stage gain
spread over 4.2 to 4.6 % from ss_cold to ff_hot with seven fixed f_g units (runs e and f),
too wide for the row's 4 %. Five units bring it to 3.9 % (run g), but then f_g reaches
vssa at ff_hot in the characterisation's largest packets (-6 mV in the sequence deck of
build/h/sndr_ff_hot, 9.7 mV at the last commit), and the stage compresses.

A higher spill level is the lever that is left: with the fills, the power no longer grows
with it, and every 0.1 V of window lets C_fg fall by about a third for the same packets.
That needs a new vg (and vd) for stage 1, because MT must stay saturated at the end of
sense.

Linearity
---------

The sndr runs on run h (build/h/sndr_tt, sndr_ss_cold, sndr_ff_hot) read:

========  =========  =========  ====================  ============  ===========
Corner    fine (dB)  fast (dB)  fine, stage-1 noise   s1_cubic      DNL (LSB)
                                off (dB)
========  =========  =========  ====================  ============  ===========
tt        65.7       58.6       66.5                  -0.0155       1.18
ss_cold   66.4       58.5       68.2                  -0.0160       0.91
ff_hot    60.5       56.0       61.2                  -0.0204       1.07
========  =========  =========  ====================  ============  ===========

With stage-1 noise off, the model of the last commit read 73.8, 78.0 and 64.8 dB and a
cubic of -0.011, -0.012 and -0.013. Two changes show in the characterised parameters.
At ff_hot f_g reaches vssa in the largest packets (above), which raises the cubic. At
every corner the fitted DAC levels of the + half are no longer evenly spaced: s1_wp1,
s1_wp2 and s1_wp3 stand +0.0011, -0.0014 and -0.0003 V from the even levels at tt, where
the last commit's stood within 0.0004 V. The extraction shows why: the plate of DAC unit
0 couples 12.1 fF to its f_g through wiring, unit 1 8.5 fF and unit 2 7.8 fF, a spread of
3 % of a 142 fF unit, against 1.8 % of a 100 fF unit before, because each unit is now a
unit and an odd cap in two slots. The DAC's level errors are not shaped by the loop, so
they set the fine-mode floor at tt and ss_cold.

We trimmed the odd caps of DAC units 0 and 1 by the wiring they carry in excess of unit 2
(XU0B 4.27 um, XU1B 4.46 um, a size change that moves nothing in the array). The
characterisation's stage-1 sequence deck at tt on that core (build/h/eq, a copy of the
deck of build/h/sndr_tt with the new extraction, fitted by fit_stage) then puts the
levels -0.0001, -0.0005 and -0.0003 V from even, with a cubic of -0.0151. The model has
not been run on it. The other fix, two more fixed f_g units, keeps f_g off vssa at
ff_hot but widens the gain spread to about 4.2 %, beyond the row until the wiring of the
array shrinks.

Attempts
--------

All runs are ``signoff sim signoff/galmo.toml BENCH --corner CORNER --out build/h/NAME``
on the extracted core (``make core-gds``), unless named as a copy.

======  ============================================================  ========  ==============================================
Run     Change from the run before                                    Corner    integrator1: gain error, DAC ratio, CM excess
                                                                                of trim, f_g lowest; other figures
======  ============================================================  ========  ==============================================
a       Cs doubled: C1 17 + 6.97 um, C2 9, DAC units of two, trim     ff_hot    -7.01 %, 0.991, -48.5 of 75.8 fC, 72 mV.
        two units, background four units on the DAC span, refill                P refill ends sense 99 mV above its spill
        9 + 4.0 um, 3 fixed f_gp units, C_int 26 + 5.5 um, six                  level. Noise probe: f_g 87.7 uV, f_gp
        fixed f_g units; fills to vfn and vfp on 4 pF, 0.5 uA                   101.4 uV
b       background 1 + 6.2 um and refill 3 + 6.6 um, both vssa to     tt        -3.76 %, 1.026, -25.9 of 79.4 fC.
        vrefp; 5 fixed f_gp units, 8 fixed f_g units                            convert_typ: 142.2 uW, -1.40 % FS
                                                                      ss_cold   -2.78 %, 1.027, -32.0 of 74.5 fC
                                                                      ff_hot    -7.05 %, 1.021, -13.5 of 81.2 fC,
                                                                                61 mV. Noise probe: 84.2 and 87.6 uV
c       C1 18 + 7.0 um, C2 9 + 3.0 um, 9 fixed f_g units,             tt        +1.94 %, 0.985, 35.3 of 107.4 fC.
        background 2 + 4.0 um, refill 3 + 6.9 um, C_int 26 +                    convert_typ: 153.5 uW, +0.70 % FS
        2.0 um; 20 pF on vfn and vfp, XM19 at 24 times                ss_cold   +2.96 %, 0.987, 44.5 of 104.9 fC
                                                                      ff_hot    -1.46 %, 0.979, 41.2 of 107.2 fC,
                                                                                54 mV. Noise probe: 80.2 and 88.8 uV
d       7 fixed f_g units, C_int odd 4.9 um                           ss_cold   +1.77 %, 0.992, 42.0 of 103.2 fC
                                                                      ff_hot    -2.21 %, 0.982, 37.7 of 105.4 fC,
                                                                                41 mV
e       Cs scaled by 1.4 instead of 2: C1 13 + 6.2 um, C2 6 +         tt        +4.59 %, 0.994, 26.1 of 79.6 fC.
        3.9 um, DAC and trim units 1 + 4.5 um, background 2 +                   convert_typ: 148.2 uW, +0.13 % FS
        4.6 um, refill 3 + 6.2 um, C_int 17 + 5.4 um; the fill        ss_cold   +5.98 %, 1.005, 36.4 of 78.9 fC
        followers on 0.25 uA                                          ff_hot    +1.37 %, 0.984, 28.3 of 78.8 fC,
                                                                                52 mV. Noise probe: 87.8 and 88.4 uV
e'      a copy of e with f_g filled to vssa and the refill node       ss_cold   +6.18 %
        to vdda (build/h/diag)                                        ff_hot    +1.61 %
f       C_int 18 + 4.5 um                                             tt        +0.81 %, 0.992, 22.9 of 74.2 fC
                                                                      ss_cold   +2.05 %, 1.005, 33.3 of 74.2 fC
                                                                      ff_hot    -2.19 %, 0.982, 24.8 of 73.3 fC,
                                                                                52 mV
g       5 fixed f_g units, C1 odd 4.95 um, C_int odd 3.76 um          tt        +1.12 %, 1.001, 22.1 of 76.6 fC
                                                                      ss_cold   +2.28 %, 1.013, 31.9 of 75.9 fC
                                                                      ff_hot    -1.60 %, 0.990, 23.0 of 75.7 fC,
                                                                                34 mV
h       C_int odd 4.21 um, refill odd 6.4 um                          tt        +0.76 %, 1.001, 27.3 of 76.4 fC, 80 mV
                                                                      ss_cold   +1.91 %, 1.013, 37.1 of 75.7 fC
                                                                      ff_hot    -1.94 %, 0.990, 28.0 of 75.4 fC,
                                                                                34 mV
                                                                      tt        convert_typ: 148.2 uW, -0.38 % FS;
                                                                                convert_fine: 148.0 uW, +0.36 % FS
i       C1 odd 6.0 um, C_int odd 4.9 um, for the channel's gain       tt        convert_typ: 148.2 uW, -0.12 % FS (h:
                                                                                -0.38 % FS)
                                                                      ss_cold   +1.87 %, 1.007, 36.8 of 75.2 fC
                                                                      ff_hot    -1.95 %, 0.984, 27.8 of 74.9 fC,
                                                                                34 mV
j       DAC odd caps 4.27, 4.46 and 4.5 um (the last run)            tt        convert_typ: 148.0 uW, +0.22 % FS
======  ============================================================  ========  ==============================================

Run a's fills could not hold their levels (see above), which also left b's P transfer
without a spill. Runs a to d doubled Cs and run c drew 3.6 uW over the row. With the
same background the gain of the drawn core spread over 4.4 % from ss_cold to ff_hot in c
and 4.6 % in e, against 3.0 % at the last commit, so it could not be centred in the row.
The copy e' shows that the fills do not cause it. Fewer fixed f_g units start the sense
tail deeper for the same packet, and the spread fell by about 0.2 % a unit (c to d, f to
g), at the cost of f_g's margin at ff_hot, which is now 34 mV (40 mV at the last commit).
The wiring of the larger array adds to it: the node carries 293 fF of wiring and v_f
247 fF in e (244 and 163 fF at the last commit), a fixed part that does not follow the
MIM over the cap corners.

Fast and fine mode disagree by 0.74 % FS on run h (-0.38 and +0.36 % FS at +0.40 V), so
no single C1 centres both well. Run i moved fast mode by +0.26 % FS and run j's even
DAC levels by +0.34 % FS more. convert_fine has not been run on i or j, and if fine mode
moves with fast mode it will be beyond its row of 0.5 % FS.
