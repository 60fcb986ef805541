// Drives the integrator model from a stimulus file, one line a clock cycle, and records each cycle.
`timescale 1ns / 1ps

module model_tb;
  localparam real PERIOD = 25.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1, cal_en = 1'b0, trim_ovr = 1'b0, clr = 1'b0;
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

  string stimulus, records;
  int    input_file, output_file, cycle, count, reset_in, enable_in, override_in, code_in, clear_in;
  real   level_in, feedback;

  // Line n holds the controls from a quarter period after rising edge n - 1, through the start of
  // phi1 where the logic takes them, and the input that rising edge n samples.
  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "model_tb: no +stimulus=FILE");
    if (!$value$plusargs("records=%s", records)) $fatal(1, "model_tb: no +records=FILE");
    // +feedback=K closes a loop as a filter would: the input less K times the last sampled output.
    if (!$value$plusargs("feedback=%g", feedback)) feedback = 0.0;
    input_file = $fopen(stimulus, "r");
    output_file = $fopen(records, "w");
    if (input_file == 0 || output_file == 0) $fatal(1, "model_tb: can't open the stimulus or the records");
    $fdisplay(output_file, "cycle vin vout vout_replica vg_main vg_replica code search clear decision sensed trim cal_done cal_fail");

    // A falling RST_N at time zero applies the logic's asynchronous reset before the first edge.
    rst_n = 1'b0;
    cycle = 0;
    while (!$feof(input_file)) begin
      count = $fscanf(input_file, "%d %d %d %d %d %g\n", reset_in, enable_in, override_in, code_in, clear_in, level_in);
      if (count != 6) $fatal(1, "model_tb: line %0d of %s is not six fields", cycle + 1, stimulus);
      #(PERIOD / 4);
      rst_n = reset_in[0];
      cal_en = enable_in[0];
      trim_ovr = override_in[0];
      trim_in = code_in[4:0];
      clr = clear_in[0];
      vin = level_in - feedback * vout;
      #(PERIOD / 4) clk = 1'b0;
      #(PERIOD / 2) clk = 1'b1;
      #0.001;
      $fdisplay(output_file, "%0d %.9e %.9e %.9e %.9e %.9e %0d %0d %0d %0d %.9e %0d %0d %0d", cycle, vin, vout, vout_replica,
                vg_main, vg_replica, dut.code, dut.search, dut.clr_en, decision, sensed, trim, cal_done, cal_fail);
      cycle++;
    end
    $fclose(output_file);
    $finish;
  end
endmodule
