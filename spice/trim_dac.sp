.subckt trim_dac VDD VSS TAIL2 VBN D0 D1 D2 D3 D4 SEARCH

* BIT COMPLEMENTS
xd0_b d0_b D0 VDD VSS sg13g2_inv_1 $ a few switch gates
xd1_b d1_b D1 VDD VSS sg13g2_inv_1 $ a few switch gates
xd2_b d2_b D2 VDD VSS sg13g2_inv_1 $ a few switch gates
xd3_b d3_b D3 VDD VSS sg13g2_inv_1 $ a few switch gates
xd4_b d4_b D4 VDD VSS sg13g2_inv_1 $ a few switch gates
xsearch_b search_b SEARCH VDD VSS sg13g2_inv_1 $ two switch gates

* GATE SWITCHES
* Each bit is switched at its unit gates, so TAIL2 sees no series switch and keeps its 0.2 V of headroom.
xm_on0_n gate0 D0 VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ settles 15 fF of unit gates in under 10 ns at ss
xm_on0_p gate0 d0_b VBN VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same width as its NMOS
xm_off0_n gate0 d0_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ full gate drive to VSS, minimum
xm_off0_p gate0 D0 VSS VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ only completes the gate, minimum
xm_on1_n gate1 D1 VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ settles 30 fF of unit gates in under 10 ns at ss
xm_on1_p gate1 d1_b VBN VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same width as its NMOS
xm_off1_n gate1 d1_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ full gate drive to VSS, minimum
xm_off1_p gate1 D1 VSS VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ only completes the gate, minimum
xm_on2_n gate2 D2 VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ settles 60 fF of unit gates in under 10 ns at ss
xm_on2_p gate2 d2_b VBN VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same width as its NMOS
xm_off2_n gate2 d2_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ full gate drive to VSS, minimum
xm_off2_p gate2 D2 VSS VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ only completes the gate, minimum
xm_on3_n gate3 D3 VBN VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ settles 120 fF of unit gates in under 10 ns at ss
xm_on3_p gate3 d3_b VBN VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same width as its NMOS
xm_off3_n gate3 d3_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ full gate drive to VSS, minimum
xm_off3_p gate3 D3 VSS VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ only completes the gate, minimum
xm_on4_n gate4 D4 VBN VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ settles 240 fF of unit gates in under 10 ns at ss
xm_on4_p gate4 d4_b VBN VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same width as its NMOS
xm_off4_n gate4 d4_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ full gate drive to VSS, minimum
xm_off4_p gate4 D4 VSS VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ only completes the gate, minimum

* HALF UNIT
* The half unit is off while the search runs, so each test code sits half a step low and the search ends
* on the code nearest the null rather than the one below it.
xm_on_h_n gate_half search_b VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ one small gate, minimum
xm_on_h_p gate_half SEARCH VBN VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same width as its NMOS
xm_off_h_n gate_half SEARCH VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ full gate drive to VSS, minimum
xm_off_h_p gate_half search_b VSS VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ only completes the gate, minimum

* FIXED PART
* 46.5 units as one 46-finger device and the half unit above. The kit draws Vt and beta mismatch from the
* total gate area (sigma over sqrt(W L)), so a many-finger device mismatches as its units would together.
* The half unit is a single device of half the width: its narrow-width error (0.45 to 0.55 of a unit over
* the corners) stays below 0.05 LSB.
xm_fixed TAIL2 VBN VSS VSS sg13_lv_nmos w=46u l=1u ng=46 ad=8.74p as=9.04p pd=63.48u ps=66.08u $ 46 tail units at I0/62 each
xm_fixed_half TAIL2 gate_half VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half a unit, completes 46.5 outside the search

* BITS
* Bit k is 2^k tail units as one device of 2^k fingers, so each bit has its own mismatch draw.
xm_bit0 TAIL2 gate0 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ one unit, I0/62
xm_bit1 TAIL2 gate1 VSS VSS sg13_lv_nmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ two units
xm_bit2 TAIL2 gate2 VSS VSS sg13_lv_nmos w=4u l=1u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u $ four units
xm_bit3 TAIL2 gate3 VSS VSS sg13_lv_nmos w=8u l=1u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u $ eight units
xm_bit4 TAIL2 gate4 VSS VSS sg13_lv_nmos w=16u l=1u ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u $ sixteen units

* WIRE LOAD
xcw_tail2 TAIL2 VSS cparasitic c=20f $ drain route over 78 units
xcw_vbn VBN VSS cparasitic c=10f $ gate route to the switches
.ends trim_dac
