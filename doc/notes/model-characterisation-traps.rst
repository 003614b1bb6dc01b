Traps met while building the model and its characterisation
============================================================

Sequence times. The characterisation decks write one PWL point pair per cycle, and the
first version formatted the times with four significant digits. From 1000 ns on, 1000.5 and
1002.5 ns both came out as 1000 or 1002, so the input and unit edges of late cycles landed
in the wrong tick and the first fits left several mV of residue. Times now have six or
seven digits.

Integer division in the solver. The least-squares solver normalised each pivot row with
``$value / $lead``, which Tcl does in integers when both are integers. The fits never saw it,
because their matrices are doubles, but its test with a small integer system returned zeros.
The row is now divided as doubles.

.noise after .save. The latch deck saves only the latch outputs for its transient searches,
and a .noise analysis after that found no data ("no data saved for Noise analysis"). The
deck now says ``save all`` before its operating point and .noise.

Noise in two simulators. The sndr bench runs its DNL ramp in Verilator and holds its first
codes against Icarus. With the model's noise on they differed, for two reasons: ``$random``
gives another sequence in each, and Icarus takes the unknown-to-0 steps of the controller's
outputs at time 0 as falling edges, which drew extra samples before the first conversion.
The model now draws from its own 64-bit xorshift and acts only from the first strobe on, and
the first 32 codes of the ramp agree in both.

Verilator reads a comment that starts with its own name as a directive, and stops on an
unknown one. The model's comments avoid starting a line with it.

Search range of the common-mode latch. The latch deck found each common-mode latch's offset
by bisection over +-50 mV, and stage 2's read 49.7 mV at ff_hot in a sign-off run (39.7 mV
at tt), 0.3 mV inside the range. A value beyond it would have come out silently at the edge.
The range is now +-100 mV with one more step, and a bisection that ends within 0.1 % of
either edge of its range fails the characterisation.

Searching the extracted netlist. The decks name f_g as the schematic or the extraction does,
and the first version found the first stage's subcircuit with a non-greedy regular
expression over the whole netlist. On the extracted core (1836 lines) that took 40 s, and the
characterisation asked twice, so every bench spent 80 s of Tcl before its first deck. The
subcircuit is now found by plain string search, in 15 ms.

Logs held to the end. The deck runner kept every log in memory and wrote them after the last
run, so a bench stopped by its time-out or by hand left none of the runs it had finished.
Each run's log and wall time are now written as it ends.
