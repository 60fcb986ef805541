// Calibration with the receiver's CLR held high from reset to the end, against a comparator model.
`timescale 1ns / 1ps

module cal_fsm_clr_held_tb;
  localparam int TARGET = 21;
  localparam int LIMIT = 400;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [4:0] dac_code, trim;
  logic       cal_done, cal_fail, clr_en, az_en, stb_en, cal_sel, cal_pol;
  logic       decision;
  int         cycle = 0, release_cycle = -1, done_cycle = -1;
  int         clears_in_search = 0, strobes = 0, failures = 0, unknown = 0;

  cal_fsm dut (
    .clk(clk), .rst_n(rst_n), .cal_en(1'b1), .trim_ovr(1'b0), .trim_in(5'd0), .clr(1'b1),
    .decision(decision), .dac_code(dac_code), .trim(trim), .cal_done(cal_done), .cal_fail(cal_fail),
    .clr_en(clr_en), .az_en(az_en), .stb_en(stb_en), .cal_sel(cal_sel), .cal_pol(cal_pol)
  );

  // COMPARATOR MODEL
  // A code at or below the target leaves the main pair under-compensated.
  assign decision = dac_code <= TARGET;

  always #12.5 clk = ~clk;

  // Each output alone and bit by bit, since in Icarus 13 $isunknown of a concatenation can read 1 on known
  // bits, depending on the code around it.
  function automatic bit known(input logic [4:0] value);
    for (int index = 0; index < 5; index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1) return 1'b0;
    return 1'b1;
  endfunction

  initial begin
    repeat (3) @(posedge clk);
    #3 rst_n = 1'b1;
    release_cycle = cycle;
  end

  always @(posedge clk) begin
    cycle <= cycle + 1;
    if (rst_n && !(known(dac_code) && known(trim) && known(cal_done) && known(cal_fail) && known(clr_en)
                   && known(az_en) && known(stb_en) && known(cal_sel) && known(cal_pol)))
      unknown <= unknown + 1;
    if (cal_sel && clr_en) clears_in_search <= clears_in_search + 1;
    if (stb_en) strobes <= strobes + 1;
    if (cal_done && done_cycle < 0) done_cycle <= cycle;
  end

  initial begin
    wait (cal_done === 1'b1 || cycle >= LIMIT);
    repeat (4) @(posedge clk);
    // CLR passes to the switches only once calibration is done.
    if (!clr_en) begin $display("FAIL: CLR does not pass after calibration"); failures++; end
    if (done_cycle < 0) begin $display("FAIL: no CAL_DONE within %0d cycles", LIMIT); failures++; end
    if (trim !== 5'(TARGET)) begin $display("FAIL: code %0d, expected %0d", trim, TARGET); failures++; end
    if (cal_fail !== 1'b0) begin $display("FAIL: CAL_FAIL raised"); failures++; end
    if (clears_in_search != 30) begin
      $display("FAIL: %0d clear cycles during the search, expected 30", clears_in_search); failures++;
    end
    if (strobes != 15) begin $display("FAIL: %0d strobes, expected 15", strobes); failures++; end
    if (unknown != 0) begin $display("FAIL: %0d cycles with unknown outputs", unknown); failures++; end
    $display("done_cycles = %0d", done_cycle - release_cycle);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
