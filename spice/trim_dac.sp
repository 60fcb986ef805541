.subckt trim_dac VDD VSS TAIL2 VBN D0 D1 D2 D3 D4

* BIT COMPLEMENTS
xd0_b d0_b D0 VDD VSS sg13g2_inv_1 ; a few switch gates
xd1_b d1_b D1 VDD VSS sg13g2_inv_1 ; a few switch gates
xd2_b d2_b D2 VDD VSS sg13g2_inv_1 ; a few switch gates
xd3_b d3_b D3 VDD VSS sg13g2_inv_1 ; a few switch gates
xd4_b d4_b D4 VDD VSS sg13g2_inv_1 ; a few switch gates

* GATE SWITCHES
* Each bit is switched at its unit gates, so TAIL2 sees no series switch and keeps its 0.2 V of headroom.
xm_on0_n gate0 D0 VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; settles 15 fF of unit gates in under 10 ns at ss
xm_on0_p gate0 d0_b VBN VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same width as its NMOS
xm_off0_n gate0 d0_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; full gate drive to VSS, minimum
xm_off0_p gate0 D0 VSS VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; only completes the gate, minimum
xm_on1_n gate1 D1 VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; settles 30 fF of unit gates in under 10 ns at ss
xm_on1_p gate1 d1_b VBN VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same width as its NMOS
xm_off1_n gate1 d1_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; full gate drive to VSS, minimum
xm_off1_p gate1 D1 VSS VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; only completes the gate, minimum
xm_on2_n gate2 D2 VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; settles 60 fF of unit gates in under 10 ns at ss
xm_on2_p gate2 d2_b VBN VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same width as its NMOS
xm_off2_n gate2 d2_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; full gate drive to VSS, minimum
xm_off2_p gate2 D2 VSS VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; only completes the gate, minimum
xm_on3_n gate3 D3 VBN VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; settles 120 fF of unit gates in under 10 ns at ss
xm_on3_p gate3 d3_b VBN VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same width as its NMOS
xm_off3_n gate3 d3_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; full gate drive to VSS, minimum
xm_off3_p gate3 D3 VSS VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; only completes the gate, minimum
xm_on4_n gate4 D4 VBN VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; settles 240 fF of unit gates in under 10 ns at ss
xm_on4_p gate4 d4_b VBN VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; same width as its NMOS
xm_off4_n gate4 d4_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; full gate drive to VSS, minimum
xm_off4_p gate4 D4 VSS VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; only completes the gate, minimum

* FIXED PART
* The half unit is a single device of half the width. Its narrow-width error (0.45 to 0.55 of a unit over
* the corners) stays below 0.05 LSB, while 93 half units would carry that error on the whole fixed part and a
* double-length device runs 0.6 to 0.75 of a unit in moderate inversion.
xm_fixed1 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed2 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed3 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed4 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed5 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed6 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed7 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed8 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed9 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed10 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed11 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed12 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed13 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed14 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed15 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed16 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed17 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed18 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed19 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed20 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed21 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed22 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed23 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed24 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed25 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed26 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed27 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed28 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed29 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed30 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed31 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed32 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed33 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed34 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed35 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed36 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed37 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed38 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed39 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed40 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed41 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed42 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed43 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed44 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed45 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed46 TAIL2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, carries I0/62
xm_fixed_half TAIL2 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; half a unit, completes 46.5

* BIT 0
xm_bit0_1 TAIL2 gate0 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw

* BIT 1
xm_bit1_1 TAIL2 gate1 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit1_2 TAIL2 gate1 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw

* BIT 2
xm_bit2_1 TAIL2 gate2 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit2_2 TAIL2 gate2 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit2_3 TAIL2 gate2 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit2_4 TAIL2 gate2 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw

* BIT 3
xm_bit3_1 TAIL2 gate3 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit3_2 TAIL2 gate3 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit3_3 TAIL2 gate3 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit3_4 TAIL2 gate3 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit3_5 TAIL2 gate3 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit3_6 TAIL2 gate3 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit3_7 TAIL2 gate3 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit3_8 TAIL2 gate3 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw

* BIT 4
xm_bit4_1 TAIL2 gate4 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit4_2 TAIL2 gate4 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit4_3 TAIL2 gate4 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit4_4 TAIL2 gate4 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit4_5 TAIL2 gate4 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit4_6 TAIL2 gate4 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit4_7 TAIL2 gate4 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit4_8 TAIL2 gate4 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit4_9 TAIL2 gate4 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit4_10 TAIL2 gate4 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit4_11 TAIL2 gate4 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit4_12 TAIL2 gate4 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit4_13 TAIL2 gate4 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit4_14 TAIL2 gate4 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit4_15 TAIL2 gate4 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw
xm_bit4_16 TAIL2 gate4 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail unit, own mismatch draw

* WIRE LOAD
xcw_tail2 TAIL2 VSS cparasitic c=20f ; drain route over 78 units
xcw_vbn VBN VSS cparasitic c=10f ; gate route to the switches
.ends
