Drawn first integrator
======================

The layout of galmo_int1 is drawn by layout/galmo_int1.tcl in Magic, with the kit's
``sky130::*_draw`` generators for every device, and ``make core`` runs it and then the
DRC, LVS and extraction of signoff/int1.toml. The script reads circuits/galmo_int1.spice
each time, flattens it and places what it finds, so a change of size or a new device
in the schematic needs no change in the script unless it should sit somewhere in
particular. It writes build/core/galmo_int1.gds and its cells as .mag files in
build/core/mag.

.. image:: ../galmo_int1.png

Floorplan
---------

The MIM units of both halves sit in one array in the middle. The devices of the + side
(XP, XBP, and the join switch XJN with its bootstrap XBJ) are placed in rows on the left,
and those of the - side (XN, XBN) are their mirror image on the right, so the transfer
devices and cascodes of the two halves are mirrored about the array's axis with their
switches beside them. Between each device side and the array there are two banks of
vertical metal4 trunks, one for the device tracks and one for the array tracks. A net
with more than one trunk is joined by a metal3 track in the channel across the top.
Every port is labelled on metal4 at the top end of one of its trunks.

An array net that meets the devices of its side on a single device track (v_f, f_g,
f_gp and Y of each half) takes no device trunk. Its metal2 track runs on under the
device bank to its array trunk, so the net needs neither a second trunk nor a track
across the top. These direct trunks sit at the outer end of the array bank, where no
other array track crosses them. The array tracks of a direct net still cross the direct
trunks further in, so the script picks the order of the direct trunks in which no such
track lands on another's metal3 via, and prints it in build/core/magic.log. See
int1-direct-trunk-short.rst. The v_f clamp (XKN and XKP) sits at the array end of row 2,
so v_f has one device track, level with the C1 and C2 units.

======  ==========================================================
Layer   Use
======  ==========================================================
metal1  straight stubs from the transistor terminals
metal2  horizontal tracks in the device channels
metal3  horizontal tracks in the array channels and across the top
metal4  MIM plate stubs and the vertical trunks
======  ==========================================================

Each transistor is drawn with nf = 1 and its own guard ring from the generator, with
its gate contact at the top only. One wider than 20 um is drawn as equal parallel
devices side by side (XMCP, W = 160 um, as eight of 20 um), which LVS merges again. The gate stub runs up to the channel above its row,
and the source, drain and guard-ring stubs run down to the channel below. Within a
channel the terminals of the row above take the upper tracks and the gates of the row
below take the lower ones, so that stubs never cross on metal1. Every pfet has its own
n-well, which suits the bootstrap devices whose body is the boosted node.

Each bootstrap takes two rows: its gate drivers and its capacitor above, and the
devices on the boosted gate (the track or join switch among them) below. The gate is
then a single track between the two rows and needs no trunk. Its capacitor sits in the
row, not in the array, for the same reason. See int1-bootstrap-parasitics.rst.

MIM array
---------

The dummies take the size of the DAC unit XP.XU0, today w = l = 6.91 um, and every
other MIM of the array is drawn at its own size in a slot of the same grid. Slots are
10 um apart horizontally, because Magic keeps a MIM 1.34 um from unrelated metal3
(capm.11), which allows units of up to 7 um. The core has 10 by 10 slots and a ring of
dummies around it, 144 units in all. Rows 0 to 4 are written out in array_plan and rows
5 to 9 are their point mirror with the sides exchanged, so each unit of the + half has
its twin of the - half at the mirrored slot. Every dummy has both plates on vssa, and
LVS drops such shorted units.

v_f floats, so every fF on it divides the input charge, and C1 and C2 of a half are
kept together in rows 3 to 6 next to their own array trunks (columns 0 to 3 for the
+ half, 6 to 9 for the - half). The C_int units of a half take columns 0 to 2 (or 7 to 9)
of rows 0, 1, 8 and 9 and one slot in row 2 or 7. Each half's C1, C2 and C_int are
therefore centred 3.2 to 3.5 slots left or right of the middle, which is acceptable
because a mismatch between the halves in these only moves the gain of one half. The
refill, fixed refill, background, DAC and trim units, whose mismatch becomes offset,
hold the middle columns. Each half's refill, fixed refill and background units are
centred within half a slot of the middle in both directions. The full core, with the
halves marked + and -, is:

