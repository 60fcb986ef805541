# Design notes: failures met and their fixes

Each entry gives what failed, its cause and the fix. Figures name the bench and corner that gave them (schematic).

## Measurement and benches

- **Ideal integrator read 4 to 21 % of gain error.** The measurement-floor deck drove the sampling and transfer switches
  from one clock and its complement, so both switch pairs changed at the same instant and charge leaked through C1 during
  every edge. The deck now has non-overlapping phases with early virtual-ground phases, and reads 1.1e-4 % (the amplifier's
  own 1/A) at reltol 1e-3 and 1e-4 alike.
- **Whole-stage transient far too slow.** A first 12-cycle probe of the whole stage took 13 minutes: every PSP device costs
  about 10 us per Newton iteration (300 kit inverters measured alone), the stage had about 630 of them, and tmax = 20 ps with
  reltol = 1e-4 gave about 2900 time points per clock cycle, most of them within 1.5 ns of the clock edges.
  The print step was decoupled from the maximum step, reltol went to 1e-3 (the floor test still passes), and the device
  count is being cut block by block.

## OTAs, CMFB and bias

- **Loop-gain formula gave wrong values.** A double-injection formula with the wrong sign convention was used first. It was
  checked against a toy loop with a known return ratio and replaced by T = (Tv Ti - 1)/(Tv + Ti + 2).
- **Differential loop read 0 dB.** `alter X acmag=1 acphase=180` on one line applies only the magnitude; the two are now
  set on separate lines.
- **Figures were missing at the end of the loop bench.** Each `meas` result lives in its own AC plot, so each figure is now
  computed and printed right after its analysis.
- **Output branch carried 150 uA instead of 100 uA.** The bias units sat at a high Vds and the OTA tails at 0.27 V, so
  channel-length modulation skewed the mirror. Fewer units in the VBP branch; I0 is 195 uA at tt.
- **CMFB needed VCMFB 24 mV away from VBCM.** The OTA's sinks and cascodes had other finger widths than their bias replicas.
  Matched finger widths and a trimmed replica PMOS leave 3 mV.
- **A2 at the edge of the output swing was 30 dB at ss_1v08_85.** Two devices of about 0.15 V Vdsat share 0.34 V in each
  stack. A wider output stack and 10 to 20 mV less headroom in the sources and sinks give 34.8 dB; the swing margin there is
  still -25 mV (ota_sat, ss_1v08_85).
- **Swing gain read -93 dB in the loop bench at ss_1v08_m40.** The operating point fell back to a transient start with the
  1 GH and 1 F break elements in place. The swing gain moved to the ota_sat bench, which has no reactive DC paths.
- **The loop looked faster at ss than at tt.** Bench switches of 4 um were so resistive that they isolated the load
  capacitors; first-cut switches of 20 um fixed it.

## Calibration preamplifier and latch

- **First noise estimate 117 uV.** The stages had no band limit. Load capacitors put each pole near 85 MHz (46 uV at tt).
- **Overall gain only 21.** The Miller capacitance of wide stage-2 and stage-3 pairs divided the signal on each coupling
  capacitor. Narrower 6 um pairs and larger coupling capacitors give 47.
- **Auto-zero settled too slowly with the load capacitors.** In that mode each stage drives its load and its coupling
  capacitor; the stage-2 and stage-3 loads are switched out during auto-zero.
- **Switched load capacitors came back with stale charge**, and starting in auto-zero gave NaN at ss_1v08_m40 because their
  nodes floated. They are precharged to a replica of the output common mode while disconnected.
- **Coupling-capacitor nodes sat 0.25 V off their reference in the noise bench**, set by about 1 pA of gate and junction
  leakage in the DC solution. The noise bench alone gives them noiseless 1 GOhm paths, open above 10 kHz.
- **A runt auto-zero pulse at the start of the next phi1 put -1.3 mV on the stage-2 input.** A glitch filter blanks AZ
  pulses shorter than one kit delay cell.
- **Latch hysteresis of 7.4 mV.** The SR-latch NAND inputs loaded the latch nodes by the held state; inverters isolate them
  and a NOR SR latch holds Q.
