.subckt sc_load VDD VSS OUTP OUTN VCM VCMI P1 P1B P1E P1EB P2 P2B P2E P2EB

* CAPACITORS
xc1_p top_p in_p cap_cmim w=11.495u l=11.495u $ 0.2 pF, the next stage's C1
xc1_n top_n in_n cap_cmim w=11.495u l=11.495u $ 0.2 pF, the next stage's C1

* OUTPUT PLATE
xm_input_p_n in_p P1 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=2 ad=7.6p as=13.6p pd=40.76u ps=81.36u $ same as the integrator's input switch
xm_input_p_p in_p P1B OUTP VDD sg13_lv_pmos w=84u l=0.13u ng=14 ad=15.96p as=17.76p pd=89.32u ps=101.9u $ same as the integrator's input switch
xm_input_n_n in_n P1 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=2 ad=7.6p as=13.6p pd=40.76u ps=81.36u $ same as the integrator's input switch
xm_input_n_p in_n P1B OUTN VDD sg13_lv_pmos w=84u l=0.13u ng=14 ad=15.96p as=17.76p pd=89.32u ps=101.9u $ same as the integrator's input switch
xm_common_p_n in_p P2 VCM VSS sg13_lv_nmos w=40u l=0.13u ng=2 ad=7.6p as=13.6p pd=40.76u ps=81.36u $ 20 um fingers avoid the narrow-width Vt rise, 0.75 kOhm at VDD/2, ss_1v08_m40
xm_common_p_p in_p P2B VCM VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ adds a tenth of the conductance at VDD/2, kept small
xm_common_n_n in_n P2 VCM VSS sg13_lv_nmos w=40u l=0.13u ng=2 ad=7.6p as=13.6p pd=40.76u ps=81.36u $ 20 um fingers avoid the narrow-width Vt rise, 0.75 kOhm at VDD/2, ss_1v08_m40
xm_common_n_p in_n P2B VCM VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ adds a tenth of the conductance at VDD/2, kept small

* VIRTUAL-GROUND PLATE
xm_sample_p_n top_p P1E VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ carries at ff, where VCMI is low
xm_sample_p_p top_p P1EB VCMI VDD sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 0.45 kOhm at VCMI 0.75 V, ss_1v08_m40
xm_transfer_p_n top_p P2E VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ carries at ff, where VCMI is low
xm_transfer_p_p top_p P2EB VCMI VDD sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 0.45 kOhm at VCMI 0.75 V, ss_1v08_m40
xm_sample_n_n top_n P1E VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ carries at ff, where VCMI is low
xm_sample_n_p top_n P1EB VCMI VDD sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 0.45 kOhm at VCMI 0.75 V, ss_1v08_m40
xm_transfer_n_n top_n P2E VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ carries at ff, where VCMI is low
xm_transfer_n_p top_n P2EB VCMI VDD sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 0.45 kOhm at VCMI 0.75 V, ss_1v08_m40

* WIRE LOAD
xcw_in_p in_p VSS cparasitic c=6f $ plate to its two switches
xcw_in_n in_n VSS cparasitic c=6f $ plate to its two switches
xcw_top_p top_p VSS cparasitic c=3f $ plate to its two switches
xcw_top_n top_n VSS cparasitic c=3f $ plate to its two switches
.ends sc_load
