.subckt ota_main VDD VSS INP INN IN2P IN2N OUTP OUTN VBN VBNC VBPC VCMFB TAIL2

* INPUT PAIRS
xm1a foldn INP tail1 VSS sg13_lv_nmos w=72u l=0.2u ng=16 ad=13.68p as=14.54p pd=78.08u ps=87.08u $ gm/ID near 20 gives 2.0 mS at ss 85 C, which makes up for the wider output stack's drain load
xm1b foldp INN tail1 VSS sg13_lv_nmos w=72u l=0.2u ng=16 ad=13.68p as=14.54p pd=78.08u ps=87.08u $ as xm1a
xm2a foldn IN2P TAIL2 VSS sg13_lv_nmos w=72u l=0.2u ng=16 ad=13.68p as=14.54p pd=78.08u ps=87.08u $ equal to pair 1, so A3 tracks A2
xm2b foldp IN2N TAIL2 VSS sg13_lv_nmos w=72u l=0.2u ng=16 ad=13.68p as=14.54p pd=78.08u ps=87.08u $ as xm2a
xm0 tail1 VBN VSS VSS sg13_lv_nmos w=62u l=1u ng=62 ad=11.78p as=12.08p pd=85.56u ps=88.16u $ 62 tail units of W=1u L=1u, I0

* NEUTRALIZATION
* The folding nodes follow the outputs by about 2 % (the cascodes' gds over gm), so each pair's drain
* overlap acts as feedback capacitance in parallel with C2, about 0.07 % of it, which the virtual-ground
* residual does not show and calibration cannot remove. Each gate also sees the opposite folding node
* through a half-width device with source and drain both there (two overlaps), which cancels it.
xn1a foldp INP foldp VSS sg13_lv_nmos w=36u l=0.2u ng=8 ad=6.84p as=7.7p pd=39.04u ps=48.04u $ off, Vgs about -0.4 V
xn1b foldn INN foldn VSS sg13_lv_nmos w=36u l=0.2u ng=8 ad=6.84p as=7.7p pd=39.04u ps=48.04u $ as xn1a
xn2a foldp IN2P foldp VSS sg13_lv_nmos w=36u l=0.2u ng=8 ad=6.84p as=7.7p pd=39.04u ps=48.04u $ as xn1a, for pair 2
xn2b foldn IN2N foldn VSS sg13_lv_nmos w=36u l=0.2u ng=8 ad=6.84p as=7.7p pd=39.04u ps=48.04u $ as xn2a

* CURRENT SOURCES
xm3a foldp sourcegate VDD VDD sg13_lv_pmos w=768u l=0.3u ng=80 ad=145.9p as=147.7p pd=798.4u ps=817.6u $ 300 uA at 0.4 uA/um, Vdsat 0.14 V at ss 85 C, 9.6u fingers stay inside the model's range
xm3b foldn sourcegate VDD VDD sg13_lv_pmos w=768u l=0.3u ng=80 ad=145.9p as=147.7p pd=798.4u ps=817.6u $ as xm3a

* SOURCE BIAS
* The current sources run at a quarter of the density that VBP sets for the preamplifier and hold
* ramp units, for a lower Vdsat, so each OTA derives their gate from ten tail units of its own.
xm7 sourcedrain sourcegate VDD VDD sg13_lv_pmos w=96u l=0.3u ng=10 ad=18.24p as=20.06p pd=99.8u ps=119u $ ten fingers of the current source, 1/8 of it
xm8 sourcegate VBPC sourcedrain VDD sg13_lv_pmos w=88.8u l=0.2u ng=9 ad=16.87p as=18.75p pd=92.22u ps=112u $ cascode at the OTA cascode density, so the replica drain sits at the folding node level
xm9 sourcegate VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=10 ad=1.9p as=2.2p pd=13.8u ps=16.4u $ ten tail units, so each current source carries 80 units
xc1 sourcegate VDD cap_cmim w=13u l=13u $ 0.25 pF to the rail it references

* CASCODES
xm4a OUTP VBPC foldp VDD sg13_lv_pmos w=240u l=0.2u ng=24 ad=45.6p as=47.5p pd=249.1u ps=269.1u $ 100 uA near weak inversion, Vdsat 0.135 V, no wider as its drain loads the output
xm4b OUTN VBPC foldn VDD sg13_lv_pmos w=240u l=0.2u ng=24 ad=45.6p as=47.5p pd=249.1u ps=269.1u $ as xm4a
xm5a OUTP VBNC sinkp VSS sg13_lv_nmos w=100u l=0.2u ng=40 ad=19p as=19.48p pd=115.2u ps=120.2u $ 100 uA at 1 uA/um, Vdsat 0.135 V for the lower swing
xm5b OUTN VBNC sinkn VSS sg13_lv_nmos w=100u l=0.2u ng=40 ad=19p as=19.48p pd=115.2u ps=120.2u $ as xm5a

* CMFB SINKS
xm6a sinkp VCMFB VSS VSS sg13_lv_nmos w=320u l=0.4u ng=64 ad=60.8p as=61.75p pd=344.3u ps=354.3u $ 0.3 uA/um for a Vdsat of 0.135 V, L=0.4 for output resistance
xm6b sinkn VCMFB VSS VSS sg13_lv_nmos w=320u l=0.4u ng=64 ad=60.8p as=61.75p pd=344.3u ps=354.3u $ as xm6a

* GAIN LOAD
* The stack's output resistance falls as either cascode nears the edge of saturation at the ends of
* the swing. A linear load across the outputs carries part of the output conductance, so the gain
* changes less over the range and sits lower at the cold corner.
xrl OUTP OUTN VSS rppd w=0.5u l=160u b=9 $ 0.8 MOhm differential, about a tenth of the output conductance at mid-scale

.ends ota_main
