.subckt strongarm VDD VSS INP INN CLK Q QB

* CLOCK
xclkb clkb CLK VDD VSS sg13g2_inv_1 $ smallest cell, five light gates

* INPUT PAIR
xm0 common clkb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ weak tail: a long integration divides the xm3 and xm4 offset
xm1 drainp INP common common sg13_lv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ 8 um2 per device for the pair offset
xm2 drainn INN common common sg13_lv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ 8 um2 per device for the pair offset

* REGENERATION
xm3 latchp latchn drainp drainp sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ 4 um2, its offset share stays below the pair's
xm4 latchn latchp drainn drainn sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ 4 um2, its offset share stays below the pair's
xm5 latchp latchn VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2 um2, a small offset share
xm6 latchn latchp VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2 um2, a small offset share
xcwp latchp VSS cparasitic c=2f
xcwn latchn VSS cparasitic c=2f
xcwdp drainp VSS cparasitic c=2f
xcwdn drainn VSS cparasitic c=2f

* RESET
xm7 latchp clkb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ clears in a fraction of phi1
xm8 latchn clkb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ clears in a fraction of phi1
xm9 drainp clkb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ clears in a fraction of phi1
xm10 drainn clkb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ clears in a fraction of phi1

* HOLD
xisolatep setb latchn VDD VSS sg13g2_inv_1 $ smallest cell, the same load on both latch nodes
xisolaten clearb latchp VDD VSS sg13g2_inv_1 $ smallest cell, the same load on both latch nodes
xset Q setb QB VDD VSS sg13g2_nand2_1 $ smallest cell
xclear QB clearb Q VDD VSS sg13g2_nand2_1 $ smallest cell

.ends strongarm
