.subckt sc_network VDD VSS INP INN VCALP VCALN VCM VCMI VGP VGN OUTP OUTN TAP TAN TBP TBN
+ P1 P1B P1E P1EB P2 P2B P2E P2EB SIN SINB SCP SCPB SCN SCNB CLR CLRB RST RSTB

* CAPACITORS
xc1_p top_p in_p cap_cmim w=11.495u l=11.495u $ 0.2 pF with the 40 aF/um edge term
xc1_n top_n in_n cap_cmim w=11.495u l=11.495u $ 0.2 pF with the 40 aF/um edge term
xc2_p1 VGP OUTP cap_cmim w=11.495u l=11.495u $ same unit as C1, so C1/C2 is set by count
xc2_p2 VGP OUTP cap_cmim w=11.495u l=11.495u $ same unit as C1
xc2_p3 VGP OUTP cap_cmim w=11.495u l=11.495u $ same unit as C1
xc2_p4 VGP OUTP cap_cmim w=11.495u l=11.495u $ same unit as C1
xc2_p5 VGP OUTP cap_cmim w=11.495u l=11.495u $ same unit as C1
xc2_n1 VGN OUTN cap_cmim w=11.495u l=11.495u $ same unit as C1
xc2_n2 VGN OUTN cap_cmim w=11.495u l=11.495u $ same unit as C1
xc2_n3 VGN OUTN cap_cmim w=11.495u l=11.495u $ same unit as C1
xc2_n4 VGN OUTN cap_cmim w=11.495u l=11.495u $ same unit as C1
xc2_n5 VGN OUTN cap_cmim w=11.495u l=11.495u $ same unit as C1
xctie_p tie_b_p tie_a_p cap_cmim w=5.72u l=5.72u $ 0.05 pF, a quarter of C1
xctie_n tie_b_n tie_a_n cap_cmim w=5.72u l=5.72u $ 0.05 pF, a quarter of C1

* INPUT PLATE, P SIDE
xm_input_p_n in_p SIN INP VSS sg13_lv_nmos w=40u l=0.13u ng=2 ad=7.6p as=13.6p pd=40.76u ps=81.36u $ 20 um fingers avoid the narrow-width Vt rise, 0.75 kOhm at mid-rail, ss_1v08_m40
xm_input_p_p in_p SINB INP VDD sg13_lv_pmos w=84u l=0.13u ng=14 ad=15.96p as=17.76p pd=89.32u ps=101.9u $ 1 kOhm worst with the NMOS at ss_1v08_m40, in 6 um fingers because wider ones raise the PMOS Vt
xm_scp_p_n in_p SCP VCALP VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ off at 11/12 VDD, minimum
xm_scp_p_p in_p SCPB VCALP VDD sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 0.7 kOhm at 11/12 VDD, ss
xm_scn_p_n in_p SCN VCALN VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 0.6 kOhm at 1/12 VDD, ss
xm_scn_p_p in_p SCNB VCALN VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ off at 1/12 VDD, minimum
xm_common_p_n in_p P2 VCM VSS sg13_lv_nmos w=40u l=0.13u ng=2 ad=7.6p as=13.6p pd=40.76u ps=81.36u $ 20 um fingers avoid the narrow-width Vt rise, 0.75 kOhm at VDD/2, ss_1v08_m40
xm_common_p_p in_p P2B VCM VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ adds a tenth of the conductance at VDD/2, kept small

* INPUT PLATE, N SIDE
xm_input_n_n in_n SIN INN VSS sg13_lv_nmos w=40u l=0.13u ng=2 ad=7.6p as=13.6p pd=40.76u ps=81.36u $ 20 um fingers avoid the narrow-width Vt rise, 0.75 kOhm at mid-rail, ss_1v08_m40
xm_input_n_p in_n SINB INN VDD sg13_lv_pmos w=84u l=0.13u ng=14 ad=15.96p as=17.76p pd=89.32u ps=101.9u $ 1 kOhm worst with the NMOS at ss_1v08_m40, in 6 um fingers because wider ones raise the PMOS Vt
xm_scp_n_n in_n SCP VCALN VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 0.6 kOhm at 1/12 VDD, ss
xm_scp_n_p in_n SCPB VCALN VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ off at 1/12 VDD, minimum
xm_scn_n_n in_n SCN VCALP VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ off at 11/12 VDD, minimum
xm_scn_n_p in_n SCNB VCALP VDD sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 0.7 kOhm at 11/12 VDD, ss
xm_common_n_n in_n P2 VCM VSS sg13_lv_nmos w=40u l=0.13u ng=2 ad=7.6p as=13.6p pd=40.76u ps=81.36u $ 20 um fingers avoid the narrow-width Vt rise, 0.75 kOhm at VDD/2, ss_1v08_m40
xm_common_n_p in_n P2B VCM VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ adds a tenth of the conductance at VDD/2, kept small

