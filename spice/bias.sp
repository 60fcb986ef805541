.subckt bias VDD VSS IREF EN ENB VBN VBNC VBP VBPC VBCM VCMI VCM VCALP VCALN

* TAIL UNIT REFERENCE
xm1 IREF EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum switch, parks the reference pin at VDD when off
xm2 IREF EN VBN VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series switch, under 10 mV of drop at 10 uA
xm3 VBN VBN VSS VSS sg13_lv_nmos w=3u l=1u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u $ three tail units, 10 uA sets one unit to I0/62
xm4 VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum pull-down
xc1 VBN VSS cap_cmim w=36u l=36u $ 2 pF holds VBN against the trim DAC gate switching

* PMOS MIRROR REFERENCE
xm5 vpr VBN VSS VSS sg13_lv_nmos w=3u l=1u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u $ three tail units, 10 uA
xm6 vpr vpr VDD VDD sg13_lv_pmos w=6u l=1u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u $ long device, gm/ID near 9 for matching
xm7 vpr EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum pull-up

* VBP
xm8 yb VBP VDD VDD sg13_lv_pmos w=24u l=0.3u ng=3 ad=5.76p as=5.76p pd=33.44u ps=33.44u $ 1.4 uA/um at ten units, the density the preamplifier and hold ramp units are sized for
xm9 VBP VBPC yb VDD sg13_lv_pmos w=88.8u l=0.2u ng=9 ad=16.87p as=18.75p pd=92.22u ps=112u $ cascode at the OTA cascode density, so yb sits at the folding node level
xm10 VBP VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=10 ad=1.9p as=2.2p pd=13.8u ps=16.4u $ ten tail units, so the OTA source carries 80 units
xm11 VBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum pull-up
xc2 VBP VDD cap_cmim w=18u l=18u $ 0.5 pF to the source rail it references

* VBPC
xr1 VDD yc VSS rppd w=1u l=84u b=0 $ 22 kOhm drops 0.165 V at two units at ss 85 C, the OTA current source's Vdsat and 20 mV
xm12 VBPC VBPC yc VDD sg13_lv_pmos w=17.8u l=0.2u ng=2 ad=3.378p as=5.067p pd=18.54u ps=36.32u $ OTA cascode density at two units
xm13 VBPC VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ two tail units
xm14 VBPC EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum pull-up
xc3 VBPC VDD cap_cmim w=18u l=18u $ 0.5 pF against coupling from the folding nodes

* VBNC
xm15 VBNC vpr VDD VDD sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ two mirror units, 6.7 uA
xm16 VBNC VBNC x VSS sg13_lv_nmos w=7.4u l=0.2u ng=1 ad=1.407p as=2.815p pd=7.787u ps=22.6u $ OTA NMOS cascode density at two units
xr2 x VSS VSS rppd w=1u l=90u b=0 $ 23 kOhm, its 0.18 V leaves the sinks 0.155 V at ss 85 C, their Vdsat and 20 mV
xm17 VBNC ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum pull-down
xc4 VBNC VSS cap_cmim w=18u l=18u $ 0.5 pF against coupling from the outputs

* VCMI
xm18 VCMI vpr VDD VDD sg13_lv_pmos w=6u l=1u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u $ three mirror units, 10 uA
xm19 VCMI VCMI h VSS sg13_lv_nmos w=7.4u l=0.2u ng=1 ad=1.41p as=2.821p pd=7.803u ps=22.65u $ OTA input device density at three units
xr3 h VSS VSS rppd w=1u l=84u b=0 $ 22 kOhm adds about 0.24 V of tail headroom
xm20 VCMI ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum pull-down
xc5 VCMI VSS cap_cmim w=36u l=36u $ 2 pF, the virtual-ground plates return to VCMI every phi1

* VBCM
xm21 foldr VBP VDD VDD sg13_lv_pmos w=16u l=0.3u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ 1/12 of one OTA current source's 80 units at the VBP density, so five tail units leave 1/12 of the sink current
xm22 foldr VCMI tailr VSS sg13_lv_nmos w=12.4u l=0.2u ng=2 ad=2.355p as=3.533p pd=13.16u ps=25.55u $ both input pairs of one side at their density
xm23 tailr VBN VSS VSS sg13_lv_nmos w=5u l=1u ng=5 ad=1.1p as=1.1p pd=8.2u ps=8.2u $ five tail units, near both tails of one side over 12
xm24 outr VBPC foldr VDD sg13_lv_pmos w=20u l=0.2u ng=2 ad=3.8p as=5.7p pd=20.76u ps=40.76u $ two OTA cascode fingers
xm25 outr VBNC sinkr VSS sg13_lv_nmos w=8.4u l=0.2u ng=3 ad=1.583p as=2.111p pd=9.473u ps=15.03u $ 1/12 of the OTA NMOS cascode
xm26 sinkr VBCM VSS VSS sg13_lv_nmos w=26.7u l=0.4u ng=5 ad=5.067p as=6.08p pd=28.57u ps=39.23u $ 1/12 of the OTA sink
xm27 VBCM ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum pull-down
* The sinks work near weak inversion, where their gate sits below the cascode's source plus its
* Vdsat, so a diode through the cascode would leave the replica's cascode in triode. A follower
* takes VBCM from the replica's output, which then sits near the OTA output common mode.
xm28 VDD outr VBCM VSS sg13_lv_nmos w=10u l=0.3u ng=1 ad=1.9p as=3.8p pd=10.38u ps=30.38u $ 0.28 V of Vgs at ss 85 C puts outr within 5 mV of VCM
xm29 VBCM VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ two tail units for the follower
xm35 outr ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum pull-down
xc10 outr VSS cap_cmim w=36.5u l=36.5u $ 2 pF, the loop's dominant pole, well below the follower's
xc6 VBCM VSS cap_cmim w=13u l=13u $ 0.25 pF against the CMFB sampling capacitors refreshed from VBCM

* REFERENCE LADDER
xm30 top ENB VDD VDD sg13_lv_pmos w=128u l=0.13u ng=16 ad=24.32p as=26.72p pd=134.1u ps=150.7u $ about 15 Ohm, matched to the NMOS switch so VCM stays centred
* The calibration levels sit at 11/12 and 1/12 of VDD, so two steps take the outputs to the ends of the
* +-0.4 V range, where the specification holds the gain, and calibration nulls the error over the whole range.
xr4 top VCALP VSS rppd w=4u l=7.5u b=0 $ 0.5 kOhm, one twelfth of the 6 kOhm ladder, 200 uA at 1.2 V
xr5 VCALP VCM VSS rppd w=4u l=37.5u b=0 $ 2.5 kOhm, five twelfths
xr6 VCM VCALN VSS rppd w=4u l=37.5u b=0 $ 2.5 kOhm, matched to xr5 so VCM stays centred
xr7 VCALN bottom VSS rppd w=4u l=7.5u b=0 $ 0.5 kOhm
xm31 bottom EN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u $ about 15 Ohm
xm32 VCALP ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum pull-down
xm33 VCM ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum pull-down
xm34 VCALN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum pull-down
xc7 VCALP VSS cap_cmim w=36u l=36u $ 2 pF with 0.46 kOhm, 0.9 ns to recover from a C1 charge
xc8 VCM VSS cap_cmim w=36u l=36u $ 2 pF with 1.5 kOhm, 3 ns
xc9 VCALN VSS cap_cmim w=36u l=36u $ 2 pF with 0.46 kOhm

* WIRE LOAD
xcw1 VBN VSS cparasitic c=20f
xcw2 VCMI VSS cparasitic c=20f
xcw3 VCM VSS cparasitic c=20f
.ends bias
