preamp_range: decisions of the auto-zeroed preamplifier and latch at +-40 mV of offset
.param excursion=0.13 gap=0.4n clearing=1

* SUPPLIES
vdd vdd 0 {vdd}
vpre vdd_preamp 0 {vdd}
vlatch vdd_latch 0 {vdd}
vcheck vdd_check 0 {vdd}
vss vss 0 0

* BIAS STAND-INS
* The bias block is built in parallel, so VBN and VBP come from bench currents into ten
* diode-connected units each with a decoupling cap, and VCMI from a replica of an OTA input
* device at I0/2 plus a tail-headroom resistor.
ibn vdd vbn 32u
xmbn vbn vbn vss vss sg13_lv_nmos w=10u l=1u ng=10 ad=1.9p as=2.2p pd=13.8u ps=16.4u
xcbn vbn vss cap_cmim w=57.7u l=57.7u
ibp vbp vss 32u
xmbp vbp vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u
xcbp vbp vdd cap_cmim w=57.7u l=57.7u
icm vdd vcmi 100u
xmcm vcmi vcmi vcmi_tail vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xrcm vcmi_tail vss vss rppd w=2u l=11.7u b=0

* CLOCK PHASES
* CLK is low in phi1 and high in phi2, and cycle n has its phi1 from n*25 ns to n*25+12.5 ns.
* P1E rises 0.6 ns into phi1 and falls just after CLK rises; P2 (HOLD) rises a gap after it and
* falls just after CLK falls. The enables change 0.3 ns into phi1, before P1E rises, as the
* gated phases of the clock generator allow. AZ = P1E and AZ_EN, STB = STB_EN and CLK and not P1E.
vclk clk_source vss pulse(0 {vdd} 12.5n 80p 80p 12.42n 25n)
xclk clk clk_source vdd vss sg13g2_buf_2
xclkb clkb clk vdd vss sg13g2_inv_1
vp1e p1e_source vss pulse({vdd} 0 12.55n 80p 80p 12.97n 25n)
xp1e p1e p1e_source vdd vss sg13g2_buf_1
vhold hold_source vss pulse(0 {vdd} {12.6n+gap} 80p 80p {12.37n-gap} 25n)
xhold hold hold_source vdd vss sg13g2_buf_2
xholdb holdb hold vdd vss sg13g2_inv_2
vazen az_en_source vss pwl(0 {vdd} 200.3n {vdd} 200.4n 0 250.3n 0 250.4n {vdd} 275.3n {vdd} 275.4n 0
+ 400.3n 0 400.4n {vdd} 425.3n {vdd} 425.4n 0 550.3n 0 550.4n {vdd} 575.3n {vdd} 575.4n 0
+ 700.3n 0 700.4n {vdd} 725.3n {vdd} 725.4n 0)
xazen az_en az_en_source vdd vss sg13g2_buf_1
vstben stb_en_source vss pwl(0 0 325.3n 0 325.4n {vdd} 350.3n {vdd} 350.4n 0 475.3n 0 475.4n {vdd}
+ 500.3n {vdd} 500.4n 0 625.3n 0 625.4n {vdd} 650.3n {vdd} 650.4n 0 775.3n 0 775.4n {vdd})
xstbenb stb_en_b stb_en_source vdd vss sg13g2_inv_1
xazgate azb p1e az_en vdd vss sg13g2_nand2_1
xazdrive az azb vdd vss sg13g2_inv_2
xstbgate stb_core stb_en_b clkb p1e vdd vss sg13g2_nor3_1
xstbpre stb_pre stb_core vdd vss sg13g2_inv_1
xstbdrive stb stb_pre vdd vss sg13g2_inv_4

* VIRTUAL GROUND
* Each decision runs as the calibration logic orders it: clear, step, auto-zero, clear, step,
* strobe. The level moves in phi2 and holds through the next phi1; the +-60 uV differences
* apply from the clear after the auto-zero. A clear shorts the virtual grounds from 0.6 ns into
* phi1 until the next phi2. Every phi2 adds the kick of the C1 plates a little after HOLD
* rises: about 0.12 V ns, a VDD/3 step on each 0.2 pF C1 that the OTA pulls back in 0.86 ns.
vlevel level vss pwl(0 40m 263.5n 40m 263.6n 40.06m 338.5n 40.06m 338.6n 40m 413.5n 40m 413.6n 39.94m
+ 488.5n 39.94m 488.6n -40m 563.5n -40m 563.6n -39.94m 638.5n -39.94m 638.6n -40m 713.5n -40m 713.6n -40.06m)
vclear cleared vss pwl(0 0 200.6n 0 200.7n 1 213.5n 1 213.6n 0 275.6n 0 275.7n 1 288.5n 1 288.6n 0
+ 350.6n 0 350.7n 1 363.5n 1 363.6n 0 425.6n 0 425.7n 1 438.5n 1 438.6n 0
+ 500.6n 0 500.7n 1 513.5n 1 513.6n 0 575.6n 0 575.7n 1 588.5n 1 588.6n 0
+ 650.6n 0 650.7n 1 663.5n 1 663.6n 0 725.6n 0 725.7n 1 738.5n 1 738.6n 0)
vkick kick vss pulse(0 {excursion} {12.8n+gap} 100p 1.2n 300p 25n)
esourcep sourcep vss vol='v(vcmi)+(v(level)*(1-clearing*v(cleared))+v(kick))/2'
esourcen sourcen vss vol='v(vcmi)-(v(level)*(1-clearing*v(cleared))+v(kick))/2'
rsourcep sourcep inp 1k
rsourcen sourcen inn 1k
xcvgp inp vss cap_cmim w=25.8u l=25.8u
xcvgn inn vss cap_cmim w=25.8u l=25.8u
xc1p inp vss cap_cmim w=11.5u l=11.5u
xc1n inn vss cap_cmim w=11.5u l=11.5u

