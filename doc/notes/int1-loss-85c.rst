Node loss at 85 C
=================

loss1 at ff_hot and 85 C gave 0.068 % a cycle in the first cut, against the
specification's 0.05 %, while node 1's common mode fell from 0.92 to 0.70 V because
the bench fired the trim on a fixed pattern. loss1 now fires the trim as the controller
does. The common-mode latch decides at the strobe, a flop takes its output at the start
of spill, and the trim steps with the background (XSPICE bridges, a d_dff and a d_and in
the testbench, ahead of galmo_drivers). The run counts 16 cycles after the input step,
and loss1 prints the trim duty and the node common mode over those cycles.

With the trim closed around the latch, the common mode stays between 0.86 and 0.91 V
after each sense at ff_hot (build/int1/loss64.sp, first 20 cycles), and the trim fires
in 25 to 60 % of the cycles at the three corners. Over 64 cycles the same circuit gave
0.1045 % against 0.0979 % over 32 (build/int1/loss64.sp against
build/int1/loss_ff_hot_c), so 32 cycles were kept at that time. That count is replaced
by the fit below.

Counting the steady decay
-------------------------

The bench used to compare the node difference at the end of the step's own cycle
(cycle 3) with the one 32 cycles later. About 0.4 % of the step's packet still arrives
in cycle 4, and that late charge cancelled part of the decay, so the count read low.
loss1 now records the node difference after every sense, from cycle 2 to the last, and
fits a straight line to its logarithm from cycle 5, two cycles after the step, to the
end of the run. The fit covers a whole number of pairs of cycles, because the decay
alternates with the unit pattern (a second unit in odd cycles). loss_pct_per_cycle is
1 - exp(slope) in percent, and the count is still set by ``let cycles``.

deferred_pct is the change of the node difference from cycle 3 to cycle 4 with cycle 4's
own decay added back, in percent of the step's packet (the change from cycle 2 to
cycle 3). Cycle 4's decay is the mean of the later even cycles, which share its phase of
the unit pattern. Without that correction the late charge reads about 0.12 % of a
packet lower at ff_hot (0.416 % as a plain difference).

The fitted rate falls slowly through the run as the trim loop settles node 1's common
mode, so a shorter count reads high and never low. From the per-sense records of the
32-cycle runs:

=========  =========  =========  =========  =========
Corner     8 cycles   12 cycles  16 cycles  32 cycles
=========  =========  =========  =========  =========
tt         0.0992     0.0976     0.0960     0.0928
ss_cold    0.1096     0.1080     0.1068     0.1023
ff_hot     0.0999     0.0979     0.0968     0.0948
=========  =========  =========  =========  =========

(% a cycle at 85 C, runs build/loss/tt32, ss32 and ff32.) Sixteen cycles stay within
0.005 %/cycle of the 32-cycle fit at every corner, where 12 cycles miss that by
0.0007 at ss_cold, so loss1 now counts 16 cycles. The deck still works with a shorter
count: 8 cycles at tt gave 0.0992 % and 0.613 % (build/loss/tt8).

A 1 ns step limit in place of 0.5 ns moved the 32-cycle figure at ff_hot from 0.0948
to 0.0950 and the deferred part from 0.535 to 0.525 %, and saved no time (1060 s of
processor time against 1035 s), because the switching edges set the step, not the
limit (build/loss/ff32_step1n). The bench keeps 0.5 ns. With reltol = 1e-5 and a
0.25 ns limit, 12 cycles at ff_hot gave 0.0979 % and 0.548 % against 0.0979 % and
0.542 % at the bench's settings (build/loss/ff12_tight against build/loss/ff12), so the
bench's tolerances are converged for this figure.

Every figure here is from ``signoff sim signoff/galmo.toml loss1`` (the first stage
extracted, its drivers, bias and loads as schematics) at 85 C, or from ngspice run
directly on a copy of such a run's deck for the step and tolerance checks. The row's
figure is now:

=========  ============  ==============  ============  ==============
Corner     Steady decay  Deferred        Old count     Processor time
           (% a cycle)   (% of packet)   (% a cycle)   (s)
=========  ============  ==============  ============  ==============
tt         0.0960        0.607           0.0754        617
ss_cold    0.1068        0.733           0.0808        576
ff_hot     0.0968        0.538           0.0792        579
=========  ============  ==============  ============  ==============

The steady decay and the deferred part come from
``signoff sim signoff/galmo.toml loss1 --corner tt,ss_cold,ff_hot -j 2 --out
build/loss/final16``. The old count is the former figure, 1 - (D35/D3)^(1/32) with Dn
the node difference after the sense of cycle n, read from the per-sense records of the
32-cycle runs build/loss/tt32, ss32 and ff32, which took 1051, 958 and 1035 s of
processor time. The row reads 0.02 to 0.03 % a cycle worse than before, as expected,
and stays missed. The deferred part is five to seven times the architecture's limit
for a complete transfer, 0.1 % of a packet.

