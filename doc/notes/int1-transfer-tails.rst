Spill and sense still end apart
===============================

Each DDS should end spill and sense in the weak-inversion tail of its own transfer
device, with an end current near C_fg nUt/T (about 2 uA), so that the end of sense
lands within 5 mV of the end of spill. integrator1 now prints both end levels and the
end current for the N transfer device MT and the P transfer device MTP. The end current
is the slope of f_g over the last 2 ns of sense times the capacitance of f_g, which the
bench takes from the step of the trim unit (N) or of the refill MIM (P) on f_g.

The stronger refill plate driver brought the P refill from 35 mV above its spill level
at ss_cold in a scratch run (build/int1/sense.sp) to 17 mV (build/int1/i1_ss_cold_c). Neither device meets the 5 mV yet. In build/int1/i1_tt_c,
build/int1/i1_ss_cold_c and build/int1/i1_ff_hot_c the N side ends sense 16 to 20 mV
above its spill level with 3.3 to 4.2 uA, and the P side 10 to 17 mV above with 4.3 to
5.6 uA.

Three causes were seen in the scratch runs (build/int1/sense.sp, with 0 V sources in
build/int1/int1_probe.spice):

- vgp ends sense about 6 mV above its spill value, because the gates of the four P
  transfer devices of both stages kick it in collect and sense, and its replica at
  0.5 uA cannot settle it within a cycle. That alone moves the end of sense by 6 mV.
- In spill, f_g also sees the sampling pair through the plate that tracks the input
  (300 fF more than in sense, where the joined plates float for the common mode). The
  heavier f_g ends its tail lower, which we estimate at about 7 mV on the N side.
- Sense starts from twice the excursion of spill and through the cascode, so the tail
  of sense starts later. With a cascode of W = 40 um, L = 1 um, MTP still carried
  45 uA, limited by the cascode, 1 ns into sense at ss_cold.

The spill kicks on the shared lines do not settle within spill either. At ss_cold vd
ends spill 86 mV below its value before spill and vdp 67 mV above it
(build/int1/q_lv.sp). Since each transfer device stays saturated, this moves the end
levels only through its drain, but the lines are not yet as stiff as they should be.

