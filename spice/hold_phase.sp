.subckt hold_phase VDD VSS RDB P1B VBP RSTB AZ_EN STB_EN HOLD HOLDB

* BLANKING RAMP
* The ramp is cleared while P1 is low and charged from the rise of P1 by a copy of the OTA current-source
* bias, so the hold stays open through the kick that the next stage puts on the outputs when phi1 starts,
* for a time that follows IREF rather than the corner.
xm_reset ramp P1B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ clears the ramp within 50 ps
xm_source ramp VBP VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 3 uA at the OTA source density
* The bias is off in reset, so the ramp is parked at VDD there and never floats.
xm_park ramp RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, off once running
xc_ramp ramp VSS cap_cmim w=2.6u l=2.6u $ 14 fF with the gates, 0.6 V in about 3 ns at 3 uA: the next stage's kick has decayed

* HOLD
* HOLD rises with RDB at the end of phi1 and falls once the ramp has crossed, in the auto-zero and strobe
* cycles only. The hold stays open through the clears and steps between them, so the floating coupling
* nodes never follow the large swings of those cycles and each sample starts from the one before.
xramp_b ramp_b ramp VDD VSS sg13g2_inv_1 $ the ramp crosses its threshold once
xramp_done ramp_done ramp_b VDD VSS sg13g2_inv_1 $ minimum
xtrack track AZ_EN STB_EN VDD VSS sg13g2_or2_1 $ one gate input
xhold_core hold_core RDB ramp_done track VDD VSS sg13g2_nand3_1 $ light load
xhold_pre hold_pre hold_core VDD VSS sg13g2_inv_2 $ FO4 into the driver
xhold HOLD hold_pre VDD VSS sg13g2_inv_4 $ two hold switches
xholdb HOLDB HOLD VDD VSS sg13g2_inv_1 $ two half-size dummy switches, after the hold switches

* WIRE LOAD
xcw_hold HOLD VSS cparasitic c=10f $ route to the hold switches
xcw_holdb HOLDB VSS cparasitic c=10f $ route to the dummies
.ends hold_phase