Mechanism
---------

A scratch copy of the stage (build/int1/lossprobe.sp) puts a 0 V source between each
node and every device that touches it, and integrates each branch over 12 cycles at
ff_hot with 96 mV between the nodes. The difference between the two halves is the
differential charge each branch takes a cycle:

=====================================  ==================
Branch                                 fC a cycle
=====================================  ==================
N cascode MC                           0.056
P cascode MCP (W = 40 um, L = 1 um)    0.150
Preset nfet and pfet                   0.0005
Follower gate                          -0.005
Common-mode latch input                -0.001
=====================================  ==================

The preset switches and the latch's kickback take almost nothing, and the P refill takes
three quarters. The refill does not finish sense on its own transfer device (see
int1-transfer-tails.rst), so its end level follows the cascode current, and that follows
the node through the cascode's output conductance. A weaker cascode (W = 40 um,
L = 2 um) raised the P share to 0.137 fC and left the cascode source at 1.72 V at the
end of sense at ff_hot, with MTP out of saturation. Stronger ones lowered it, to
0.086 fC at W = 80 um and 0.057 fC at W = 160 um (L = 2 um).

The N share stayed between 0.050 and 0.066 fC with a wider MC and sense switch
(W = 60 um, W = 8 um), a longer MC (W = 40 um, L = 4 um) and without the MIM on Y, so it
does not come from the N cascode's output conductance. Its source is not found.

Attempts
--------

1. P cascode lvt W = 80 um, L = 2 um: 0.0915 % at tt, 0.108 % at ss_cold and
   0.0979 % at ff_hot, all at 85 C (build/int1/loss_tt_c, loss_ss_cold_c,
   loss_ff_hot_c).
2. N cascode and sense switch variants above, in the scratch copy only: no change.
3. P cascode lvt W = 160 um, L = 2 um: 0.0770 % at ff_hot (build/int1/loss_ff_hot_d),
   and with C_int set again for the gain, 0.0745 % at tt, 0.0860 % at ss_cold and
   0.0787 % at ff_hot (build/int1/loss_tt_e, loss_ss_cold_e, loss_ff_hot_e).

The row stays missed. With the P share at 0.057 fC the N share alone is about 0.04 %
a cycle, so the N transfer has to end on its own tail as well before the row can be met.

What follows the units
----------------------

These runs were made on the tree of d2343b2, whose redrawn core did not land
(int1-redraw-not-landed.rst); the benches it names there (integrator1's held runs E and F,
int1_branches) are not in the landed tree.

The bench ``int1_branches`` (benches/int1_branches.sp, schematic only, because it reads
device currents by name) holds node 1 at vcm +/- 48 mV, gives both halves none, one, two
or three units in cycles 2 to 5 and none after, and integrates the channel current of MC,
MCP and the preset pair and the current of each holding source over every cycle. On the
circuit as it was, with two MIM units on Y, it gave at ff_hot and 85 C for the steady cycle
(fC a cycle, + half less - half):

=====  ===========  ===========  ===========  ===========  ==============
Units  MC           MCP          Other        Total        f_g end step
                                                           (uV)
=====  ===========  ===========  ===========  ===========  ==============
0      0.0506       0.0627       -0.0043      0.1090       13.2
1      0.0554       0.0625       -0.0050      0.1130       17.4
2      0.0617       0.0623       0.0004       0.1245       23.3
3      0.0686       0.0623       -0.0068      0.1241       30.4
=====  ===========  ===========  ===========  ===========  ==============

(``signoff sim signoff/galmo.toml int1_branches --corner ff_hot --schematic --out
build/h/br_ff``, then ngspice on a copy of that run's deck with the sign of the pfet
currents corrected, build/h/scratch/br_base_ff; the preset pair takes nothing.) The last
column is the step of f_g's end of sense between the halves. Y ends 524 to 538 uV apart
and f_gp and yp 42 and 691 uV, whatever the units. In the first cycle without units MC
took a further 0.40, 0.35 and 0.32 % of the units' charge and MCP nothing, so the late
part of the N transfer also goes through MC (int1-transfer-tails.rst).

Without the MIMs on Y the same bench gives 0.0516, 0.0567, 0.0623 and 0.0675 fC for MC
and 0.0613 fC for MCP with none to three units, and MC's late part falls to 0.07, 0.08
and 0.05 % of the units' charge (``--out build/h/br_final``). The late charge has gone,
and the steady shares have not moved.

