* Whole-stage testbench body; stage.sp, stage60.sp and stage300.sp set period and cycles first.
* Trapezoidal integration with KLU takes about 0.7 of the CPU time of gear with the default solver here
* (16-cycle probe at tt_1v20_27). The measurement-floor test holds these options to its limit as well.
.options klu method=trap

.include ../spice/isegain_stage.sp
.include ../spice/bias.sp
.include ../spice/ota_main.sp
.include ../spice/ota_replica.sp
.include ../spice/ota_core.sp
.include ../spice/trim_dac.sp
.include ../spice/sc_cmfb.sp
.include ../spice/sc_network.sp
.include ../spice/sc_load.sp
.include ../spice/clock_phases.sp
.include ../spice/cal_preamp.sp
.include ../spice/strongarm.sp
.include ../spice/hold_phase.sp

* SCHEDULE (in clock periods; sample n is taken at the rising CLK edge n, the end of a phi1)
.param edge=50p
* After each clear the input stays at zero for clear_wait transfers, so the transfer that rebuilds the
* virtual grounds' offset charge is not part of a level pair.
* The deck sets calibrate and forced_code. With calibrate=0, CAL_EN is low and TRIM_OVR holds forced_code
* from reset, so one staircase after the settle wait reads the error at that code.
.param release=8
.param clear_wait=4
.param first_clear={release+(calibrate ? 178 : 90)}
.param override={calibrate ? first_clear+clear_wait+23 : 0}
.param second_clear={first_clear+clear_wait+26}
.param third_clear={second_clear+clear_wait+26}
.param vstep=0.4

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
vvss vss 0 0
* The reference current flows into IREF, the drain of the bias block's NMOS diode.
iiref vdd iref_src 10u
riref vdd iref_src 10meg
* The receiver's reference current reaches the pin through its own wiring.
rirefpin iref_src iref 1k

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 50

* CONTROL INPUTS
vrst rst_src 0 pwl(0 0 {release*period+period/4} 0 {release*period+period/4+100p} {vdd})
rrst rst_src rst_n 1k
vcalen calen_src 0 {calibrate*vdd}
rcalen calen_src cal_en 1k
vovr ovr_src 0 pwl(0 0 {override*period+period/4} 0 {override*period+period/4+100p} {vdd}
+ {(third_clear-3)*period+period/4} {vdd} {(third_clear-3)*period+period/4+100p} 0)
rovr ovr_src trim_ovr 1k
vtrim4 trim_in4 0 {vdd*(floor(forced_code/16)-2*floor(forced_code/32))}
vtrim3 trim_in3 0 {vdd*(floor(forced_code/8)-2*floor(forced_code/16))}
vtrim2 trim_in2 0 {vdd*(floor(forced_code/4)-2*floor(forced_code/8))}
vtrim1 trim_in1 0 {vdd*(floor(forced_code/2)-2*floor(forced_code/4))}
vtrim0 trim_in0 0 {vdd*(forced_code-2*floor(forced_code/2))}
vclr clr_src 0 pwl(0 0
+ {(first_clear-1)*period+period/4} 0 {(first_clear-1)*period+period/4+100p} {vdd}
+ {first_clear*period+period/4} {vdd} {first_clear*period+period/4+100p} 0
+ {(second_clear-1)*period+period/4} 0 {(second_clear-1)*period+period/4+100p} {vdd}
+ {second_clear*period+period/4} {vdd} {second_clear*period+period/4+100p} 0
+ {(third_clear-1)*period+period/4} 0 {(third_clear-1)*period+period/4+100p} {vdd}
+ {third_clear*period+period/4} {vdd} {third_clear*period+period/4+100p} 0)
rclr clr_src clr 1k

* INPUT STAIRCASE
* Five steps down, ten up and five down after each wait. The input changes 3/8 of a period after each rising
* CLK edge, in the stage's own phi2, which follows CLK by the phase delay.
.param s1={first_clear-1+clear_wait} s2={second_clear-1+clear_wait} s3={third_clear-1+clear_wait}
.param tq={3*period/8}
vstair stair 0 pwl(0 0
+ {s1*period+tq} 0 {s1*period+tq+100p} {-vstep} {(s1+5)*period+tq} {-vstep} {(s1+5)*period+tq+100p} {vstep}
+ {(s1+15)*period+tq} {vstep} {(s1+15)*period+tq+100p} {-vstep} {(s1+20)*period+tq} {-vstep} {(s1+20)*period+tq+100p} 0
+ {s2*period+tq} 0 {s2*period+tq+100p} {-vstep} {(s2+5)*period+tq} {-vstep} {(s2+5)*period+tq+100p} {vstep}
+ {(s2+15)*period+tq} {vstep} {(s2+15)*period+tq+100p} {-vstep} {(s2+20)*period+tq} {-vstep} {(s2+20)*period+tq+100p} 0
+ {s3*period+tq} 0 {s3*period+tq+100p} {-vstep} {(s3+5)*period+tq} {-vstep} {(s3+5)*period+tq+100p} {vstep}
+ {(s3+15)*period+tq} {vstep} {(s3+15)*period+tq+100p} {-vstep} {(s3+20)*period+tq} {-vstep} {(s3+20)*period+tq+100p} 0)
* The driving stage: common mode at the macro's VCM, 100 Ohm of output resistance on each side.
evinp vinp_src 0 vol='v(vcm) + v(stair)/2'
evinn vinn_src 0 vol='v(vcm) - v(stair)/2'
rvinp vinp_src vinp 100
rvinn vinn_src vinn 100

