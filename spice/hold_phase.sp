.subckt hold_phase VDD VSS P2 VBP RSTB HOLD HOLDB

* DELAYED RELEASE
* HOLD rises with P2 and falls about 4 ns into phi1, so the preamplifier's hold switch also stays open
* through the kick that the loads put on the virtual ground when phi1 starts. The ramp is charged by a
* copy of the OTA current-source bias, so the delay follows IREF rather than the corner.
xm_reset ramp P2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clears the ramp within 50 ps of P2
xm_source ramp VBP VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 3 uA at the OTA source density
* The bias is off in reset, so the ramp is parked at VDD there and never floats.
xm_park ramp RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, off once running
xc_ramp ramp VSS cap_cmim w=3.6u l=3.6u ; 19 fF, 0.6 V in about 4 ns at 3 uA

* DRIVERS
xhold HOLD ramp VDD VSS sg13g2_inv_1 ; the ramp crosses its threshold once
xholdb HOLDB HOLD VDD VSS sg13g2_inv_1 ; two half-size dummy switches

* WIRE LOAD
xcw_hold HOLD VSS cparasitic c=10f ; route to the four hold switches
xcw_holdb HOLDB VSS cparasitic c=10f ; route to the dummies
.ends hold_phase
