// Controller wrapper for ngspice d_cosim with Icarus
`timescale 1ns / 1ps

// d_cosim maps the first node of each bracket list to the most significant bit.
module galmo_cosim (
  input  logic [8:0]  inputs,
  output logic [25:0] outputs
);

  logic clk, rst_n, start, mode, cm1, cm2;
  logic [2:0] t;

  logic pre, clamp, track, spill, joined, sense, sense2, step, strobe, preset;
  logic [2:0] dac1p, dac1n, dac2p, dac2n;
  logic trim1, trim2, trim2_up, valid, busy;
  logic signed [33:0] code;

  // An adc_bridge input between its thresholds arrives as x, and 0 to x to 1 would clock the
  // controller twice, so the clock counts as high only when it is a clean 1.
  assign clk = inputs[8] === 1'b1;
  assign {rst_n, start, mode, t[0], t[1], t[2], cm1, cm2} = inputs[7:0];

  assign outputs = {pre, clamp, track, spill, joined, sense, sense2, step, strobe, preset,
                    dac1p[0], dac1p[1], dac1p[2], dac1n[0], dac1n[1], dac1n[2], trim1,
                    dac2p[0], dac2p[1], dac2p[2], dac2n[0], dac2n[1], dac2n[2], trim2,
                    trim2_up, valid};

  galmo_controller controller (
    .clk, .rst_n, .start, .mode, .t, .cm1, .cm2,
    .pre, .clamp, .track, .spill, .joined, .sense, .sense2, .step, .strobe, .preset,
    .dac1p, .dac1n, .trim1, .dac2p, .dac2n, .trim2, .trim2_up,
    .code, .valid, .busy
  );

  // The deck's log carries these lines, so the code can be judged there.
  always @(posedge clk)
    if (valid) begin
      $display("mode = %0d", controller.fine);
      $display("code = %0d", code);
      $fflush();
    end

endmodule
