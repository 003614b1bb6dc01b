Weight constants not read by Yosys
==================================

The first galmo_controller computed the difference-engine seeds in constant functions that
used ``longint`` and ``return``. Icarus ran it, but ``yosys -p "read_verilog -sv
rtl/galmo_controller.sv"`` stopped with "syntax error, unexpected TOK_LONGINT", and after
that with an error on ``return`` in the unary decoder.

The functions now use ``logic signed [63:0]`` and assign their result to the function name,
and the decoder is a case statement. Yosys then elaborates the module, and the Yosys netlist
(``synth -flatten``, simulated with simlib.v) passes the decimator test with the same count
as the RTL, so the constants come out the same in both tools.
