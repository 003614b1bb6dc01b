// Self-checking testbench of galmo_controller around galmo_model, with a reset test
`timescale 1ns / 1ps

module controller_tb;

  localparam real STEP = 1.0 / 6.0;
  localparam int SEED = 4127;
  localparam int RANDOM_CONVERSIONS = 120;
  localparam int CLOCK_LIMIT = 2_000_000;

  // The estimate error falls as STEP / T(P), which is 0.34 mV fast and 0.021 mV fine. A sweep of
  // 2001 fast and 401 fine inputs over +/-0.40 V with the ideal parameters gave at most 1.64 and
  // 1.11 times that, so we allow 2. The log gives the worst of this run in the same unit.
  localparam real BOUND_STEPS = 2.0;

  // Output vector, bit for bit as below; preset alone is high in reset
  localparam int OUTPUT_BITS = 61;
  localparam logic [OUTPUT_BITS-1:0] RESET_OUTPUTS = 61'd1 << 9;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic mode = 1'b0;
  real vin = 0.0;

  logic pre, clamp, track, spill, joined, sense, sense2, step, strobe, preset;
  logic [2:0] dac1p, dac1n, dac2p, dac2n, t;
  logic trim1, trim2, trim2_up, valid, busy, cm1, cm2;
  logic signed [33:0] code;
  logic [OUTPUT_BITS-1:0] outputs;

  galmo_controller dut (
    .clk, .rst_n, .start, .mode, .t, .cm1, .cm2,
    .pre, .clamp, .track, .spill, .joined, .sense, .sense2, .step, .strobe, .preset,
    .dac1p, .dac1n, .trim1, .dac2p, .dac2n, .trim2, .trim2_up,
    .code, .valid, .busy
  );

  galmo_model model (
    .vin, .track, .sense, .sense2, .strobe, .preset,
    .dac1p, .dac1n, .trim1, .dac2p, .dac2n, .trim2, .trim2_up,
    .t, .cm1, .cm2
  );

  assign outputs = {code, busy, valid, trim2_up, trim2, dac2n, dac2p, trim1, dac1n, dac1p,
                    preset, strobe, step, sense2, sense, joined, spill, track, clamp, pre};

  always #3.125 clk = ~clk;

  // Counts

  int checks = 0;
  int failures = 0;
  int reset_unknowns = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // Bit by bit, because Icarus 13 misreads $isunknown of a wide concatenation
  function automatic int unknown_bits(input logic [OUTPUT_BITS-1:0] bits);
    int count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic count_unknowns(input logic [OUTPUT_BITS-1:0] bits, input string where);
    int count = unknown_bits(bits);
    if (count > 0)
      $display("reset test: %0d output bits unknown %s", count, where);
    reset_unknowns += count;
  endtask

  // Reference weights, by the plain double sum
  `include "reference_weights.svh"

  longint weights[2][1:128];
  longint scale[2];

  initial begin
    for (int m = 0; m < 2; m++) begin
      for (int k = 1; k <= (m ? 128 : 32); k++)
        weights[m][k] = weight(k, m ? 128 : 32);
      scale[m] = matched_sum(m ? 128 : 32);
    end
  end

  function automatic logic [2:0] unary(input int count);
    return 3'((1 << count) - 1);
  endfunction

  // Cycle monitor
  // Every falling clock edge records the outputs at the tick found from the strobe. A cycle is
  // judged as the next one begins, because cycle 0 is only known once cycle 1 shows preset low.

  localparam int PRE = 0, CLAMP = 1, TRACK = 2, SPILL = 3, JOINED = 4, SENSE = 5, SENSE2 = 6,
                 STEPPED = 7, STROBE = 8, PRESET = 9, VALID = 10, BUSY = 11, TRIM1 = 12,
                 TRIM2 = 13, TRIM2_UP = 14, UNITS = 15, SIGNALS = 16;
  string names[SIGNALS] = '{"pre", "clamp", "track", "spill", "joined", "sense", "sense2", "step",
                            "strobe", "preset", "valid", "busy", "trim1", "trim2", "trim2_up",
                            "units"};

  int cycles = 32;          // P of the next conversion, set by the stimulus
  bit fine = 1'b0;
  int span = 32;            // P of the conversion under way, taken as its cycle 1 begins
  bit span_fine = 1'b0;
  int tick = -1;            // -1 until a strobe is seen after reset
  int label = -1;           // conversion cycle 1 to P + 1, else -1
  int next_label;
  logic [15:0] seen[SIGNALS];
  logic [2:0] units_at_step[4];
  bit units_steady;
  int level_read;
  logic cm1_read, cm2_read;

  int decision[1:128];
  int decisions_taken, sense_rises, sense2_rises, clocks_from_first;
  bit converting = 1'b0;
  int conversions = 0;
  longint last_code = 0;
  logic sense_before, sense2_before, valid_before;
  int clocks = 0;
  event ticked;

  function automatic logic [15:0] expected(input int signal, input int cycle);
    logic [15:0] pattern;
    logic counted;
    counted = cycle >= 1 && cycle <= span;
    case (signal)
      PRE:      pattern = 16'h0007;
      CLAMP:    pattern = 16'h0003;
      TRACK:    pattern = 16'h007f;
      SPILL:    pattern = 16'h0070;
      JOINED:   pattern = 16'h7f00;
      SENSE:    pattern = cycle == 0 ? 16'h0000 : 16'h7000;
      SENSE2:   pattern = cycle == 0 || cycle == 1 ? 16'h0000 : 16'h7000;
      STEPPED:  pattern = 16'hff00;
      STROBE:   pattern = 16'h0001;
      PRESET:   pattern = counted ? 16'h0000 : cycle == span + 1 ? 16'hfff8 : 16'hffff;
      VALID:    pattern = cycle == span + 1 ? 16'h0040 : 16'h0000;
      TRIM1:    pattern = counted && cm1_read ? 16'hff00 : 16'h0000;
      TRIM2:    pattern = counted && cm2_read ? 16'hff00 : 16'h0000;
      TRIM2_UP: pattern = counted && !cm2_read ? 16'hff00 : 16'h0000;
      default:  pattern = 16'hxxxx;
    endcase
    return pattern;
  endfunction

  task automatic judge_cycle(input int cycle);
    string where = $sformatf("cycle %0d of P %0d", cycle, span);
    logic [2:0] units_expected[4];

    for (int signal = 0; signal < SIGNALS; signal++)
      if (signal != BUSY && signal != UNITS)
        check(seen[signal] === expected(signal, cycle),
              $sformatf("%s: %s ticks %h, expected %h", where, names[signal], seen[signal],
                        expected(signal, cycle)));

    // busy runs from start to the clock of valid
    if (cycle >= 0 && cycle <= span)
      check(seen[BUSY] === 16'hffff, $sformatf("%s: busy ticks %h", where, seen[BUSY]));
    else if (cycle == span + 1)
      check((seen[BUSY] & 16'h007f) === 16'h003f, $sformatf("%s: busy ticks %h", where, seen[BUSY]));

    // phase order and exclusion, independent of the tick numbers
    check((seen[SPILL] & ~seen[TRACK]) === 16'h0000, $sformatf("%s: spill outside track", where));
    check((seen[CLAMP] & ~seen[PRE]) === 16'h0000, $sformatf("%s: clamp outside pre", where));
    check((seen[SENSE] & ~seen[JOINED]) === 16'h0000, $sformatf("%s: sense outside join", where));
    check((seen[SENSE2] & ~seen[JOINED]) === 16'h0000, $sformatf("%s: sense2 outside join", where));
    check((seen[TRACK] & seen[JOINED]) === 16'h0000, $sformatf("%s: track with join", where));
    check((seen[TRACK] & seen[STEPPED]) === 16'h0000, $sformatf("%s: track with step", where));
    check((seen[PRE] & seen[JOINED]) === 16'h0000, $sformatf("%s: pre with join", where));
    check((seen[SPILL] & seen[JOINED]) === 16'h0000, $sformatf("%s: spill with join", where));
    check((seen[TRIM2] & seen[TRIM2_UP]) === 16'h0000, $sformatf("%s: trim2 with trim2_up", where));
    check((seen[UNITS] & ~seen[STEPPED]) === 16'h0000, $sformatf("%s: units outside step", where));

    // units follow this cycle's decision from cycle 2 to P, else two on each half
    for (int i = 0; i < 4; i++)
      units_expected[i] = 3'b011;
    if (cycle >= 2 && cycle <= span) begin
      units_expected[0] = unary(3 - level_read);
      units_expected[1] = unary(level_read);
      units_expected[2] = unary(level_read);
      units_expected[3] = unary(3 - level_read);
    end
    check(units_steady, $sformatf("%s: units moved within the step", where));
    check(units_at_step[0] === units_expected[0] && units_at_step[1] === units_expected[1]
          && units_at_step[2] === units_expected[2] && units_at_step[3] === units_expected[3],
          $sformatf("%s: units %b %b %b %b, expected %b %b %b %b at level %0d", where,
                    units_at_step[0], units_at_step[1], units_at_step[2], units_at_step[3],
                    units_expected[0], units_expected[1], units_expected[2], units_expected[3],
                    level_read));
  endtask

  // Whole conversion, at its valid

  real worst_spread[2] = '{0.0, 0.0};   // largest estimate error, in STEP / T(P)

  task automatic judge_conversion();
    longint reference = 0;
    real estimate, bound, spread;
    string where = $sformatf("%s conversion of %.6f V", span_fine ? "fine" : "fast", vin);

    check(decisions_taken == span, $sformatf("%s: %0d decisions", where, decisions_taken));
    check(label == span + 1, $sformatf("%s: valid in cycle %0d", where, label));
    check(sense_rises == span, $sformatf("%s: %0d sense pulses", where, sense_rises));
    check(sense2_rises == span - 1, $sformatf("%s: %0d sense2 pulses", where, sense2_rises));
    check(clocks_from_first == 16 * span + 6,
          $sformatf("%s: valid %0d clocks after cycle 1 began", where, clocks_from_first));

    for (int k = 1; k <= span; k++)
      reference += weights[span_fine][k] * (2 * decision[k] - 3);
    check(longint'(code) == reference, $sformatf("%s: code %0d, expected %0d", where, code, reference));

    estimate = STEP * real'(code) / real'(scale[span_fine]);
    bound = BOUND_STEPS * STEP / real'(triangle(span));
    check(estimate - vin <= bound && vin - estimate <= bound,
          $sformatf("%s: estimate %.6f V", where, estimate));
    spread = (estimate > vin ? estimate - vin : vin - estimate) * BOUND_STEPS / bound;
    if (spread > worst_spread[span_fine])
      worst_spread[span_fine] = spread;
    last_code = code;
  endtask

  always @(negedge clk) begin
    clocks++;
    if (clocks > CLOCK_LIMIT)
      $fatal(1, "controller_tb: no end after %0d clocks", CLOCK_LIMIT);

    if (!rst_n) begin
      tick = -1;
      label = -1;
      converting = 1'b0;
    end else begin
      if (converting) begin
        clocks_from_first++;
        if (sense === 1'b1 && sense_before !== 1'b1)
          sense_rises++;
        if (sense2 === 1'b1 && sense2_before !== 1'b1)
          sense2_rises++;
      end

      // a new cycle
      if (strobe === 1'b1) begin
        next_label = busy === 1'b1 && preset === 1'b0 ? (label >= 1 ? label + 1 : 1) : -1;
        if (next_label == 1) begin
          span = cycles;
          span_fine = fine;
        end
        if (tick == 15)
          judge_cycle(next_label == 1 ? 0 : label);
        else if (tick >= 0)
          check(1'b0, $sformatf("strobe after %0d ticks", tick + 1));
        if (next_label == 1) begin
          converting = 1'b1;
          decisions_taken = 0;
          sense_rises = 0;
          sense2_rises = 0;
          clocks_from_first = 0;
        end
        if (next_label > span + 1)
          check(1'b0, $sformatf("cycle %0d of P %0d", next_label, span));
        label = next_label;
        tick = 0;
        units_steady = 1'b1;
      end else if (tick >= 0) begin
        tick++;
        if (tick > 15) begin
          check(1'b0, "no strobe after 16 ticks");
          tick = -1;
        end
      end

      if (tick >= 0) begin
        seen[PRE][tick]      = pre;
        seen[CLAMP][tick]    = clamp;
        seen[TRACK][tick]    = track;
        seen[SPILL][tick]    = spill;
        seen[JOINED][tick]   = joined;
        seen[SENSE][tick]    = sense;
        seen[SENSE2][tick]   = sense2;
        seen[STEPPED][tick]  = step;
        seen[STROBE][tick]   = strobe;
        seen[PRESET][tick]   = preset;
        seen[VALID][tick]    = valid;
        seen[BUSY][tick]     = busy;
        seen[TRIM1][tick]    = trim1;
        seen[TRIM2][tick]    = trim2;
        seen[TRIM2_UP][tick] = trim2_up;
        seen[UNITS][tick]    = |{dac1p, dac1n, dac2p, dac2n};

        if (tick == 8)
          {units_at_step[0], units_at_step[1], units_at_step[2], units_at_step[3]}
              = {dac1p, dac1n, dac2p, dac2n};
        else if (tick > 8 && {units_at_step[0], units_at_step[1], units_at_step[2],
                              units_at_step[3]} !== {dac1p, dac1n, dac2p, dac2n})
          units_steady = 1'b0;

        // The controller reads the latches at the end of tick 2.
        if (tick == 2) begin
          level_read = t[0] + t[1] + t[2];
          cm1_read = cm1;
          cm2_read = cm2;
          if (converting && label >= 2 && label <= span + 1) begin
            decision[label - 1] = level_read;
            decisions_taken++;
          end
        end
      end

      if (valid === 1'b1 && valid_before !== 1'b1) begin
        if (converting)
          judge_conversion();
        else
          check(1'b0, "valid outside a conversion");
        converting = 1'b0;
        conversions++;
      end
    end

    clocks_from_first = converting ? clocks_from_first : 0;
    sense_before = sense;
    sense2_before = sense2;
    valid_before = valid;
    -> ticked;
  end

  // Stimulus tasks

  int conversions_before;

  task automatic begin_conversion(input bit fine_mode, input real input_v);
    @ticked;
    vin = input_v;
    cycles = fine_mode ? 128 : 32;
    fine = fine_mode;
    conversions_before = conversions;
    check(longint'(code) == last_code, "code did not hold until the next start");
    mode = fine_mode;
    start = 1'b1;
    @ticked;
    start = 1'b0;
    mode = !fine_mode;
    check(busy === 1'b1, "busy low after start");
  endtask

  task automatic await_valid();
    int limit = 16 * (cycles + 4);
    while (conversions == conversions_before && limit > 0) begin
      @ticked;
      limit--;
    end
    check(conversions > conversions_before, "no valid");
  endtask

  task automatic convert(input bit fine_mode, input real input_v);
    begin_conversion(fine_mode, input_v);
    await_valid();
  endtask

  // Cycle 0 stands for the first cycle after the start, which is cycle 0 unless the start came in
  // tick 15. The monitor can name it only later.
  task automatic await_cycle(input int cycle, input int at_tick);
    int limit = 16 * (cycles + 4);
    bit strobed = 1'b0;
    bit found = 1'b0;
    while (!found && limit > 0) begin
      @ticked;
      limit--;
      strobed |= tick == 0;
      found = tick == at_tick && (cycle == 0 ? strobed : label == cycle);
    end
    check(found, $sformatf("tick %0d of cycle %0d never came", at_tick, cycle));
  endtask

  task automatic pulse_start(input bit with_mode);
    mode = with_mode;
    start = 1'b1;
    @ticked;
    start = 1'b0;
  endtask

  // No new conversion and no valid for three cycles
  task automatic expect_idle(input string what);
    bit quiet = 1'b1;
    repeat (48) begin
      @ticked;
      quiet &= busy === 1'b0 && valid === 1'b0 && preset === 1'b1;
    end
    check(quiet, what);
  endtask

  // start while busy is ignored, including on the clock where busy falls
  task automatic start_while_busy(input bit fine_mode, input real input_v);
    begin_conversion(fine_mode, input_v);
    pulse_start(!fine_mode);
    await_cycle(5, 7);
    pulse_start(!fine_mode);
    await_cycle(cycles, 3);
    pulse_start(!fine_mode);
    await_cycle(cycles + 1, 5);
    pulse_start(!fine_mode);
    await_valid();
    expect_idle("a start while busy began a conversion");
  endtask

  // start held through valid begins the next conversion on the clock after it
  task automatic start_held(input bit fine_mode, input real input_v);
    begin_conversion(fine_mode, input_v);
    mode = fine_mode;
    start = 1'b1;
    await_valid();
    @ticked;
    check(busy === 1'b1, "held start did not begin the next conversion");
    conversions_before = conversions;
    start = 1'b0;
    await_valid();
    expect_idle("busy after the second held-start conversion");
  endtask

  // Reset asserted between clock edges inside a conversion. Cycle -1 puts it on the clock after
  // the start, while the start is still waiting for cycle 0.
  task automatic reset_inside(input bit fine_mode, input real input_v, input int cycle,
                              input int at_tick);
    bit quiet = 1'b1;
    begin_conversion(fine_mode, input_v);
    if (cycle >= 0)
      await_cycle(cycle, at_tick);
    #1.1 rst_n = 1'b0;
    #0.5;
    check(outputs === RESET_OUTPUTS, $sformatf("outputs %h right after reset in cycle %0d", outputs, cycle));
    count_unknowns(outputs, $sformatf("right after reset in cycle %0d", cycle));
    repeat (4) @ticked;
    check(outputs === RESET_OUTPUTS, $sformatf("outputs %h held in reset", outputs));
    rst_n = 1'b1;
    repeat (48) begin
      @ticked;
      quiet &= busy === 1'b0 && valid === 1'b0 && preset === 1'b1 && code === 34'sd0;
    end
    check(quiet, "not idle after reset");
    last_code = 0;
  endtask

  // Reset test
  // A second controller whose inputs and reset are unknown until reset is asserted. start is
  // driven low before release; t, cm1, cm2 and mode stay unknown, since idle must not read them.

  logic fresh_rst_n, fresh_start, fresh_mode, fresh_cm1, fresh_cm2;
  logic [2:0] fresh_t;
  wire [OUTPUT_BITS-1:0] fresh_outputs;
  bit reset_test_done = 1'b0;

  galmo_controller fresh (
    .clk, .rst_n(fresh_rst_n), .start(fresh_start), .mode(fresh_mode), .t(fresh_t),
    .cm1(fresh_cm1), .cm2(fresh_cm2),
    .pre(fresh_outputs[0]), .clamp(fresh_outputs[1]), .track(fresh_outputs[2]),
    .spill(fresh_outputs[3]), .joined(fresh_outputs[4]), .sense(fresh_outputs[5]),
    .sense2(fresh_outputs[6]), .step(fresh_outputs[7]), .strobe(fresh_outputs[8]),
    .preset(fresh_outputs[9]), .dac1p(fresh_outputs[12:10]), .dac1n(fresh_outputs[15:13]),
    .trim1(fresh_outputs[16]), .dac2p(fresh_outputs[19:17]), .dac2n(fresh_outputs[22:20]),
    .trim2(fresh_outputs[23]), .trim2_up(fresh_outputs[24]), .valid(fresh_outputs[25]),
    .busy(fresh_outputs[26]), .code(fresh_outputs[60:27])
  );

  initial begin
    #1 check(unknown_bits(fresh_outputs) == OUTPUT_BITS,
             "the reset test does not see unknown outputs before reset");

    // The clock runs with reset unknown, so most outputs stay unknown until reset is asserted.
    repeat (3) @(negedge clk);
    #1.1 fresh_rst_n = 1'b0;
    #0.5 count_unknowns(fresh_outputs, "right after reset");
    repeat (8) @(negedge clk);
    count_unknowns(fresh_outputs, "in reset with the clock running");
    check(fresh_outputs === RESET_OUTPUTS, $sformatf("fresh outputs %h in reset", fresh_outputs));

    fresh_start = 1'b0;
    fresh_rst_n = 1'b1;
    @(negedge clk);
    count_unknowns(fresh_outputs, "one clock after release");
    repeat (20) @(negedge clk);
    count_unknowns(fresh_outputs, "21 clocks after release");
    repeat (60) @(negedge clk);
    count_unknowns(fresh_outputs, "81 clocks after release");
    reset_test_done = 1'b1;
  end

  // Main sequence

  int seed = SEED;

  initial begin
    real input_v;

    repeat (4) @(negedge clk);
    check(outputs === RESET_OUTPUTS, $sformatf("outputs %h in reset", outputs));
    count_unknowns(outputs, "in the first reset");
    check(scale[0] == 64'd1674992 && scale[1] == 64'd1717812160, "matched-filter sums");
    rst_n = 1'b1;
    repeat (21) @ticked;

    // ends and middle, changing mode every time
    convert(0, 0.4);
    convert(1, 0.4);
    convert(0, -0.4);
    convert(1, -0.4);
    convert(0, 0.0);
    convert(1, 0.0);

    // Fixed-seed inputs; every fourth is fine, so fast, fine, fast comes up throughout
    for (int trial = 0; trial < RANDOM_CONVERSIONS; trial++) begin
      input_v = -0.4 + 0.8 * real'($urandom(seed) % 1_000_001) / 1.0e6;
      convert(trial % 4 == 3, input_v);
    end

    start_while_busy(0, 0.31);
    start_while_busy(1, -0.27);
    start_held(0, -0.123);
    start_held(1, 0.377);

    reset_inside(1, 0.25, 40, 9);
    convert(1, 0.25);
    convert(0, -0.35);
    reset_inside(0, -0.2, 0, 5);
    convert(0, -0.2);
    reset_inside(1, 0.2, -1, 0);
    convert(0, 0.2);
    reset_inside(0, 0.1, 33, 4);
    convert(0, 0.1);
    convert(1, -0.1);

    wait (reset_test_done);
    $display("conversions = %0d", conversions);
    $display("fast_worst_error_steps = %.3f", worst_spread[0]);
    $display("fine_worst_error_steps = %.3f", worst_spread[1]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
