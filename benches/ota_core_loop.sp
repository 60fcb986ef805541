transfer-phase differential loop gain and phase margin of the main OTA in the drawn core

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd vbn 10u

* FROZEN PHI2 LOGIC
xp2 p2 0 vdd 0 sg13g2_inv_1
xp2b p2b p2 vdd 0 sg13g2_inv_1

xbias vdd 0 vbn vbnc vbp vbpc vbcm vcmi vcm bench_bias

* BENCH PARTS
* The bias block's mirrors, without its power-down switches and calibration ladder, so the core is
* the only project block in the deck. IREF feeds VBN directly, and VCM comes from a plain divider.
.subckt bench_bias VDD VSS VBN VBNC VBP VBPC VBCM VCMI VCM
xm3 VBN VBN VSS VSS sg13_lv_nmos w=3u l=1u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u
xc1 VBN VSS cap_cmim w=36u l=36u
xm5 vpr VBN VSS VSS sg13_lv_nmos w=3u l=1u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u
xm6 vpr vpr VDD VDD sg13_lv_pmos w=6u l=1u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xm8 yb VBP VDD VDD sg13_lv_pmos w=24u l=0.3u ng=3 ad=5.76p as=5.76p pd=33.44u ps=33.44u
xm9 VBP VBPC yb VDD sg13_lv_pmos w=88.8u l=0.2u ng=9 ad=16.87p as=18.75p pd=92.22u ps=112u
xm10 VBP VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=10 ad=1.9p as=2.2p pd=13.8u ps=16.4u
xc2 VBP VDD cap_cmim w=18u l=18u
xr1 VDD yc VSS rppd w=1u l=84u b=0
xm12 VBPC VBPC yc VDD sg13_lv_pmos w=17.8u l=0.2u ng=2 ad=3.378p as=5.067p pd=18.54u ps=36.32u
xm13 VBPC VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xc3 VBPC VDD cap_cmim w=18u l=18u
xm15 VBNC vpr VDD VDD sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xm16 VBNC VBNC x VSS sg13_lv_nmos w=7.4u l=0.2u ng=1 ad=1.407p as=2.815p pd=7.787u ps=22.6u
xr2 x VSS VSS rppd w=1u l=90u b=0
xc4 VBNC VSS cap_cmim w=18u l=18u
xm18 VCMI vpr VDD VDD sg13_lv_pmos w=6u l=1u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xm19 VCMI VCMI h VSS sg13_lv_nmos w=7.4u l=0.2u ng=1 ad=1.41p as=2.821p pd=7.803u ps=22.65u
xr3 h VSS VSS rppd w=1u l=84u b=0
xc5 VCMI VSS cap_cmim w=36u l=36u
xm21 foldr VBP VDD VDD sg13_lv_pmos w=16u l=0.3u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xm22 foldr VCMI tailr VSS sg13_lv_nmos w=12.4u l=0.2u ng=2 ad=2.355p as=3.533p pd=13.16u ps=25.55u
xm23 tailr VBN VSS VSS sg13_lv_nmos w=5u l=1u ng=5 ad=1.1p as=1.1p pd=8.2u ps=8.2u
xm24 outr VBPC foldr VDD sg13_lv_pmos w=20u l=0.2u ng=2 ad=3.8p as=5.7p pd=20.76u ps=40.76u
xm25 outr VBNC sinkr VSS sg13_lv_nmos w=8.4u l=0.2u ng=3 ad=1.583p as=2.111p pd=9.473u ps=15.03u
xm26 sinkr VBCM VSS VSS sg13_lv_nmos w=26.7u l=0.4u ng=5 ad=5.067p as=6.08p pd=28.57u ps=39.23u
xm28 VDD outr VBCM VSS sg13_lv_nmos w=10u l=0.3u ng=1 ad=1.9p as=3.8p pd=10.38u ps=30.38u
xm29 VBCM VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xc10 outr VSS cap_cmim w=36.5u l=36.5u
xc6 VBCM VSS cap_cmim w=13u l=13u
xc8 VCM VSS cap_cmim w=36u l=36u
xrt VDD VCM VSS rppd w=4u l=45u b=0
xrb VCM VSS VSS rppd w=4u l=45u b=0
.ends bench_bias

.subckt bench_switch a b on onb vdd vss
xn a on b vss sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xp a onb b vdd sg13_lv_pmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
.ends bench_switch

.subckt bench_small_switch a b on onb vdd vss
xn a on b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp a onb b vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends bench_small_switch

.subckt bench_dac tail vbn vss
xm1 tail vbn vss vss sg13_lv_nmos w=62u l=1u ng=62 ad=11.78p as=12.08p pd=85.56u ps=88.16u
xm2 tail vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends bench_dac

