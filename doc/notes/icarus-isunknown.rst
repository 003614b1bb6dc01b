Reset check misread by Icarus
=============================

The reset check added to tests/decimator (``tclsh tests/decimator/run.tcl``) failed with every
output printed as a known value. A three-line test showed that Icarus 13 returns 1 from
``$isunknown`` of a concatenation that contains a 34-bit vector, even when no bit is x or z.

The check now compares the XOR reduction of the outputs with ``1'bx``, which is x exactly when
some bit is unknown. A controller with one reset assignment removed fails it, and the
product RTL passes.
