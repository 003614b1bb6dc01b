// Real-number model of the Galmo analog channel: first and second integrator and the quantizer.
// It follows the switch phases of galmo_controller. Each half of each stage takes a packet per
// cycle and moves its node by a cubic of that packet fitted to the transistors, plus its refill,
// trim and loss, and the latches compare the nodes at the strobe. The noise is an estimate from
// .noise of each phase configuration, injected as seeded Gaussian samples, because devices are
// silent in a transient run.
`timescale 1ns / 1ps

module galmo_model (
  input  real        vin,       // differential input, held through the conversion
  input  logic       track,
  input  logic       sense,
  input  logic       sense2,
  input  logic       strobe,
  input  logic       preset,
  input  logic [2:0] dac1p,
  input  logic [2:0] dac1n,
  input  logic       trim1,
  input  logic [2:0] dac2p,
  input  logic [2:0] dac2n,
  input  logic       trim2,
  input  logic       trim2_up,
  output logic [2:0] t,
  output logic       cm1,
  output logic       cm2
);

  // Parameters, read from the file given by +model_params=PATH

  // Each stage moves its differential node d by gain (u + cubic u^3) - loss d, with
  // u = (input difference) + wp[units on the + half] - wn[units on the - half]. When its N trim
  // fires, the trim unit on f_g scales that step by 1 + trim_gain and adds trim_step. A change
  // of the input since the last cycle adds memory times that change (the followers' settling
  // for stage 2). A share deferral of each cycle's packet arrives in the next cycle instead.
  // Its common mode moves by drift - cm_loss (cm - level), less cm_trim when the trim fires.
  real gain[2], cubic[2], loss[2], trim_step[2], trim_gain[2], memory[2], deferral[2];
  real wp[2][4], wn[2][4];
  real drift[2], cm_trim[2], cm_loss[2], noise[2];
  real vt[3], q_noise;
  real cm1_offset, cm2_offset;
  real level[2];

  string names[$];
  real values[$];
  int seed;

  function automatic real param(input string name);
    foreach (names[i])
      if (names[i] == name)
        return values[i];
    $fatal(1, "galmo_model: parameter %s missing", name);
    return 0.0;
  endfunction

  task automatic load(input string path);
    string name, prefix;
    real value;
    int file, count;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "galmo_model: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count == 2) begin
        names.push_back(name);
        values.push_back(value);
      end
      else if (count > 0 || !$feof(file))
        $fatal(1, "galmo_model: unreadable line in %s", path);
    end
    $fclose(file);

    for (int stage = 0; stage < 2; stage++) begin
      prefix = stage == 0 ? "s1_" : "s2_";
      gain[stage]      = param({prefix, "gain"});
      cubic[stage]     = param({prefix, "cubic"});
      loss[stage]      = param({prefix, "loss"});
      trim_step[stage] = param({prefix, "trim"});
      trim_gain[stage] = param({prefix, "trim_gain"});
      memory[stage]    = param({prefix, "memory"});
      deferral[stage]  = param({prefix, "deferral"});
      drift[stage]     = param({prefix, "cm_drift"});
      cm_trim[stage]   = param({prefix, "cm_trim"});
      cm_loss[stage]   = param({prefix, "cm_loss"});
      noise[stage]     = param({prefix, "noise"});
      wp[stage][0] = 0.0;
      wn[stage][0] = 0.0;
      for (int k = 1; k < 4; k++) begin
        wp[stage][k] = param($sformatf("%swp%0d", prefix, k));
        wn[stage][k] = param($sformatf("%swn%0d", prefix, k));
      end
    end
    vt[0]      = param("q_vt0");
    vt[1]      = param("q_vt1");
    vt[2]      = param("q_vt2");
    q_noise    = param("q_noise");
    cm1_offset = param("cm1_offset");
    cm2_offset = param("cm2_offset");
    level[0]   = param("vcm1");
    level[1]   = param("vcm2");
  endtask

  // Seeded Gaussian samples: Box-Muller on a 64-bit xorshift. It is written out because
  // $random gives another sequence in each simulator, and the long records use both.

  logic [63:0] state;

  function automatic real uniform();
    state = state ^ (state << 13);
    state = state ^ (state >> 7);
    state = state ^ (state << 17);
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(input real sigma);
    real u1, u2;
    if (sigma == 0.0)
      return 0.0;
    u1 = uniform();
    u2 = uniform();
    return sigma * $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic int count(input logic [2:0] units);
    return int'(units[0]) + int'(units[1]) + int'(units[2]);
  endfunction

  // Integrating nodes: difference and common mode of each stage, V

  real difference[2], common[2], last_signal[2], late[2];
  real input_held, node1_read;
  logic [2:0] units_plus[2], units_minus[2];
  logic trim_held[2];

  task automatic transfer(input int stage, input real signal);
    real u, packet, step;
    u = signal + wp[stage][count(units_plus[stage])] - wn[stage][count(units_minus[stage])];
    packet = gain[stage] * (u + cubic[stage] * u * u * u);
    step = packet;
    if (trim_held[stage])
      step = step * (1.0 + trim_gain[stage]) + trim_step[stage];
    step += deferral[stage] * (late[stage] - (trim_held[stage] ? packet * (1.0 + trim_gain[stage]) : packet));
    late[stage] = packet;
    step += memory[stage] * (last_signal[stage] - signal);
    last_signal[stage] = signal;
    difference[stage] += step - loss[stage] * difference[stage];
    common[stage] += drift[stage] - cm_loss[stage] * (common[stage] - level[stage]);
    if (trim_held[stage])
      common[stage] -= cm_trim[stage];
  endtask

  initial begin
    string path;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "galmo_model: +model_params=PATH is not given");
    if (!$value$plusargs("model_seed=%d", seed))
      $fatal(1, "galmo_model: +model_seed=N is not given");
    state = 64'h9e3779b97f4a7c15 ^ 64'(seed);
    load(path);
    preset_nodes();
    t   = 3'b000;
    cm1 = 1'b0;
    cm2 = 1'b0;
  end

  // Preset ties each node to its level
  task automatic preset_nodes();
    for (int stage = 0; stage < 2; stage++) begin
      difference[stage] = 0.0;
      common[stage] = level[stage];
      late[stage] = 0.0;
    end
    last_signal[0] = vin;
    last_signal[1] = 0.0;
  endtask

  // The controller keeps preset high when idle, where sense still pulses.
  always @(posedge preset or negedge sense or negedge sense2)
    if (preset)
      preset_nodes();

  // The edges from unknown to 0 at the start of a run count as falling edges in Icarus and
  // not in Verilator, so the model starts at the first strobe and both draw the same noise.
  logic live = 1'b0;

  // Latches fire at the strobe
  always @(posedge strobe) begin
    for (int k = 0; k < 3; k++)
      t[k] <= difference[1] > vt[k] + gaussian(q_noise);
    cm1 <= common[0] > level[0] + cm1_offset;
    cm2 <= common[1] > level[1] + cm2_offset;
    live = 1'b1;
  end

  // Track ends: stage 1 holds the input, stage 2 the node-1 difference through the followers
  always @(negedge track) if (live) begin
    input_held = vin + gaussian(noise[0]);
    node1_read = difference[0] + gaussian(noise[1]);
  end

  // Unit enables are steady from tick 8, so they are taken as sense begins.
  always @(posedge sense) begin
    units_plus[0] = dac1p;
    units_minus[0] = dac1n;
    trim_held[0] = trim1;
  end

  // Stage 2 fires its N trim or its P trim in every cycle, and its parameters take the two
  // together, so trim2_up needs no term of its own.
  always @(posedge sense2) begin
    units_plus[1] = dac2p;
    units_minus[1] = dac2n;
    trim_held[1] = trim2;
  end

  always @(negedge sense)
    if (live && !preset)
      transfer(0, input_held);

  always @(negedge sense2)
    if (live && !preset)
      transfer(1, node1_read);

endmodule
