switch on-resistance of the switched-capacitor network

* BIASES
* Bench references stand in for the bias block, which is built in parallel. VCMI copies its scheme: a diode at the
* OTA input density over 0.24 V of tail headroom.
vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vvcalp vcalp 0 {vdd*5/6}
vvcaln vcaln 0 {vdd/6}
iref vdd vcmi 10u
xmref vcmi vcmi headroom 0 sg13_lv_nmos w=3.5u l=0.2u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
vheadroom headroom 0 0.24

* SIGNAL LEVELS
vswing inp vcm 0
vin_n inn vcm 0
vout_p outp vcm 0
vout_n outn vcm 0
evg_p vgp 0 vcmi 0 1
evg_n vgn 0 vcmi 0 1

* STATIC PHASES
xhigh high vdd 0 sg13g2_tiehi
xlow low vdd 0 sg13g2_tielo

* Sampling state with the clear switches closed
xsample vdd 0 inp inn vcalp vcaln vcm vcmi vgp vgn outp outn vcm vcm vcm vcm
+ high low high low low high low high high low low high low high high low low high sc_network

* Transfer state with the reset switches closed
xtransfer vdd 0 vcm vcm vcalp vcaln vcm vcmi vgp vgn outp outn vcm vcm vcm vcm
+ low high low high high low high low low high low high low high low high high low sc_network

* Positive and negative calibration steps
xstep_pos vdd 0 vcm vcm vcalp vcaln vcm vcmi vgp vgn outp outn vcm vcm vcm vcm
+ high low high low low high low high low high high low low high low high low high sc_network
xstep_neg vdd 0 vcm vcm vcalp vcaln vcm vcmi vgp vgn outp outn vcm vcm vcm vcm
+ high low high low low high low high low high low high high low low high low high sc_network

* Next-stage load in either phase
xload_sample vdd 0 outp outn vcm vcmi high low high low low high low high sc_load
xload_transfer vdd 0 outp outn vcm vcmi low high low high high low high low sc_load

.control
op

* ON RESISTANCES
let r_input = 1/(@n.xsample.xm_input_p_n.nsg13_lv_nmos[gds] + @n.xsample.xm_input_p_p.nsg13_lv_pmos[gds])
let r_sample = 1/(@n.xsample.xm_sample_p_n.nsg13_lv_nmos[gds] + @n.xsample.xm_sample_p_p.nsg13_lv_pmos[gds])
let r_common = 1/(@n.xtransfer.xm_common_p_n.nsg13_lv_nmos[gds] + @n.xtransfer.xm_common_p_p.nsg13_lv_pmos[gds])
let r_transfer = 1/(@n.xtransfer.xm_transfer_p_n.nsg13_lv_nmos[gds] + @n.xtransfer.xm_transfer_p_p.nsg13_lv_pmos[gds])
let r_scp = 1/(@n.xstep_pos.xm_scp_p_n.nsg13_lv_nmos[gds] + @n.xstep_pos.xm_scp_p_p.nsg13_lv_pmos[gds])
let r_scp_low = 1/(@n.xstep_pos.xm_scp_n_n.nsg13_lv_nmos[gds] + @n.xstep_pos.xm_scp_n_p.nsg13_lv_pmos[gds])
let r_scn = 1/(@n.xstep_neg.xm_scn_p_n.nsg13_lv_nmos[gds] + @n.xstep_neg.xm_scn_p_p.nsg13_lv_pmos[gds])
let r_scn_high = 1/(@n.xstep_neg.xm_scn_n_n.nsg13_lv_nmos[gds] + @n.xstep_neg.xm_scn_n_p.nsg13_lv_pmos[gds])
let r_tie_main = 1/(@n.xsample.xm_tie_main_p_n.nsg13_lv_nmos[gds] + @n.xsample.xm_tie_main_p_p.nsg13_lv_pmos[gds])
let r_tie_own = 1/(@n.xsample.xm_tie_own_p_n.nsg13_lv_nmos[gds] + @n.xsample.xm_tie_own_p_p.nsg13_lv_pmos[gds])
let r_tie_ref = 1/(@n.xtransfer.xm_tie_ref_p_n.nsg13_lv_nmos[gds] + @n.xtransfer.xm_tie_ref_p_p.nsg13_lv_pmos[gds])
let r_tie_vg = 1/(@n.xtransfer.xm_tie_vg_p_n.nsg13_lv_nmos[gds] + @n.xtransfer.xm_tie_vg_p_p.nsg13_lv_pmos[gds])
let r_clear_vg = 1/(@n.xsample.xm_clear_vg_n.nsg13_lv_nmos[gds] + @n.xsample.xm_clear_vg_p.nsg13_lv_pmos[gds])
let r_clear_out = 1/(@n.xsample.xm_clear_out_n.nsg13_lv_nmos[gds] + @n.xsample.xm_clear_out_p.nsg13_lv_pmos[gds])
let r_reset_vg = 1/(@n.xtransfer.xm_reset_vg_p_n.nsg13_lv_nmos[gds] + @n.xtransfer.xm_reset_vg_p_p.nsg13_lv_pmos[gds])
let r_reset_out = 1/(@n.xtransfer.xm_reset_out_p_n.nsg13_lv_nmos[gds] + @n.xtransfer.xm_reset_out_p_p.nsg13_lv_pmos[gds])
let r_load_input = 1/(@n.xload_sample.xm_input_p_n.nsg13_lv_nmos[gds] + @n.xload_sample.xm_input_p_p.nsg13_lv_pmos[gds])
let r_load_sample = 1/(@n.xload_sample.xm_sample_p_n.nsg13_lv_nmos[gds] + @n.xload_sample.xm_sample_p_p.nsg13_lv_pmos[gds])
let r_load_common = 1/(@n.xload_transfer.xm_common_p_n.nsg13_lv_nmos[gds] + @n.xload_transfer.xm_common_p_p.nsg13_lv_pmos[gds])
let r_load_transfer = 1/(@n.xload_transfer.xm_transfer_p_n.nsg13_lv_nmos[gds] + @n.xload_transfer.xm_transfer_p_p.nsg13_lv_pmos[gds])

