Node loss at 85 C
=================

loss1 at ff_hot and 85 C gave 0.068 % a cycle in the first cut, against the
specification's 0.05 %, while node 1's common mode fell from 0.92 to 0.70 V because
the bench fired the trim on a fixed pattern. loss1 now fires the trim as the controller
does. The common-mode latch decides at the strobe, a flop takes its output at the start
of spill, and the trim steps with the background (XSPICE bridges, a d_dff and a d_and in
the testbench, ahead of galmo_drivers). The run is 32 cycles after the input step, and
loss1 prints the trim duty and the node common mode over those cycles.

With the trim closed around the latch, the common mode stays between 0.86 and 0.91 V
after each sense at ff_hot (build/int1/loss64.sp, first 20 cycles), and the trim fires
in 25 to 60 % of the cycles at the three corners. Over 64 cycles the same circuit gave
0.1045 % against 0.0979 % over 32 (build/int1/loss64.sp against
build/int1/loss_ff_hot_c), so 32 cycles are kept.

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
