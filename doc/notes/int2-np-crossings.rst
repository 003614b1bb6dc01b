Stage 2 at the N-against-P and passive crossings
================================================

Besides ss_cold_1v98 (int2-supply-crossing.rst), the crossed-corner run of integrator2
(build/crossed_blocks, schematic) missed in two other ways. At sf_cold (sf, 1.62 V, -20 C)
the N trim had to fire in only 3 % of the cycles, because the P refill fell 19.9 fC short
of the N drain. At fs_cold, ff_hot_1v62 and ss_rc_low the gain error was -6.4, -4.2 and -4.5 %.

Common mode at sf_cold
----------------------

The P refill plate driver is the cause here as well. With the v_f clamp left at its old size
and the other changes of int2-supply-crossing.rst in place (XURP W = 12 um, XUBN W = 4 um,
refill MIM about 526 fF), sf_cold gives an excess of +2.4 fC and a trim duty of 0.59
(build/cross/x5_small_clamp). The larger clamp on its own made sf_cold worse, with an excess
of -23.7 fC (build/cross/k1x). With both changes the duty is 0.54.

Gain at fs_cold
---------------

The gain loss at fs_cold comes from the v_f clamp. With the clamp alone enlarged
(build/cross/k1x) the gain error went from -6.4 to -2.9 %, and with every change except the
clamp it stays at -4.1 % (build/cross/x5_small_clamp), against -0.6 % with all of them
(build/cross/x4). While the small clamp let v_f follow f_g in spill, part of the spill step
reached the plates through C1. At ss and 1.62 V the follower output was still 144 mV above its
settled level at the end of track (build/cross/probe, run a162), and a follower can pull its
plate down only with its tail current (follower-spill-kick.rst).

Gain at ff_hot_1v62 and ss_rc_low
---------------------------------

These two are not fixed. After the change their gain errors are -3.6 and -3.3 % with a DAC
ratio of 0.960 and 0.961. Both corners have res and cap low, and ff_hot gives the same ratio
(0.962). This is the fall of the DAC charge against the input charge at low MIM and fast
corners described in int2-dac-ratio-corners.rst, whose mechanism is still open. The excess and
the trim duties are in range there (0.61 and 0.62), and node 2 stays within 0.964 to
0.985 V.
