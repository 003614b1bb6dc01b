Channel signals and timing
==========================

Every analog block of the channel is a subcircuit in ``circuits/``, one file each.
This page fixes the nets that join them, so that the blocks can be built and
tested on their own and still fit together.

Supplies and references
-----------------------

========  =============  ==================================================
Net       Level          Use
========  =============  ==================================================
vdda      1.62 to 1.98 V analog supply ({vdd} in the benches)
vssa      0 V            analog ground, also the substrate
vdig      1.62 to 1.98 V drivers and controller ({vdig} in the benches)
vrefp     1.15 V         upper reference, from the bench
vrefn     0.65 V         lower reference, from the bench
vcm       0.9 V          input common mode, v_f clamp level of both stages,
                         preset level and common-mode target of node 1
vcm2      0.978 V        preset level and common-mode target of node 2, made
                         in galmo_channel from vrefp and vrefn
ibias     2 uA           bench current into galmo_bias
========  =============  ==================================================

Bias lines
----------

galmo_bias makes every line below from ibias. They are shared by both integrators.

======  ==========================================================================
Line    Meaning
======  ==========================================================================
vg      gate of every N transfer device MT
vcas    gate of every N cascode MC
vd      N spill level, equal to the bucket level at the end of sense
vgp     gate of every P transfer device
vcasp   gate of every P cascode
vdp     P spill level, equal to the P bucket level at the end of sense
vnb     gate of a diode-connected nfet_01v8, W = 2 um, L = 2 um, carrying 2 uA;
        an nfet_01v8 of W = 4.5 um, L = 2 um on it sinks 4.5 uA (follower tails)
======  ==========================================================================

Phase timing
------------

The controller runs from a 160 MHz clock, so one 100 ns modulator cycle is 16 ticks
of 6.25 ns, numbered 0 to 15. A signal listed below is high during the ticks given
and low otherwise. Each phase signal reaches the switches as a true and a complement
(``name`` and ``name_b``) from galmo_drivers, on vdig, with the edges of the kit cells.
The strobe and the unit enables are true only, because a latch clock and a plate
inverter need no complement. The controller's port for the join phase is ``joined``,
because ``join`` is a SystemVerilog keyword.

=======  ========  ==============================================================
Signal   Ticks     Action
=======  ========  ==============================================================
pre      0 to 2    fill: f_g pulled to vssa, P refill node pulled to vdda
clamp    0 to 1    v_f clamped to vcm; it opens one tick before pre ends
track    0 to 6    sampling plates v_m track the input
spill    4 to 6    bucket X tied to vd (P side: to vdp)
join     8 to 14   the two sampling plates of a stage joined
sense    12 to 14  bucket joined to the integrating node through the cascode
step     8 to 15   background and refill units stepped; DAC and trim units stepped
                   where enabled
strobe   0         quantizer and common-mode latches fire, and reset from tick 1
preset   0 to 15   integrating nodes tied to vcm, in every cycle while idle and in
                   cycle 0 of a conversion; in cycle P + 1 it rises at tick 3, after
                   the last decision is read
=======  ========  ==============================================================

Neither stage senses in cycle 0, so that the preset switches have a whole cycle to
settle the nodes before they open. Stage 2 has its own ``sense2``, which also stays low
in cycle 1 and runs like ``sense`` otherwise, idle included. Stage 2's v_f clamp is
driven by ``track`` instead of ``clamp``, so that the f_g spill step lands on the clamp
and never reaches the follower. All other phase signals are common to both stages.

DAC and trim units are stepped by their own enables (``dac1p[2:0]``, ``dac1n[2:0]``,
``trim1``, and the same for stage 2), which the controller raises for ticks 8 to 15 of
a cycle. A stepped unit has its lower plate moved from vrefp to vrefn (N side) for
that time.

Stage 2 trims its common mode both ways. ``trim2`` steps an N trim unit on f_g of both
halves, which drains charge from node 2, and ``trim2_up`` steps a P trim unit on the
refill node of both halves, whose plate moves from vrefn to vrefp and adds charge.
The controller raises ``trim2`` in a cycle whose common-mode latch read (tick 3) found
node 2 above vcm2 and ``trim2_up`` in the others, so exactly one of them is high in
ticks 8 to 15 of every cycle from cycle 1 while running. Stage 1 has one trim,
``trim1``, raised when node 1 was read above vcm. Its unit sits on the P refill node and
steps from vrefp to vrefn, so it takes 50 fC off the refill. On f_g it would go through the
N transfer with the signal packet and change the stage's gain in the cycles where it fires.

==========  =======================================================================
Enable      Unit and condition
==========  =======================================================================
trim1       trim of stage 1 (off the P refill), node 1 read above vcm, cycles 1 to P
trim2       N trim of stage 2, node 2 read above vcm2, cycles 1 to P
trim2_up    P trim of stage 2, node 2 read below vcm2, cycles 1 to P
==========  =======================================================================

Units of the + half step for 3 - t and units of the - half for t in stage 1.
Stage 2 is the other way round, because the follower path does not invert. In cycle 1
and while idle, both stages step two units on each half.

Latch outputs are read by the controller at the start of tick 3.