* VIRTUAL-GROUND PLATE
* Drains are the inner diffusion strips, placed on the top plate to keep its junction load low.
xm_sample_p_n top_p P1E VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ carries at ff, where VCMI is low
xm_sample_p_p top_p P1EB VCMI VDD sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 0.45 kOhm at VCMI 0.75 V, ss_1v08_m40
xm_transfer_p_n top_p P2E VGP VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ carries at ff, where VCMI is low
xm_transfer_p_p top_p P2EB VGP VDD sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 0.45 kOhm at VCMI 0.75 V, ss_1v08_m40
xm_sample_n_n top_n P1E VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ carries at ff, where VCMI is low
xm_sample_n_p top_n P1EB VCMI VDD sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 0.45 kOhm at VCMI 0.75 V, ss_1v08_m40
xm_transfer_n_n top_n P2E VGN VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ carries at ff, where VCMI is low
xm_transfer_n_p top_n P2EB VGN VDD sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 0.45 kOhm at VCMI 0.75 V, ss_1v08_m40

* TIE BRANCH
xm_tie_main_p_n tie_a_p P1 TAP VSS sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 2.2 kOhm at mid-rail, ss, for a quarter-size cap
xm_tie_main_p_p tie_a_p P1B TAP VDD sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ covers outputs above mid-rail
xm_tie_own_p_n tie_b_p P1E TBP VSS sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ 3.8 kOhm at mid-rail, ss, light load on VGP
xm_tie_own_p_p tie_b_p P1EB TBP VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ covers outputs above mid-rail
xm_tie_ref_p_n tie_a_p P2 VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries at ff, where VCMI is low
xm_tie_ref_p_p tie_a_p P2B VCMI VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2.2 to 3 kOhm at VCMI, ss
xm_tie_vg_p_n tie_b_p P2E VGP VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries at ff, where VCMI is low
xm_tie_vg_p_p tie_b_p P2EB VGP VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2.2 to 3 kOhm at VCMI, ss
xm_tie_main_n_n tie_a_n P1 TAN VSS sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 2.2 kOhm at mid-rail, ss, for a quarter-size cap
xm_tie_main_n_p tie_a_n P1B TAN VDD sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ covers outputs above mid-rail
xm_tie_own_n_n tie_b_n P1E TBN VSS sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ 3.8 kOhm at mid-rail, ss, light load on VGN
xm_tie_own_n_p tie_b_n P1EB TBN VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ covers outputs above mid-rail
xm_tie_ref_n_n tie_a_n P2 VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries at ff, where VCMI is low
xm_tie_ref_n_p tie_a_n P2B VCMI VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2.2 to 3 kOhm at VCMI, ss
xm_tie_vg_n_n tie_b_n P2E VGN VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries at ff, where VCMI is low
xm_tie_vg_n_p tie_b_n P2EB VGN VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2.2 to 3 kOhm at VCMI, ss

* CLEAR
xm_clear_vg_n VGP CLR VGN VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries at ff, where VCMI is low
xm_clear_vg_p VGP CLRB VGN VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ 1.1 to 1.5 kOhm at VCMI, ss, light on the virtual grounds
xm_clear_out_n OUTP CLR OUTN VSS sg13_lv_nmos w=24u l=0.13u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u $ 1.2 kOhm at mid-rail, ss, so C2 clears in about 1 ns
xm_clear_out_p OUTP CLRB OUTN VDD sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ covers outputs above mid-rail

* RESET
xm_reset_vg_p_n VGP RST VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static preset, minimum
xm_reset_vg_p_p VGP RSTB VCMI VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ static preset, 4.5 kOhm at VCMI is ample
xm_reset_vg_n_n VGN RST VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static preset, minimum
xm_reset_vg_n_p VGN RSTB VCMI VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ static preset, 4.5 kOhm at VCMI is ample
xm_reset_out_p_n OUTP RST VCM VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ static preset, 7 kOhm at VDD/2, ss
xm_reset_out_p_p OUTP RSTB VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ static preset, minimum useful
xm_reset_out_n_n OUTN RST VCM VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ static preset, 7 kOhm at VDD/2, ss
xm_reset_out_n_p OUTN RSTB VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ static preset, minimum useful

* WIRE LOAD
xcw_vgp VGP VSS cparasitic c=5f $ short route to the OTA input
xcw_vgn VGN VSS cparasitic c=5f $ short route to the OTA input
xcw_top_p top_p VSS cparasitic c=3f $ plate to its two switches
xcw_top_n top_n VSS cparasitic c=3f $ plate to its two switches
xcw_in_p in_p VSS cparasitic c=6f $ plate to its four switches
xcw_in_n in_n VSS cparasitic c=6f $ plate to its four switches
xcw_tie_a_p tie_a_p VSS cparasitic c=2f $ small plate, two switches
xcw_tie_a_n tie_a_n VSS cparasitic c=2f $ small plate, two switches
xcw_tie_b_p tie_b_p VSS cparasitic c=2f $ small plate, two switches
xcw_tie_b_n tie_b_n VSS cparasitic c=2f $ small plate, two switches
xcw_outp OUTP VSS cparasitic c=10f $ output route to C2 and the clear switch
xcw_outn OUTN VSS cparasitic c=10f $ output route to C2 and the clear switch
.ends sc_network
