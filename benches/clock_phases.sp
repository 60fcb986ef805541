clock phase generator at 40 MHz on its switch loads

.param period=25n duty=0.5 edge=80p

* SUPPLIES AND BIASES
* Bench references stand in for the bias block, which is built in parallel.
vsupply vdd 0 {vdd}
vclock vdd_clock 0 {vdd}
vvcm vcm 0 {vdd/2}
vvcalp vcalp 0 {vdd*11/12}
vvcaln vcaln 0 {vdd/12}
iref vdd vcmi 10u
xmref vcmi vcmi headroom 0 sg13_lv_nmos w=3.5u l=0.2u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
vheadroom headroom 0 0.24
vbcm vbcm 0 0.45
evg_p vgp 0 vcmi 0 1
evg_n vgn 0 vcmi 0 1
evfb_m vcmfb_main 0 vbcm 0 1
evfb_r vcmfb_replica 0 vbcm 0 1

* CLOCK
* CLK is high for duty*period and falls at every multiple of the period.
vclk_source clk_source 0 pulse(0 {vdd} {period*(1-duty)-edge/2} {edge} {edge} {period*duty-edge} {period})
xclk_buffer clk clk_source vdd 0 sg13g2_buf_4

* CALIBRATION CONTROLS
* Each control changes 0.5 ns after CLK falls and reaches the block through a kit inverter, so the sources
* give the complement. Cycles 0 to 5 select: SIN, SIN with CLR and AZ, SCP with STB, SCN with AZ, SIN with CLR
* and STB, and SIN again.
.param t0=0.45n
vsel_b sel_b 0 pwl(0 {vdd} {2*period+t0} {vdd} {2*period+t0+edge} 0 {4*period+t0} 0 {4*period+t0+edge} {vdd})
vpol_b pol_b 0 pwl(0 {vdd} {3*period+t0} {vdd} {3*period+t0+edge} 0 {4*period+t0} 0 {4*period+t0+edge} {vdd})
vclr_b clr_b 0 pwl(0 {vdd} {period+t0} {vdd} {period+t0+edge} 0 {2*period+t0} 0 {2*period+t0+edge} {vdd}
+ {4*period+t0} {vdd} {4*period+t0+edge} 0 {5*period+t0} 0 {5*period+t0+edge} {vdd})
vaz_b az_b 0 pwl(0 {vdd} {period+t0} {vdd} {period+t0+edge} 0 {2*period+t0} 0 {2*period+t0+edge} {vdd}
+ {3*period+t0} {vdd} {3*period+t0+edge} 0 {4*period+t0} 0 {4*period+t0+edge} {vdd})
vstb_b stb_b 0 pwl(0 {vdd} {2*period+t0} {vdd} {2*period+t0+edge} 0 {3*period+t0} 0 {3*period+t0+edge} {vdd}
+ {4*period+t0} {vdd} {4*period+t0+edge} 0 {5*period+t0} 0 {5*period+t0+edge} {vdd})
xsel cal_sel sel_b vdd 0 sg13g2_inv_1
xpol cal_pol pol_b vdd 0 sg13g2_inv_1
xclr clr_en clr_b vdd 0 sg13g2_inv_1
xaz az_en az_b vdd 0 sg13g2_inv_1
xstb stb_en stb_b vdd 0 sg13g2_inv_1

* DEVICE UNDER TEST
xdut vdd_clock 0 clk clr_en az_en stb_en cal_sel cal_pol p1 p1b p1e p1eb p2 p2b p2e p2eb
+ sin sinb scp scpb scn scnb clr clrb az2 az3 stb rdb clock_phases

