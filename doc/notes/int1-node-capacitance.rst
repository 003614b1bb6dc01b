Nonlinear node capacitance from the cascode
===========================================

With MC widened to W = 80 um, L = 0.5 um, integrator1 at tt gave a gain error of -5.3 %
and a DAC ratio of 0.954, worse than with W = 20 um. Integrating the drain currents of
MC and the P cascode (build/dev/int1/qint.sp) showed that the per-cycle charge was right
but the node voltage moved as if the node were 1.52 to 1.55 pF, depending on its level.
Between senses MC keeps charging its source Y in weak inversion, and Y crept to within
50 mV of the node, so MC was in triode at the sampling instant and its large gate area
appeared on the node.

We went back to W = 20 um with L = 2 um, put a 200 fF MIM on Y to slow the creep, and
lowered the bucket level so that Y stays below the node. The drawn C_int1 MIM was then
trimmed to 1.41 pF so that the total node capacitance, with the 20 fF follower estimate,
is 1.5 pF. The gain at tt became 0.35 % above 0.3 pF / 1.5 pF, the node's designed
ratio rather than the drawn one (int1-gain-drawn-ratio.rst).
