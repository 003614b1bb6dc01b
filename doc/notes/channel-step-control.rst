Step control of the channel decks
=================================

The channel decks (convert_typ, convert_fine and the seven points of the transfer bench) run
the whole channel, first stage extracted, under the controller in d_cosim. Every time point
costs about the same, so their time is the count of time points and Newton iterations. We
profiled them with ngspice's ``rusage`` lines, which the decks now print after ``run``.

All times below are processor seconds of one thread, measured on the 8-core machine while 8 to
12 other ngspice processes ran, so only runs made side by side are compared. Runs named
``exp/NAME`` are copies of the signoff decks of ``build/speed/old_tt_p040`` and
``build/speed/old_ff_p040`` (``signoff sim signoff/galmo.toml convert_typ --corner tt`` and
``--corner ff_hot``), edited and run with ngspice in build/speed/exp. Every figure is from the
extracted first stage with the other blocks as schematics, unless it says schematic.

Where the time went
-------------------

A fast conversion of +0.40 V at tt:

================================  ======  ========  ==========  ========  ==============
Run                               Points  Rejected  Iterations  Time (s)  Per point (ms)
================================  ======  ========  ==========  ========  ==============
old_tt_p040 (extracted)           35,820  5,258     121,180     556       15.5
old_tt_p040_schem (schematic)     35,394  5,267     131,230     485       13.7
fast_tt (new settings)            19,293  4,278     73,586      325       16.8
================================  ======  ========  ==========  ========  ==============

Device evaluation took 71 % of the analysis time and the KLU solve 3 %. The extracted core
needs as many points as the schematic and about 15 % more time for each. The threefold
difference measured earlier was not seen here, where both ran side by side.

Two things set the step, both found on a 1.1 us window of the same deck (300 ns idle and 8
cycles, ``exp/s_*``):

- The clock. Each corner of the 0.1 ns pulse edges is a breakpoint, after which ngspice
  restarts at first order with a tenth of the distance to the next breakpoint, so every edge
  cost about ten short steps, 1,250 edges in a fast conversion. Only the controller reads the
  clock, so the harness now makes it a digital ring (a d_nor fed back through its 3.125 ns
  delay, let run at 1 ns). Its edges fall within 1 ps of the old ones. 29 % fewer iterations
  (``s_clock``).
- XSPICE lowers trtol from 7 to 1 for the whole circuit whenever a code model is present
  (the log line "Reducing trtol to 1 for xspice 'A' devices"), a truncation-error limit seven
  times tighter than SPICE's default. ``set xtrtol=7`` restores the default. 28 % fewer
  (``s_xtrtol``), and 59 % fewer with the ring clock (``s_clock_xtrtol``).