* THE STAGE
xdut vdd vss iref clk rst_n cal_en trim_ovr trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 clr
+ vinp vinn voutp voutn vcm trim4 trim3 trim2 trim1 trim0 cal_done cal_fail isegain_stage

* NEXT STAGE
* The next integrator's input branch on the main outputs. In the filter it is switched by the same phase
* lines as this stage, so its switches follow copies of the stage's own phases; phases from the bench clock
* would run ahead of the stage's by its phase-generator delay and load the outputs before the transfer ends.
enp1 np1_src 0 xdut.p1 0 1
enp1b np1b_src 0 xdut.p1b 0 1
enp1e np1e_src 0 xdut.p1e 0 1
enp1eb np1eb_src 0 xdut.p1eb 0 1
enp2 np2_src 0 xdut.p2 0 1
enp2b np2b_src 0 xdut.p2b 0 1
enp2e np2e_src 0 xdut.p2e 0 1
enp2eb np2eb_src 0 xdut.p2eb 0 1
rnp1 np1_src np1 100
rnp1b np1b_src np1b 100
rnp1e np1e_src np1e 100
rnp1eb np1eb_src np1eb 100
rnp2 np2_src np2 100
rnp2b np2b_src np2b 100
rnp2e np2e_src np2e 100
rnp2eb np2eb_src np2eb 100
xnext vdd vss voutp voutn vcm next_vcmi np1 np1b np1e np1eb np2 np2b np2e np2eb sc_load
* The next stage's virtual-ground reference, held by its own bias.
vnextcmi next_vcmi_src 0 {0.3+vdd/3}
rnextcmi next_vcmi_src next_vcmi 200
cnextcmi next_vcmi 0 10p

* RUN
* The analysis is started in the control block alone: ngspice -b would run a .tran line a second time.
.csparam tstop={cycles*period}
.csparam tpower1={first_clear*period}
.csparam tpower2={(first_clear+20)*period}
.csparam vsupply={vdd}
.save v(clk) v(voutp) v(voutn) v(vinp) v(vinn) v(trim_ovr) v(cal_done) v(rst_n) v(vcm) i(vvdd)
+ v(xdut.clrp) v(xdut.cal_sel) v(xdut.vgmp) v(xdut.vgmn) v(xdut.vgrp) v(xdut.vgrn) v(xdut.vcmi)
+ v(xdut.voutrp) v(xdut.voutrn) v(xdut.vbn) v(xdut.vbp) v(xdut.vbnc) v(xdut.vbpc) v(xdut.vbcm)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(cal_fail)
+ v(xdut.decision) v(xdut.stb) v(xdut.az2) v(xdut.az3) v(xdut.hold) v(xdut.p1e) v(xdut.prep) v(xdut.pren)
+ v(xdut.xlatch.latchp) v(xdut.xlatch.latchn) v(xdut.dac4) v(xdut.dac3) v(xdut.dac2) v(xdut.dac1) v(xdut.dac0)

.control
set wr_vecnames
set wr_singlescale
tran 0.1n $&tstop 0 0.25n
rusage all

* POWER WHILE INTEGRATING
meas tran supply_avg avg i(vvdd) from=$&tpower1 to=$&tpower2
let power_mw = -supply_avg*vsupply*1000
print power_mw

* CAPACITORS AS SIMULATED
let c1p = @c.xdut.xnetm.xc1_p.c1[capacitance]
let c1n = @c.xdut.xnetm.xc1_n.c1[capacitance]
let c2p = @c.xdut.xnetm.xc2_p1.c1[capacitance] + @c.xdut.xnetm.xc2_p2.c1[capacitance] + @c.xdut.xnetm.xc2_p3.c1[capacitance] + @c.xdut.xnetm.xc2_p4.c1[capacitance] + @c.xdut.xnetm.xc2_p5.c1[capacitance]
let c2n = @c.xdut.xnetm.xc2_n1.c1[capacitance] + @c.xdut.xnetm.xc2_n2.c1[capacitance] + @c.xdut.xnetm.xc2_n3.c1[capacitance] + @c.xdut.xnetm.xc2_n4.c1[capacitance] + @c.xdut.xnetm.xc2_n5.c1[capacitance]
let alpha_sim = (c1p/c2p + c1n/c2n)/2
print alpha_sim

let vod = v(voutp) - v(voutn)
let vid = v(vinp) - v(vinn)
let vocm = (v(voutp) + v(voutn))/2
let vorcm = (v(xdut.voutrp) + v(xdut.voutrn))/2
let vgmcm = (v(xdut.vgmp) + v(xdut.vgmn))/2
let vgrcm = (v(xdut.vgrp) + v(xdut.vgrn))/2
let vgmd = v(xdut.vgmp) - v(xdut.vgmn)
let pred = v(xdut.prep) - v(xdut.pren)
wrdata stage.txt v(clk) vod vid vocm vorcm vgmcm vgrcm v(xdut.vcmi) v(xdut.clrp) v(xdut.cal_sel) v(trim_ovr)
+ v(cal_done) v(cal_fail) v(rst_n) v(vcm) v(xdut.vbn) v(xdut.vbp) v(xdut.vbnc) v(xdut.vbpc) v(xdut.vbcm)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) vgmd v(xdut.decision) v(xdut.stb) v(xdut.az2) v(xdut.az3) pred
+ v(xdut.hold) v(xdut.p1e) v(xdut.xlatch.latchp) v(xdut.xlatch.latchn)
+ v(xdut.dac4) v(xdut.dac3) v(xdut.dac2) v(xdut.dac1) v(xdut.dac0)
.endc
