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