- **Latch offset sigma 5.1 mV**, dominated by 0.6 um2 cross-coupled NMOS. Larger cross-coupled devices and input pair bring
  it to 2.2 to 2.7 mV.
- **Bench VBN drifted about 10 uV over the first cycles**, which the +-40 mV imbalance turned into +-20 uV of false offset;
  a stiffer bias stand-in and eight auto-zero cycles before the first decision.

## Whole stage

- **Bias block sat at negative VBN in the first stage run.** The bench's reference source pulled 10 uA out of IREF, while the
  bias block takes it into the drain of its NMOS diode. The bench source now feeds the pin from VDD, as the block benches do.
- **The stage ran twice and the second run lost the logic.** `ngspice -b` runs a `.tran` line after the control block that
  already ran it, and the second d_cosim instance found its Icarus run used up. The analysis is now started only from the
  control block, with its times passed by `.csparam`.
- **The trim DAC was 108 transistors of the 640 in the stage.** Every unit was its own device. The kit draws Vt and beta
  mismatch from each instance's total gate area, so a bit of 2^k fingers mismatches as its units would together; each bit and
  the fixed part are now one multi-finger device, and the DAC is 27 transistors with the same end points (0.755 and 1.244 I0,
  trim_dac bench at tt_1v20_27).
- **A 5 % gain error and a 5 % leak a cycle in the first whole-stage run.** Each output step was 3.5 % short and the output
  decayed by 5 % of itself every cycle (stage bench, tt_1v20_27). The bench drove its next-stage load from pulse sources on
  the bench clock, which ran ahead of the stage's own phases by the phase generator's delay, so the next stage's C1 was switched onto
  the outputs while the transfer switches were still closed and the virtual ground was left displaced when they opened. A
  debug deck of the integrators alone reproduced it with those phases and not with the stage's own. In the filter the next
  integrator runs on the same phase lines, so the bench now drives its load from copies of the stage's phases.
- **Calibration ran to a rail or to a random code.** With the load fixed, the stage found codes 31, 0, 10 and 26 at the four
  corners (stage bench), although the code-16 error was 0.06 to 0.29 %. A calibration-only run (185 cycles, tt_1v20_27)
  showed the main virtual ground symmetric at the two samples (-61 uV at auto-zero, +64 uV at the strobe), but the loads
  that connect at the start of phi1 kick it by 20 mV, in proportion to the output. In auto-zero the preamplifier's first
  stage drives its hold and coupling capacitors with a time constant of about 2.5 ns, so 3 % of the kick was still there
  when auto-zero ended; the kicks at the two samples have opposite signs, so this tail adds to the residual instead of
  cancelling, worth about ten trim steps. The hold switch now stays open for about 4.5 ns into phi1 (4.2 to 5.6 ns over the
  corners in a transient of the block with the bias block, a working deck not kept in the project; from a ramp charged by a copy of the OTA source bias, block hold_phase), so the first stage's capacitors see
  the virtual ground only after the kick has settled.
- **The delayed hold did not settle the codes.** With it, the CI run still found codes 0, 15, 31 and 15 at the four corners
  (0.51 % at tt_1v20_27). Its cause is not found yet; it stays open in signoff/pending.
- **The stage's operating point failed at ss_1v08_m40 once hold_phase was added.** Its ramp node floated in reset, when the
  bias is off and VBP sits at VDD. A minimum PMOS on RSTB now parks the ramp at VDD during reset.
- **Bias settling read 5.8 us.** The settling time was judged against the last value of the run, and TRIM_OVR changes the code
  near the end, which moves VBN and VCMI. Settling is now read at the sampling instants against the value at calibration
  start, which gives 1.04 us at tt_1v20_27 (stage bench).
- **Mismatch samples read 3.3 to 4.3 % already at code 16.** Two of the three fixed-seed samples of the CI run have this
  pre-calibration error against 0.13 % on the nominal netlist. The cause is not found yet (an offset that drives the replica or
  its tie to the end of its swing is the first suspect); it stays open under gain_error_mismatch.