* LOADS
* Both integrator networks, the replica's dummy next stage, both CMFB circuits and the latch are real
* instances; the auto-zero switches of the preamplifier are an estimate.
vrst rst 0 0
vrstb rstb 0 {vdd}
xmain vdd 0 vcm vcm vcalp vcaln vcm vcmi vgp vgn vcm vcm vcmi vcmi vcmi vcmi
+ p1 p1b p1e p1eb p2 p2b p2e p2eb sin sinb scp scpb scn scnb clr clrb rst rstb sc_network
xreplica vdd 0 vcm vcm vcalp vcaln vcm vcmi vgp vgn vcm vcm vcm vcm vcm vcm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb sin sinb scp scpb scn scnb clr clrb rst rstb sc_network
xload vdd 0 vcm vcm vcm vcmi p1 p1b p1e p1eb p2 p2b p2e p2eb sc_load
xcmfb_main vdd 0 vcm vcm vcmfb_main vcm vbcm p1 p1b p2 p2b rst rstb sc_cmfb
xcmfb_replica vdd 0 vcm vcm vcmfb_replica vcm vbcm p1 p1b p2 p2b rst rstb sc_cmfb
xlatch vdd 0 vcmi vcmi stb decision decision_b strongarm
xaz2_load az2_sense az2 vdd 0 sg13g2_buf_1
xaz3_load az3_sense az3 vdd 0 sg13g2_buf_2
caz2 az2 0 6f
caz3 az3 0 12f
xrdb_load hold_sense rdb vdd vdd 0 sg13g2_nand2_2

.control
save vdd clk p1 p1b p1e p1eb p2 p2b p2e p2eb sin sinb scp scpb scn scnb clr clrb az2 az3 stb i(vclock)
set gap_min = 1
set gap_max = 0
set gated_gap_min = 1
set early_late_min = 1
set early_late_max = 0
set skew_max = 0
set edge_max = 0
set glitch_max = 0
set current_max = 0
set failures = 0

