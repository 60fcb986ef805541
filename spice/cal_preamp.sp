.subckt cal_preamp VDD VSS INP INN OUTP OUTN VBN VBP AZ AZB HOLD HOLDB

* STAGE 1
xm1p out1n INP source1 VSS sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ same as the OTA pairs, so it loads the virtual ground like pair 2
xm1n out1p INN source1 VSS sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ same as the OTA pairs, so it loads the virtual ground like pair 2
xm1t source1 VBN VSS VSS sg13_lv_nmos w=44u l=1u ng=44 ad=8.36p as=8.66p pd=60.72u ps=63.32u $ 44 tail units, 141 uA: gm 1.2 mS per side for noise
xr1p VDD out1p VSS rppd w=1u l=17.9u b=0 $ 0.33 V drop keeps the hold switch on at ss_1v08_m40
xr1n VDD out1n VSS rppd w=1u l=17.9u b=0 $ 0.33 V drop keeps the hold switch on at ss_1v08_m40
xcw1p out1p VSS cparasitic c=5f
xcw1n out1n VSS cparasitic c=5f

* HOLD
xh1p hold1p HOLD out1p hold1p sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 1.5 kOhm at 0.75 V, ss_1v08_m40
xh1n hold1n HOLD out1n hold1n sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 1.5 kOhm at 0.75 V, ss_1v08_m40
xhd1p hold1p HOLDB hold1p hold1p sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ half the hold switch takes back its channel charge
xhd1n hold1n HOLDB hold1n hold1n sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ half the hold switch takes back its channel charge
xch1p hold1p VSS cap_cmim w=8.1u l=8.1u $ 100 fF
xch1n hold1n VSS cap_cmim w=8.1u l=8.1u $ 100 fF
xcw2p hold1p VSS cparasitic c=3f
xcw2n hold1n VSS cparasitic c=3f

* COUPLING 1
xc1p x2p hold1p cap_cmim w=14.1u l=14.1u $ 300 fF
xc1n x2n hold1n cap_cmim w=14.1u l=14.1u $ 300 fF
xs2p x2p AZ vref VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small for injection
xs2n x2n AZ vref VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small for injection
xcw3p x2p VSS cparasitic c=2f
xcw3n x2n VSS cparasitic c=2f

* STAGE 2
xm2p out2n x2p source2 source2 sg13_lv_pmos w=12u l=0.2u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ 1.6 uA/um
xm2n out2p x2n source2 source2 sg13_lv_pmos w=12u l=0.2u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ 1.6 uA/um
xm2t source2 VBP VDD VDD sg13_lv_pmos w=24u l=1u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u $ twelve VBP units, 38 uA
xr2p out2p VSS VSS rppd w=0.5u l=20.8u b=1 $ 22 kOhm
xr2n out2n VSS VSS rppd w=0.5u l=20.8u b=1 $ 22 kOhm
xcw4p out2p VSS cparasitic c=3f
xcw4n out2n VSS cparasitic c=3f

* COUPLING 2
xc2p x3p out2p cap_cmim w=16.3u l=16.3u $ 400 fF
xc2n x3n out2n cap_cmim w=16.3u l=16.3u $ 400 fF
xs3p x3p AZ vref VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small for injection
xs3n x3n AZ vref VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small for injection
xcw5p x3p VSS cparasitic c=2f
xcw5n x3n VSS cparasitic c=2f

* STAGE 3
xm3p out3n x3p source3 source3 sg13_lv_pmos w=12u l=0.2u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ same as stage 2
xm3n out3p x3n source3 source3 sg13_lv_pmos w=12u l=0.2u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ same as stage 2
xm3t source3 VBP VDD VDD sg13_lv_pmos w=24u l=1u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u $ twelve VBP units, 38 uA
xr3p out3p VSS VSS rppd w=0.5u l=20.8u b=1 $ 22 kOhm
xr3n out3n VSS VSS rppd w=0.5u l=20.8u b=1 $ 22 kOhm
xcw6p out3p VSS cparasitic c=3f
xcw6n out3n VSS cparasitic c=3f

* COUPLING 3
xc3p OUTP out3p cap_cmim w=18.2u l=18.2u $ 500 fF
xc3n OUTN out3n cap_cmim w=18.2u l=18.2u $ 500 fF
xs4p OUTP AZ vref VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small for injection
xs4n OUTN AZ vref VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small for injection
xcw7p OUTP VSS cparasitic c=3f
xcw7n OUTN VSS cparasitic c=3f

* REFERENCE
xmrs vref VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ one tail unit, 3.2 uA
xmrd vref vref replica replica sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stage-pair density, so vref tracks their Vsg
xrr VDD replica VSS rppd w=0.5u l=24.6u b=5 $ 78 kOhm: 0.25 V of tail headroom at 3.2 uA
xcr vref VSS cap_cmim w=18u l=18u $ 0.5 pF

.ends cal_preamp