Tried and not taken: gear integration (32 % more iterations than trap, ``s_cx_gear``), a
5 ns print step (9 % fewer points but as many iterations, ``s_cx_t5``), a largest step above
the print step (no effect, because ngspice caps the step at the print step, ``s_cx_tmax5``),
``itl4=30`` (no change, so the rejected points are truncation-error rejections and not Newton
failures, ``s_cx_itl4``) and 0.5 ns bridge edges (7 % fewer iterations, ``s_cx_edge5``, left
out because the drivers' inputs would see them). The saved vectors are already few.

Tolerance
---------

The code is a weighted sum of the quantizer decisions. A numerical error does not move it by
a little: it moves it by a whole step when it carries a decision across its threshold, and the
last decisions weigh the least. Turning one decision over by two levels moves a fast code by
0.012 % FS in cycle 32, 0.036 % in cycle 31, 0.071 % in cycle 30 and 0.116 % in cycle 29. A
code is therefore judged by whether it lands on the same decisions as a tighter run.

The reference runs (``exp/ref_*``) use the ring clock, reltol = 1e-4, trtol = 1 and a largest
step of 0.5 ns. The tighter runs (``exp/ref2_*``) use reltol = 3e-5 and a largest step of
0.25 ns. Old is the deck before this change (analog clock, default reltol = 1e-3, trtol = 1),
new is the deck after it (ring clock, reltol = 3e-4, trtol = 7). The ring clock and trtol = 7
with the default reltol (``exp/new_*``) and with reltol = 1e-4 (``exp/e1_tt_p040``) are given
for comparison.

=====  ======  =================  =======================  =======  ============  ===========  =============  =============  ========
Input  Corner  Settings           Run                      Code     Error (% FS)  Analog (uW)  Node 1 CM (V)  Node 2 CM (V)  Time (s)
=====  ======  =================  =======================  =======  ============  ===========  =============  =============  ========
+0.40  tt      old                build/speed/old_tt_p040  4015672  -0.0536       143.85       0.8677-0.9168  0.9197-1.0849  556
+0.40  tt      ring, reltol 1e-3  exp/new_tt_p040          4014524  -0.0679       144.00       0.8681-0.9170  0.9201-1.0842  218
+0.40  tt      ring, reltol 1e-4  exp/e1_tt_p040           4014742  -0.0652       143.81       0.8673-0.9168  0.9190-1.0846  416
+0.40  tt      new                exp/e2_tt_p040           4011594  -0.1043       143.85       0.8690-0.9168  0.9190-1.0848  308
+0.40  tt      reference          exp/ref_tt_p040          4011594  -0.1043       143.74       0.8680-0.9168  0.9174-1.0845  729
+0.40  tt      tighter            exp/ref2_tt_p040         4011384  -0.1069       143.73       0.8672-0.9177  0.9171-1.0845  1017
0      tt      old                exp/old_tt_0             -986     -0.0123       143.87       0.8844-0.9283  0.9378-1.0850  540
0      tt      ring, reltol 1e-3  exp/new_tt_0             984      +0.0122       144.06       0.8837-0.9268  0.9341-1.0850  190
0      tt      new                exp/e2_tt_0              984      +0.0122       143.93       0.8845-0.9283  0.9379-1.0848  317
0      tt      reference          exp/ref_tt_0             -926     -0.0115       143.82       0.8837-0.9274  0.9438-1.0845  725
0      tt      tighter            exp/ref2_tt_0            926      +0.0115       143.81       0.8837-0.9273  0.9436-1.0845  1161
+0.40  ff_hot  old                build/speed/old_ff_p040  4052948  +0.4100       145.68       0.8667-0.9161  0.9128-1.1043  557
+0.40  ff_hot  new                exp/e2_ff_p040           4051502  +0.3921       145.61       0.8662-0.9140  0.8895-1.1042  302
+0.40  ff_hot  reference          exp/ref_ff_p040          4044194  +0.3012       145.40       0.8684-0.9158  0.9040-1.1040  749
+0.40  ff_hot  tighter            exp/ref2_ff_p040         4051502  +0.3921       145.45       0.8660-0.9132  0.9100-1.1041  1153
0      ff_hot  old                exp/old_ff_0             2470     +0.0307       145.47       0.8716-0.9249  0.9215-1.1043  512
0      ff_hot  new                exp/e2_ff_0              -2470    -0.0307       145.47       0.8716-0.9250  0.9212-1.1042  341
0      ff_hot  reference          exp/ref_ff_0             -2470    -0.0307       145.36       0.8716-0.9250  0.9197-1.1041  718
0      ff_hot  tighter            exp/ref2_ff_0            2470     +0.0307       145.34       0.8716-0.9246  0.9195-1.1041  1019
=====  ======  =================  =======================  =======  ============  ===========  =============  =============  ========

Away from 0 V the new settings agree with the tighter runs: 0.003 % FS at +0.40 V at tt and
the same code at ff_hot, where the old settings are 0.053 and 0.018 % FS away. The reltol =
1e-4 reference is not converged: at ff_hot it is 0.091 % FS from the tighter run. The ring
clock at the default reltol is fastest but is 0.039 % FS away at +0.40 V at tt, and reltol =
1e-4 with trtol = 7 (``e1_tt_p040``) 0.042 %, so it is not reltol alone that decides.

At 0 V no setting short of the tighter runs holds a code. There the loop comes back within
0.2 mV of zero on both nodes every fourth cycle (node 1 at 0.17 mV and node 2 at 0.13 mV after
cycle 5 in ``ref2_tt_0``), so each of those decisions rests on a residue of the size of the
solver's error, and the codes come out in pairs of opposite sign (-926 and +926 at tt, -2470
and +2470 at ff_hot, 0.023 and 0.061 % FS apart). The new settings give the tighter run's
code at tt (58 codes, 0.0007 % FS apart) and the other one of the pair at ff_hot. The old
settings do the opposite, and the reltol = 1e-4 reference gives the other one of the pair at
both corners. The node residues after each sense (``exp/residue.py``, from the runs'
``trace.txt``) show the error directly. Against ``ref2_tt_0``, the old settings drifted
0.04 mV a cycle on node 2 and turned the decision of cycle 6 over at -0.18 mV. The new
settings stayed within 0.1 mV on node 1 and 0.25 mV on node 2 up to cycle 23, within 1.1 mV
on node 2 after it, and turned over the decision of cycle 30, though the code still came out
only 58 apart. Holding the 0 V points to 0.02 % FS would take the tighter runs' settings,
3.4 to 3.7 times the new settings' time (1,017 to 1,161 s against 302 to 341 s) and twice the
old settings'. Points away from 0 V are the better test of the model.

The analog power of the new settings is 0.12 to 0.16 uW above the tighter runs (the old
settings 0.06 to 0.23 uW), against the row's 150 uW. The node common modes agree within 6 mV
except where a common-mode trim decision turned over, which moves the node-2 minimum by a
trim step (0.8895 V against 0.9100 V at +0.40 V at ff_hot, with the same code).

Cost
----

A fast conversion at tt took 325 s with the new settings against 556 s with the old ones
(``build/speed/fast_tt`` against ``build/speed/old_tt_p040``, both under the same load), 1.7
times faster. The default reltol would have made it 2.6 times faster (218 s), but missed the
decisions at +0.40 V at tt. A fine conversion of -0.30 V at tt with the new settings took
1,131 s (``signoff sim signoff/galmo.toml convert_fine --corner tt --out build/speed/fine_tt``,
254,262 iterations, code -3081775816, 0.125 % FS, 142.9 uW). The old fine conversion was not
rerun, and at the fast conversion's ratio it would take about 2,000 s under this load.
