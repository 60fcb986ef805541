transfer-phase loop gains and phase margins of the main and replica OTAs

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* FROZEN PHI2 LOGIC
vhigh high 0 {vdd}
xen_b enb high vdd 0 sg13g2_inv_1
xen en enb vdd 0 sg13g2_inv_1
xp1 p1 high vdd 0 sg13g2_inv_1
xp1b p1b p1 vdd 0 sg13g2_inv_1
xp2 p2 0 vdd 0 sg13g2_inv_1
xp2b p2b p2 vdd 0 sg13g2_inv_1
xrst rst high vdd 0 sg13g2_inv_1
xrstb rstb rst vdd 0 sg13g2_inv_1

xbias vdd 0 iref en enb vbn vbnc vbp vbpc vbcm vcmi vcm vcalp vcaln bias

* BENCH PARTS
.subckt bench_switch a b on onb vdd vss
xn a on b vss sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xp a onb b vdd sg13_lv_pmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
.ends bench_switch

.subckt bench_small_switch a b on onb vdd vss
xn a on b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp a onb b vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends bench_small_switch

* The trim DAC is another block: its code-16 current, 62.5 tail units, stands in for it.
.subckt bench_dac tail vbn vss
xm1 tail vbn vss vss sg13_lv_nmos w=62u l=1u ng=62 ad=11.78p as=12.08p pd=85.56u ps=88.16u
xm2 tail vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends bench_dac


* One side of an integrator in phi2: C2, C1 to VCM, tie or dummy, parasitics, next stage C1.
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

* CLOSED LOOPS
* Loop gains by Middlebrook double injection at the four OTA outputs: a voltage source
* in series (a side at the OTA, b side at the network) and a current source into the b side.
xcore vdd 0 vgmp vgmn vgrp vgrn vcmi amp amn arp arn vbn vbnc vbpc vcmfbm vcmfbr tail2 ota_core
xdac tail2 vbn 0 bench_dac
vimp amp omp dc 0 ac 0
vimn amn omn dc 0 ac 0
virp arp orp dc 0 ac 0
virn arn orn dc 0 ac 0
iimp 0 omp dc 0 ac 0
iimn 0 omn dc 0 ac 0
iirp 0 orp dc 0 ac 0
iirn 0 orn dc 0 ac 0

xhmp vgmp omp vcm vcmi p2 p2b vdd 0 bench_half
xhmn vgmn omn vcm vcmi p2 p2b vdd 0 bench_half
xhrp vgrp orp vcm vcmi p2 p2b vdd 0 bench_half
xhrn vgrn orn vcm vcmi p2 p2b vdd 0 bench_half
* The calibration preamplifier loads the main virtual ground with its hold tracking and its auto-zero
* switches closed, which gives its floating nodes a DC path.
xpre vdd 0 vgmp vgmn prep pren vbn vbp vdd vdd 0 vdd cal_preamp

xcmfbm vdd 0 omp omn vcmfbm vcm vbcm p1 p1b p2 p2b rst rstb sc_cmfb
xcmfbr vdd 0 orp orn vcmfbr vcm vbcm p1 p1b p2 p2b rst rstb sc_cmfb

* DC STAND-INS
* The virtual grounds and the CMFB nodes float in the operating point, so each is fed through
* 1 GH from a bench source holding what reset and the SC loop would hold there. That is VCMI
* on the virtual grounds with the differential output nulled, and VBCM + (output CM - VCM) on
* VCMFB, the steady state of the SC CMFB. The inductors are open over the whole sweep.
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

* OPEN LOOP
* A second core with an LC break at every input (1 GH for DC, 1 F for the test signal) gives
* A1, A2 and A3 at the same operating point.
xcore2 vdd 0 ggmp ggmn ggrp ggrn vcmi qmp qmn qrp qrn vbn vbnc vbpc vcmfbm2 vcmfbr2 tail2b ota_core
xdac2 tail2b vbn 0 bench_dac
xcmfbm2 vdd 0 qmp qmn vcmfbm2 vcm vbcm p1 p1b p2 p2b rst rstb sc_cmfb
xcmfbr2 vdd 0 qrp qrn vcmfbr2 vcm vbcm p1 p1b p2 p2b rst rstb sc_cmfb
bemp emp 0 v=v(vcmi)+0.5*(v(qmp)-v(qmn))
bemn emn 0 v=v(vcmi)-0.5*(v(qmp)-v(qmn))
berp erp 0 v=v(vcmi)+0.5*(v(qrp)-v(qrn))
bern ern 0 v=v(vcmi)-0.5*(v(qrp)-v(qrn))
lemp emp ggmp 1g
lemn emn ggmn 1g
lerp erp ggrp 1g
lern ern ggrn 1g
bcm2 cmm2 0 v=v(vbcm)+((v(qmp)+v(qmn))/2-v(vcm))
bcr2 cmr2 0 v=v(vbcm)+((v(qrp)+v(qrn))/2-v(vcm))
lcm2 cmm2 vcmfbm2 1g
lcr2 cmr2 vcmfbr2 1g
vam am 0 dc 0 ac 0
var ar 0 dc 0 ac 0
cap1 am ggmn 1
cam2 ggmp 0 1
car1 ar ggrn 1
car2 ggrp 0 1

