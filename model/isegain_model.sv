// Real-number model of the compensated integrator and its replica, one clock cycle at a time, with the trim search.
`timescale 1ns / 1ps

module isegain_model (
  input  logic       clk,           // CLK: phi1 while low, phi2 while high
  input  logic       rst_n,
  input  logic       cal_en,
  input  logic       trim_ovr,
  input  logic [4:0] trim_in,
  input  logic       clr,
  input  real        vin,           // differential, sampled when CLK rises
  output real        vout,          // differential, at the end of phi1
  output real        vout_replica,
  output real        vg_main,
  output real        vg_replica,
  output real        sensed,        // main virtual ground at auto-zero less that at the strobe
  output logic       decision,
  output logic [4:0] dac_code,
  output logic       searching,
  output logic [4:0] trim,
  output logic       cal_done,
  output logic       cal_fail
);

  // PARAMETERS
  // Differential quantities throughout. Capacitances are per side, gains are 1/A against the
  // differential output level as a cubic, and the DAC table is the pair-2 tail current over its
  // value at code 16 outside the search. cplate is the parasitic of the switched plates that sample the
  // output in phi1 and join the virtual ground in phi2 (the replica's tie plate), cp the rest of the
  // virtual ground's load, which stays on it in both phases.
  real vcal;
  real c1, c2, cp, ctie, cplate;
  real c1_replica, c2_replica, cp_replica, ctie_replica, cplate_replica;
  real inverse_a1[4], inverse_a2[4], inverse_a3[4];
  real a3_exponent;
  real dac_run[32], dac_search[32];
  real offset_main, offset_replica;
  real tau_main, tau_replica, transfer;
  real threshold, noise;
  integer seed;

  function automatic void defaults();
    vcal = 1.0;
    c1 = 200e-15;
    c2 = 1e-12;
    cp = 0.0;
    ctie = 0.0;
    cplate = 0.0;
    c1_replica = 200e-15;
    c2_replica = 1e-12;
    cp_replica = 0.0;
    ctie_replica = 0.0;
    cplate_replica = 0.0;
    for (int index = 0; index < 4; index++) begin
      inverse_a1[index] = 0.0;
      inverse_a2[index] = 0.0;
      inverse_a3[index] = 0.0;
    end
    inverse_a1[0] = 0.01;
    inverse_a2[0] = 0.01;
    inverse_a3[0] = 0.01;
    a3_exponent = 1.0;
    for (int code = 0; code < 32; code++) begin
      dac_run[code] = (0.75 + code / 62.0) / (0.75 + 16 / 62.0);
      dac_search[code] = (0.75 + (code - 0.5) / 62.0) / (0.75 + 16 / 62.0);
    end
    offset_main = 0.0;
    offset_replica = 0.0;
    tau_main = 1e-9;
    tau_replica = 1e-9;
    transfer = 11.6e-9;
    threshold = 0.0;
    noise = 0.0;
    seed = 1;
  endfunction

  function automatic void set(input string name, input real value);
    int index;
    if (name == "vcal") vcal = value;
    else if (name == "c1") c1 = value;
    else if (name == "c2") c2 = value;
    else if (name == "cp") cp = value;
    else if (name == "ctie") ctie = value;
    else if (name == "cplate") cplate = value;
    else if (name == "c1_replica") c1_replica = value;
    else if (name == "c2_replica") c2_replica = value;
    else if (name == "cp_replica") cp_replica = value;
    else if (name == "ctie_replica") ctie_replica = value;
    else if (name == "cplate_replica") cplate_replica = value;
    else if (name == "a3_exponent") a3_exponent = value;
    else if (name == "offset_main") offset_main = value;
    else if (name == "offset_replica") offset_replica = value;
    else if (name == "tau_main") tau_main = value;
    else if (name == "tau_replica") tau_replica = value;
    else if (name == "transfer") transfer = value;
    else if (name == "threshold") threshold = value;
    else if (name == "noise") noise = value;
    else if (name == "seed") seed = integer'(value);
    else if ($sscanf(name, "inverse_a1_%d", index) == 1 && index >= 0 && index < 4) inverse_a1[index] = value;
    else if ($sscanf(name, "inverse_a2_%d", index) == 1 && index >= 0 && index < 4) inverse_a2[index] = value;
    else if ($sscanf(name, "inverse_a3_%d", index) == 1 && index >= 0 && index < 4) inverse_a3[index] = value;
    else if ($sscanf(name, "dac_run_%d", index) == 1 && index >= 0 && index < 32) dac_run[index] = value;
    else if ($sscanf(name, "dac_search_%d", index) == 1 && index >= 0 && index < 32) dac_search[index] = value;
    else $fatal(1, "model: unknown parameter %s", name);
  endfunction

  // A parameter file holds one "name value" pair a line.
  task automatic load(input string path);
    int file, count;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: can't open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %g\n", name, value);
      if (count == 2) set(name, value);
      else if (count > 0) $fatal(1, "model: unreadable line in %s after %s", path, name);
    end
    $fclose(file);
  endtask

  // OTA RELATIONS
  // Each OTA's output follows its input through 1/A(Vo), so the input that holds the output at Vo is
  // the integral of 1/A from 0 to Vo. Pair 2 adds A3/A2 times the replica's virtual ground.
  function automatic real inverse_gain(input int which, input real level);
    real coefficient[4];
    for (int index = 0; index < 4; index++)
      coefficient[index] = which == 1 ? inverse_a1[index] : which == 2 ? inverse_a2[index] : inverse_a3[index];
    return coefficient[0] + level * (coefficient[1] + level * (coefficient[2] + level * coefficient[3]));
  endfunction

  function automatic real input_drop(input int which, input real level);
    real coefficient[4];
    for (int index = 0; index < 4; index++)
      coefficient[index] = which == 1 ? inverse_a1[index] : inverse_a2[index];
    return level * (coefficient[0] + level * (coefficient[1] / 2 + level * (coefficient[2] / 3 + level * coefficient[3] / 4)));
  endfunction

  function automatic real pair_ratio(input real level, input int code, input logic search);
    real current;
    current = search ? dac_search[code] : dac_run[code];
    return inverse_gain(2, level) / inverse_gain(3, level) * $pow(current, a3_exponent);
  endfunction

  function automatic real replica_ground(input real level);
    return offset_replica - input_drop(1, level);
  endfunction

  function automatic real main_ground(input real level, input real replica, input int code, input logic search);
    return offset_main - input_drop(2, level) - pair_ratio(level, code, search) * replica;
  endfunction

  // CHARGE BALANCE
  // A node of capacitance total that holds charge to the OTA input and c_out to the output settles
  // where charge = total v1 - c_out Vo. Each pass gains about 1/(beta A), so six passes are exact.
  function automatic real replica_level(input real charge, input real total, input real start);
    real level;
    level = start;
    repeat (6) level = (total * replica_ground(level) - charge) / c2_replica;
    return level;
  endfunction

  function automatic real main_level(input real charge, input real total, input real replica, input real start,
                                     input int code, input logic search);
    real level;
    level = start;
    repeat (6) level = (total * main_ground(level, replica, code, search) - charge) / c2;
    return level;
  endfunction

  // SETTLING
  // The replica settles with one pole. The main follows its own pole and, through pair 2, the
  // replica's, so its residual has the cascade term of two poles.
  function automatic real cascade(input real time_left);
    if (abs_real(tau_replica - tau_main) < 1e-3 * tau_main)
      return time_left / tau_main * $exp(-time_left / tau_main);
    return tau_main / (tau_replica - tau_main) * ($exp(-time_left / tau_replica) - $exp(-time_left / tau_main));
  endfunction

  function automatic real abs_real(input real value);
    return value < 0 ? -value : value;
  endfunction

  // DECISION NOISE
  function automatic real gaussian();
    real first, second;
    first = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    second = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

  // LOGIC
  // The trim search is the same RTL as on the chip, clocked at the start of phi1.
  logic fsm_clock, clr_en, az_en, stb_en, cal_sel, cal_pol;
  assign fsm_clock = ~clk;

  cal_fsm fsm (
    .clk(fsm_clock), .rst_n(rst_n), .cal_en(cal_en), .trim_ovr(trim_ovr), .trim_in(trim_in), .clr(clr),
    .decision(decision), .dac_code(dac_code), .trim(trim), .cal_done(cal_done), .cal_fail(cal_fail),
    .clr_en(clr_en), .az_en(az_en), .stb_en(stb_en), .cal_sel(cal_sel), .cal_pol(cal_pol)
  );

  // STATE
  // Charges are those of C2 and Cp on each virtual ground, which phi1 keeps.
  real charge_main, charge_replica, sample, tie_sample, held;
  int code;
  logic search;

  // A +parameters=FILE plusarg loads the parameters at time zero; a testbench may set more after it.
  initial begin
    string path;
    defaults();
    if ($value$plusargs("parameters=%s", path)) load(path);
    charge_main = 0.0;
    charge_replica = 0.0;
    sample = 0.0;
    tie_sample = 0.0;
    held = 0.0;
    vout = 0.0;
    vout_replica = 0.0;
    vg_main = 0.0;
    vg_replica = 0.0;
    sensed = 0.0;
    decision = 1'b0;
    code = 16;
    search = 1'b0;
  end

  // END OF PHI1
  // The controls that the logic set at the start of this phi1 hold for the phi2 that follows.
  always @(posedge clk) begin
    code = dac_code;
    search = cal_sel;
    searching <= cal_sel;
    if (!rst_n || clr_en) begin
      charge_main = 0.0;
      charge_replica = 0.0;
    end

    vout_replica = replica_level(charge_replica, c2_replica + cp_replica, vout_replica);
    vg_replica = replica_ground(vout_replica);
    vout = main_level(charge_main, c2 + cp, vg_replica, vout, code, search);
    vg_main = main_ground(vout, vg_replica, code, search);

    if (cal_sel) sample = cal_pol ? vcal : -vcal;
    else sample = vin;
    tie_sample = vout_replica - vout;

    if (az_en) held = vg_main;
    if (stb_en) begin
      sensed = held - vg_main;
      decision <= sensed + noise * gaussian() > threshold;
    end
  end

  // END OF PHI2
  always @(negedge clk) begin
    real total_replica, total_main, start_replica, start_main, settled_replica, settled_main;
    real level_replica, level_main, step_replica, ratio, end_replica, end_main;
    if (rst_n) begin
      // The plates that sampled the output in phi1 bring cplate times its level into the virtual ground.
      total_replica = -c1_replica * sample + ctie_replica * tie_sample + cplate_replica * vout_replica + charge_replica;
      start_replica = (total_replica + c2_replica * vout_replica)
                      / (c1_replica + ctie_replica + cplate_replica + c2_replica + cp_replica);
      level_replica = replica_level(total_replica, c1_replica + ctie_replica + cplate_replica + c2_replica + cp_replica,
                                    vout_replica);
      settled_replica = replica_ground(level_replica);
      step_replica = start_replica - settled_replica;
      end_replica = settled_replica + step_replica * $exp(-transfer / tau_replica);
      charge_replica = total_replica - (c1_replica + ctie_replica + cplate_replica) * end_replica;

      // The main network's dummy tie joins its virtual ground in phi2 with both plates at VCMI.
      total_main = -c1 * sample + cplate * vout + charge_main;
      start_main = (total_main + c2 * vout) / (c1 + ctie + cplate + c2 + cp);
      level_main = main_level(total_main, c1 + ctie + cplate + c2 + cp, settled_replica, vout, code, search);
      settled_main = main_ground(level_main, settled_replica, code, search);
      ratio = pair_ratio(level_main, code, search);
      end_main = settled_main + (start_main - settled_main + ratio * step_replica) * $exp(-transfer / tau_main)
                 - ratio * step_replica * ($exp(-transfer / tau_replica) + cascade(transfer));
      charge_main = total_main - (c1 + ctie + cplate) * end_main;
    end
  end

endmodule
