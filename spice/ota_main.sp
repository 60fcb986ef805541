.subckt ota_main VDD VSS INP INN IN2P IN2N OUTP OUTN VBN VBNC VBP VBPC VCMFB TAIL2

* INPUT PAIRS
xm1a foldn INP tail1 VSS sg13_lv_nmos w=36u l=0.2u ng=8 ad=6.84p as=8.19p pd=39.04u ps=48.64u $ gm/ID 16 at ss 85 C gives 1.6 mS, L=0.2 for lower Vgs than 0.13
xm1b foldp INN tail1 VSS sg13_lv_nmos w=36u l=0.2u ng=8 ad=6.84p as=8.19p pd=39.04u ps=48.64u $ as xm1a
xm2a foldn IN2P TAIL2 VSS sg13_lv_nmos w=36u l=0.2u ng=8 ad=6.84p as=8.19p pd=39.04u ps=48.64u $ equal to pair 1, so A3 tracks A2
xm2b foldp IN2N TAIL2 VSS sg13_lv_nmos w=36u l=0.2u ng=8 ad=6.84p as=8.19p pd=39.04u ps=48.64u $ as xm2a
xm0 tail1 VBN VSS VSS sg13_lv_nmos w=62u l=1u ng=62 ad=11.78p as=12.08p pd=85.56u ps=88.16u $ 62 tail units of W=1u L=1u, I0

* CURRENT SOURCES
xm3a foldp VBP VDD VDD sg13_lv_pmos w=192u l=0.3u ng=24 ad=36.48p as=38.88p pd=201.1u ps=217.7u $ 300 uA at 1.6 uA/um for a Vdsat near 0.17 V at 85 C, L=0.3 for output resistance
xm3b foldn VBP VDD VDD sg13_lv_pmos w=192u l=0.3u ng=24 ad=36.48p as=38.88p pd=201.1u ps=217.7u $ as xm3a

* CASCODES
xm4a OUTP VBPC foldp VDD sg13_lv_pmos w=96u l=0.2u ng=12 ad=18.24p as=20.64p pd=100.6u ps=117.2u $ 100 uA at gm/ID near 18, low Vdsat for the upper swing, L=0.2 keeps the folding pole high
xm4b OUTN VBPC foldn VDD sg13_lv_pmos w=96u l=0.2u ng=12 ad=18.24p as=20.64p pd=100.6u ps=117.2u $ as xm4a
xm5a OUTP VBNC sinkp VSS sg13_lv_nmos w=36u l=0.2u ng=24 ad=6.84p as=7.29p pd=45.12u ps=48.72u $ gm/ID near 18 for the lower swing, 1.5u fingers as its bias replica
xm5b OUTN VBNC sinkn VSS sg13_lv_nmos w=36u l=0.2u ng=24 ad=6.84p as=7.29p pd=45.12u ps=48.72u $ as xm5a

* CMFB SINKS
xm6a sinkp VCMFB VSS VSS sg13_lv_nmos w=30u l=0.3u ng=24 ad=5.7p as=6.075p pd=39.12u ps=42.22u $ gm/ID 16 at 100 uA, 1.25u fingers as its bias replica
xm6b sinkn VCMFB VSS VSS sg13_lv_nmos w=30u l=0.3u ng=24 ad=5.7p as=6.075p pd=39.12u ps=42.22u $ as xm6a

* WIRE LOAD
xcw1 foldp VSS cparasitic c=10f
xcw2 foldn VSS cparasitic c=10f
xcw3 OUTP VSS cparasitic c=5f
xcw4 OUTN VSS cparasitic c=5f
.ends ota_main
