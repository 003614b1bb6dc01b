// Decimator and unit-enable test of galmo_controller against the plain weight sums
`timescale 1ns / 1ps

module decimator_tb;

  localparam real STEP = 1.0 / 6.0;
  localparam real FULL_SCALE = 0.8;
  localparam int SEED = 20261;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic mode = 1'b0;
  logic [2:0] t = 3'b000;
  logic cm1 = 1'b0;
  logic cm2 = 1'b0;

  logic pre, clamp, track, spill, joined, sense, sense2, step, strobe, preset;
  logic [2:0] dac1p, dac1n, dac2p, dac2n;
  logic trim1, trim2, trim2_up, valid, busy;
  logic signed [33:0] code;

  galmo_controller dut (
    .clk, .rst_n, .start, .mode, .t, .cm1, .cm2,
    .pre, .clamp, .track, .spill, .joined, .sense, .sense2, .step, .strobe, .preset,
    .dac1p, .dac1n, .trim1, .dac2p, .dac2n, .trim2, .trim2_up,
    .code, .valid, .busy
  );

  always #3.125 clk = ~clk;

  int passed = 0;
  int failed = 0;
  int seed = SEED;

  task automatic check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      if (failed <= 20)
        $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // Reference weights, by the plain double sum
  `include "reference_weights.svh"

  function automatic logic [2:0] unary(input int count);
    return 3'((1 << count) - 1);
  endfunction

  // Quantizer stand-in

  int decision[0:129];
  bit cm1_given[0:129];
  bit cm2_given[0:129];
  int cycles;
  int cycle_seen;

  // Each strobe with preset low starts the next conversion cycle. The decision of cycle m - 1 is
  // presented in cycle m, as the latches would give it.
  always @(negedge clk) begin
    if (strobe && busy && !preset) begin
      cycle_seen++;
      if (cycle_seen >= 2 && cycle_seen <= cycles + 1)
        t <= unary(decision[cycle_seen - 1]);
      else
        t <= 3'($urandom(seed) % 8);
      cm1_given[cycle_seen] = $urandom(seed) % 2;
      cm2_given[cycle_seen] = $urandom(seed) % 2;
      cm1 <= cm1_given[cycle_seen];
      cm2 <= cm2_given[cycle_seen];
    end
  end

  // No sense in the preset cycle, and none in stage 2 in cycle 1
  always @(negedge clk) begin
    if (dut.running && dut.cycle == 8'd0)
      check(sense == 1'b0 && sense2 == 1'b0, "sense in cycle 0");
    if (dut.running && dut.cycle == 8'd1)
      check(sense2 == 1'b0, "sense2 in cycle 1");
    if (dut.running && dut.cycle == 8'd2 && dut.tick == 4'd13)
      check(sense == 1'b1 && sense2 == 1'b1, "sense in cycle 2");
  end

  // Unit enables in ticks 8 to 15 of every counted cycle
  always @(negedge clk) begin
    if (busy && step && cycle_seen >= 1 && cycle_seen <= cycles) begin
      if (cycle_seen == 1) begin
        check(dac1p == 3'b011 && dac1n == 3'b011, "stage-1 units in cycle 1");
        check(sense2 == 1'b0, "sense2 in cycle 1");
      end else begin
        check(dac1p == unary(3 - decision[cycle_seen - 1]), $sformatf("dac1p in cycle %0d", cycle_seen));
        check(dac1n == unary(decision[cycle_seen - 1]), $sformatf("dac1n in cycle %0d", cycle_seen));
        check(dac2p == unary(decision[cycle_seen - 1]), $sformatf("dac2p in cycle %0d", cycle_seen));
        check(dac2n == unary(3 - decision[cycle_seen - 1]), $sformatf("dac2n in cycle %0d", cycle_seen));
      end
      check(trim1 == cm1_given[cycle_seen], $sformatf("trim1 in cycle %0d", cycle_seen));
      check(trim2 == cm2_given[cycle_seen], $sformatf("trim2 in cycle %0d", cycle_seen));
      check(trim2_up == !cm2_given[cycle_seen], $sformatf("trim2_up in cycle %0d", cycle_seen));
    end
  end

  // No trim outside the step or while idle
  always @(negedge clk)
    if (!step || !busy)
      check(!trim1 && !trim2 && !trim2_up, "trim outside a conversion step");

  // One conversion

  task automatic convert(input bit fine, output longint result);
    int valid_clocks;
    cycles = fine ? 128 : 32;
    cycle_seen = 0;
    @(negedge clk);
    mode = fine;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    mode = ~fine;
    valid_clocks = 0;
    while (!valid) @(negedge clk);
    while (valid) begin
      valid_clocks++;
      @(negedge clk);
    end
    result = code;
    check(valid_clocks == 1, "valid longer than one clock");
    check(!busy, "busy after valid");
    check(cycle_seen == cycles + 1, $sformatf("%0d cycles seen", cycle_seen));
    check(preset, "preset low after the conversion");
    repeat (40) @(negedge clk);
    check(code == result, "code did not hold");
  endtask

  function automatic longint expected_code(input int count);
    longint sum = 0;
    for (int k = 1; k <= count; k++)
      sum += weight(k, count) * (2 * decision[k] - 3);
    return sum;
  endfunction

  task automatic run_sequence(input bit fine, input string name);
    longint result, expected;
    convert(fine, result);
    expected = expected_code(fine ? 128 : 32);
    check(result == expected, $sformatf("%s: code %0d, expected %0d", name, result, expected));
  endtask

  // Second-order modulator in floating point, as in the plan
  task automatic ideal_modulator(input real input_v, input int count);
    real i1, i2, i1_next, fb;
    i1 = 0.0;
    i2 = 0.0;
    fb = 0.0;
    for (int n = 1; n <= count; n++) begin
      i1_next = i1 + input_v - fb;
      i2 = i2 + i1 - 2.0 * fb;
      i1 = i1_next;
      decision[n] = (i2 > -2.0 * STEP) + (i2 > 0.0) + (i2 > 2.0 * STEP);
      fb = (2 * decision[n] - 3) * STEP;
    end
  endtask

  task automatic run_dc(input bit fine, input real input_v, input real limit_pct, input string label);
    longint result;
    real estimate, error_pct;
    int count = fine ? 128 : 32;
    ideal_modulator(input_v, count);
    convert(fine, result);
    check(result == expected_code(count), $sformatf("DC %f: code against the sums", input_v));
    estimate = STEP * real'(result) / real'(matched_sum(count));
    error_pct = 100.0 * (estimate - input_v) / FULL_SCALE;
    $display("%s_error_pct_fs = %.4f", label, error_pct);
    check(error_pct < limit_pct && error_pct > -limit_pct,
          $sformatf("DC %f: estimate %f", input_v, estimate));
  endtask

  longint result;

  initial begin
    $display("fast_matched_sum = %0d", matched_sum(32));
    $display("fine_matched_sum = %0d", matched_sum(128));
    repeat (5) @(negedge clk);
    // Icarus 13 misreads $isunknown of a wide concatenation, so the XOR reduction is used.
    check(^{pre, clamp, track, spill, joined, sense, sense2, step, strobe, preset,
            dac1p, dac1n, trim1, dac2p, dac2n, trim2, trim2_up, code, valid, busy} !== 1'bx,
          "outputs unknown in reset");
    rst_n = 1'b1;
    repeat (37) @(negedge clk);

    // Extremes and patterns
    for (int fine = 0; fine <= 1; fine++) begin
      for (int k = 1; k <= 128; k++) decision[k] = 3;
      run_sequence(fine, "all +3");
      for (int k = 1; k <= 128; k++) decision[k] = 0;
      run_sequence(fine, "all -3");
      for (int k = 1; k <= 128; k++) decision[k] = k % 2 ? 1 : 2;
      run_sequence(fine, "alternating");
    end

    // Random sequences
    for (int trial = 0; trial < 24; trial++) begin
      for (int k = 1; k <= 128; k++) decision[k] = $urandom(seed) % 4;
      run_sequence(trial % 3 == 2, $sformatf("random %0d", trial));
    end

    // DC inputs through the ideal modulator
    run_dc(0, 0.40, 0.06, "fast_p040");
    run_dc(0, -0.40, 0.06, "fast_m040");
    run_dc(0, 0.0, 0.06, "fast_zero");
    run_dc(0, 0.123, 0.06, "fast_p0123");
    run_dc(1, 0.40, 0.005, "fine_p040");
    run_dc(1, -0.30, 0.005, "fine_m030");
    run_dc(1, 0.0, 0.005, "fine_zero");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "decimator test failed");
    $finish;
  end

endmodule
