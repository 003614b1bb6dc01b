// Model conversions: the controller and the channel model over a list of inputs
`timescale 1ns / 1ps

module model_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic mode = 1'b0;
  real  vin = 0.0;

  logic pre, clamp, track, spill, joined, sense, sense2, step, strobe, preset;
  logic [2:0] dac1p, dac1n, dac2p, dac2n, t;
  logic trim1, trim2, trim2_up, valid, busy, cm1, cm2;
  logic signed [33:0] code;

  galmo_controller controller (
    .clk, .rst_n, .start, .mode, .t, .cm1, .cm2,
    .pre, .clamp, .track, .spill, .joined, .sense, .sense2, .step, .strobe, .preset,
    .dac1p, .dac1n, .trim1, .dac2p, .dac2n, .trim2, .trim2_up,
    .code, .valid, .busy
  );

  galmo_model channel (
    .vin, .track, .sense, .sense2, .strobe, .preset,
    .dac1p, .dac1n, .trim1, .dac2p, .dac2n, .trim2, .trim2_up,
    .t, .cm1, .cm2
  );

  always #3.125 clk = ~clk;

  // Input list: one "mode vin" line a conversion
  initial begin
    string path;
    int file, count, fields, mode_read;
    real value;

    if (!$value$plusargs("inputs=%s", path))
      $fatal(1, "model_tb: +inputs=PATH is not given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model_tb: cannot open %s", path);

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    count = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %f\n", mode_read, value);
      if (fields != 2) begin
        if (fields <= 0 && $feof(file))
          break;
        $fatal(1, "model_tb: unreadable line %0d in %s", count + 1, path);
      end
      vin = value;
      mode = mode_read[0];
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      @(posedge valid);
      $display("code = %0d", code);
      count++;
    end
    $fclose(file);
    $display("conversions = %0d", count);
    $finish;
  end

endmodule
