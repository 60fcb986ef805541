// Self-checking bench of cal_fsm inside the integrator model, one case after another.
`timescale 1ns / 1ps

module cal_fsm_tb;
  localparam real PERIOD = 25.0;
  localparam int LIMIT = 200;
  localparam logic [4:0] HOLD_CODE = 5'd16;

  // The DAC step over the pair-2 tail at code 16, as in the model's default tables.
  localparam real STEP = 1.0 / 62.0 / (0.75 + 16.0 / 62.0);

  // MODEL
  logic       clk = 1'b1;
  logic       rst_n = 1'b0, cal_en = 1'b1, trim_ovr = 1'b0, clr = 1'b0;
  logic [4:0] trim_in = '0;
  real        vin = 0.0;
  real        vout, vout_replica, vg_main, vg_replica, sensed;
  logic       decision, searching, cal_done, cal_fail;
  logic [4:0] dac_code, trim;

  isegain_model dut (
    .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .trim_ovr(trim_ovr), .trim_in(trim_in), .clr(clr), .vin(vin),
    .vout(vout), .vout_replica(vout_replica), .vg_main(vg_main), .vg_replica(vg_replica), .sensed(sensed),
    .decision(decision), .dac_code(dac_code), .searching(searching), .trim(trim), .cal_done(cal_done),
    .cal_fail(cal_fail)
  );

  // CLOCK
  always #(PERIOD / 2) clk = ~clk;

  // BENCH STATE
  string      case_name;
  int         failures = 0, cases = 0;
  int         cycle = 0, release_cycle = 0, done_cycle = -1;
  int         strobes = 0, search_clears = 0, selects = 0, out_of_sequence = 0, unknown = 0;
  real        null_ratio = 1.0, step_residual = 0.0;
  logic       forced_decision = 1'b0;
  logic [2:0] votes [5];

  // UNKNOWN OUTPUTS
  // Each output alone and bit by bit, since in Icarus 13 $isunknown of a concatenation can read 1 on known
  // bits, depending on the code around it.
  function automatic bit known(input logic [4:0] value);
    for (int index = 0; index < 5; index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1) return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit outputs_known();
    return known(dac_code) && known(trim) && known(cal_done) && known(cal_fail) && known(dut.clr_en)
           && known(dut.az_en) && known(dut.stb_en) && known(dut.cal_sel) && known(dut.cal_pol);
  endfunction

  // DECISION SEQUENCE
  // CLR and two positive steps, auto-zero, CLR and two negative steps, strobe, as {clr, az, stb, pol}.
  function automatic logic [3:0] decision_step(input int index);
    case (index)
      0: return 4'b1000;
      1: return 4'b0000;
      2: return 4'b0100;
      3: return 4'b1001;
      4: return 4'b0001;
      default: return 4'b0011;
    endcase
  endfunction

  // MONITOR
  // Read at the end of phi1, where the model takes the controls that the logic set at its start.
  // A forced decision changes there too, as the model's latch output does.
  always @(posedge clk) begin
    cycle++;
    if (rst_n) begin
      if (dut.stb_en) begin
        if (strobes < 15) forced_decision <= votes[strobes / 3][strobes % 3];
        strobes++;
      end
      if (dut.cal_sel) begin
        if ({dut.clr_en, dut.az_en, dut.stb_en, dut.cal_pol} !== decision_step(selects % 6)) out_of_sequence++;
        selects++;
      end
      if (dut.cal_sel && dut.clr_en) search_clears++;
      if (cal_done === 1'b1 && done_cycle < 0) done_cycle = cycle;
      if (!outputs_known()) unknown++;
    end
  end

  // STEPS
  // Inputs change in the middle of phi2, a quarter period before the logic's edge.
  task automatic next_cycle();
    @(posedge clk);
    #(PERIOD / 4);
  endtask

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    rst_n = 1'b0;
    cal_en = 1'b1;
    trim_ovr = 1'b0;
    trim_in = '0;
    clr = 1'b0;
    release dut.decision;
    dut.defaults();
  endtask

  task automatic release_reset();
    repeat (3) next_cycle();
    rst_n = 1'b1;
    release_cycle = cycle;
    done_cycle = -1;
    strobes = 0;
    search_clears = 0;
    selects = 0;
    out_of_sequence = 0;
    unknown = 0;
  endtask

  task automatic run_to_done();
    while (cal_done !== 1'b1 && cycle - release_cycle < LIMIT + 20) next_cycle();
    repeat (2) next_cycle();
  endtask

  // Votes of the five bits, MSB first; in each triple the first vote is bit 0.
  task automatic force_votes(input logic [2:0] bit4, bit3, bit2, bit1, bit0);
    votes[0] = bit4;
    votes[1] = bit3;
    votes[2] = bit2;
    votes[3] = bit1;
    votes[4] = bit0;
    forced_decision = 1'b0;
    force dut.decision = forced_decision;
  endtask

  // Every test of a finished search, whatever drove its decisions.
  task automatic check_done(input logic [4:0] expected, input int search_strobes);
    check(done_cycle >= 0, "no CAL_DONE");
    check(done_cycle < 0 || done_cycle - release_cycle <= LIMIT,
          $sformatf("CAL_DONE after %0d cycles, limit %0d", done_cycle - release_cycle, LIMIT));
    check(cal_done === 1'b1, $sformatf("CAL_DONE reads %b", cal_done));
    check(trim === expected, $sformatf("trim %0d, expected %0d", trim, expected));
    check(cal_fail === (expected == 5'd0 || expected == 5'd31),
          $sformatf("CAL_FAIL %b at code %0d", cal_fail, trim));
    check(strobes == search_strobes, $sformatf("%0d strobes, expected %0d", strobes, search_strobes));
    check(search_clears == 2 * search_strobes,
          $sformatf("%0d clear cycles in the search, expected %0d", search_clears, 2 * search_strobes));
    check(selects == 6 * search_strobes, $sformatf("%0d search cycles, expected %0d", selects, 6 * search_strobes));
    check(out_of_sequence == 0, $sformatf("%0d search cycles out of the decision sequence", out_of_sequence));
    check(unknown == 0, $sformatf("%0d cycles with unknown outputs", unknown));
  endtask

  task automatic report(input int expected, input int tolerance);
    cases++;
    if (tolerance == 0)
      $display("case %s: expected %0d, got %0d in %0d cycles", case_name, expected, trim, done_cycle - release_cycle);
    else
      $display("case %s: expected %0d +-%0d, got %0d in %0d cycles", case_name, expected, tolerance, trim,
               done_cycle - release_cycle);
  endtask

  // NULLS
  // A constant search table gives every decision the same residual, which the model holds in sensed.
  task automatic residual_at(input real ratio, output real residual);
    begin_case("reference");
    for (int code = 0; code < 32; code++) dut.set($sformatf("dac_search_%0d", code), ratio);
    release_reset();
    run_to_done();
    check(unknown == 0, $sformatf("%0d cycles with unknown outputs", unknown));
    residual = sensed;
  endtask

  // The search keeps a bit whose code reads under-compensated, so it ends on the highest code whose search
  // entry lies below the null. The search entries run half a step low, so a perfect search ends on the code
  // of the run table's null.
  task automatic place_null(input int null_code);
    for (int code = 0; code < 32; code++) begin
      dut.set($sformatf("dac_run_%0d", code), null_ratio * (1.0 + (code - null_code) * STEP));
      dut.set($sformatf("dac_search_%0d", code), null_ratio * (1.0 + (code - 0.5 - null_code) * STEP));
    end
  endtask

  task automatic search_null(input string name, input int null_code, input real noise, input int seed,
                             input int tolerance);
    begin_case(name);
    place_null(null_code);
    dut.set("noise", noise);
    dut.set("seed", seed);
    release_reset();
    run_to_done();
    if (tolerance == 0) begin
      check_done(5'(null_code), 15);
    end else begin
      check_done(trim, 15);
      check(trim >= null_code - tolerance && trim <= null_code + tolerance,
            $sformatf("trim %0d, more than %0d from the null %0d", trim, tolerance, null_code));
    end
    check(dac_code === trim, $sformatf("DAC code %0d after the search, trim %0d", dac_code, trim));
    report(null_code, tolerance);
  endtask

  task automatic search_votes(input string name, input logic [4:0] expected,
                              input logic [2:0] bit4, bit3, bit2, bit1, bit0);
    begin_case(name);
    force_votes(bit4, bit3, bit2, bit1, bit0);
    release_reset();
    run_to_done();
    check_done(expected, 15);
    report(expected, 0);
    release dut.decision;
  endtask

  // CASES
  initial begin
    real low, high, middle, slope;

    // REFERENCE
    residual_at(0.95, low);
    residual_at(1.08, high);
    case_name = "reference";
    check(low > 0.0 && high < 0.0, $sformatf("residual %g V at 0.95 and %g V at 1.08, no null between", low, high));
    slope = (high - low) / (1.08 - 0.95);
    if (slope >= 0.0) slope = -1.0;
    null_ratio = 0.95 - low / slope;
    residual_at(null_ratio, middle);
    null_ratio = null_ratio - middle / slope;
    step_residual = -slope * null_ratio * STEP;
    $display("reference: null at a DAC ratio of %.6f, %.1f uV of residual a step", null_ratio, step_residual * 1e6);

    // NULL AT EVERY CODE
    // CAL_FAIL flags a final code of 0 or 31, so the two end codes raise it though the null lies there.
    for (int code = 0; code < 32; code++) search_null($sformatf("null_%0d", code), code, 0.0, 1, 0);

    // DECISION NOISE
    // At a twentieth of a step, the nearest decision lies ten sigma from its null.
    search_null("noise_small_3", 3, 0.05 * step_residual, 101, 1);
    search_null("noise_small_17", 17, 0.05 * step_residual, 102, 1);
    search_null("noise_small_28", 28, 0.05 * step_residual, 103, 1);

    // At one step of noise the decision half a step from the null goes wrong in 23 % of the majorities,
    // the one 1.5 steps away in 1.3 % and the one 2.5 steps away in 0.01 %. One wrong majority a
    // distance d from the null leaves the code d + 0.5 off, so the search ends within two codes.
    search_null("noise_step_6", 6, step_residual, 201, 2);
    search_null("noise_step_13", 13, step_residual, 202, 2);
    search_null("noise_step_19", 19, step_residual, 203, 2);
    search_null("noise_step_25", 25, step_residual, 204, 2);

    // MAJORITY OF THREE
    // One vote of each three goes the other way, at every place in the three.
    search_votes("majority_22", 5'd22, 3'b101, 3'b010, 3'b110, 3'b011, 3'b100);
    search_votes("majority_9", 5'd9, 3'b010, 3'b101, 3'b001, 3'b100, 3'b011);

    // STUCK DECISION
    // A clipped read-out rails the search, and CAL_FAIL flags the railed code.
    search_votes("stuck_low", 5'd0, 3'b000, 3'b000, 3'b000, 3'b000, 3'b000);
    search_votes("stuck_high", 5'd31, 3'b111, 3'b111, 3'b111, 3'b111, 3'b111);

    // CAL_EN LOW
    begin_case("cal_en_low");
    place_null(25);
    cal_en = 1'b0;
    release_reset();
    while (cal_done !== 1'b1 && cycle - release_cycle < LIMIT + 20) begin
      check(dac_code === HOLD_CODE, $sformatf("DAC code %0d before CAL_DONE", dac_code));
      next_cycle();
    end
    repeat (2) next_cycle();
    check_done(HOLD_CODE, 0);
    check(dac_code === HOLD_CODE, $sformatf("DAC code %0d after CAL_DONE", dac_code));
    report(HOLD_CODE, 0);

    // TRIM_OVR IN THE SEARCH
    // The DAC takes TRIM_IN from the next edge, and the search goes on at that code. Bits 4 and 3 are
    // decided at the null 21 (16), bits 2 to 0 at code 5, below the null, so they are kept: 23.
    begin_case("trim_ovr_search");
    place_null(21);
    release_reset();
    while (strobes < 6 && cycle - release_cycle < LIMIT) next_cycle();
    trim_ovr = 1'b1;
    trim_in = 5'd5;
    next_cycle();
    while (cal_done !== 1'b1 && cycle - release_cycle < LIMIT + 20) begin
      check(dac_code === 5'd5, $sformatf("DAC code %0d under TRIM_OVR in the search", dac_code));
      next_cycle();
    end
    repeat (2) next_cycle();
    check_done(5'd23, 15);
    check(dac_code === 5'd5, $sformatf("DAC code %0d under TRIM_OVR after CAL_DONE", dac_code));
    report(23, 0);
    trim_in = 5'd12;
    next_cycle();
    check(dac_code === 5'd12, $sformatf("DAC code %0d one cycle after TRIM_IN went to 12", dac_code));
    trim_ovr = 1'b0;
    next_cycle();
    check(dac_code === trim, $sformatf("DAC code %0d one cycle after TRIM_OVR fell, trim %0d", dac_code, trim));

    // CLR HELD FROM RESET
    // CLR passes only once CAL_DONE is up, and then from the next edge.
    begin_case("clr_held");
    place_null(21);
    clr = 1'b1;
    release_reset();
    run_to_done();
    check_done(5'd21, 15);
    check(dut.clr_en === 1'b1, "CLR does not pass after CAL_DONE");
    report(21, 0);
    clr = 1'b0;
    next_cycle();
    check(dut.clr_en === 1'b0, "clear still on one cycle after CLR fell");

    // RST_N IN THE SEARCH
    // The reset is asynchronous, so every output takes its reset value before the next edge.
    begin_case("reset_in_search");
    place_null(9);
    release_reset();
    while (strobes < 8 && cycle - release_cycle < LIMIT) next_cycle();
    check(cal_done === 1'b0 && dut.cal_sel === 1'b1, "not in the search when RST_N falls");
    rst_n = 1'b0;
    #1;
    check(dac_code === HOLD_CODE && trim === 5'd0 && cal_done === 1'b0 && cal_fail === 1'b0,
          $sformatf("DAC code %0d trim %0d CAL_DONE %b CAL_FAIL %b right after RST_N fell",
                    dac_code, trim, cal_done, cal_fail));
    check(dut.clr_en === 1'b1 && dut.az_en === 1'b0 && dut.stb_en === 1'b0 && dut.cal_sel === 1'b0
          && dut.cal_pol === 1'b0,
          $sformatf("controls clr %b az %b stb %b sel %b pol %b right after RST_N fell",
                    dut.clr_en, dut.az_en, dut.stb_en, dut.cal_sel, dut.cal_pol));
    place_null(26);
    release_reset();
    run_to_done();
    check_done(5'd26, 15);
    report(26, 0);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // WATCHDOG
  initial begin
    #(PERIOD * 50000);
    $fatal(1, "cal_fsm_tb: ran past %0d cycles", 50000);
  end
endmodule
