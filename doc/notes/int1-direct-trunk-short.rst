Direct trunks shorted by a crossing array track
===============================================

The first script that ran the single device track of v_f, f_g, f_gp and Y straight to
its array trunk failed LVS (make core after the first regrouping). Magic found one net
joining a v_f and an f_gp (net@(318.225,-99.3)), and 80 nets against the schematic's 81.

The direct trunks had been put at the outer end of the array bank in a fixed order. The
array tracks of the outermost one, f_gp, run on metal3 from its trunk into the array and
so cross the trunk of v_f. One of them ran at the height of v_f's device track, and the
metal3 pad of that track's via on the v_f trunk touched it.

The script now tries the orders of the direct trunks, v_f innermost first, and takes the
first in which no array track of an outer direct net passes within 1 um of the landing
of an inner one, on both halves. It stops with an error if there is none. The order it
took (f_gp, v_f, f_g, Y, from the array outwards) is printed in build/core/magic.log,
and LVS passes.
