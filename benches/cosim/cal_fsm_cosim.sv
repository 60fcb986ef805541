// Flat ports of cal_fsm for ngspice's d_cosim, one input and one output vector.
`timescale 1ns / 1ps

module cal_fsm_cosim (
  input  logic [10:0] pins_in,   // clk rst_n cal_en trim_ovr trim_in[4:0] clr decision
  output logic [16:0] pins_out   // dac_code[4:0] trim[4:0] cal_done cal_fail clr_en az_en stb_en cal_sel cal_pol
);

  cal_fsm fsm (
    .clk      (pins_in[10]),
    .rst_n    (pins_in[9]),
    .cal_en   (pins_in[8]),
    .trim_ovr (pins_in[7]),
    .trim_in  (pins_in[6:2]),
    .clr      (pins_in[1]),
    .decision (pins_in[0]),
    .dac_code (pins_out[16:12]),
    .trim     (pins_out[11:7]),
    .cal_done (pins_out[6]),
    .cal_fail (pins_out[5]),
    .clr_en   (pins_out[4]),
    .az_en    (pins_out[3]),
    .stb_en   (pins_out[2]),
    .cal_sel  (pins_out[1]),
    .cal_pol  (pins_out[0])
  );

endmodule
