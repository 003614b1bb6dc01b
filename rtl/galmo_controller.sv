// Conversion controller of the Galmo channel.
// A free-running 16-tick counter makes the switch phases of every 100 ns modulator cycle. A start
// runs cycle 0 with the integrators preset and then P cycles in which the quantizer decision read
// at tick 3 sets the DAC enables of ticks 8 to 15. The decimator weights each decision y[k] by c[k],
// a fourth-degree polynomial in k made by a difference engine, and code holds the sum after y[P].
module galmo_controller (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               mode,
  input  logic [2:0]         t,
  input  logic               cm1,
  input  logic               cm2,
  output logic               pre,
  output logic               clamp,
  output logic               track,
  output logic               spill,
  output logic               joined,  // the join phase; join is a keyword
  output logic               sense,
  output logic               sense2,
  output logic               step,
  output logic               strobe,
  output logic               preset,
  output logic [2:0]         dac1p,
  output logic [2:0]         dac1n,
  output logic               trim1,
  output logic [2:0]         dac2p,
  output logic [2:0]         dac2n,
  output logic               trim2,
  output logic               trim2_up,
  output logic signed [33:0] code,
  output logic               valid,
  output logic               busy
);

  localparam int FAST_CYCLES = 32;
  localparam int FINE_CYCLES = 128;
  localparam int WEIGHT_BITS = 28;
  localparam int CODE_BITS   = 34;

  // Decimator weights

  // Plain 64-bit vectors, because Yosys's own reader has no longint
  function automatic logic signed [63:0] triangle(input int n);
    triangle = 64'(n) * 64'(n - 1) / 2;
  endfunction

  // c[k] as a plain sum, used only to seed the difference engine
  function automatic logic signed [63:0] weight(input int k, input int cycles);
    weight = triangle(k);
    for (int n = 2; n <= cycles; n++)
      if (n > k)
        weight = weight + triangle(n) * (64'(n) + 64'sd1 - 64'(k));
  endfunction

  // Forward difference of the given order at k = 1
  function automatic logic signed [63:0] difference(input int order, input int cycles);
    logic signed [63:0] binomial;
    difference = 0;
    binomial = 1;
    for (int j = 0; j <= order; j++) begin
      if ((order - j) % 2 == 0)
        difference = difference + binomial * weight(1 + j, cycles);
      else
        difference = difference - binomial * weight(1 + j, cycles);
      binomial = binomial * (64'(order) - 64'(j)) / (64'(j) + 64'sd1);
    end
  endfunction

  localparam logic signed [WEIGHT_BITS-1:0] FAST_D0 = WEIGHT_BITS'(difference(0, FAST_CYCLES));
  localparam logic signed [WEIGHT_BITS-1:0] FAST_D1 = WEIGHT_BITS'(difference(1, FAST_CYCLES));
  localparam logic signed [WEIGHT_BITS-1:0] FAST_D2 = WEIGHT_BITS'(difference(2, FAST_CYCLES));
  localparam logic signed [WEIGHT_BITS-1:0] FAST_D3 = WEIGHT_BITS'(difference(3, FAST_CYCLES));
  localparam logic signed [WEIGHT_BITS-1:0] FAST_D4 = WEIGHT_BITS'(difference(4, FAST_CYCLES));
  localparam logic signed [WEIGHT_BITS-1:0] FINE_D0 = WEIGHT_BITS'(difference(0, FINE_CYCLES));
  localparam logic signed [WEIGHT_BITS-1:0] FINE_D1 = WEIGHT_BITS'(difference(1, FINE_CYCLES));
  localparam logic signed [WEIGHT_BITS-1:0] FINE_D2 = WEIGHT_BITS'(difference(2, FINE_CYCLES));
  localparam logic signed [WEIGHT_BITS-1:0] FINE_D3 = WEIGHT_BITS'(difference(3, FINE_CYCLES));
  localparam logic signed [WEIGHT_BITS-1:0] FINE_D4 = WEIGHT_BITS'(difference(4, FINE_CYCLES));

  function automatic logic [2:0] unary(input logic [1:0] count);
    case (count)
      2'd0:    unary = 3'b000;
      2'd1:    unary = 3'b001;
      2'd2:    unary = 3'b011;
      default: unary = 3'b111;
    endcase
  endfunction

  // Sequencer state

  logic [3:0] tick, tick_next;
  logic [7:0] cycle, cycle_next;
  logic       running, running_next;
  logic       pending, pending_next;
  logic       fine;
  logic [1:0] level;
  logic       cm1_high, cm2_high;
  logic [7:0] last_cycle;

  assign last_cycle = fine ? 8'(FINE_CYCLES + 1) : 8'(FAST_CYCLES + 1);

  always_comb begin
    tick_next    = tick + 4'd1;
    cycle_next   = cycle;
    running_next = running;
    pending_next = pending;

    if (start && !busy)
      pending_next = 1'b1;

    if (tick == 4'd15) begin
      if (pending) begin
        pending_next = 1'b0;
        running_next = 1'b1;
        cycle_next   = 8'd0;
      end else if (running) begin
        cycle_next = cycle + 8'd1;
      end
    end

    // The last decision is read at the start of tick 3 of cycle P + 1, and the channel is idle from there.
    if (running && cycle == last_cycle && tick == 4'd2)
      running_next = 1'b0;
  end

  // Phase decode

  logic       stepping;
  logic       counting;
  logic [2:0] dac_minus, dac_plus;

  assign stepping  = tick_next >= 4'd8;
  assign counting  = running_next && cycle_next >= 8'd2;
  assign dac_minus = unary(level);
  assign dac_plus  = unary(2'd3 - level);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick    <= 4'd15;
      cycle   <= 8'd0;
      running <= 1'b0;
      pending <= 1'b0;
      pre     <= 1'b0;
      clamp   <= 1'b0;
      track   <= 1'b0;
      spill   <= 1'b0;
      joined  <= 1'b0;
      sense   <= 1'b0;
      sense2  <= 1'b0;
      step    <= 1'b0;
      strobe  <= 1'b0;
      preset  <= 1'b1;
      dac1p   <= 3'b000;
      dac1n   <= 3'b000;
      dac2p   <= 3'b000;
      dac2n   <= 3'b000;
      trim1   <= 1'b0;
      trim2   <= 1'b0;
      trim2_up <= 1'b0;
    end else begin
      tick    <= tick_next;
      cycle   <= cycle_next;
      running <= running_next;
      pending <= pending_next;

      pre    <= tick_next <= 4'd2;
      clamp  <= tick_next <= 4'd1;
      track  <= tick_next <= 4'd6;
      spill  <= tick_next >= 4'd4 && tick_next <= 4'd6;
      joined <= tick_next >= 4'd8 && tick_next <= 4'd14;
      // No sense in cycle 0, so that the preset switches settle the nodes for a whole cycle
      // before they open. Stage 2 skips cycle 1 as well, where its input and feedback are zero.
      sense  <= tick_next >= 4'd12 && tick_next <= 4'd14 && !(running_next && cycle_next == 8'd0);
      sense2 <= tick_next >= 4'd12 && tick_next <= 4'd14 && !(running_next && cycle_next <= 8'd1);
      step   <= stepping;
      strobe <= tick_next == 4'd0;
      preset <= !running_next || cycle_next == 8'd0;

      // Idle, cycle 0 and cycle 1 step two units on each half of both stages.
      if (!stepping) begin
        dac1p <= 3'b000;
        dac1n <= 3'b000;
        dac2p <= 3'b000;
        dac2n <= 3'b000;
      end else if (counting) begin
        dac1p <= dac_plus;
        dac1n <= dac_minus;
        dac2p <= dac_minus;
        dac2n <= dac_plus;
      end else begin
        dac1p <= 3'b011;
        dac1n <= 3'b011;
        dac2p <= 3'b011;
        dac2n <= 3'b011;
      end

      trim1 <= stepping && running_next && cycle_next >= 8'd1 && cm1_high;
      trim2 <= stepping && running_next && cycle_next >= 8'd1 && cm2_high;
      // Stage 2 trims both ways, so one of its trims fires in every cycle from cycle 1.
      trim2_up <= stepping && running_next && cycle_next >= 8'd1 && !cm2_high;
    end
  end

  // Latch read at the start of tick 3

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      level    <= 2'd0;
      cm1_high <= 1'b0;
      cm2_high <= 1'b0;
    end else if (tick == 4'd2) begin
      level    <= 2'(t[0] + t[1] + t[2]);
      cm1_high <= cm1;
      cm2_high <= cm2;
    end
  end

  // Decimator
  // The input estimate is s = (1/6 V) * code / S, with S = 1674992 in fast mode and
  // S = 1717812160 in fine mode (the sum of T(n)^2 for n = 2 to P).

  logic signed [WEIGHT_BITS-1:0] weight_now, delta1, delta2, delta3, delta4;
  logic signed [WEIGHT_BITS+1:0] product;
  logic signed [CODE_BITS-1:0]   total;
  logic                          take, take_last, negative;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fine       <= 1'b0;
      busy       <= 1'b0;
      valid      <= 1'b0;
      code       <= '0;
      take       <= 1'b0;
      take_last  <= 1'b0;
      negative   <= 1'b0;
      product    <= '0;
      total      <= '0;
      weight_now <= '0;
      delta1     <= '0;
      delta2     <= '0;
      delta3     <= '0;
      delta4     <= '0;
    end else begin
      valid <= 1'b0;

      if (start && !busy) begin
        busy <= 1'b1;
        fine <= mode;
      end

      // Seed the engine as cycle 0 begins
      if (tick == 4'd15 && pending) begin
        total      <= '0;
        weight_now <= fine ? FINE_D0 : FAST_D0;
        delta1     <= fine ? FINE_D1 : FAST_D1;
        delta2     <= fine ? FINE_D2 : FAST_D2;
        delta3     <= fine ? FINE_D3 : FAST_D3;
        delta4     <= fine ? FINE_D4 : FAST_D4;
      end

      // y[k] is read in cycle k + 1, so cycle 1's read is skipped.
      if (tick == 4'd2) begin
        take      <= running && cycle >= 8'd2;
        take_last <= running && cycle == last_cycle;
      end

      // y of 3 or -3 weighs three times c[k], added as c + 2c.
      if (tick == 4'd3 && take) begin
        product  <= (level == 2'd0 || level == 2'd3)
                    ? (WEIGHT_BITS+2)'(weight_now) + ((WEIGHT_BITS+2)'(weight_now) <<< 1)
                    : (WEIGHT_BITS+2)'(weight_now);
        negative <= level <= 2'd1;
        weight_now <= weight_now + delta1;
        delta1     <= delta1 + delta2;
        delta2     <= delta2 + delta3;
        delta3     <= delta3 + delta4;
      end

      if (tick == 4'd4 && take)
        total <= negative ? total - CODE_BITS'(product) : total + CODE_BITS'(product);

      if (tick == 4'd5 && take && take_last) begin
        code  <= total;
        valid <= 1'b1;
        busy  <= 1'b0;
      end
    end
  end

endmodule
