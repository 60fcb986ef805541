preamp_noise: input-referred noise of the auto-zeroed preamplifier at the strobe
.param az_on=0

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* BIAS
* The stage's own bias block, enabled, from the receiver's 10 uA.
iiref vdd iref 10u
ven en vss {vdd}
venb enb vss 0
xbias vdd vss iref en enb vbn vbnc vbp vbpc vbcm vcmi vcm vcalp vcaln bias

* INPUT
* Ideal sources drive the input, so the figure is the preamplifier's own noise.
vinp inp vcmi dc 0 ac 1
vinn inn vcmi dc 0

* DEVICE UNDER TEST
* The auto-zero switches are open as at the strobe, the hold switch tracks, and the latch sits in reset as
* the load.
vaz az vss {az_on*vdd}
vhold hold vss 0
vholdb holdb vss {vdd}
vclk clk vss 0
xdut vdd vss inp inn outp outn vbn vbp az az hold holdb cal_preamp
xlatch vdd vss outp outn clk q qb strongarm

* FLOATING NODES
* Gate and junction leakage of about 1 pA would pull the floating coupling-cap nodes 0.25 V away
* from vref in a DC solution, a state the circuit never reaches within a decision interval.
* These noiseless 1 GOhm paths hold them within 1 mV of vref and are open above 10 kHz.
rhold2p xdut.x2p xdut.vref 1G noisy=0
rhold2n xdut.x2n xdut.vref 1G noisy=0
rhold3p xdut.x3p xdut.vref 1G noisy=0
rhold3n xdut.x3n xdut.vref 1G noisy=0
rholdop outp xdut.vlatch 1G noisy=0
rholdon outn xdut.vlatch 1G noisy=0

* COUPLING-CAP VOLTAGE
ecap1p cap1p vss xdut.out1p xdut.x2p 1
ecap1n cap1n vss xdut.out1n xdut.x2n 1

.control
op
print v(xdut.vref) v(xdut.x2p) v(xdut.x3p) v(outp) v(outn) v(xdut.out1p) v(xdut.hold1p) v(xdut.out2p) v(xdut.source2) v(xdut.out3p) v(xdut.source1) v(vbn) v(vbp) v(vcmi)

* BAND
* The output noise is integrated from 1 MHz to 10 GHz and divided by the mid-band gain. The
* auto-zero cancels what changes little between the auto-zero and the strobe, which is roughly
* everything below 1/(2 pi T) for a decision interval T of up to six cycles (150 ns). This is
* an estimate from .noise: ngspice has no periodic noise analysis. KLU breaks .noise, so the
* default solver runs.
noise v(outp, outn) vinp dec 20 1meg 10g
setplot noise1
let strobe_gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let input_noise_uv = 1e6*onoise_total/noise1.strobe_gain
print noise1.strobe_gain input_noise_uv

* NOISE FROZEN AT THE AUTO-ZERO
* The stage-1 noise across coupling 1 at the release stays in the stored charge and adds to the
* strobe noise in each decision, about as the root of the sum of squares. The later couplings
* are divided by the stage-1 gain and add little.
alterparam az_on=1
reset
noise v(cap1p, cap1n) vinp dec 20 1meg 10g
setplot noise3
let frozen_gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise4
let az_noise_uv = 1e6*onoise_total/noise3.frozen_gain
let decision_noise_uv = sqrt(noise2.input_noise_uv^2+az_noise_uv^2)
print noise3.frozen_gain az_noise_uv decision_noise_uv
.endc
.end
