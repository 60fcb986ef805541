.subckt clock_phases VDD VSS CLK CLR_EN AZ_EN STB_EN CAL_SEL CAL_POL P1 P1B P1E P1EB P2 P2B P2E P2EB
+ SIN SINB SCP SCPB SCN SCNB CLR CLRB AZ2 AZ3 STB RDB

* CLOCK INPUT
xclock_b clock_b CLK VDD VSS sg13g2_inv_2 $ light load on the CLK buffer
xclock clock clock_b VDD VSS sg13g2_inv_4 $ drives the phase delay and the read-out taps

* PHASE DELAY
* Every phase starts about 2.5 ns after CLK, so the read-out below can hold, strobe and decide between the
* CLK edge and the fall of P1E, before the next stage's switches kick the virtual ground.
xlag_1 lag_1 clock VDD VSS sg13g2_dlygate4sd3_1 $ long-channel delay, tracks the gap cells
xlag_2 lag_2 lag_1 VDD VSS sg13g2_dlygate4sd3_1 $ long-channel delay
xlag_3 lag_3 lag_2 VDD VSS sg13g2_dlygate4sd3_1 $ long-channel delay
xlag_4 lag_4 lag_3 VDD VSS sg13g2_dlygate4sd3_1 $ long-channel delay
xlag_5 lag_5 lag_4 VDD VSS sg13g2_dlygate4sd3_1 $ long-channel delay
xlag_6 lag_6 lag_5 VDD VSS sg13g2_dlygate4sd3_1 $ long-channel delay
xlag phase_clock lag_6 VDD VSS sg13g2_buf_4 $ both delay chains and their first cells

* EARLY AND LATE TAPS
* The gap is the delay of two dlygate4sd3 cells less one sd2 and two sd1 cells. The long-channel sd3 cells
* slow down less from ff to ss than short-channel gates, and the subtracted cells cancel part of what is left,
* so the gap moves by a factor of 1.45 over the corners instead of the 2.1 of a plain gate chain.
xearly_1 early_1 phase_clock VDD VSS sg13g2_dlygate4sd2_1 $ subtracted from the gap, sets its spread over corners
xearly_2 early_2 early_1 VDD VSS sg13g2_dlygate4sd1_1 $ subtracted from the gap
xearly_3 early_3 early_2 VDD VSS sg13g2_dlygate4sd1_1 $ subtracted from the gap
xearly_4 early_4 early_3 VDD VSS sg13g2_inv_2 $ FO2 into the tap driver
xearly tap_early early_4 VDD VSS sg13g2_inv_4 $ three core gates and the late branch
xlate_1 late_1 early_3 VDD VSS sg13g2_inv_1 $ weaker than early_4 by design: the early-to-late delay
xlate tap_late late_1 VDD VSS sg13g2_inv_4 $ six core gates

* DELAYED TAPS
xdelay_1 delay_1 phase_clock VDD VSS sg13g2_dlygate4sd3_1 $ long-channel delay, most of the gap
xdelay_2 delay_2 delay_1 VDD VSS sg13g2_dlygate4sd3_1 $ long-channel delay, most of the gap
xdelay_3 delay_3 delay_2 VDD VSS sg13g2_inv_1 $ trims the gap centre, minimum size
xdelay_4 delay_4 delay_3 VDD VSS sg13g2_inv_1 $ trims the gap centre, minimum size
xdelay_5 delay_5 delay_4 VDD VSS sg13g2_inv_1 $ trims the gap centre, minimum size
xdelay tap_delay delay_5 VDD VSS sg13g2_inv_2 $ four core gates and the gate tap
* The gated phases start from this later tap, well after the calibration outputs have settled, so a control
* that changes early in phi1 never lets one of them glitch high.
xgate tap_gate tap_delay VDD VSS sg13g2_dlygate4sd3_1 $ gated phases rise 1.1 to 2 ns after CLK falls

