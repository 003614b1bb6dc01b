Controller clocked twice in d_cosim
===================================

In the first smoke runs of the controller under ngspice (``signoff sim build/dev/ctrl.toml
smoke_dbg --corner tt`` and the bridge-only ``nodrv`` run) the first conversion cycles measured
93.75 ns and 87.5 ns instead of 100 ns, and the lost ticks moved with the print step. A
debug wrapper printing every clock edge showed two rising edges 44 ps apart at 79 ns, where the
t1 and cm inputs of the bench ramp.

The adc_bridge passes an input that sits between ``in_low`` and ``in_high`` as unknown. The
clock edge is normally stepped over, but the ramps of the other inputs forced small time steps
across it, so Icarus saw the clock go from 0 to x to 1, which is two posedges.

The wrapper now counts the clock as high only when it is a clean 1, and the smoke deck uses
one threshold (``in_low = in_high = vdig/2``) for all bridged inputs. The rerun showed
exactly 16 ticks per cycle.