.. code-block:: text

    CI+ CI+ CI+ CR+ CR- CR+ CR- CI- CI- CI-
    CI+ CI+ CI+ UB+ CF+ CF- UB- CI- CI- CI-
    CY+ CI+ --  U0+ UB- UB+ U1- CR+ --  CY-
    C1+ C2+ C1+ CR- U2+ UT- CR+ C1- C2- C1-
    C2+ C1+ C2+ --  CR+ CF- C1- C2- C1- C2-
    C2+ C1+ C2+ C1+ CF+ CR- --  C2- C1- C2-
    C1+ C2+ C1+ CR- UT+ U2- CR+ C1- C2- C1-
    CY+ --  CR- U1+ UB- UB+ U0- --  CI- CY-
    CI+ CI+ CI+ UB+ CF+ CF- UB- CI- CI- CI-
    CI+ CI+ CI+ CR+ CR- CR+ CR- CI- CI- CI-

=====================  ================================  ===============
Role                   Instances                         Slots per side
=====================  ================================  ===============
C1                     XC10 to XC15, XC1X                7
C2                     XC20 to XC25                      6
C_int                  XCI0 to XCI11, XCIX               13
refill, fixed refill   XCR0 to XCR6, XCRX, XCF0 to XCF2  8, 3
background             XUB0 to XUB3                      4
DAC, trim              XU0 to XU2, XUT                   3, 1
Y creep                XCY0, XCY1                        2
spare                                                    5
=====================  ================================  ===============

Each slot gets its two plates from the schematic, top plate first, so the plan only
decides positions. C1 and C2 have their top plates on v_f and C_int on the node, so the
bottom plate and its 2.4 fF to the substrate sit on v_m, f_g and vssa. A unit whose
role has no slot left goes into a spare slot, and a slot left without a unit becomes a
dummy, each with a note in build/core/magic.log. Each MIM instance takes one slot, and
one larger than 7 um stops the script.

Results
-------

From ``make core`` and ``signoff run signoff/int1.toml`` on the current script and
schematic:

=========================================  ===============================
Check                                      Result
=========================================  ===============================
DRC, Magic full rules and KLayout deck     no violation
LVS                                        182 devices and 38 ports match
Area (galmo_int1.area_um2)                 96,710 um2, 380 by 255 um
Wiring capacitance (galmo_int1.wiring_fF)  4,764 fF
=========================================  ===============================

The extracted capacitance of the sensitive nets, summed over every wiring capacitor on
the net, before the regrouping (build/core2/ext0.spice) and now
(build/core2/ext4.spice). For v_f the part to nets other than v_m and f_g is given in
parentheses, because capacitance to those two only adds to C1 and C2.

===========  ======================  ======================
Net          Before (fF)             Now (fF)
===========  ======================  ======================
xp_vf        237 (132)               130 (41)
xn_vf        230 (127)               150 (53)
node1p       316                     262
node1n       325                     272
xp_fg        198                     258
xn_fg        217                     257
===========  ======================  ======================

f_g grew because it now carries the bottom plates of C2 and the direct trunk across the
rows of the DAC and background units. The - half's v_f lies beside its f_gp trunk for
longer than the + half's, which accounts for most of the 12 fF between the two. About
7 fF of each unit is its own (a lone unit extracts 4.7 fF between its plates and 2.4 fF
from its bottom plate to the substrate), the rest is the tracks and trunks. The join
switch sits on the + side, so vmn crosses to it, and vmp gets a trunk of the same length
on the - side. int1-extracted-gain.rst gives the stage figures on this layout.

Current sizes
-------------

The figures above are those of the stage sized against this extraction (12 C_int units,
an 86 fF refill trim). That layout put a systematic offset into the channel
(int1-extracted-offset.rst), so the schematic went back to the sizes that meet the rows
on the schematic (13 C_int units, no refill trim), and the script draws those. The
refill row of the array plan lost one slot for it. ``make core`` on them passes DRC and
LVS with an area of 95,570 um2, and the gain row of signoff/int1.toml reads -4.6 % at
tt, -5.1 % at ss_cold and -6.4 % at ff_hot on the extraction (build/signoff/int1).

Extending it
------------

A new device lands in an extra row at the bottom of its side with a note in
build/core/magic.log. To give it a place, its path goes into device_rows (for example
XP.XNEW). A new MIM of the array needs a role in mim_roles and, for a chosen position,
tokens in array_plan. Otherwise its units fill the spare slots in order.