* PATHS
let vcmi_v = v(vcmi)
let r_c1_path_mid_ohm = r_input + r_sample
let r_c1_transfer_mid_ohm = r_common + r_transfer
let r_c1_step_ohm = max(max(r_scp, r_scp_low), max(r_scn, r_scn_high)) + r_sample
let r_tie_sample_ohm = r_tie_main + r_tie_own
let r_tie_transfer_ohm = r_tie_ref + r_tie_vg
let r_load_path_ohm = max(r_load_input + r_load_sample, r_load_common + r_load_transfer)
let r_reset_vg_ohm = r_reset_vg
let r_reset_out_ohm = r_reset_out
* The clear loop discharges the two C2 in series through both switches.
let tau_clear_ns = (r_clear_vg + r_clear_out) * 0.5e-12 * 1e9
print r_input r_sample r_common r_transfer r_tie_main r_tie_own
print vcmi_v r_c1_path_mid_ohm r_c1_transfer_mid_ohm r_c1_step_ohm r_tie_sample_ohm r_tie_transfer_ohm
print r_load_path_ohm r_reset_vg_ohm r_reset_out_ohm tau_clear_ns

* INPUT SWING
* The input switch is swept over +-0.2 V around mid-rail; its plate follows with no current, so gds is the
* on-conductance at every point. Each C1 path is taken at its worst point of the sweep. The transfer path
* ends on VCM and the virtual ground, which do not move with the input, so its worst is its mid-rail value.
save @n.xsample.xm_input_p_n.nsg13_lv_nmos[gds] @n.xsample.xm_input_p_p.nsg13_lv_pmos[gds]
save @n.xsample.xm_sample_p_n.nsg13_lv_nmos[gds] @n.xsample.xm_sample_p_p.nsg13_lv_pmos[gds]
save @n.xtransfer.xm_common_p_n.nsg13_lv_nmos[gds] @n.xtransfer.xm_common_p_p.nsg13_lv_pmos[gds]
save @n.xtransfer.xm_transfer_p_n.nsg13_lv_nmos[gds] @n.xtransfer.xm_transfer_p_p.nsg13_lv_pmos[gds]
dc vswing -0.2 0.2 0.01
let r_swing = 1/(@n.xsample.xm_input_p_n.nsg13_lv_nmos[gds] + @n.xsample.xm_input_p_p.nsg13_lv_pmos[gds])
let r_sample_swing = 1/(@n.xsample.xm_sample_p_n.nsg13_lv_nmos[gds] + @n.xsample.xm_sample_p_p.nsg13_lv_pmos[gds])
let r_common_swing = 1/(@n.xtransfer.xm_common_p_n.nsg13_lv_nmos[gds] + @n.xtransfer.xm_common_p_p.nsg13_lv_pmos[gds])
let r_transfer_swing = 1/(@n.xtransfer.xm_transfer_p_n.nsg13_lv_nmos[gds] + @n.xtransfer.xm_transfer_p_p.nsg13_lv_pmos[gds])
let r_input_max_ohm = vecmax(r_swing)
let r_c1_path_ohm = vecmax(r_swing + r_sample_swing)
let r_c1_transfer_ohm = vecmax(r_common_swing + r_transfer_swing)
let tau_c1_ns = max(r_c1_path_ohm, r_c1_transfer_ohm) * 0.2e-12 * 1e9
print r_input_max_ohm r_c1_path_ohm r_c1_transfer_ohm tau_c1_ns
.endc
.end
