Drawn first integrator
======================

The layout of galmo_int1 is drawn by layout/galmo_int1.tcl in Magic, with the kit's
``sky130::*_draw`` generators for every device. ``make core-gds`` runs it, and ``make core``
runs it and then the DRC, LVS and extraction of signoff/int1.toml. The script reads
circuits/galmo_int1.spice each time, flattens it and places what it finds, so a change of
size or of unit count in the schematic needs no change in the script. It writes
build/core/galmo_int1.gds, its cells as .mag files in build/core/mag, and the centroid of
each capacitor set and the order of the bank's trunks in build/core/magic.log.

.. image:: ../galmo_int1.png

Point symmetry
--------------

The + side of the stage is XP, its track bootstrap XBP, and one half of the plate join
(XBJA and XJNA). The script draws only those, and every shape it paints or places goes
down a second time turned by 180 degrees about the centre of the MIM array. The turned
copy is the - side (XN, XBN, XBJB and XJNB), so each net of the + half and its twin of
the - half extract alike (int1-symmetric-core.rst). A net common to both halves (a phase,
a bias, a supply) has a trunk on each side, and its device tracks run across to both.

Floorplan
---------

The + devices sit in rows above the array and the - devices, turned, below it. The four
nets that set the stage's gain and noise (f_g, f_gp, v_f and the node) have their trunks
in a gap down the middle of the array, and the rows that hold their devices (the transfer
devices, cascodes, refill and preset switches and the v_f clamp) are the two next to the
array, split at that gap so that those devices stand beside their trunks. Every other net
has its trunk in a bank on the left of the + side (on the right of the - side). A port is
labelled on metal4 at the top end of its trunk, or for a - port at the bottom end of the
turned trunk.

======  ==========================================================
Layer   Use
======  ==========================================================
metal1  stubs from the transistor terminals
metal2  horizontal tracks in the device channels
metal3  horizontal tracks in the array channels
metal4  MIM plate stubs and the vertical trunks
======  ==========================================================

Each transistor is drawn with nf = 1 and its own guard ring, its gate contact at the top.
One wider than 20 um is drawn as equal parallel devices side by side (XMCP as eight of
20 um), which LVS merges again. The terminals of a row go down to the channel below it
and the gates up to the channel above, and a net met from both takes one track between
the two groups, so that each bootstrapped gate stays on one short track
(int1-bootstrap-parasitics.rst). In the bank the bootstraps' inner nodes are innermost
(int1-bootstrap-trunks.rst), then vcm, the array nets and the rest.

MIM array
---------

Slots are 10 um apart and hold a MIM of up to 7 um, which keeps it 1.34 um from the next
slot's metal3 (capm.11). The dummies take the size of the DAC unit XP.XU0 and have both
plates on vssa, and LVS drops such shorted units. On the current schematic the array has
8 rows of 12 slots inside a ring of dummies, 140 slots in all, for 46 units a half.

A unit of the + side puts its - twin in the turned slot, so only the top half is planned.
The script takes the roles in the order of ``mim_roles``, each from the centre outwards,
in half rows on either side of the gap. Four units of a role go into four slots of a half
row as + - - +, where - means that the + unit takes the turned slot, so the four have
their centroid at the array's centre. What is left goes as a pair (+ -) and then singly,
and single units take the free slot nearest the centre. The plan on the current schematic
(+ and - mark the halves, -- a dummy, the gap lies between the sixth and seventh column):

.. code-block:: text

    CI- CI+ CI+ CI- CI- CI+ CI+ CI- CI- CI+ --  --
    CY- CY+ CR+ CR- CR- CR+ CR+ CR- CR- CR+ CI+ CI-
    CI+ CF- CF+ UT+ U1+ C1+ U0+ U2+ UB+ UB- UB- UB+
    C2- C2+ C2+ C2- C2- C2+ C1+ C1- C1- C1+ C1+ C1-
    C1+ C1- C1- C1+ C1+ C1- C2- C2+ C2+ C2- C2- C2+
    UB- UB+ UB+ UB- U2- U0- C1- U1- UT- CF- CF+ CI-
    CI+ CI- CR- CR+ CR+ CR- CR- CR+ CR+ CR- CY- CY+
    --  --  CI- CI+ CI+ CI- CI- CI+ CI+ CI- CI- CI+

C1 and C2 fill the two middle rows, and the small second odd unit of C1 (XC1Y) the slot
next to them, so v_f runs only between C1, C2 and the clamp. The DAC, trim and background
units come next, then the refill, and the integrating capacitor and the Y creep units take
the outer rows.

=====================  ================================  ===============================
Role                   Instances of each half            Centroid, slots from the centre
=====================  ================================  ===============================
C1                     XC10 to XC14, XC1X, XC1Y          -0.18, +0.07
C2                     XC20 to XC25                      +0.17, 0.00
C_int                  XCI0 to XCI11, XCIX               -0.20, +0.05
refill, fixed refill   XCR0 to XCR7, XCF0, XCF1          -0.39, -0.26 and +0.50, 0.00
background             XUB0 to XUB3                      0.00, 0.00
DAC, trim              XU0 to XU2, XUT                   within 2.5 columns and 1.5 rows
Y creep                XCY0, XCY1                        +0.50, 0.00
=====================  ================================  ===============================

A role with units of two sizes, or a count that is not a multiple of four, cannot be
centred exactly; the offsets above are what is left.

Wiring
------

The sum of the extracted capacitors on each net of one half (to ground and to every other
net) is taken from the extracted netlist of ``signoff run signoff/int1.toml --only
lvs,pex --out FOLDER`` (FOLDER/netlists/galmo_int1.spice), adding the value of every
capacitor with the net on either side. The first two columns are on the schematic from
before the redraw, the third on the current one, whose C1 and C_int odd capacitors were
resized for the new core (int1-redraw-gain.rst):

==========  ======================  ========================  =========================
Net         Old core, fF            New core, fF              New core, current
            (build/h/base)          (build/h/try_like2)       schematic, fF
                                                              (build/h/try_final4)
==========  ======================  ========================  =========================
f_g         249.5                   162.1                     166.3
f_gp        249.7                   146.6                     159.7
v_f         163.1                   120.3                     123.7
node        243.5                   187.6                     200.7
all nets    6617                    5875                      5986
core        233.5 x 605.1 um        249.4 x 539.1 um          249.4 x 549.1 um
==========  ======================  ========================  =========================

Part of each figure comes with the units and not with the wiring. A lone unit of 6.91 um,
extracted by Magic on its own (``ext2spice`` with ``cthresh 0``, outside the project),
has 4.7 fF between its plates, 0.7 fF from its top plate and 2.4 fF from its bottom
plate to the substrate. The units therefore put about 70 fF on the node, 65 fF on v_f,
94 fF on f_g and 79 fF on f_gp whatever the layout. The odd unit that C1 gained adds its
own plate capacitance to v_f and pushed the refill and C_int units one slot outwards,
which is most of the difference between the last two columns.

Extending it
------------

A device that no row lists lands in an extra row at the bottom of the device rows, with a
note in build/core/magic.log; to give it a place, its path goes into ``device_rows``. A new
MIM of the array needs a role in ``mim_roles``, and the plan then finds it slots.
As a check, a scratch copy of the schematic with C1 and C_int doubled (12 and 26 units a
half) and a new port, vfill, on one new device of each half drew in 3.6 s into 12 rows of
12 slots, with the device in the extra row, and passed DRC and LVS (``signoff run
signoff/int1.toml --only drc,lvs,pex``, build/h/scratch).