foreach duty_case 0.5 0.45 0.55
  alterparam duty = $duty_case
  reset
  * A 10 ps maximum step reads every gap within 3 ps of a 5 ps step at tt_1v20_27, in half the time.
  tran 5p 130n 0 10p

  * SEARCH WINDOWS
  * a: end of phi1 in cycle 1, b: start of cycle 2, c and d: end of phi1 in cycles 2 and 3
  let period = 25n
  let low_time = period*(1 - $duty_case)
  let half = 0.5*vecmax(v(vdd))
  let low_level = 0.1*vecmax(v(vdd))
  let high_level = 0.9*vecmax(v(vdd))
  let ta = period + low_time - 0.3n
  let tb = 2*period - 0.3n
  let tc = 2*period + low_time - 0.3n
  let td = 3*period + low_time - 0.3n

  * EDGE TIMES
  * Every time starts at -1, so a measure that fails is counted below instead of keeping an old value.
  foreach line p1 p1e sin clr az2 p2b p2eb
    let fall_$line = -1
    meas tran fall_$line when v($line)=$&half fall=1 td=$&ta > /dev/null
  end
  foreach line p1b p1eb sinb clrb p2 p2e
    let rise_$line = -1
    meas tran rise_$line when v($line)=$&half rise=1 td=$&ta > /dev/null
  end
  foreach line p2 p2e p1b p1eb
    let next_fall_$line = -1
    meas tran next_fall_$line when v($line)=$&half fall=1 td=$&tb > /dev/null
  end
  foreach line p2b p2eb p1 p1e
    let next_rise_$line = -1
    meas tran next_rise_$line when v($line)=$&half rise=1 td=$&tb > /dev/null
  end
  let fall_p1e_c = -1
  let fall_p1e_d = -1
  let fall_scp = -1
  let rise_scpb = -1
  let fall_scn = -1
  let rise_scnb = -1
  let rise_stb = -1
  let clk_fall_c = -1
  let fall_stb = -1
  meas tran fall_p1e_c when v(p1e)=$&half fall=1 td=$&tc > /dev/null
  meas tran fall_p1e_d when v(p1e)=$&half fall=1 td=$&td > /dev/null
  meas tran fall_scp when v(scp)=$&half fall=1 td=$&tc > /dev/null
  meas tran rise_scpb when v(scpb)=$&half rise=1 td=$&tc > /dev/null
  meas tran fall_scn when v(scn)=$&half fall=1 td=$&td > /dev/null
  meas tran rise_scnb when v(scnb)=$&half rise=1 td=$&td > /dev/null
  meas tran rise_stb when v(stb)=$&half rise=1 td=$&tc > /dev/null
  meas tran clk_fall_c when v(clk)=$&half fall=1 td=$&tc > /dev/null
  meas tran fall_stb when v(stb)=$&half fall=1 td=$&tc > /dev/null
  let missing = 0
  let missing = missing + (fall_p1 lt 0) + (fall_p1e lt 0) + (fall_sin lt 0) + (fall_clr lt 0)
  let missing = missing + (fall_az2 lt 0) + (fall_p2b lt 0) + (fall_p2eb lt 0) + (rise_p1b lt 0)
  let missing = missing + (rise_p1eb lt 0) + (rise_sinb lt 0) + (rise_clrb lt 0)
  let missing = missing + (rise_p2 lt 0) + (rise_p2e lt 0) + (next_fall_p2 lt 0) + (next_fall_p2e lt 0)
  let missing = missing + (next_fall_p1b lt 0) + (next_fall_p1eb lt 0) + (next_rise_p2b lt 0) + (next_rise_p2eb lt 0)
  let missing = missing + (next_rise_p1 lt 0) + (next_rise_p1e lt 0) + (fall_p1e_c lt 0) + (fall_p1e_d lt 0)
  let missing = missing + (fall_scp lt 0) + (rise_scpb lt 0) + (fall_scn lt 0) + (rise_scnb lt 0)
  let missing = missing + (rise_stb lt 0) + (clk_fall_c lt 0) + (fall_stb lt 0)
  let count = $failures + missing
  set failures = "$&count"

  * NON-OVERLAP GAPS
  let low = min(min(rise_p2 - fall_p1, rise_p2e - fall_p1), min(rise_p2 - fall_p1e, rise_p2e - fall_p1e))
  let low = min(low, min(min(next_rise_p1 - next_fall_p2, next_rise_p1e - next_fall_p2), min(next_rise_p1 - next_fall_p2e, next_rise_p1e - next_fall_p2e)))
  let high = max(max(rise_p2 - fall_p1, rise_p2e - fall_p1), max(rise_p2 - fall_p1e, rise_p2e - fall_p1e))
  let high = max(high, max(max(next_rise_p1 - next_fall_p2, next_rise_p1e - next_fall_p2), max(next_rise_p1 - next_fall_p2e, next_rise_p1e - next_fall_p2e)))
  let gap_case_min = low*1e9
  let gap_case_max = high*1e9
  let low = min(gap_case_min, $gap_min)
  let high = max(gap_case_max, $gap_max)
  set gap_min = "$&low"
  set gap_max = "$&high"
  * gated phases against the first phi2 line to rise
  let first_phi2 = min(rise_p2, rise_p2e)
  let low = min(first_phi2 - fall_sin, first_phi2 - fall_clr)*1e9
  let low = min(low, $gated_gap_min)
  set gated_gap_min = "$&low"

  * EARLY TO LATE
  * The virtual-ground switch of C1 conducts through its PMOS at the slow corners, so the complement of the
  * early phase is also compared with the late NMOS phase.
  let low = min(min(fall_p1 - fall_p1e, fall_sin - fall_p1e), min(fall_sin - rise_p1eb, rise_sinb - rise_p1eb))
  let low = min(low, min(min(fall_scp - fall_p1e_c, fall_scn - fall_p1e_d), fall_p1 - rise_p1eb))
  let low = min(low, min(min(next_fall_p2 - next_fall_p2e, next_fall_p2 - next_rise_p2eb), next_rise_p2b - next_rise_p2eb))
  let high = max(max(fall_p1 - fall_p1e, fall_sin - fall_p1e), max(fall_sin - rise_p1eb, rise_sinb - rise_p1eb))
  let high = max(high, max(max(fall_scp - fall_p1e_c, fall_scn - fall_p1e_d), fall_p1 - rise_p1eb))
  let high = max(high, max(max(next_fall_p2 - next_fall_p2e, next_fall_p2 - next_rise_p2eb), next_rise_p2b - next_rise_p2eb))
  let low = min(low*1e9, $early_late_min)
  let high = max(high*1e9, $early_late_max)
  set early_late_min = "$&low"
  set early_late_max = "$&high"

  * COMPLEMENT SKEW
  let high = max(max(abs(rise_p1b - fall_p1), abs(rise_p1eb - fall_p1e)), max(abs(rise_sinb - fall_sin), abs(rise_clrb - fall_clr)))
  let high = max(high, max(abs(fall_p2b - rise_p2), abs(fall_p2eb - rise_p2e)))
  let high = max(high, max(max(abs(next_rise_p2b - next_fall_p2), abs(next_rise_p2eb - next_fall_p2e)), max(abs(next_fall_p1b - next_rise_p1), abs(next_fall_p1eb - next_rise_p1e))))
  let high = max(high, max(abs(rise_scpb - fall_scp), abs(rise_scnb - fall_scn)))
  let high = max(high*1e12, $skew_max)
  set skew_max = "$&high"

  * EDGES
  let high = 0
  foreach line p1 p1b p1e p1eb p2 p2b p2e p2eb sin sinb clr clrb
    let up_$line = -1
    let down_$line = -1
    meas tran up_$line trig v($line) val=$&low_level rise=1 td=$&ta targ v($line) val=$&high_level rise=1 td=$&ta > /dev/null
    meas tran down_$line trig v($line) val=$&high_level fall=1 td=$&ta targ v($line) val=$&low_level fall=1 td=$&ta > /dev/null
    if min(up_$line, down_$line) lt 0
      let count = $failures + 1
      set failures = "$&count"
    end
    let high = max(high, max(up_$line, down_$line))
  end
  let high = max(high*1e12, $edge_max)
  set edge_max = "$&high"

  * GLITCHES
  * Every gated phase must stay low through the cycles whose controls switch it off at their start.
  let t2 = 2*period
  let t3 = 3*period
  let t3_late = 3*period + 2n
  let t4 = 4*period
  let t5 = 5*period
  meas tran glitch_sin max v(sin) from=$&t2 to=$&t4 > /dev/null
  meas tran glitch_scp max v(scp) from=$&t3 to=$&t4 > /dev/null
  meas tran glitch_scn max v(scn) from=$&t4 to=$&t5 > /dev/null
  meas tran glitch_clr max v(clr) from=$&t2 to=$&t4 > /dev/null
  meas tran glitch_az_2 max v(az2) from=$&t2 to=$&t3 > /dev/null
  meas tran glitch_az_4 max v(az3) from=$&t4 to=$&t5 > /dev/null
  meas tran glitch_stb max v(stb) from=$&t3_late to=$&t4 > /dev/null
  let worst = max(max(max(glitch_sin, glitch_scp), max(glitch_scn, glitch_clr)), max(max(glitch_az_2, glitch_az_4), glitch_stb))
  let high = max(worst, $glitch_max)
  set glitch_max = "$&high"

  * SUPPLY
  let t1 = period
  meas tran charge integ i(vclock) from=$&t1 to=$&t5 > /dev/null
  let current = -charge/(4*period)*1e3
  let high = max(current, $current_max)
  set current_max = "$&high"

  if $duty_case = 0.5
    let az2_before_p1e_ns = (fall_p1e - fall_az2)*1e9
    let stb_before_p1e_ns = (fall_p1e_c - rise_stb)*1e9
    let stb_before_clk_ns = (clk_fall_c - fall_stb)*1e9
    let early_late_p1_ns = (fall_p1 - fall_p1e)*1e9
    let early_late_p2_ns = (next_fall_p2 - next_fall_p2e)*1e9
    let early_late_sin_ns = (fall_sin - rise_p1eb)*1e9
    let gap_50_min_ns = gap_case_min
    let gap_50_max_ns = gap_case_max
    let clock_50_ma = current
    print az2_before_p1e_ns stb_before_p1e_ns stb_before_clk_ns early_late_p1_ns early_late_p2_ns early_late_sin_ns
    print gap_50_min_ns gap_50_max_ns clock_50_ma
  end
end

let gap_min_ns = $gap_min
let gap_max_ns = $gap_max
let gated_gap_min_ns = $gated_gap_min
let early_late_min_ns = $early_late_min
let early_late_max_ns = $early_late_max
let skew_max_ps = $skew_max
let edge_max_ps = $edge_max
let glitch_max_v = $glitch_max
let clock_ma = $current_max
let measure_failures = $failures
print gap_min_ns gap_max_ns gated_gap_min_ns early_late_min_ns early_late_max_ns skew_max_ps edge_max_ps
print glitch_max_v clock_ma measure_failures
.endc
.end