* One side of an integrator in phi2, as in the loop bench: C2, C1 to VCM, tie or dummy, the
* virtual-ground wiring and the next stage's C1.
.subckt bench_half vg out vcm vcmi p2 p2b vdd vss
xc2a vg out cap_cmim w=11.49u l=11.49u
xc2b vg out cap_cmim w=11.49u l=11.49u
xc2c vg out cap_cmim w=11.49u l=11.49u
xc2d vg out cap_cmim w=11.49u l=11.49u
xc2e vg out cap_cmim w=11.49u l=11.49u
xc1 c1top c1bottom cap_cmim w=11.49u l=11.49u
xs1 c1bottom vcm p2 p2b vdd vss bench_switch
xs2 c1top vg p2 p2b vdd vss bench_switch
xctie tietop tiebottom cap_cmim w=5.72u l=5.72u
xs3 tiebottom vcmi p2 p2b vdd vss bench_small_switch
xs4 tietop vg p2 p2b vdd vss bench_small_switch
xcp vg vss cparasitic c=30f
xcnext nexttop nextbottom cap_cmim w=11.49u l=11.49u
xs5 nextbottom out p2 p2b vdd vss bench_switch
xs6 nexttop vcmi p2 p2b vdd vss bench_switch
.ends bench_half

* The CMFB's continuous capacitors are its only load on the outputs in phi2.
.subckt bench_cmfb_load outp outn vcmfb
xc1 vcmfb outp cap_cmim w=8.11u l=8.11u
xc2 vcmfb outn cap_cmim w=8.11u l=8.11u
.ends bench_cmfb_load

* The calibration preamplifier's first pair, tracking, on the main virtual ground.
.subckt bench_preamp_pair inp inn vbn vdd vss
xm1p vdd inp source vss sg13_lv_nmos w=36u l=0.2u ng=8 ad=6.84p as=8.19p pd=39.04u ps=48.64u
xm1n vdd inn source vss sg13_lv_nmos w=36u l=0.2u ng=8 ad=6.84p as=8.19p pd=39.04u ps=48.64u
xm0 source vbn vss vss sg13_lv_nmos w=10u l=1u ng=10 ad=1.9p as=2.2p pd=13.8u ps=16.4u
.ends bench_preamp_pair

* CLOSED LOOPS
* Middlebrook double injection at the main outputs: a voltage source in series (a side at the
* OTA, b side at the network) and a current source into the b side.
xcore vdd 0 vgmp vgmn vgrp vgrn vcmi amp amn orp orn vbn vbnc vbpc vcmfbm vcmfbr tail2 ota_core
xdac tail2 vbn 0 bench_dac
vimp amp omp dc 0 ac 0
vimn amn omn dc 0 ac 0
iimp 0 omp dc 0 ac 0
iimn 0 omn dc 0 ac 0

xhmp vgmp omp vcm vcmi p2 p2b vdd 0 bench_half
xhmn vgmn omn vcm vcmi p2 p2b vdd 0 bench_half
xhrp vgrp orp vcm vcmi p2 p2b vdd 0 bench_half
xhrn vgrn orn vcm vcmi p2 p2b vdd 0 bench_half
xpre vgmp vgmn vbn vdd 0 bench_preamp_pair
xcmm omp omn vcmfbm bench_cmfb_load
xcmr orp orn vcmfbr bench_cmfb_load

* DC STAND-INS
* The virtual grounds and the CMFB nodes float in the operating point, so each is fed through
* 1 GH from a bench source holding what reset and the SC loops would hold there. The inductors
* are open over the whole sweep.
bdmp dmp 0 v=v(vcmi)+0.5*(v(omp)-v(omn))
bdmn dmn 0 v=v(vcmi)-0.5*(v(omp)-v(omn))
bdrp drp 0 v=v(vcmi)+0.5*(v(orp)-v(orn))
bdrn drn 0 v=v(vcmi)-0.5*(v(orp)-v(orn))
lgmp dmp vgmp 1g
lgmn dmn vgmn 1g
lgrp drp vgrp 1g
lgrn drn vgrn 1g
bcm cmm 0 v=v(vbcm)+((v(omp)+v(omn))/2-v(vcm))
bcr cmr 0 v=v(vbcm)+((v(orp)+v(orn))/2-v(vcm))
lcm cmm vcmfbm 1g
lcr cmr vcmfbr 1g

* Newton at ss_1v08_m40 needs the same 1 GOhm shunt as the loop bench.
.option rshunt=1e9

.control
save v(amp) v(amn) v(omp) v(omn) i(vimp) i(vimn) v(cmm) v(cmr) v(vcmfbm) v(vcmfbr)
op

* OPERATING POINT CHECK
* A failed Newton falls back to a transient start and leaves the stand-ins off their DC value.
let standin_error = abs(v(cmm)-v(vcmfbm))+abs(v(cmr)-v(vcmfbr))
if standin_error > 1e-3
  echo error: false operating point, the CMFB stand-ins are off their DC value
  quit 1
end

* MAIN DIFFERENTIAL LOOP
alter vimp acmag=1
alter vimn acmag=1
alter vimn acphase=180
ac dec 20 10k 10g
let tv = -(v(amp)-v(amn))/(v(omp)-v(omn))
alter vimp acmag=0
alter vimn acmag=0
alter iimp acmag=1
alter iimn acmag=1
alter iimn acphase=180
ac dec 20 10k 10g
let ti = -(i(vimp)-i(vimn))/(2+i(vimp)-i(vimn))
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_main when tdb=0
meas ac ph_main find tph at=ugf_main
meas ac t0_main find tdb at=10k
let pm_main_deg = 180+ph_main
let ugf_main_mhz = ugf_main/1e6
print pm_main_deg ugf_main_mhz t0_main
.endc
.end