* Newton's outcome at ss_1v08_m40 turns on small changes anywhere in the netlist, and the fallback
* transient start is caught below. A 1 GOhm shunt on every node made Newton converge on every
* sizing tried. Against 1 TOhm it moves the 10 kHz loop gain by 0.07 dB and the phase margins by
* under 0.1 degree at tt_1v20_27.
.option rshunt=1e9

.control
save v(amp) v(amn) v(arp) v(arn) v(omp) v(omn) v(orp) v(orn) i(vimp) i(vimn) i(virp) i(virn) v(qmp) v(qmn) v(qrp) v(qrn) i(vdd) v(cmm) v(cmr) v(cmm2) v(cmr2) v(vcmfbm) v(vcmfbr) v(vcmfbm2) v(vcmfbr2)
op

* OPERATING POINT CHECK
* When Newton fails, ngspice falls back to a transient start, which leaves the 1 GH stand-ins far from
* their DC value and the cores at a false operating point. The run then stops rather than print figures.
let standin_error = abs(v(cmm)-v(vcmfbm))+abs(v(cmr)-v(vcmfbr))+abs(v(cmm2)-v(vcmfbm2))+abs(v(cmr2)-v(vcmfbr2))
if standin_error > 1e-3
  echo error: false operating point, the CMFB stand-ins are off their DC value
  quit 1
end

let idd_ma = -i(vdd)*1000
print idd_ma

* main differential
alter vimp acmag=1
alter vimn acmag=1
alter vimn acphase=180
alter vam acmag=1
ac dec 20 10k 10g
let tv = -(v(amp)-v(amn))/(v(omp)-v(omn))
let a2 = v(qmp)-v(qmn)
alter vimp acmag=0
alter vimn acmag=0
alter vam acmag=0
alter iimp acmag=1
alter iimn acmag=1
alter iimn acphase=180
alter var acmag=1
ac dec 20 10k 10g
let ti = -(i(vimp)-i(vimn))/(2+i(vimp)-i(vimn))
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let a1 = v(qrp)-v(qrn)
let a3 = v(qmp)-v(qmn)
meas ac ugf_main when tdb=0
meas ac ph_main find tph at=ugf_main
meas ac t0_main find tdb at=10k
meas ac a1_db find vdb(a1) at=10k
meas ac a3_db find vdb(a3) at=10k
let a2db = db(ac1.a2)
meas ac a2_db find a2db at=10k
let pm_main_deg = 180+ph_main
let ugf_main_mhz = ugf_main/1e6
* closed-loop time constant from the crossover
let tau_main_ns = 1e9/(2*pi*ugf_main)
print pm_main_deg ugf_main_mhz tau_main_ns t0_main a1_db a2_db a3_db
alter iimp acmag=0
alter iimn acmag=0
alter var acmag=0

* main common mode
alter vimp acmag=1
alter vimn acmag=1
alter vimn acphase=0
ac dec 20 10k 10g
let tv = -(v(amp)+v(amn))/(v(omp)+v(omn))
alter vimp acmag=0
alter vimn acmag=0
alter iimp acmag=1
alter iimn acmag=1
alter iimn acphase=0
ac dec 20 10k 10g
let ti = -(i(vimp)+i(vimn))/(2+i(vimp)+i(vimn))
let t = (ac3.tv*ti-1)/(ac3.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_cm_main when tdb=0
meas ac ph_cm_main find tph at=ugf_cm_main
let cm_pm_main_deg = 180+ph_cm_main
let ugf_cm_main_mhz = ugf_cm_main/1e6
print cm_pm_main_deg ugf_cm_main_mhz
alter iimp acmag=0
alter iimn acmag=0

* replica differential
alter virp acmag=1
alter virn acmag=1
alter virn acphase=180
ac dec 20 10k 10g
let tv = -(v(arp)-v(arn))/(v(orp)-v(orn))
alter virp acmag=0
alter virn acmag=0
alter iirp acmag=1
alter iirn acmag=1
alter iirn acphase=180
ac dec 20 10k 10g
let ti = -(i(virp)-i(virn))/(2+i(virp)-i(virn))
let t = (ac5.tv*ti-1)/(ac5.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_replica when tdb=0
meas ac ph_replica find tph at=ugf_replica
let pm_replica_deg = 180+ph_replica
let ugf_replica_mhz = ugf_replica/1e6
let tau_replica_ns = 1e9/(2*pi*ugf_replica)
print pm_replica_deg ugf_replica_mhz tau_replica_ns
alter iirp acmag=0
alter iirn acmag=0

* replica common mode
alter virp acmag=1
alter virn acmag=1
alter virn acphase=0
ac dec 20 10k 10g
let tv = -(v(arp)+v(arn))/(v(orp)+v(orn))
alter virp acmag=0
alter virn acmag=0
alter iirp acmag=1
alter iirn acmag=1
alter iirn acphase=0
ac dec 20 10k 10g
let ti = -(i(virp)+i(virn))/(2+i(virp)+i(virn))
let t = (ac7.tv*ti-1)/(ac7.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_cm_replica when tdb=0
meas ac ph_cm_replica find tph at=ugf_cm_replica
let cm_pm_replica_deg = 180+ph_cm_replica
let ugf_cm_replica_mhz = ugf_cm_replica/1e6
print cm_pm_replica_deg ugf_cm_replica_mhz

.endc
.end
