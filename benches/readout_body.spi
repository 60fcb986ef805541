* Read-out testbench body; preamp_range.sp and preamp_threshold.sp set the offset and difference of each decision.
.param period=25n edge=50p release=1 first=24
.param decision={6*period}

* The transient operating point at ss_1v08_m40, with the bias in power-down and the wide input switches of
* four networks, converges only with tighter absolute tolerances.
.option abstol=1e-11 vntol=1e-5

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
vvss vss 0 0
iiref vdd iref_src 10u
riref vdd iref_src 10meg
rirefpin iref_src iref 1k

* CLOCK
* CLK rises at every multiple of the period (phi2) and falls half a period later (phi1).
vclk clk_src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 50

* RESET
* The block starts in reset, as in the stage. The bias settles within 0.5 us of the release (bias_settle),
* so the first decision starts 23 cycles later; its auto-zero starts from whatever the floating coupling
* nodes hold.
vrst rst_src 0 pwl(0 0 {release*period+period/4} 0 {release*period+period/4+100p} {vdd})
xrst rst rst_src vdd vss sg13g2_inv_1
xrstb rstb rst vdd vss sg13g2_inv_1

* CALIBRATION CONTROLS
* The logic's outputs change 0.35 ns after CLK falls, bridged as complements with 50 ps edges and
* inverted by kit cells, in the order of one decision: clear and positive step, positive step, auto-zero,
* clear and negative step, negative step, strobe. Decision k starts at cycle first+6k.
.param t0={first*period+period/2+0.35n}
vclr_b clr_b 0 pulse({vdd} 0 {t0} {edge} {edge} {period-edge} {period*3})
vsel_b sel_b 0 0
vpol_b pol_b 0 pulse({vdd} 0 {t0+3*period} {edge} {edge} {3*period-edge} {decision})
vaz_b az_b 0 pulse({vdd} 0 {t0+2*period} {edge} {edge} {period-edge} {decision})
vstb_b stb_b 0 pulse({vdd} 0 {t0+5*period} {edge} {edge} {period-edge} {decision})
xclren clr_en clr_b vdd vss sg13g2_inv_1
xcalsel cal_sel sel_b vdd vss sg13g2_inv_1
xcalpol cal_pol pol_b vdd vss sg13g2_inv_1
xazen az_en az_b vdd vss sg13g2_inv_1
xstben stb_en stb_b vdd vss sg13g2_inv_1

* BLOCKS
xbias vdd vss iref rstb rst vbn vbnc vbp vbpc vbcm vcmi vcm vcalp vcaln bias
xclk vdd vss clk clr_en az_en stb_en cal_sel cal_pol p1 p1b p1e p1eb p2 p2b p2e p2eb
+ sin sinb scp scpb scn scnb clrp clrpb az2 az3 stb rdb clock_phases
xhold vdd vss rdb p1b vbp rstb az_en stb_en hold holdb hold_phase
xpre vdd vss vgmp vgmn prep pren vbn vbp az2 az3 hold holdb cal_preamp
xlatch vdd vss prep pren stb decision decisionb strongarm

* PHASE LOADS
* The networks, the replica's dummy load and both CMFB circuits load the phase lines as in the stage;
* their signal nodes sit at the levels the stage holds them at.
xnetm vdd vss vcm vcm vcalp vcaln vcm vcmi netm_gp netm_gn vcm vcm vcmi vcmi vcmi vcmi
+ p1 p1b p1e p1eb p2 p2b p2e p2eb sin sinb scp scpb scn scnb clrp clrpb rst rstb sc_network
xnetr vdd vss vcm vcm vcalp vcaln vcm vcmi netr_gp netr_gn vcm vcm vcm vcm vcm vcm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb sin sinb scp scpb scn scnb clrp clrpb rst rstb sc_network
xloadr vdd vss vcm vcm vcm vcmi p1 p1b p1e p1eb p2 p2b p2e p2eb sc_load
xnext vdd vss vcm vcm vcm vcmi p1 p1b p1e p1eb p2 p2b p2e p2eb sc_load
xcmfbm vdd vss vcm vcm cmfbm vcm vbcm p1 p1b p2 p2b rst rstb sc_cmfb
xcmfbr vdd vss vcm vcm cmfbr vcm vbcm p1 p1b p2 p2b rst rstb sc_cmfb
vnetm_gp netm_gp vcmi 0
vnetm_gn netm_gn vcmi 0
vnetr_gp netr_gp vcmi 0
vnetr_gn netr_gn vcmi 0
vcmfbm cmfbm vbcm 0
vcmfbr cmfbr vbcm 0