* CONTROLS
xcal_sel_b cal_sel_b CAL_SEL VDD VSS sg13g2_inv_1 $ two gate inputs
xcal_pol_b cal_pol_b CAL_POL VDD VSS sg13g2_inv_1 $ one gate input
xclr_en_b clr_en_b CLR_EN VDD VSS sg13g2_inv_1 $ one gate input
xaz_en_b az_en_b AZ_EN VDD VSS sg13g2_inv_1 $ one gate input
xstb_en_b stb_en_b STB_EN VDD VSS sg13g2_inv_1 $ one gate input

* PHASE CORES
* The tap that arrives last sits on the input next to the output of each gate.
xcore_p1e core_p1e tap_early tap_delay VDD VSS sg13g2_nor2_2 $ two driver branches
xcore_p1 core_p1 tap_late tap_delay VDD VSS sg13g2_nor2_2 $ same gate as the early core
xcore_p2e core_p2e tap_delay tap_early VDD VSS sg13g2_nand2_2 $ two driver branches
xcore_p2 core_p2 tap_delay tap_late VDD VSS sg13g2_nand2_2 $ same gate as the early core
xcore_sin core_sin tap_late CAL_SEL tap_gate VDD VSS sg13g2_nor3_2 $ two driver branches
xcore_scp core_scp tap_late cal_sel_b CAL_POL tap_gate VDD VSS sg13g2_nor4_1 $ light branches
xcore_scn core_scn tap_late cal_sel_b cal_pol_b tap_gate VDD VSS sg13g2_nor4_1 $ light branches
xcore_clr core_clr tap_late clr_en_b tap_gate VDD VSS sg13g2_nor3_1 $ light branches

* P1 DRIVERS
xp1_pre p1_pre core_p1 VDD VSS sg13g2_inv_2 $ FO8 into the driver
xp1_drive P1 p1_pre VDD VSS sg13g2_inv_16 $ 210 fF of gates and wire
xp1b_pre1 p1b_pre1 core_p1 VDD VSS sg13g2_inv_1 $ three stages, sized to track the two of P1
xp1b_pre2 p1b_pre2 p1b_pre1 VDD VSS sg13g2_inv_2 $ FO4 into the driver
xp1b_drive P1B p1b_pre2 VDD VSS sg13g2_inv_8 $ 120 fF of gates and wire

* P1E DRIVERS
xp1e_pre p1e_pre core_p1e VDD VSS sg13g2_inv_1 $ FO8, holds P1E back to its complement
xp1e_drive P1E p1e_pre VDD VSS sg13g2_inv_8 $ 120 fF of gates and wire
xp1eb_pre1 p1eb_pre1 core_p1e VDD VSS sg13g2_inv_2 $ FO3 into the next stage
xp1eb_pre2_a p1eb_pre2 p1eb_pre1 VDD VSS sg13g2_inv_4 $ with the inv_2 beside it, FO4 into the driver
xp1eb_pre2_b p1eb_pre2 p1eb_pre1 VDD VSS sg13g2_inv_2 $ makes the stage six units wide
xp1eb_drive P1EB p1eb_pre2 VDD VSS sg13g2_inv_16 $ 165 fF of PMOS gates and wire

* P2 DRIVERS
xp2_pre1 p2_pre1 core_p2 VDD VSS sg13g2_inv_2 $ three stages for the heaviest line
xp2_pre2 p2_pre2 p2_pre1 VDD VSS sg13g2_inv_8 $ FO4 into the driver pair
xp2_drive_a P2 p2_pre2 VDD VSS sg13g2_inv_16 $ with its twin, 310 fF of gates and wire
xp2_drive_b P2 p2_pre2 VDD VSS sg13g2_inv_16 $ second half of the driver
xp2b_pre p2b_pre core_p2 VDD VSS sg13g2_inv_1 $ FO8, slows P2B to P2
xp2b_drive P2B p2b_pre VDD VSS sg13g2_inv_8 $ 115 fF of gates and wire

