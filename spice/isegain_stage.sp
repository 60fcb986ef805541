.subckt isegain_stage VDD VSS IREF CLK RST_N CAL_EN TRIM_OVR TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 CLR
+ VINP VINN VOUTP VOUTN VCM TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_DONE CAL_FAIL

* RESET
xrstinv rst RST_N VDD VSS sg13g2_inv_2
xrstbuf rstb rst VDD VSS sg13g2_inv_2

* BIAS
xbias VDD VSS IREF rstb rst vbn vbnc vbp vbpc vbcm vcmi VCM vcalp vcaln bias

* OTAS AND TRIM
xcore VDD VSS vgmp vgmn vgrp vgrn vcmi VOUTP VOUTN voutrp voutrn vbn vbnc vbpc vcmfbm vcmfbr tail2 ota_core
xdac VDD VSS tail2 vbn dac0 dac1 dac2 dac3 dac4 cal_sel trim_dac
xcmfbm VDD VSS VOUTP VOUTN vcmfbm VCM vbcm p1 p1b p2 p2b rst rstb sc_cmfb
xcmfbr VDD VSS voutrp voutrn vcmfbr VCM vbcm p1 p1b p2 p2b rst rstb sc_cmfb

* SWITCHED-CAPACITOR NETWORKS
* The main copy's tie is a dummy with every plate at VCMI; the replica's samples the main output.
xnetm VDD VSS VINP VINN vcalp vcaln VCM vcmi vgmp vgmn VOUTP VOUTN vcmi vcmi vcmi vcmi
+ p1 p1b p1e p1eb p2 p2b p2e p2eb sin sinb scp scpb scn scnb clrp clrpb rst rstb sc_network
xnetr VDD VSS VINP VINN vcalp vcaln VCM vcmi vgrp vgrn voutrp voutrn VOUTP VOUTN voutrp voutrn
+ p1 p1b p1e p1eb p2 p2b p2e p2eb sin sinb scp scpb scn scnb clrp clrpb rst rstb sc_network
xloadr VDD VSS voutrp voutrn VCM vcmi p1 p1b p1e p1eb p2 p2b p2e p2eb sc_load

* CLOCKS
xclk VDD VSS CLK clr_en az_en stb_en cal_sel cal_pol p1 p1b p1e p1eb p2 p2b p2e p2eb
+ sin sinb scp scpb scn scnb clrp clrpb az2 az3 stb rdb clock_phases

* CALIBRATION READ-OUT
xhold VDD VSS rdb p1b vbp rstb az_en stb_en hold holdb hold_phase
xpre VDD VSS vgmp vgmn prep pren vbn vbp az2 az3 hold holdb cal_preamp
xlatch VDD VSS prep pren stb decision decisionb strongarm

* LOGIC
* cal_fsm runs in Icarus through d_cosim, clocked at the start of phi1. Its outputs are inverted in
* the digital domain, bridged, and inverted back by a kit inverter, so a transistor drives every control.
xfsmclk fsm_clk CLK VDD VSS sg13g2_inv_1
xdecbuf decision_buf decision VDD VSS sg13g2_buf_1
ain [fsm_clk RST_N CAL_EN TRIM_OVR TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 CLR decision_buf]
+ [d_clk d_rst_n d_cal_en d_trim_ovr d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_clr d_decision] isegain_logic_in
afsm [d_clk d_rst_n d_cal_en d_trim_ovr d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_clr d_decision]
+ [d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_done d_fail
+ d_clr_en d_az_en d_stb_en d_cal_sel d_cal_pol] isegain_fsm
aout [~d_dac4 ~d_dac3 ~d_dac2 ~d_dac1 ~d_dac0 ~d_trim4 ~d_trim3 ~d_trim2 ~d_trim1 ~d_trim0 ~d_done ~d_fail
+ ~d_clr_en ~d_az_en ~d_stb_en ~d_cal_sel ~d_cal_pol]
+ [dac4b dac3b dac2b dac1b dac0b trim4b trim3b trim2b trim1b trim0b doneb failb
+ clr_enb az_enb stb_enb cal_selb cal_polb] isegain_logic_out

* CONTROL DRIVERS
xdac4 dac4 dac4b VDD VSS sg13g2_inv_1
xdac3 dac3 dac3b VDD VSS sg13g2_inv_1
xdac2 dac2 dac2b VDD VSS sg13g2_inv_1
xdac1 dac1 dac1b VDD VSS sg13g2_inv_1
xdac0 dac0 dac0b VDD VSS sg13g2_inv_1
xclren clr_en clr_enb VDD VSS sg13g2_inv_1
xazen az_en az_enb VDD VSS sg13g2_inv_1
xstben stb_en stb_enb VDD VSS sg13g2_inv_1
xcalsel cal_sel cal_selb VDD VSS sg13g2_inv_1
xcalpol cal_pol cal_polb VDD VSS sg13g2_inv_1

* STATUS OUTPUTS
xtrim4 TRIM4 trim4b VDD VSS sg13g2_inv_1
xtrim3 TRIM3 trim3b VDD VSS sg13g2_inv_1
xtrim2 TRIM2 trim2b VDD VSS sg13g2_inv_1
xtrim1 TRIM1 trim1b VDD VSS sg13g2_inv_1
xtrim0 TRIM0 trim0b VDD VSS sg13g2_inv_1
xdone CAL_DONE doneb VDD VSS sg13g2_inv_1
xfail CAL_FAIL failb VDD VSS sg13g2_inv_1
.ends isegain_stage

* BRIDGES
* Thresholds at mid-supply; the FSM's clock-to-output delay is the d_cosim delay of 0.3 ns.
.model isegain_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model isegain_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model isegain_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm_cosim.vvp"] delay=300p
