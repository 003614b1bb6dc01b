Phase pair skew at ss_cold
==========================

The first galmo_drivers built each pair from an inv_1 input stage, an inv_1 for the
complement and inv_8 outputs. ``signoff sim build/dev/ctrl.toml controller_smoke --corner
ss_cold`` printed ``skew_max_ns = 0.2993`` (0.175 ns at tt), at the edge of the 0.3 ns we
allow between a phase and its complement.

The complement has one stage more, and on the falling input edge its output rises through
the weak hvt pull-up of inv_8 while the true output falls through the strong pull-down, so
the two delays add. A five-variant pair study (``pairs`` bench in build/dev/ctrl) showed that
clkinv_8 outputs, whose rise and fall are nearly equal, with inv_2 input and middle stages
cut the worst skew to 0.13 ns at tt and 0.18 ns at ss_cold. The drivers now use that.