* P2E DRIVERS
xp2e_pre1 p2e_pre1 core_p2e VDD VSS sg13g2_inv_1 $ three stages, sized to track P2EB
xp2e_pre2 p2e_pre2 p2e_pre1 VDD VSS sg13g2_inv_1 $ FO6 into the driver
xp2e_drive_a P2E p2e_pre2 VDD VSS sg13g2_inv_4 $ with the inv_2 beside it, 70 fF of gates and wire
xp2e_drive_b P2E p2e_pre2 VDD VSS sg13g2_inv_2 $ makes the driver six units wide
xp2eb_pre p2eb_pre core_p2e VDD VSS sg13g2_inv_2 $ FO8 into the driver
xp2eb_drive P2EB p2eb_pre VDD VSS sg13g2_inv_16 $ 165 fF of PMOS gates and wire

* SIN DRIVERS
xsin_pre sin_pre core_sin VDD VSS sg13g2_inv_2 $ FO8 into the driver
xsin_drive SIN sin_pre VDD VSS sg13g2_inv_16 $ 195 fF of input-switch gates and wire
xsinb_pre1 sinb_pre1 core_sin VDD VSS sg13g2_inv_1 $ three stages, sized to track SIN
xsinb_pre2 sinb_pre2 sinb_pre1 VDD VSS sg13g2_inv_2 $ FO4 into the driver
xsinb_drive SINB sinb_pre2 VDD VSS sg13g2_inv_8 $ 115 fF of gates and wire

* SCP DRIVERS
xscp_pre1 scp_pre1 core_scp VDD VSS sg13g2_inv_1 $ four light stages, so the line falls with P1
xscp_pre2 scp_pre2 scp_pre1 VDD VSS sg13g2_inv_1 $ delay stage, minimum
xscp_pre3 scp_pre3 scp_pre2 VDD VSS sg13g2_inv_1 $ delay stage, minimum
xscp_drive SCP scp_pre3 VDD VSS sg13g2_inv_2 $ 20 fF of gates and wire
xscpb_pre1 scpb_pre1 core_scp VDD VSS sg13g2_inv_1 $ light line, minimum
xscpb_pre2 scpb_pre2 scpb_pre1 VDD VSS sg13g2_inv_1 $ light line, minimum
xscpb_drive SCPB scpb_pre2 VDD VSS sg13g2_inv_2 $ 30 fF of gates and wire

* SCN DRIVERS
xscn_pre1 scn_pre1 core_scn VDD VSS sg13g2_inv_1 $ four light stages, so the line falls with P1
xscn_pre2 scn_pre2 scn_pre1 VDD VSS sg13g2_inv_1 $ delay stage, minimum
xscn_pre3 scn_pre3 scn_pre2 VDD VSS sg13g2_inv_1 $ delay stage, minimum
xscn_drive SCN scn_pre3 VDD VSS sg13g2_inv_2 $ 20 fF of gates and wire
xscnb_pre1 scnb_pre1 core_scn VDD VSS sg13g2_inv_1 $ light line, minimum
xscnb_pre2 scnb_pre2 scnb_pre1 VDD VSS sg13g2_inv_1 $ light line, minimum
xscnb_drive SCNB scnb_pre2 VDD VSS sg13g2_inv_2 $ 30 fF of gates and wire

* CLR DRIVERS
xclr_pre clr_pre core_clr VDD VSS sg13g2_inv_2 $ FO4 into the driver
xclr_drive CLR clr_pre VDD VSS sg13g2_inv_8 $ 90 fF of gates and wire
xclrb_pre1 clrb_pre1 core_clr VDD VSS sg13g2_inv_1 $ three light stages track CLR
xclrb_pre2 clrb_pre2 clrb_pre1 VDD VSS sg13g2_inv_2 $ FO2 into the driver
xclrb_drive CLRB clrb_pre2 VDD VSS sg13g2_inv_4 $ 60 fF of gates and wire

