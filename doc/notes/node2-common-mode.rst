Node 2 common mode ran away
===========================

In the first channel runs node 2's common mode fell from 0.91 V to 0.71 V within ten
cycles, the stage-2 trim never fired (trim2_duty = 0) and node 2 swung up to 0.46 V
differentially, far out of its window. The refill MIM of stage 2 had been scaled from stage 1
by the ratio of the common drains, which left it about 6 fC per cycle short, and the drawn
C_int2 MIM had been chosen with a guess of the latch gate load.

A regression of the per-cycle node-2 step on the follower output and on y (debug run of
convert_typ with the node voltages written out) gave 0.102 V per unit of y, so the node held
245 fF instead of 214 fF. The refill MIM went from 541 to 579 fF and the C_int2 MIM from 180 to
149 fF. With both, node 2 stays within its window at tt and trim2 fires in about 40 % of the
cycles.
