Stage-1 sizes on the extracted core
===================================

The first integrator is sized against its extracted netlist (``signoff extract
signoff/int1.toml galmo_int1``), because every bench of signoff/galmo.toml simulates that
netlist. C1 and C2 have their top plates on v_f, C_int has its top plates on the node,
and odd capacitors take up what the wiring adds. The figures below are integrator1 on the
extracted core of this revision, from the clean-clone ``.ci/run`` (``signoff run
signoff/int1.toml``). Its gain error was then taken against 0.2, the ratio of 0.3 pF to
the node's designed total of 1.5 pF, and not against the drawn capacitor ratio
(int1-gain-drawn-ratio.rst):

=======  ==========  =========  ===========  =========  =======  ================
Corner   Gain error  DAC ratio  Plate error  CM excess  Trim     node1 CM
=======  ==========  =========  ===========  =========  =======  ================
tt       +1.02 %     0.9879     0.007 mV     37.6 fC    57.5 fC  0.864 to 0.925 V
ss_cold  +1.43 %     0.9821     0.013 mV     20.0 fC    56.9 fC  0.867 to 0.914 V
ff_hot   -1.56 %     0.9758     0.005 mV     36.4 fC    57.7 fC  0.865 to 0.929 V
=======  ==========  =========  ===========  =========  =======  ================

The odd capacitors and what each one sets:

==============  ===================  =============================================
Cap             Size                 Sets
==============  ===================  =============================================
XC1X            w = l = 6.97 um      the channel's conversion gain at tt
XCIX            w = l = 4.4 um       the stage gain, beside twelve C_int units
XCR6, XCR7      6.2 and 2.0 um       the common-mode excess, beside six refill units
==============  ===================  =============================================

The DAC ratio is not 1
----------------------

integrator1's DAC ratio is the charge of unit 2 against a 1/6 V input step. On the
extracted core the three DAC units of a half are not alike: run with unit 0 or unit 1
stepped instead (a copy of the tt deck, integrator1 with np0 or np1 in place of np2),
they read 1.021 and 1.004 against unit 2's 0.988, while on the schematic units 0 and 1
read alike. Each unit's plate couples to its own f_g and to the other half's f_g through
its wiring: 6.9 and 0 fF for unit 0, 5.8 and 0.7 fF for unit 1, 5.1 and 1.7 fF for unit 2
(build/extracted/galmo_int1.spice), a spread of 3.5 fF on a 100 fF unit. C1 is therefore
sized against the channel, not against one unit: two fast conversions of +0.40 V at tt on
layouts alike but for C1 read +1.15 % FS at a unit-2 ratio of 0.966 and -1.14 % FS at
1.011 (``signoff sim signoff/galmo.toml convert_typ --corner tt``), so the conversion
error falls by 0.51 % FS for each % of that ratio, and crosses zero near 0.988.

Spread over the corners
-----------------------

The kit moves the MIM by about 11 % at cap high and cap low (camimc 2.0 against 1.78
fF/um2 at cap low), while the extracted wiring stays put. So every fF of wiring on v_f
or on the node widens the spread of the stage over the corners, and so does a difference
between the wiring of the input branch and of the DAC. On this layout the gain spans
3.1 % from ss_cold to ff_hot and the DAC ratio 1.2 % from tt to ff_hot; the schematic
spanned 1.5 % and 0.6 %. The layout keeps C1 and C2 in the centre rows, leaves an empty
track beside v_f and beside the node (int1-layout.rst), and orders the tracks so that the
input plate does not reach f_g or the node (int1-dac-coupling.rst). With C_int set so that
tt and ff_hot sit either side of the row's middle, the three corners lie within
-1.56 to +1.43 %.

How we got there
----------------

On the first point-symmetric layout the stage read -7.1, -7.1 and -9.4 % with a DAC
ratio of 0.955 at tt, and each later revision of the track order moved both by several
percent (int1-dac-coupling.rst). Fourteen runs of integrator1 at the three corners on
successive layouts and sizes, each with a fast conversion beside it at tt, set the odd
capacitors. The plan of the array depends only on the number of units of each role, so
the last steps resized odd units without moving any wiring.
