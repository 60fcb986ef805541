.subckt sc_cmfb VDD VSS OUTP OUTN VCMFB VCM VBCM P1 P1B P2 P2B RST RSTB

* CONTINUOUS CAPACITORS
xc1 VCMFB OUTP cap_cmim w=8.11u l=8.11u $ 100 fF against the 0.42 pF sink gate, a common-mode crossover near 50 MHz at ss 85 C, more would load the outputs
xc2 VCMFB OUTN cap_cmim w=8.11u l=8.11u $ 100 fF, matched to xc1

* SWITCHED CAPACITORS
* Cs is refreshed in phi2 and shares charge with Cc in phi1. The transfer phase then sees
* only Cc on the outputs, and the charge-sharing step lands in phi1, when the virtual
* ground is floating and C2 keeps its charge.
xc3 sbp sap cap_cmim w=5.72u l=5.72u $ 50 fF, one third of the loop correction each cycle
xc4 sbn san cap_cmim w=5.72u l=5.72u $ 50 fF, matched to xc3

* PHI1 SWITCHES
xm1 sap P1 OUTP VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small gate, about 1 ns with 50 fF at ss
xm2 sap P1B OUTP VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the NMOS width for a flat on-resistance
xm3 san P1 OUTN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm1
xm4 san P1B OUTN VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xm2
xm5 sbp P1 VCMFB VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm1
xm6 sbp P1B VCMFB VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xm2
xm7 sbn P1 VCMFB VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm1
xm8 sbn P1B VCMFB VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xm2

* PHI2 SWITCHES
xm9 sap P2 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm1
xm10 sap P2B VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xm2
xm11 san P2 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm1
xm12 san P2B VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xm2
xm13 sbp P2 VBCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm1
xm14 sbp P2B VBCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xm2
xm15 sbn P2 VBCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm1
xm16 sbn P2B VBCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xm2

* RESET PRESET
* Cs is preset along with VCMFB, so the first phi1 after reset shares no stray charge
* whether or not the clocks ran during reset.
xm17 VCMFB RST VBCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm1
xm18 VCMFB RSTB VBCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xm2
xm19 sap RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm1
xm20 sap RSTB VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xm2
xm21 san RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm1
xm22 san RSTB VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xm2
xm23 sbp RST VBCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm1
xm24 sbp RSTB VBCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xm2
xm25 sbn RST VBCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm1
xm26 sbn RSTB VBCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xm2

* WIRE LOAD
xcw1 VCMFB VSS cparasitic c=3f
.ends sc_cmfb
