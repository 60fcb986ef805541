ideal switched-capacitor integrator for the measurement floor
* Ideal switches and a VCVS amplifier, used by the tests only: with A = 1e6 the gain error is 1.1e-4 %.
.param period=25n vstep=0.4 ron=300
.param tstart={4*period} gap=0.4n early=0.2n edge=50p

* PHASES
* phi2 while CLK is high, phi1 while it is low; the early phases open the virtual-ground side first.
vclk clk 0 pulse(0 1 0 {edge} {edge} {period/2-edge} {period})
vp2 p2 0 pulse(0 1 {gap} {edge} {edge} {period/2-2*gap-edge} {period})
vp2e p2e 0 pulse(0 1 {gap} {edge} {edge} {period/2-2*gap-edge-early} {period})
vp1 p1 0 pulse(0 1 {period/2+gap} {edge} {edge} {period/2-2*gap-edge} {period})
vp1e p1e 0 pulse(0 1 {period/2+gap} {edge} {edge} {period/2-2*gap-edge-early} {period})

* STAIRCASE INPUT
* It changes in mid phi2, after the sample at the rising CLK edge.
.param tq={period/4}
vin in 0 pwl(0 0
+ {tstart-period+tq} 0 {tstart-period+tq+edge} {-vstep}
+ {tstart+4*period+tq} {-vstep} {tstart+4*period+tq+edge} {vstep}
+ {tstart+14*period+tq} {vstep} {tstart+14*period+tq+edge} {-vstep}
+ {tstart+19*period+tq} {-vstep} {tstart+19*period+tq+edge} 0)

* NETWORK
s1 in a p1 0 switch
s2 a 0 p2 0 switch
s3 b 0 p1e 0 switch
s4 b vg p2e 0 switch
c1 a b 0.2p
c2 vg out 1p
eamp out 0 0 vg 1e6
.model switch sw vt=0.5 vh=0 ron={ron} roff=1e12

.tran 10p {tstart+22*period}

.control
set wr_vecnames
set wr_singlescale
run
wrdata ideal.txt v(clk) v(in) v(out)
.endc
.end
