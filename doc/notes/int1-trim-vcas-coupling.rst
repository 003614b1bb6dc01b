The trim wire kicks vcas
========================

These runs were made on the tree of d2343b2, whose redrawn core did not land
(int1-redraw-not-landed.rst); the benches it names there (integrator1's held runs E and F,
int1_branches) are not in the landed tree.

integrator1 reads the late part of a refill packet from the trim unit, which it fires
once in a held-node run (runs E and F, see int1-transfer-tails.rst). On the extracted
core that late part came out at -17.6 % of the trim's charge at ff_hot and -10.1 % at
ss_cold, where the architecture allows 0.1 %, and the trim cycle itself moved 59 and
68 fC a half where a DAC unit in the same runs moved 44 and 57 fC (``signoff sim
signoff/galmo.toml integrator1 --corner ff_hot,ss_cold -j 2 --out build/h/i1_def2``). Per half at ff_hot, the trim cycle took
59 fC off the refill and the next cycle gave 10.4 fC back, so the two cycles together
carried 49 fC, about one unit.

The extra charge is not the refill's. The extraction puts 61.5 fF between the trim net
and vcas (one coupling capacitor of the extracted netlist), and the trim swings the full
vdig. At ff_hot
vcas rose by 47 mV within 2 ns of the trim's rising edge and stayed about 40 mV up
through the sense of that cycle, while the same run without the trim moved it by 7 mV
(ngspice on a copy of that run's deck, build/h/scratch/pdbg3_ff.sp and pdbg2_ff.sp, trim
in cycle 2). vcas sets the end level of Y for both N transfers of both stages, so the kick
changes what every N transfer takes from its node in that cycle, and it decays with the
bias line's own time constant over the next.

How much of the kick reaches the node depends on what hangs on Y. Without Y's two MIM
units (int1-transfer-tails.rst) the same runs read -3.1 % at ff_hot and +1.2 % at ss_cold
(``--out build/h/i1_c``), because the charge that a vcas step moves through MC is Y's
capacitance times the step of Y.

The coupling is a wiring fault of the drawn core. The trim fires on the common-mode latch's
decision, so in the channel it is a data-dependent common-mode error, and its cure is in
layout/galmo_int1.tcl: the trim trunk kept away from the vcas trunk, or shielded, to well
under 1 fF. A stiffer vcas only divides the kick, since vcas carries 2 pF of MIM against
the 122 fC that a trim edge puts into it. The same extraction couples each phase trunk to
the bias trunk beside it by 24 to 29 fF (spill and pre to vg, spill_b and pre_b to vgp,
sense to vcas, sense_b to vcasp). Those kicks come in every cycle and leave no memory
of the data, but they move the bias lines at the very edges where the spill and the
sense end.

The redrawn core still couples the trim to vcas by 47.7 fF and spill to vcas by 31.6 fF
(``signoff run signoff/int1.toml --only lvs,pex`` on the 399-line script). A shielded
order of the same script takes both below 0.3 fF, but it lets the stage gain spread over
4.5 % between the corners, so it waits for the P transfer's own fix
(int1-shield-pside-deferral.rst).
