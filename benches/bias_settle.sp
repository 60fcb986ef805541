bias start-up from EN rising, with the OTA core and CMFB loads

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* ENABLE AT 100 NS
ven enin 0 pwl(0 0 100n 0 100.08n {vdd})
xenb enb enin vdd 0 sg13g2_inv_1
xen en enb vdd 0 sg13g2_inv_1

xbias vddb 0 iref en enb vbn vbnc vbp vbpc vbcm vcmi vcm vcalp vcaln bias

* LOADS
* The phases are held in phi2. The virtual grounds and CMFB nodes follow their steady state
* through bench sources, since no switched-capacitor network runs here.
vlow low 0 0
xp1 p1 vdd vdd 0 sg13g2_inv_1
xp1b p1b p1 vdd 0 sg13g2_inv_1
xp2 p2 low vdd 0 sg13g2_inv_1
xp2b p2b p2 vdd 0 sg13g2_inv_1
xrst rst vdd vdd 0 sg13g2_inv_1
xrstb rstb rst vdd 0 sg13g2_inv_1
xcore vdd 0 vgmp vgmn vgrp vgrn vcmi omp omn orp orn vbn vbnc vbpc vcmfbm vcmfbr tail2 ota_core
xcmfbm vdd 0 omp omn vcmfbm vcm vbcm p1 p1b p2 p2b rst rstb sc_cmfb
xcmfbr vdd 0 orp orn vcmfbr vcm vbcm p1 p1b p2 p2b rst rstb sc_cmfb
bgmp vgmp 0 v=v(vcmi)+0.5*(v(omp)-v(omn))
bgmn vgmn 0 v=v(vcmi)-0.5*(v(omp)-v(omn))
bgrp vgrp 0 v=v(vcmi)+0.5*(v(orp)-v(orn))
bgrn vgrn 0 v=v(vcmi)-0.5*(v(orp)-v(orn))
bcmm vcmfbm 0 v=v(vbcm)+(v(omp)+v(omn))/2-v(vcm)
bcmr vcmfbr 0 v=v(vbcm)+(v(orp)+v(orn))/2-v(vcm)

* The trim DAC at its largest code, 77.5 tail units, stands in for its gate load on VBN.
xdac1 tail2 vbn 0 0 sg13_lv_nmos w=62u l=1u ng=62 ad=11.78p as=12.08p pd=85.56u ps=88.16u
xdac2 tail2 vbn 0 0 sg13_lv_nmos w=15.5u l=1u ng=31 ad=3.02p as=3.02p pd=28.08u ps=28.08u
* Calibration preamplifier: 201 tail units on VBN and 145 source units on VBP
xpre vdd vbn 0 0 sg13_lv_nmos w=201u l=1u ng=201 ad=38.19p as=38.57p pd=277.4u ps=280.2u
xprep 0 vbp vdd vdd sg13_lv_pmos w=290u l=1u ng=145 ad=55.1p as=55.48p pd=351.9u ps=354.3u

.control
save v(vbn) v(vbp) v(vbnc) v(vbpc) v(vcmi) v(vcm) i(vddb)
tran 1n 3u
let tlast = 0
foreach node vbn vbp vbnc vbpc vcmi vcm
  let wave = v($node)
  let final = wave[length(wave)-1]
  let outside = abs(wave-final) gt 0.01*abs(final)
  let tnode = vecmax(outside*time)
  if tnode > tlast
    let tlast = tnode
  end
end
let bias_settle_us = (tlast-100n)*1e6
meas tran ibias avg i(vddb) from=2.5u to=3u
let bias_ma = -ibias*1000
print bias_settle_us bias_ma
.endc
.end
