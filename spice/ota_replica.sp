.subckt ota_replica VDD VSS INP INN VCMI OUTP OUTN VBN VBNC VBPC VCMFB

xota VDD VSS INP INN VCMI VCMI OUTP OUTN VBN VBNC VBPC VCMFB tail2 ota_main

* PAIR 2 TAIL AT CODE 16
xm1 tail2 VBN VSS VSS sg13_lv_nmos w=62u l=1u ng=62 ad=11.78p as=12.08p pd=85.56u ps=88.16u $ 62 tail units
xm2 tail2 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half unit, completes the 62.5 units of code 16
.ends ota_replica