* READ-OUT TAPS
* These follow CLK without the phase delay. In the auto-zero cycle stage 2 is released first, fully off
* before the hold switch starts to open so that both cycles take the hold's charge alike, then the hold
* opens, then stage 3 and the latch input are released. In the strobe cycle the latch is clocked from the
* same late tap and released by the gate tap in phi2, so the latch holds its decision in phi1. The enables
* change early in phi1, and a tap of the phase delay (for the auto-zero lines) or the gate tap (for STB)
* keeps every read-out line low until then, so no runt pulse reaches the preamplifier or the latch.
xread_late_1 read_late_1 clock VDD VSS sg13g2_dlygate4sd3_1 $ stage 2 settles on the held value meanwhile
xread_late_2 read_late_2 read_late_1 VDD VSS sg13g2_dlygate4sd3_1 $ stage 2 settles on the held value meanwhile
xread_late_b read_late_b read_late_2 VDD VSS sg13g2_inv_1 $ one gate input
xread_1 read_1 clock VDD VSS sg13g2_inv_1 $ six inverters after the stage-2 release
xread_2 read_2 read_1 VDD VSS sg13g2_inv_1 $ six inverters after the stage-2 release
xread_3 read_3 read_2 VDD VSS sg13g2_inv_1 $ six inverters after the stage-2 release
xread_4 read_4 read_3 VDD VSS sg13g2_inv_1 $ six inverters after the stage-2 release
xread_5 read_5 read_4 VDD VSS sg13g2_inv_1 $ six inverters after the stage-2 release
xread_6 read_6 read_5 VDD VSS sg13g2_inv_1 $ six inverters after the stage-2 release
xread RDB read_6 VDD VSS sg13g2_inv_2 $ hold gate and wire
xcore_az2 core_az2 az_en_b clock lag_3 VDD VSS sg13g2_nor3_1 $ released one gate after CLK
xaz2_pre az2_pre core_az2 VDD VSS sg13g2_inv_1 $ light line, minimum
xaz2_drive AZ2 az2_pre VDD VSS sg13g2_inv_2 $ two small switches and wire
xcore_az3 core_az3 az_en_b read_late_2 lag_3 VDD VSS sg13g2_nor3_1 $ released from the late tap
xaz3_pre az3_pre core_az3 VDD VSS sg13g2_inv_1 $ light line, minimum
xaz3_drive AZ3 az3_pre VDD VSS sg13g2_inv_2 $ four small switches and wire
xcore_stb core_stb stb_en_b read_late_b tap_gate VDD VSS sg13g2_nor3_1 $ rises with the late tap, falls with the gate tap
xstb_pre stb_pre core_stb VDD VSS sg13g2_inv_1 $ light line, minimum
xstb_drive STB stb_pre VDD VSS sg13g2_inv_4 $ latch clock and wire, fast edge for the decision

* WIRE LOAD
xcw_p1 P1 VSS cparasitic c=30f $ route over both networks, the load and the CMFB
xcw_p1b P1B VSS cparasitic c=30f $ route over both networks, the load and the CMFB
xcw_p1e P1E VSS cparasitic c=30f $ route over both networks and the load
xcw_p1eb P1EB VSS cparasitic c=30f $ route over both networks and the load
xcw_p2 P2 VSS cparasitic c=30f $ route over both networks, the load and the CMFB
xcw_p2b P2B VSS cparasitic c=30f $ route over both networks, the load and the CMFB
xcw_p2e P2E VSS cparasitic c=30f $ route over both networks and the load
xcw_p2eb P2EB VSS cparasitic c=30f $ route over both networks and the load
xcw_sin SIN VSS cparasitic c=20f $ route over both networks
xcw_sinb SINB VSS cparasitic c=20f $ route over both networks
xcw_scp SCP VSS cparasitic c=10f $ route over both networks
xcw_scpb SCPB VSS cparasitic c=10f $ route over both networks
xcw_scn SCN VSS cparasitic c=10f $ route over both networks
xcw_scnb SCNB VSS cparasitic c=10f $ route over both networks
xcw_clr CLR VSS cparasitic c=20f $ route over both networks
xcw_clrb CLRB VSS cparasitic c=20f $ route over both networks
xcw_az2 AZ2 VSS cparasitic c=20f $ route to the preamplifier
xcw_az3 AZ3 VSS cparasitic c=20f $ route to the preamplifier
xcw_rdb RDB VSS cparasitic c=10f $ route to the hold gate
xcw_stb STB VSS cparasitic c=10f $ route to the latch
.ends clock_phases
