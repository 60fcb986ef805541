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
xm8 yb VBP VDD VDD sg13_lv_pmos w=24u l=0.3u ng=3 ad=5.76p as=5.76p pd=33.44u ps=33.44u $ three fingers of the OTA current source, 1/8 of it
xm9 VBP VBPC yb VDD sg13_lv_pmos w=36u l=0.2u ng=4 ad=6.84p as=9.54p pd=37.52u ps=56.12u $ cascode at the OTA cascode density, so yb sits at the folding node level
xm10 VBP VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=10 ad=1.9p as=2.2p pd=13.8u ps=16.4u $ ten tail units, so the OTA source carries 80 units
xm11 VBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum pull-up
xc2 VBP VDD cap_cmim w=18u l=18u $ 0.5 pF to the source rail it references

* VBPC
xr1 VDD yc VSS rppd w=1u l=115u b=0 $ 30 kOhm drops 0.21 V at two units, the headroom of the OTA current source
xm12 VBPC VBPC yc VDD sg13_lv_pmos w=6u l=0.2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ OTA cascode density at two units
xm13 VBPC VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ two tail units
xm14 VBPC EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum pull-up
xc3 VBPC VDD cap_cmim w=18u l=18u $ 0.5 pF against coupling from the folding nodes

* VBNC
xm15 VBNC vpr VDD VDD sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ two mirror units, 6.7 uA
xm16 VBNC VBNC x VSS sg13_lv_nmos w=2.25u l=0.2u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u $ OTA NMOS cascode density at two units
xr2 x VSS VSS rppd w=1u l=107u b=0 $ 28 kOhm sets 0.2 V across the sinks
xm17 VBNC ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum pull-down
xc4 VBNC VSS cap_cmim w=18u l=18u $ 0.5 pF against coupling from the outputs

* VCMI
xm18 VCMI vpr VDD VDD sg13_lv_pmos w=6u l=1u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u $ three mirror units, 10 uA
xm19 VCMI VCMI h VSS sg13_lv_nmos w=3.5u l=0.2u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u $ OTA input device density at three units
xr3 h VSS VSS rppd w=1u l=84u b=0 $ 22 kOhm adds about 0.24 V of tail headroom
xm20 VCMI ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum pull-down
xc5 VCMI VSS cap_cmim w=36u l=36u $ 2 pF, the virtual-ground plates return to VCMI every phi1

* VBCM
xm21 foldr VBP VDD VDD sg13_lv_pmos w=15.5u l=0.3u ng=2 ad=2.945p as=5.27p pd=16.26u ps=32.36u $ 1/12 of one OTA half circuit, trimmed 3 % so five tail units leave 1/12 of the sink current
xm22 foldr VCMI tailr VSS sg13_lv_nmos w=6u l=0.2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ both input pairs of one side at their density
xm23 tailr VBN VSS VSS sg13_lv_nmos w=5u l=1u ng=5 ad=1.1p as=1.1p pd=8.2u ps=8.2u $ five tail units, near both tails of one side over 12
xm24 VBCM VBPC foldr VDD sg13_lv_pmos w=8u l=0.2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ one OTA cascode finger
xm25 VBCM VBNC sinkr VSS sg13_lv_nmos w=3u l=0.2u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ two OTA NMOS cascode fingers
xm26 sinkr VBCM VSS VSS sg13_lv_nmos w=2.5u l=0.3u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u $ two OTA sink fingers, diode through the cascode
xm27 VBCM ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum pull-down
xc6 VBCM VSS cap_cmim w=26u l=26u $ 1 pF, the CMFB sampling capacitors are refreshed from VBCM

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
