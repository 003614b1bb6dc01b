Block benches too slow with their real loads
============================================

Once the block benches carried the kit-cell drivers and the real node-1 loads, integrator1
took 22 minutes at tt, offset1 2.6 minutes a sample and loss1 about 50 minutes, with
reltol = 1e-5, tight abstol, vntol and chgtol, and a 0.1 ns step limit. Three corners and 30
mismatch samples would not fit in CI.

With gear, reltol = 1e-4, the default absolute tolerances and a 0.5 ns step limit, integrator1
took 2 minutes and an offset1 sample about 20 seconds. The gain error moved from +0.79 % to
+0.89 % and the DAC ratio from 0.9976 to 0.9974 (build/dev/fast/i1), and the offsets of the
first two mismatch samples from 1.295 and -0.337 mV to 1.301 and -0.362 mV
(build/dev/fast/off). Both differences are small against their rows, so the benches now use
these settings.
