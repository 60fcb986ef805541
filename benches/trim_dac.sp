trim DAC current over its 32 codes

* BIASES
* The bias block is built in parallel. VBN comes from a bench current of 200 uA into a diode-connected device
* of 62 units, decoupled as the bias block will do it, and the pair-2 load stands on a bench copy of VCMI.
vsupply vdd 0 {vdd}
iunits vdd vbn 200u
xmdiode vbn vbn 0 0 sg13_lv_nmos w=62u l=1u ng=62 ad=11.78p as=12.08p pd=85.56u ps=88.16u
xcvbn vbn 0 cap_cmim w=36u l=36u
iref vdd vcmi 10u
xmref vcmi vcmi headroom 0 sg13_lv_nmos w=3.5u l=0.2u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
vheadroom headroom 0 0.24

* PAIR-2 LOAD
* Both devices of the main OTA's second pair, gates at VCMI, so TAIL2 sits where it will in the OTA.
xm_pair_p vdd vcmi pair_source 0 sg13_lv_nmos w=36u l=0.2u ng=8 ad=6.84p as=8.19p pd=39.04u ps=48.64u
xm_pair_n vdd vcmi pair_source 0 sg13_lv_nmos w=36u l=0.2u ng=8 ad=6.84p as=8.19p pd=39.04u ps=48.64u
vtail pair_source tail2 0

* CODE
* The code is a bench voltage split into bits; kit inverters deliver the bit levels, so the sources give the
* complements. The transient steps the code from 15 to 16, where every bit changes.
vcode code 0 dc 0 pwl(0 15 5n 15 5.1n 16)
bbit0 bit0_b 0 v = {vdd}*(1 - (floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2)))
bbit1 bit1_b 0 v = {vdd}*(1 - (floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4)))
bbit2 bit2_b 0 v = {vdd}*(1 - (floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8)))
bbit3 bit3_b 0 v = {vdd}*(1 - (floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16)))
bbit4 bit4_b 0 v = {vdd}*(1 - (floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32)))
xbit0 d0 bit0_b vdd 0 sg13g2_inv_1
xbit1 d1 bit1_b vdd 0 sg13g2_inv_1
xbit2 d2 bit2_b vdd 0 sg13g2_inv_1
xbit3 d3 bit3_b vdd 0 sg13g2_inv_1
xbit4 d4 bit4_b vdd 0 sg13g2_inv_1
* The search line is low outside calibration.
vsearch_b search_b 0 {vdd}
xsearch search search_b vdd 0 sg13g2_inv_1

* DEVICE UNDER TEST
xdut vdd 0 tail2 vbn d0 d1 d2 d3 d4 search trim_dac

.control
save i(vtail) v(tail2) v(vbn) v(vdd)

* TRANSFER
dc vcode 0 31 1
let current = i(vtail)*1e6
let i_code0_ua = current[0]
let i_code16_ua = current[16]
let i_code31_ua = current[31]
* I0 is taken from code 16, where the nominal current is I0 (0.75 + 16/62).
let i0_ua = i_code16_ua/(0.75 + 16/62)
let ratio_code0 = i_code0_ua/i0_ua
let ratio_code31 = i_code31_ua/i0_ua
let i0_to_bias = i0_ua/200
let lsb = (i_code31_ua - i_code0_ua)/31
let lsb_pct = lsb/i0_ua*100
let steps = current[1,31] - current[0,30]
let dnl_max_lsb = vecmax(abs(steps/lsb - 1))
let codes = vector(32)
let inl_max_lsb = vecmax(abs((current - i_code0_ua - codes*lsb)/lsb))
let monotonic = vecmin(steps) gt 0
let tail2_code0_v = v(tail2)[0]
let tail2_code31_v = v(tail2)[31]
print i_code0_ua i_code16_ua i_code31_ua i0_ua ratio_code0 ratio_code31 i0_to_bias
print lsb_pct dnl_max_lsb inl_max_lsb monotonic tail2_code0_v tail2_code31_v

* SEARCH OFFSET
* While the search runs, every code sits half a step low.
let supply_level = v(vdd)[0]
set supply = "$&supply_level"
set lsb_value = "$&lsb"
alter vsearch_b dc=0
dc vcode 0 31 1
let in_search = i(vtail)*1e6
let search_offset_lsb = mean(in_search - dc1.current)/$lsb_value
print search_offset_lsb
alter vsearch_b dc=$supply

* CODE STEP
* Settling is the last time the current is more than 0.1 LSB away from its final value.
tran 10p 60n
let current = i(vtail)*1e6
let final = current[length(current) - 1]
let outside = abs(current - final) gt 0.1*$lsb_value
let settle_ns = (vecmax(time*outside) - 5n)*1e9
let vbn_dip_mv = (v(vbn)[0] - vecmin(v(vbn)))*1e3
print settle_ns vbn_dip_mv
.endc
.end
