Drawn first integrator
======================

The layout of galmo_int1 is drawn by layout/galmo_int1.tcl in Magic, with the kit's
``sky130::*_draw`` generators for every device, and ``make core`` runs it and then the
DRC, LVS and extraction of signoff/int1.toml. The script reads circuits/galmo_int1.spice
each time, flattens it and places what it finds, so a change of size in the schematic
needs no change in the script. It writes build/core/galmo_int1.gds and its cells as .mag
files in build/core/mag, and prints the array plan, the centroid of each capacitor set and
the order of the trunks in build/core/magic.log.

.. image:: ../galmo_int1.png

Point symmetry
--------------

The + side of the stage is XP, its track bootstrap XBP, and one half of the plate join
(XBJA and XJNA). The script draws only those, and every shape it paints or places goes
down a second time turned by 180 degrees about the centre of the MIM array. The turned
copy is the - side (XN, XBN, XBJB and XJNB). The two halves therefore have the same
wiring net for net: each net of the + half and its twin of the - half extract at the same
capacitance to the same neighbours (int1-symmetric-core.rst). The join switch is split
into two switches of half the width, each with its own bootstrap, so that it has a twin
as well; each half of the join reaches the other side's plate on the turned copy of that
side's trunk.

Floorplan
---------

The + devices sit in rows above the array and their trunks in a bank on its left, so
the turned - devices sit below the array with their trunks on the right. Each net of the
+ side that has more than one track, or is a port, has one vertical metal4 trunk in the
bank. A net common to both halves (a phase, a bias, a supply) has a trunk on each side,
the second being the turned copy of the first, and its device tracks run across to both,
which joins them. Every port is labelled on metal4 at the top end of its trunk, or for a
- port at the bottom end of the turned trunk.

======  ==========================================================
Layer   Use
======  ==========================================================
metal1  straight stubs from the transistor terminals
metal2  horizontal tracks in the device channels
metal3  horizontal tracks in the array channels
metal4  MIM plate stubs and the vertical trunks
======  ==========================================================

Each transistor is drawn with nf = 1 and its own guard ring from the generator, with its
gate contact at the top only. One wider than 20 um is drawn as equal parallel devices
side by side (XMCP as eight of 20 um), which LVS merges again. The gate stub runs up to
the channel above its row, and the source, drain and guard-ring stubs run down to the
channel below. Within a channel the terminals of the row above take the upper tracks and
the gates of the row below the lower ones, so that stubs never cross on metal1. Each
bootstrap takes two rows, its capacitor and gate drivers above and every device on its
boosted gate below, so that the gate is one short track between them
(int1-bootstrap-parasitics.rst).

Order of the trunks
-------------------

From the inner edge of the bank outwards: the inner nodes of the bootstraps, whose every
fF takes from their boost (int1-bootstrap-trunks.rst); vcm; then the array nets in the
order of ``net_order`` (v_m, v_f, f_g, vssa, Y, the node, f_gp, the refill plate); the
bias line vcasp as a shield; the N plates (background, trim, DAC units); then the rest.
The array tracks of a channel follow the same order. v_f then lies between the input
plate and f_g, whose coupling to it only adds to C1 and C2, and no N plate lies beside
f_gp (int1-dac-coupling.rst).

MIM array
---------

The dummies take the size of the DAC unit XP.XU0, w = l = 6.91 um, and every other MIM
of the array is drawn at its own size in a slot of the same grid. Slots are 10 um apart
horizontally, because Magic keeps a MIM 1.34 um from unrelated metal3 (capm.11), which
allows units of up to 7 um. The core has 10 by 10 slots inside a ring of dummies, 144 in
all. Every dummy has both plates on vssa, and LVS drops such shorted units.

Each unit of the + side puts its - twin in the turned slot, so only the top half is
planned, and each set of a half has its centroid at the array's centre when its units
come in quads: two units of the + side at mirrored columns of a row and two more at the
turned slots of another pair of columns of the same row. The script plans it in this
order:

1. the DAC and trim units take the four slots around the centre;
2. each role with four units or more takes them in quads, C1 and C2 from the centre rows
   outwards and the inner columns first, so that v_f stays short, and the others from the
   outer rows inwards;
3. a role's remaining pair, then its remaining single units, go to the free place that
   keeps its centroid nearest the centre.

The places depend only on the number of units of each role, so resizing an odd unit moves
nothing. The plan and the centroids printed by ``make core`` on the current schematic
(+ and - mark the halves, -- a dummy; rows 5 to 9 are the turn of rows 0 to 4):

.. code-block:: text

    CI+ CI- CI+ CI- CF+ CF- CI- CI+ CI- CI+
    CI+ CI- CR+ CR- C2+ C2- CR- CR+ CI- CI+
    CR+ CR- UB+ UB- C1+ C1- UB- UB+ CR- CR+
    CY+ --  --  CI+ U2+ UT+ CF+ --  --  CY+
    C2- C2+ C1- C1+ U0+ U1+ C1+ C1- C2+ C2-
    C2+ C2- C1+ C1- U1- U0- C1- C1+ C2- C2+
    CY- --  --  CF- UT- U2- CI- --  --  CY-
    CR- CR+ UB- UB+ C1+ C1- UB+ UB- CR+ CR-
    CI- CI+ CR- CR+ C2+ C2- CR+ CR- CI+ CI-
    CI- CI+ CI- CI+ CF+ CF- CI+ CI- CI+ CI-

=====================  ===============================  ==================================
Role                   Instances of each half           Centroid, slots from the centre
=====================  ===============================  ==================================
C1                     XC10 to XC14, XC1X               -0.15, +0.11
C2                     XC20 to XC25                     -0.17, 0.00
C_int                  XCI0 to XCI11, XCIX              -0.02, +0.02
refill, fixed refill   XCR0 to XCR7, XCF0 to XCF2       +0.37, +0.40 and +0.17, +0.50
background             XUB0 to XUB3                     0.00, 0.00
DAC, trim              XU0 to XU2, XUT                  within 1.6 slots, each a single unit
Y creep                XCY0, XCY1                       0.00, +1.50
=====================  ===============================  ==================================

A role with an odd number of units, or units of two sizes, cannot be centred exactly; the
offsets above are what is left. The DAC, trim and Y units are single units or a pair.

Each unit of the + side has its stubs run down to the channel below its row, on the
upper tracks of that channel, so the turned units of the - side reach the lower tracks
of the same channels from below. Every array track runs from the bank to the farthest
unit it serves, so a set spread across the array costs wiring on its nets.

Extending it
------------

A new device lands in an extra row at the bottom of the device rows with a note in
build/core/magic.log. To give it a place, its path goes into device_rows. A new MIM of
the array needs a role in mim_roles; the plan then finds it a place.
