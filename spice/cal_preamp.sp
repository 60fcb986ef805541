.subckt cal_preamp VDD VSS INP INN OUTP OUTN VBN VBP AZ2 AZ3 HOLD HOLDB

* STAGE 1
xm1p out1n INP source1 VSS sg13_lv_nmos w=36u l=0.2u ng=8 ad=6.84p as=8.19p pd=39.04u ps=48.64u $ the OTA pair device, so the main virtual ground is loaded as the replica's
xm1n out1p INN source1 VSS sg13_lv_nmos w=36u l=0.2u ng=8 ad=6.84p as=8.19p pd=39.04u ps=48.64u $ the OTA pair device
xm1t source1 VBN VSS VSS sg13_lv_nmos w=200u l=1u ng=200 ad=38p as=38.38p pd=276u ps=278.8u $ 200 tail units, 630 uA: gm near 4 mS a side, so stage 1 drives the hold capacitor in 1.5 ns
xr1p VDD out1p VSS rppd w=2u l=9u b=0 $ 1.15 kOhm, gain near 4.5 and 0.36 V of drop
xr1n VDD out1n VSS rppd w=2u l=9u b=0 $ 1.15 kOhm
xcw1p out1p VSS cparasitic c=5f
xcw1n out1n VSS cparasitic c=5f

* HOLD
* The switch wells sit on VDD, so an open switch couples the swinging stage-1 output to the hold node only
* through its small drain-to-source capacitance.
xh1p hold1p HOLD out1p VDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ 0.3 kOhm at tt, 0.6 kOhm at ss_1v08_m40
xh1n hold1n HOLD out1n VDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ as xh1p
xhd1p hold1p HOLDB hold1p VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ half the hold switch takes back its channel charge
xhd1n hold1n HOLDB hold1n VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ as xhd1p
xch1p hold1p VSS cap_cmim w=18.2u l=18.2u $ 500 fF: the stage-1 band for noise against tracking within 0.8 ns
xch1n hold1n VSS cap_cmim w=18.2u l=18.2u $ 500 fF
xcw2p hold1p VSS cparasitic c=3f
xcw2n hold1n VSS cparasitic c=3f

* COUPLING 1
xc1p x2p hold1p cap_cmim w=10u l=10u $ 150 fF, 0.25 ns more tracking with x2 held; the sampled noise of the stage-2 auto-zero is 50 uV at the input
xc1n x2n hold1n cap_cmim w=10u l=10u $ 150 fF
xs2p x2p AZ2 vref VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 0.7 kOhm, coupling 1 charges with the hold capacitor
xs2n x2n AZ2 vref VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xs2p
xcw3p x2p VSS cparasitic c=2f
xcw3n x2n VSS cparasitic c=2f

* STAGE 2
xm2p out2n x2p source2 source2 sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u $ 25 uA/um, gm near 1 mS on a gate light beside coupling 1
xm2n out2p x2n source2 source2 sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u $ as xm2p
xm2t source2 VBP VDD VDD sg13_lv_pmos w=192u l=1u ng=96 ad=36.48p as=36.86p pd=233.0u ps=235.4u $ 96 VBP units, about 300 uA
xr2p out2p VSS VSS rppd w=2u l=27u b=1 $ 3.5 kOhm: stage 2 settles on the hold step within 1.3 ns while stage 3 auto-zeroes
xr2n out2n VSS VSS rppd w=2u l=27u b=1 $ 3.5 kOhm
xcw4p out2p VSS cparasitic c=3f
xcw4n out2n VSS cparasitic c=3f

* COUPLING 2
xc2p x3p out2p cap_cmim w=5.72u l=5.72u $ 50 fF, 0.2 ns on stage 2 while stage 3 auto-zeroes
xc2n x3n out2n cap_cmim w=5.72u l=5.72u $ 50 fF
xs3p x3p AZ3 vref VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds x3 while stage 2 settles
xs3n x3n AZ3 vref VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xs3p
xcw5p x3p VSS cparasitic c=2f
xcw5n x3n VSS cparasitic c=2f

* STAGE 3
xm3p out3n x3p source3 source3 sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u $ 12.5 uA/um, gm near 0.7 mS, light on coupling 2
xm3n out3p x3n source3 source3 sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u $ as xm3p
xm3t source3 VBP VDD VDD sg13_lv_pmos w=96u l=1u ng=48 ad=18.24p as=18.62p pd=116.5u ps=118.9u $ 48 VBP units, about 150 uA
xr3p out3p VSS VSS rppd w=1u l=27u b=1 $ 7 kOhm
xr3n out3n VSS VSS rppd w=1u l=27u b=1 $ 7 kOhm
xcw6p out3p VSS cparasitic c=3f
xcw6n out3n VSS cparasitic c=3f

* COUPLING 3
xc3p OUTP out3p cap_cmim w=10u l=10u $ 150 fF, the latch's kickback stays under 0.1 V
xc3n OUTN out3n cap_cmim w=10u l=10u $ 150 fF
xs4p OUTP AZ3 vlatch VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 1.5 ns with coupling 3, settled within the auto-zero
xs4n OUTN AZ3 vlatch VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xs4p
xcw7p OUTP VSS cparasitic c=3f
xcw7n OUTN VSS cparasitic c=3f

* REFERENCE
xmrs vref VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ one tail unit, 3.2 uA
xmrd vref vref replica replica sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u $ near the stage-pair densities, so vref tracks their Vsg
xrr VDD replica VSS rppd w=0.5u l=24.6u b=5 $ 78 kOhm: 0.25 V of tail headroom at 3.2 uA
xcr vref VSS cap_cmim w=18u l=18u $ 0.5 pF

* LATCH INPUT LEVEL
* The latch's PMOS pair starts its decision from about 0.2 V, so the kick of its own tail leaves it well on.
xmls vlatch VBP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one VBP unit, 3.2 uA
xrl vlatch VSS VSS rppd w=0.5u l=52u b=2 $ 60 kOhm, 0.19 V
xcl vlatch VSS cap_cmim w=18u l=18u $ 0.5 pF

.ends cal_preamp
