.subckt strongarm VDD VSS INP INN CLK Q QB

* CLOCK
xclkb clkb CLK VDD VSS sg13g2_inv_2 $ the tail and four reset gates, a sharp start

* INPUT PAIR
xm0 common clkb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ decides within 1 ns at ss_1v08_m40, before P1E falls
xm1 drainp INP common common sg13_lv_pmos w=16u l=0.25u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ 4 um2 per device, the shortest that keeps the offset near 3 mV
xm2 drainn INN common common sg13_lv_pmos w=16u l=0.25u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ as xm1

* REGENERATION
xm3 latchp latchn drainp drainp sg13_lv_pmos w=8u l=0.25u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ short for fast regeneration, its offset is divided by the integration gain
xm4 latchn latchp drainn drainn sg13_lv_pmos w=8u l=0.25u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ as xm3
xm5 latchp latchn VSS VSS sg13_lv_nmos w=4u l=0.25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ short for fast regeneration
xm6 latchn latchp VSS VSS sg13_lv_nmos w=4u l=0.25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xm5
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
