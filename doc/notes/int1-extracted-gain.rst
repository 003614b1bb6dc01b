Stage-1 gain on the extracted layout
====================================

With the bootstraps mended, integrator1 at tt on the extracted galmo_int1
(build/core/int1_tt_ext6) gave a gain error of -16.0 % and a DAC ratio of 1.080, where
the same schematic gives +0.74 % and 1.0002 (build/core/int1_tt_sch6). The plates
track (0.02 mV), so the loss is in the charge balance of the stage.

The extraction adds about 315 fF to each integrating node, 235 fF to each v_f node and
215 fF to each sampling plate. About 100 fF of the node's share is the units of
C_int themselves, because their bottom plates are on the node. A lone unit extracts
4.7 fF between its plates and 2.4 fF from its bottom plate to the substrate, beyond
the kit's model. The rest is the tracks and trunks that reach the node from the array,
the two cascodes and the preset switches. A node 21 % larger than drawn would alone
lower the gain by about 17 %. On an earlier floorplan, track pitches wider by half and
trunks 2 um apart instead of 1 um lowered the node's total by only 4 % and grew the
cell by 75 %, so the wiring is long rather than crowded.

The stage has to be sized against the extracted netlist (signoff extract
signoff/int1.toml galmo_int1), with fewer C_int units. The architecture puts the top
plates of C1 and C2 on v_f, while the schematic has their bottom plates there, so v_f
also carries their bottom-plate capacitance to the substrate.