The difference between the halves is the node-dependent charge that loss1 sees as decay.
Only MC's share grows with the units, by about 0.006 fC a unit, while the refill's share
(MCP) and the rest stay as they are. The end levels show where it comes from. With the
nodes 96 mV apart, Y ends the sense about 0.53 mV higher on the + half, because MC's drain
moves its source by about 0.0055 of the node. MT ends the sense with only 0.14 V across it
(4.5 Ut at 85 C), so its drain still moves f_g, by 13 uV with the background alone and by
30 uV with three more units, because a larger packet leaves more current in MT at the end
of the sense. The charge is C_fg times the f_g step plus the bucket's capacitance (about
45 fF) times the Y step, about 0.033 and 0.024 fC with one unit. The refill behaves the
same way with 42 uV on f_gp and 0.69 mV on yp at ff_hot. At ss_cold and 85 C yp also creeps
towards the node between senses, by 2.4 mV more on the + half (held schematic runs below),
because MCP's 320 um2 gate puts a large capacitance on yp.

Attempts on the mechanism
-------------------------

Held schematic runs at 85 C with a scratch script (build/h/scratch/exp.py, one unit a
half, nodes 96 mV apart), charge that the + half loses beyond the - half a cycle, fC:

============================================  =========  =========  =========
Change                                        Corner     N share    P share
============================================  =========  =========  =========
none                                          ff_hot     0.064      0.063
none                                          ss_cold    0.063      0.086
MC W = 40 um, L = 4 um                        ff_hot     0.075
MC W = 80 um, L = 2 um                        ff_hot     0.052
MC W = 120 um, L = 4 um                       ff_hot     0.061
vcas up 70 mV (XM4 W = 1.9 um)                ff_hot     0.041
vcasp down 64 mV (XM11 W = 5 um)              ff_hot                0.043
vcas up 70 mV, vcasp down 64 mV              ss_cold    0.057      0.089
the same, MC W = 40 um, L = 4 um              ff_hot     0.033      0.043
vcas up 70 mV, vcasp up 51 mV, MC 40/4        ss_cold    0.046      0.114
no MIM on Y                                   ff_hot     0.064      0.063
no MIM on Y                                   ss_cold    0.066      0.086
no MIM on Y, vcas up 35 mV (XM4 W = 3.8 um)   ff_hot     0.047
no MIM on Y, vcas up 35 mV                    ss_cold    0.058
no MIM on Y, MCP W = 160 um, L = 1 um         ss_cold               0.162
no MIM on Y, MCP W = 80 um, L = 1 um          ss_cold               0.166
============================================  =========  =========  =========

(run folders build/h/scratch/x_NAME_CORNER.) Raising Y (a higher vcas or a wider MC) takes
the f_g term away, but it also raises Y's level between senses, to 0.76 V at ss_cold and
85 C with vcas 35 mV up, which is the lowest node level, so MC would leave saturation
there. A longer MC halves its drain feedback but its gate area on Y slows the end of the
sense (with vcas 70 mV up, the gain fell 1.3 to 2 % and the N transfer deferred 2.3 to
2.8 % on the extracted core, build/h/i1_a). Lowering vcasp helps the refill at ff_hot and
hurts it at ss_cold, where yp then creeps into the node. A shorter MCP triples its drain
feedback. None of these halves both shares at every corner, so none was kept.

Once the transfer devices end the sense saturated, what remains on each side is the
bucket's capacitance times the cascode's drain feedback times the node step, about
0.025 fC at 96 mV. Meeting the row takes a cascode with less feedback and no more gate
area on its source (a second cascode in series, with a bias line of its own), together
with a larger gap between the bucket and f_g levels, so that MT and MTP end the sense
saturated without Y and yp climbing into the node between senses (a wider MT or MTP
at the same end current needs less of it).

Without the MIMs on Y
---------------------

With Y's two MIM units removed (int1-transfer-tails.rst) and the odd node unit at 34 fF,
loss1 reads:

=========  ===============  ==============  ==============  ==============
Corner     Steady decay     Steady decay    Deferred        Deferred
           before (%)       now (%)         before (%)      now (%)
=========  ===============  ==============  ==============  ==============
tt         0.0960           0.0988          0.607           0.141
ss_cold    0.1068           0.1103          0.733           0.163
ff_hot     0.0968           0.0991          0.538           0.091
=========  ===============  ==============  ==============  ==============

(85 C, extracted core; now: ``signoff sim signoff/galmo.toml loss1 --corner
ff_hot,ss_cold -j 2 --out build/h/loss_c`` and ``--corner tt --out build/h/loss_c_tt``,
516 s of one thread at tt; before: build/loss/final16 above.) The late part of the step
fell to a quarter or less, and the steady decay rose by 2 to 3 %, as Y now climbs closer
to the node between senses. The row stays missed, at twice its limit.