A P transfer device of a quarter of the gate area (W = 20 um, L = 0.5 um), a P cascode
of W = 80 um, L = 1 um with a sense switch of W = 24 um, and N spill and sense switches
of W = 8 um did not move the end levels by more than 3 mV (build/int1/s_v1.sp,
s_v2.sp, s_v3.sp at ss_cold), so they were not kept. The open remedies are a stiffer
vgp (a follower like vdp's) and a spill-phase f_g capacitance equal to that of sense.

On the extracted core, with the N level 60 mV lower (power-extracted-core.rst), the N
transfer ends sense 7.5, 5.6 and 4.2 mV above its spill level at tt, ss_cold and ff_hot,
with 4.3, 3.9 and 5.2 uA, and the P refill 13.9, 29.6 and 17.7 mV above, with 5.2, 4.6 and
5.8 uA (integrator1 in the clean-clone sign-off run). The N side is now near the 5 mV goal;
the P side at ss_cold is further from it than on the schematic (15 mV), because f_gp carries
about 250 fF of wiring on the extraction.

Deferred part of a packet
-------------------------

These runs were made on the tree of d2343b2, whose redrawn core did not land
(int1-redraw-not-landed.rst); the benches it names there (integrator1's held runs E and F,
int1_branches) are not in the landed tree.

The end levels alone do not say how much of a packet arrives late (design-review.md R33),
so integrator1 of that tree measured it directly. Two more runs hold node 1 through 1 Ohm at
vcm +/- 48 mV, with one unit a half in every cycle. Run E fires the trim once in cycle 2
and a third + unit once in cycle 4, and run F fires neither. The charge each holding
source takes is integrated from 3.25 ns after one sense to 3.25 ns after the next, the
point where loss1 reads the node.

============================  ====================================================
Figure                        Definition
============================  ====================================================
``deferred_n_pct``            difference of the halves in cycle 5 less cycle 3, over
                              the same in cycle 4 (the third + unit)
``deferred_p_pct``            sum of the halves in cycle 3 of E less F, over the same
                              in cycle 2 (the trim, taken off the refill)
``held_unit_fc``              the third unit's charge
``held_trim_fc``              the trim's charge a half
``held_diff_fc``              charge the + half loses beyond the - half a cycle in F,
                              at 96 mV between the nodes
============================  ====================================================

The refill is referred to run F rather than to its own earlier cycles, because the bias
lines still drift by about 1 fC a cycle in cycles 2 and 3, which is as large as the
figure sought. The N figure needs no such reference, since the drift is the same on both
halves. The two runs add 1000 ns of simulated time to the 2400 ns of runs A to D; at tt
the bench took 307 s of one thread on a fully loaded machine (build/h/i1_final) against
178 s before (build/h/i1_base_tt).

On the extracted core the N transfer deferred 0.519 % of a unit at ff_hot and 0.673 % at
ss_cold, close to what loss1 reads for its 0.5 V step (0.538 and 0.733 %). The refill
read -17.6 and -10.1 %, which is not the refill's own (int1-trim-vcas-coupling.rst).
Runs: ``signoff sim signoff/galmo.toml integrator1 --corner ff_hot,ss_cold -j 2 --out
build/h/i1_def2``.

The late N charge goes through MC after the sense (the held probe in
int1-loss-85c.rst), and it follows the level at which Y ends the sense. A larger packet
ends the sense with a little more current in MC, so Y ends about 1.2 mV lower for one more
unit, and MC then recharges Y from the node in weak inversion. With the two MIM units on Y
(200 fF) most of that recharge came after the node was read: in a held schematic run at
ss_cold, 3.25 ns after the sense Y was still 559 uV below its level in a cycle without
the extra unit, and 283 uV without the MIMs (build/h/scratch/x_base_ss_cold_c and
x_noCY_ss_cold_c, exp.py). On that tree the MIMs were taken off, and the odd node unit XCIX went from
42 to 34 fF, because the gain fell by about 1 % without them, which took ff_hot below the
row's -2 % (-2.20 %, build/h/i1_c). On the extracted core integrator1 then read:

=========  ==========  ==========  ==========  ==========  ==========  ==========
Corner     Deferred N  Deferred N  Deferred P  Gain error  P margin    N, P end
           before (%)  now (%)     now (%)     now (%)     now (mV)    step (mV)
=========  ==========  ==========  ==========  ==========  ==========  ==========
tt         0.263       0.099       -1.44       +0.99       85.9        8.1, 14.2
ss_cold    0.673       0.299       +1.26       +1.58       88.4        5.7, 30.7
ff_hot     0.519       0.113       -3.00       -1.64       55.3        4.4, 17.9
=========  ==========  ==========  ==========  ==========  ==========  ==========

(``signoff sim signoff/galmo.toml integrator1 --corner tt,ff_hot,ss_cold -j 1 --out
build/h/i1_final``; before: build/h/i1_def2, and at tt ngspice on a copy of its ff_hot
deck with the tt models, build/h/scratch/i1_def_base_tt.) The refill's figure is still the trim
wiring's (int1-trim-vcas-coupling.rst). The N transfer meets the 0.1 % at tt and misses
it slightly at ff_hot and by three times at ss_cold. On the schematic the same bench at
ss_cold reads 0.046 % for N and 0.231 % for the refill (``--corner ss_cold --schematic
--out build/h/i1_sch_ss``), so the extraction adds 0.25 % to the N transfer there, from a
source not yet found, and the refill's own late part is about twice the limit. The refill
ends its sense on yp, which carries the gate of MCP (320 um2), so the same remedy as on Y
would take a P cascode with less gate area, which the loss asks the other way
(int1-loss-85c.rst).

Without the MIMs Y also climbs further between senses: at ff_hot and 85 C to 0.62 V
before the sense against 0.58 V with them (build/h/scratch/wave_ff.sp and
x_noCY_ff_hot), and to 0.69 V at tt and 27 C and 0.73 V at ss_cold and 85 C. MC then
stays 30 to 70 mV below the lowest node level of 0.76 V instead of about 0.1 V, and the
steady decay in loss1 rose by 2 to 3 % (int1-loss-85c.rst).

A longer MC (W = 40 um, L = 4 um, four times the gate area on Y) with vcas 70 mV up went
the other way, to 2.79 and 2.32 % deferred at ff_hot and ss_cold, with the gain down by
1.3 and 2.0 % (build/h/i1_a), and vcas alone 70 mV up (replica XM4 at W = 1.9 um) left
ff_hot at 0.486 % and took ss_cold to 0.858 % (build/h/i1_b). Neither was kept, and both
runs still had the MIMs on Y.
