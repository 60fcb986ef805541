// Outputs of cal_fsm after reset release, at every clock edge, for each setting of CAL_EN and TRIM_OVR.
`timescale 1ns / 1ps

module cal_fsm_reset_tb;
  localparam int CYCLES = 240;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en = 1'b0;
  logic       trim_ovr = 1'b0;
  logic [4:0] trim_in = 5'd9;
  logic       clr = 1'b0;
  logic       decision = 1'b0;
  logic [4:0] dac_code, trim;
  logic       cal_done, cal_fail, clr_en, az_en, stb_en, cal_sel, cal_pol;
  logic [16:0] outputs;
  logic       sampling = 1'b0;
  int         cycle = 0, samples = 0, unknown = 0;

  cal_fsm dut (
    .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .trim_ovr(trim_ovr), .trim_in(trim_in), .clr(clr),
    .decision(decision), .dac_code(dac_code), .trim(trim), .cal_done(cal_done), .cal_fail(cal_fail),
    .clr_en(clr_en), .az_en(az_en), .stb_en(stb_en), .cal_sel(cal_sel), .cal_pol(cal_pol)
  );

  assign outputs = {dac_code, trim, cal_done, cal_fail, clr_en, az_en, stb_en, cal_sel, cal_pol};

  always #12.5 clk = ~clk;

  // Bit by bit, since Icarus 13 can read $isunknown of a concatenation as 1 on known bits.
  function automatic bit any_unknown(logic [16:0] value);
    for (int index = 0; index < $bits(value); index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1) return 1'b1;
    return 1'b0;
  endfunction

  // DEFINED INPUTS
  // Decision and CLR follow fixed patterns, so that the search takes both branches.
  always @(negedge clk) begin
    cycle <= cycle + 1;
    decision <= cycle[1] ^ cycle[3];
    clr <= cycle[2] & cycle[4];
  end

  // SAMPLES
  always @(clk) begin
    if (sampling) begin
      samples++;
      if (any_unknown(outputs)) begin
        unknown++;
        if (unknown <= 10)
          $display("unknown at %0t: cal_en %b trim_ovr %b dac_code %b trim %b cal_done %b cal_fail %b clr_en %b az_en %b stb_en %b cal_sel %b cal_pol %b",
                   $time, cal_en, trim_ovr, dac_code, trim, cal_done, cal_fail, clr_en, az_en, stb_en, cal_sel, cal_pol);
      end
    end
  end

  // CASES
  initial begin
    for (int setting = 0; setting < 4; setting++) begin
      sampling = 1'b0;
      rst_n = 1'b0;
      cal_en = setting[0];
      trim_ovr = setting[1];
      repeat (3) @(posedge clk);
      #3 rst_n = 1'b1;
      sampling = 1'b1;
      repeat (CYCLES) @(posedge clk);
      #3;
      if (cal_done !== 1'b1) $display("note: cal_en %b trim_ovr %b ends before CAL_DONE", cal_en, trim_ovr);
    end
    sampling = 1'b0;
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