* MAIN VIRTUAL GROUND
* Decision k starts at cycle first+6k; the deck sets the offset and the difference of each.
.param d0={first*period+0.4*period}

* The virtual ground follows the stage's own phases. In each decision the output stands at -0.32 V in the
* auto-zero cycle and at +0.32 V in the strobe cycle. The bench adds what the stage puts on the node:
* 64 mV per volt of output from the fall of P1E, a 170 mV transfer step from the rise of P2 and a
* 20 mV load kick from the rise of P1, each decaying in about 1 ns (the high-pass outputs are clipped,
* so a falling edge adds nothing), and a residual that is the same in both cycles (offset) plus the
* difference under test (from the clear before the strobe), both shorted out while the clear is on.
voutlevel outlevel 0 pwl(0 0.32 {period/2} 0.32 {period/2+0.1n} -0.32 {3.5*period} -0.32 {3.5*period+0.1n} 0.32
+ {6*period} 0.32) r=0 td={first*period}
bp1e kick_p1e 0 v='0.064*v(outlevel)*(1-v(p1e)/v(vdd))'
bp2 p2_step 0 v='0.17*v(p2)/v(vdd)'
cp2 p2_step p2_kick 1p
rp2 p2_kick 0 1k
bp1 p1_step 0 v='0.02*v(p1)/v(vdd)'
cp1 p1_step p1_kick 1p
rp1 p1_kick 0 1k
* The difference applies from the clear before the strobe to the end of the decision.
* The clear shorts the virtual grounds through the phi1 of the first and fourth cycle of each decision.
vcleared cleared 0 pwl(0 0 {0.6*period} 0 {0.6*period+0.1n} 1 {1.1*period} 1 {1.1*period+0.1n} 0 {3*period} 0) r=0
+ td={first*period}
vstrobe_half strobe_half 0 pwl(0 1 {0.3*period} 1 {0.3*period+0.1n} 0 {3.5*period} 0 {3.5*period+0.1n} 1
+ {6*period} 1) r=0 td={first*period}
bvgp vgp_src 0 v='v(vcmi)+((v(offset)+v(diff)*v(strobe_half))*(1-v(cleared))+v(kick_p1e)+max(v(p2_kick),0)+max(v(p1_kick),0)*v(outlevel)/0.32)/2'
bvgn vgn_src 0 v='v(vcmi)-((v(offset)+v(diff)*v(strobe_half))*(1-v(cleared))+v(kick_p1e)+max(v(p2_kick),0)+max(v(p1_kick),0)*v(outlevel)/0.32)/2'
rvgp vgp_src vgmp 300
rvgn vgn_src vgmn 300
xcvgp vgmp vss cap_cmim w=11.5u l=11.5u
xcvgn vgmn vss cap_cmim w=11.5u l=11.5u


.csparam tstop={(first+6*decisions+3)*period}

.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(clk) v(p1e) v(p2) v(hold) v(az2) v(az3) v(stb) v(decision) v(prep) v(pren)
+ v(xlatch.latchp) v(xlatch.latchn)
tran 0.05n $&tstop 0 0.1n
wrdata readout.txt v(clk) v(p1e) v(p2) v(hold) v(az2) v(az3) v(stb) v(decision) v(prep) v(pren)
+ v(xlatch.latchp) v(xlatch.latchn)
.endc