* DEVICES UNDER TEST
xdut vdd_preamp vss inp inn outp outn vbn vbp az azb hold holdb cal_preamp
xlatch vdd_latch vss outp outn stb q qb strongarm

* LATCH OFFSET CHECK
* A second latch is strobed every cycle on a ramp from -8 mV to +8 mV around vref; the first
* strobe that gives Q = 1 marks its offset.
xckphase check_phase clkb p1e vdd vss sg13g2_nor2_1
xckpre check_pre check_phase vdd vss sg13g2_inv_1
xckdrive check_stb check_pre vdd vss sg13g2_inv_2
vramp ramp vss pwl(0 -8m 800n 8m)
echeckp checkp vss vol='v(xdut.vref)+v(ramp)/2'
echeckn checkn vss vol='v(xdut.vref)-v(ramp)/2'
xcheck vdd_check vss checkp checkn check_stb qcheck qcheckb strongarm

.control
save v(vdd) v(q) v(outp) v(outn) v(qcheck) i(vpre) i(vlatch) v(stb) v(hold) v(az) v(inp) v(inn)
+ v(xlatch.latchp) v(xlatch.latchn) v(xdut.x2p) v(xdut.x2n) v(xdut.hold1p) v(xdut.hold1n)
+ v(xdut.out2p) v(xdut.out2n) v(xdut.out3p) v(xdut.out3n) v(xdut.out1p) v(xdut.out1n)
tran 20p 800n 0 50p

* DECISIONS
meas tran q_pos_40 find v(q) at=349.5n
meas tran q_neg_40 find v(q) at=499.5n
meas tran q_pos_m40 find v(q) at=649.5n
meas tran q_neg_m40 find v(q) at=799.5n
let half = 0.5*v(vdd)[0]
let decide_pos_40 = q_pos_40 gt half
let decide_neg_40 = q_neg_40 gt half
let decide_pos_m40 = q_pos_m40 gt half
let decide_neg_m40 = q_neg_m40 gt half
let range_errors = (1-decide_pos_40)+decide_neg_40+(1-decide_pos_m40)+decide_neg_m40
print decide_pos_40 decide_neg_40 decide_pos_m40 decide_neg_m40 range_errors

* GAIN AND RESIDUAL OFFSET
let latch_input = v(outp)-v(outn)
meas tran vd_pos_40 find latch_input at=337.5n
meas tran vd_neg_40 find latch_input at=487.5n
meas tran vd_pos_m40 find latch_input at=637.5n
meas tran vd_neg_m40 find latch_input at=787.5n
let gain_40 = (vd_pos_40-vd_neg_40)/120u
let gain_m40 = (vd_pos_m40-vd_neg_m40)/120u
let offset_uv_40 = 1e6*(vd_pos_40+vd_neg_40)/2/gain_40
let offset_uv_m40 = 1e6*(vd_pos_m40+vd_neg_m40)/2/gain_m40
print gain_40 gain_m40 offset_uv_40 offset_uv_m40

* LATCH DELAY
let resolve = abs(v(xlatch.latchp)-v(xlatch.latchn))
meas tran resolve_time trig v(stb) val=$&half rise=1 targ resolve val=$&half rise=1
let latch_delay_ps = 1e12*resolve_time
print latch_delay_ps

* LATCH OFFSET
let zeros = 0
let k = 0
while k < 32
  let sample_time = k*25n+24.5n
  meas tran q_sample find v(qcheck) at=$&sample_time
  let zeros = zeros+(q_sample lt half)
  let k = k+1
end
let latch_offset_mv = 1e3*(-8m+16m*((zeros-0.5)*25n+12.5n)/800n)
let gain_low = (gain_40+gain_m40-abs(gain_40-gain_m40))/2
let latch_offset_uv = 1e3*latch_offset_mv/gain_low
print latch_offset_mv latch_offset_uv

* CURRENT
meas tran preamp_current avg i(vpre) from=300n to=325n
meas tran latch_current avg i(vlatch) from=325n to=350n
let preamp_ua = -1e6*preamp_current
let latch_ua = -1e6*latch_current
let total_ua = preamp_ua+latch_ua
print preamp_ua latch_ua total_ua
.endc
.end
