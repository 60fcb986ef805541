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

- **A looser truncation-error tolerance moved the gain error by up to 0.1 %.** With d_cosim in the deck,
  ngspice sets trtol to 1 unless xtrtol is set. With xtrtol = 7 the stage run took 19.6 instead of 39.6
  CPU-minutes, but the level-pair errors at tt_1v20_27 (code 17) went from a smooth bowl of -0.001 to
  +0.092 % to a ragged -0.071 to +0.040 %, since the switches' channel charge is split differently when
  their edges get fewer time points. The ideal network of the floor test does not show this, because it has
  no MOS charge. We kept trtol at 1 for the stage.

- **Settling figures could not fail.** Each node was judged against its own value at calibration start, so a run
  with 1 s time constants passed. Each node is now judged against its median in the zero-input wait after the
  first clear that follows calibration. A node outside 1 % of it at calibration start is read on through
  calibration, so its settling time lands after calibration start and the margin goes negative.
- **The C1 path was read at mid-rail only.** The row took the switch resistance at zero input. Over +-0.2 V
  the worst is 2337 Ohm at ss_1v08_m40 against 1185 Ohm at mid-rail (switches bench), so the row now reads
  the worst point of the sweep, and it is open.
- **The C1 input switch was too weak at ss_1v08_m40.** Near mid-rail at -40 C and 1.08 V the NMOS fades
  before the 24 um PMOS, whose well sits at VDD, turns on, so the path reached 2336 Ohm about 50 mV above
  mid-rail. We widened the PMOS to 84 um in 6 um fingers (sc_network and its copy in sc_load) and kept the
  NMOS at 40 um, since P1's clock gaps have only 14 to 18 ps of margin. The path is now 1394 Ohm there and
  819 Ohm at ss_1v08_85 (switches), and the clock gaps are unchanged (clock_phases at ss_1v08_m40 and
  ff_1v32_85). In the kit model the PMOS threshold rises with finger width above 10 um, so switch PMOS
  fingers stay at 6 um. Tying the PMOS well to its source would give eight times the conductance at
  mid-rail, but the plate swings to VCALP or VCALN during calibration and would forward-bias the well by up
  to 0.44 V.
- **One level pair read 4 to 5 % on the mismatch samples.** The differential clear shorts the virtual grounds
  and empties their offset charge, which the first transfer after it rebuilds, so that charge came out of the
  first step of the staircase. The input now stays at zero for four transfers after each clear, the
  measurement rejects a staircase that starts in the first transfer, and the rebuilt step is printed as
  clear_offset_step_mv. At tt_1v20_27 on the nominal netlist the level pairs read within 0.002 % of the
  first landing's.

- **The gains of the two OTAs read 4 % apart at equal output levels.** ota_sat drove only one gate of each
  pair with its AC source, and the common-mode part of that drive turned into a differential output once the
  swing unbalanced the stacks. The two gates are now driven in antiphase, and the gains agree within 0.12 %
  (ota_sat, every corner).
- **The first forced-code run had no logic.** The sweep's deck included the stage subcircuit by path, so the
  $ROOT in its d_cosim model was never replaced and Icarus found no build. The run went its 126 cycles with
  the FSM absent, and the measurement found no staircase. The deck now inlines the stage subcircuit and the
  kit's cell library, which holds the stage's own read-out buffers. At code 17 the forced run then read every
  level pair within 0.001 % of the calibrated run (tt_1v20_27).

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
- **The output stacks had no room for the swing.** With the outputs at +-0.2 V per side and the replica 42 mV
  further out, the least Vds - Vdsat was -61 mV and the main OTA's gain fell by 40 % from mid-scale at
  ss_1v08_85 (ota_sat), so the level-pair errors bowled by 0.29 % over the range. Four stacked devices of 0.14 to
  0.17 V Vdsat did not fit the 0.30 V window at 1.08 V. We moved the sources, cascodes and sinks close to weak
  inversion (about 0.13 V Vdsat, fingers of 10 um or less) and put a 0.8 MOhm resistor across the outputs, which
  carries part of the output conductance so the gain changes less over the range. The margin is now 0.4 mV and
  the droop 12.9 % at ss_1v08_85, 23.6 mV and 6.5 % at tt_1v20_27 (ota_sat). The wider pairs that win back the
  loop bandwidth give 1.99 mS at ss_1v08_85, and the settling time constant is 0.95 ns there (loop).
- **Bias devices read a tenth of their current.** A 51.7 um device of two fingers carried 2.3 uA where about
  25 uA was expected (ota_sat, tt_1v20_27). The model gives wrong currents for fingers wider than 10 um, so
  every finger is 10 um or less.
- **VBCM sat at 0 V with weak-inversion sinks.** The diode through the cascode left the replica's cascode in
  triode. A follower now takes VBCM from the replica's output.
- **The loop bench printed figures from a false operating point at ss_1v08_m40.** Newton failed on about half of
  small netlist changes and ngspice fell back to a transient start without saying so. The bench now checks its
  stand-ins after the operating point and stops on a mismatch, and a 1 GOhm shunt on every node lets Newton
  converge (it moves the phase margins by less than 0.1 deg at tt_1v20_27).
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
  (0.51 % at tt_1v20_27). The cause was the instant of the read-out, and the next section has the repair.
- **The stage's operating point failed at ss_1v08_m40 once hold_phase was added.** Its ramp node floated in reset, when the
  bias is off and VBP sits at VDD. A minimum PMOS on RSTB now parks the ramp at VDD during reset.
- **Bias settling read 5.8 us.** The settling time was judged against the last value of the run, and TRIM_OVR changes the code
  near the end, which moves VBN and VCMI. Settling is now read at the sampling instants against the value at calibration
  start, which gives 1.04 us at tt_1v20_27 (stage bench).
- **Mismatch samples read 3.3 to 4.3 % already at code 16.** Two of the three fixed-seed samples of the CI run have this
  pre-calibration error against 0.13 % on the nominal netlist. The cause is not found yet (an offset that drives the replica or
  its tie to the end of its swing is the first suspect); it stays open under gain_error_mismatch.

## Calibration read-out

We rebuilt the read-out around one rule: both samples of a decision are taken at one instant before any switch
of the cycle's end moves, and the latch has decided before the next stage's switches kick the virtual ground.

- **The hold opened after the kicks it was meant to avoid.** HOLD followed P2 and opened 0.35 ns after STB, while
  P1E had already fallen 0.2 ns before STB and moved the main virtual ground by 60 mV per volt of output, and P2
  moved it by 170 mV just after. The latch took about 3 ns and integrated both kicks, so at tt_1v20_27 it decided
  1, 0, 0 on held inputs of +15, +22 and +25 mV. We now delay every phase by five long-channel delay cells
  (about 2.5 ns at tt_1v20_27) and take the read-out lines from CLK itself: stage 2 is released 0.18 ns after CLK,
  the hold opens 0.12 ns later from four more inverters, stage 3, the latch input and STB follow after about
  1.4 ns, and P1E falls about 2.6 ns after CLK. The input is sampled when P1 falls, so the stage's input must
  hold until then (the stage bench changes it 3/8 of a period after CLK).
- **A runt strobe early in the strobe cycle.** STB was CLK-late and STB_EN, and STB_EN rises in the first half
  nanosecond of phi1 while the late tap is still high (preamp_range, tt_1v20_27). The gate tap now also releases
  STB, so STB is high only from the late tap to the gate tap. The auto-zero lines are gated by a tap of the
  phase delay for the same reason.
- **The latch took 1.3 to 2.2 ns and decided after P1E fell.** At the strobe its tail pushed the floating latch
  inputs from 0.45 V to 0.9 V through the input pair, so the PMOS pair sat near its threshold. The latch input now
  returns to a 0.19 V level of its own during auto-zero, the input pair and the regeneration devices are
  0.25 um long and the tail is four times wider: the latch resolves about 0.5 ns after STB at tt_1v20_27, 1.2 ns
  before P1E falls (preamp_range). Its offset grows with the shorter pair; it is divided by the preamplifier's
  gain of about 25.
- **Stage 1 settled more slowly in the auto-zero cycle.** With stage 2's input held, the first coupling capacitor
  loaded stage 1 (200 fF against 16 fF when it floats), and the 0.5 um auto-zero switch added its resistance,
  so the held value lagged by 0.2 mV at the hold instant in the auto-zero cycle only (preamp_range, tt_1v20_27).
  A faster stage 1 (1.15 kOhm loads, 630 uA) and a wider auto-zero switch leave both cycles within 20 uV.
- **The hold's own charge depends on the stage-1 output, and stage 2 did not settle on it before stage 3 was
  released.** At 40 mV of offset the hold step at stage 2's input was 2 mV. Stage 2 now has 3.8 kOhm loads and a
  50 fF second coupling capacitor (0.2 ns while stage 3 auto-zeroes), and stage 3 is released about 1.3 ns after
  the hold opens. A band-limiting capacitor on the stage-3 output (140 fF) cut the noise estimate to 58 uV but
  left a quarter of the same step unsettled at the strobe, which moved the threshold by 160 uV at 40 mV of offset;
  we took it out again.
- **Noise against tracking speed.** The noise estimate over the preamplifier's band falls with a larger hold
  capacitor, and the tracking time constant rises with it. With 1 pF the estimate was 54.6 uV, but the held value
  carried 0.24 mV of the next stage's kick in opposite signs in the two cycles; with 300 fF the tracking settled
  and the estimate was 104 uV. We use 500 fF with a 150 fF first coupling capacitor (the sampled noise of the
  stage-2 auto-zero is about 50 uV at the input there), which gives 92 uV at tt_1v20_27 (preamp_noise). The row
  stays open.
- **Large jumps reached the floating coupling nodes in every clear.** While the hold tracked in every cycle, a
  clear stepped the held value by the stage-1 gain times the virtual ground's offset, stages 2 and 3 swung to
  their limits and the latch input went below ground, where the switch junction drained the stored charge. The
  hold now tracks only in the auto-zero and strobe cycles (HOLD gated by AZ_EN or STB_EN), so each sample starts
  from the one before. At +5 mV of offset the sweep then reads 30 mV per mV at the latch input, in even steps
  (preamp_range, tt_1v20_27).
- **A faster hold did not rescue the slow corners.** At ss_1v08_85 and ss_1v08_m40 the phases follow CLK by
  about 5 ns, so the hold tracks for only about 4 ns after its 3 ns blanking, and four of the ten decisions of
  preamp_range go wrong there. We tried a 300 fF hold capacitor, a 100 fF first coupling capacitor and 1.8 ns of
  blanking: the wrong decisions stayed at 4 at both slow corners and fell from 3 to 2 at tt_1v20_27
  (preamp_range, signoff sim), while the noise estimate rose to 99 uV at tt_1v20_27. We kept the larger
  capacitors. The row stays open.
- **The hold's charge landed partly through the stage-2 auto-zero switch.** With the hold 0.12 ns after the
  release, the held step at stage 2's input was 1.63 mV in the auto-zero cycle and 1.73 mV in the strobe cycle
  at 40 mV of offset. Two more inverters before HOLD give 0.22 ns.
- **The read-out bench found no operating point at ss_1v08_m40** once the C1 input PMOS grew to 84 um
  (CI run of bafc1b8: gmin and source stepping failed, then "timestep too small" at the first point). The
  bench keeps the bias in power-down at the start, with four networks' wide switches on weakly held nodes.
  With the old 24 um PMOS in the same netlist the operating point converged, and with abstol = 1e-11 and
  vntol = 1e-5 source stepping completes with the 84 um switches, so the read-out body now sets those
  tolerances. The stage bench converged at every corner without them.

## Gain error after calibration at tt_1v20_27

Each attempt is a `signoff sim` of the stage bench at tt_1v20_27 on the schematic.

1. First landing, hold delayed to 4 ns into phi1: calibration ended at code 0 with CAL_FAIL, 0.508 %.
2. Read-out before P1E falls (the section above): code 17, 0.091 %, no decision against its held input. The
   latch inputs at the tested codes 16, 24, 20, 18 and 17 were +2.7, -19.3, -8.3, -2.7 and +0.1 mV, so the
   search nulls the residual at code 17.0. The main virtual ground itself, read in the stage's waveform at the
   end of phi1 and at the end of phi2, nulls at code 17.3 to 17.4.
3. Calibration over the whole range (levels at 11/12 and 1/12 of VDD, outputs at +-0.4 V), the trim DAC half a
   step low during the search so that it rounds, and the hold tracking only in the decision cycles: code 17,
   0.0916 %. The residual now nulls at code 17.2.

In the first three attempts the staircase's pair errors formed a bowl: at code 17 they ran from 0.000 % at
mid-scale to +0.058 % between +0.32 and +0.4 V and +0.092 % between -0.4 and -0.32 V, and they fell by about
0.021 % a code. The mean error nulled near code 18.6, so the residual's null lay about 1.2 codes below the
staircase's. We first suspected the replica's lag behind the main output after a clear. Four zero-input
transfers after each clear moved every level pair by less than 0.002 % at tt_1v20_27, so the lag is not
the cause on the nominal netlist.

4. Output stacks near weak inversion with a linear load across the outputs (OTAs, CMFB and bias above), and
   the four-transfer wait after each clear: code 17, 0.0755 %, spread 0.065 %, mean +0.040 % (code 16 reads
   +0.064 % mean), so the row is met. The mean still nulls near code 18.7, 1.7 codes above the code found.

At ss_1v08_85 the same netlist calibrates to code 13 and reads 0.226 % (mean +0.141 %, spread 0.154 %), while
code 16 reads a mean of +0.048 % (0.126 % worst), so there the found code lies about four codes below the
staircase's null with no decision against its held input. The read-out holds the static residual at the end of
phi1 at +-0.4 V, and the staircase's gain follows the charge that each transfer moves.

5. Neutralized input pairs (below): code 17, 0.0512 %, mean -0.024 %, spread 0.059 %; code 16 reads 0.033 %
   (stage bench, signoff sim at tt_1v20_27, one run).

- **A gain error that the virtual-ground residual does not show.** For each transfer the charge balance on
  the main virtual ground gives the output step from the input and from the virtual-ground voltages at the
  end of phi2 and at the end of phi1. We read those voltages in the stage waveform around the calibrated
  staircase and computed each level pair's error from them. At tt_1v20_27 that gave a mean of -0.043 %
  while the staircase read +0.040 %, and at ss_1v08_85 +0.066 % against +0.141 %, so about 0.08 % of
  error came from charge that the residual does not carry. A forced run at twice the period (code 13,
  ss_1v08_85, make code-sweep with ISEGAIN_PERIOD=50n) read the same mean (0.149 against 0.141 %), so it is not
  settling. The folding nodes follow the outputs by 2.2 % (8.7 mV at -0.4 V, ota_sat at tt_1v20_27), since
  the cascodes' gds is 2 % of their gm, and the pair's gate-drain capacitance is about 32 fF (28 fF of it
  overlap). That capacitance acts in parallel with C2 and lowers the gain by about 0.07 %, and calibration
  cannot see it. Each gate now also sees the opposite folding node through an off device of half the pair's
  width with source and drain both there. The unexplained part fell to +0.019 % at tt_1v20_27 and +0.010 %
  at ss_1v08_85, the pair errors' bowl flattened, and the phase margin and settling time constant barely
  moved (83.6 deg, 0.97 ns at ss_1v08_85, loop).

At ss_1v08_85 the neutralized netlist calibrates to code 12 and reads 0.184 % (mean +0.105 %), while code 16
reads 0.088 %. At the instants when the hold opens, the main virtual ground's difference between the strobe
and auto-zero cycles crosses zero near code 14.5 (+72 uV at code 14, -205 uV at code 16), but the latch input
reads zero at +227 uV of it, against -84 uV at tt_1v20_27 (18 mV/mV of preamplifier gain there, 29 at
tt_1v20_27). So the read-out's threshold at the slow corner costs about two codes, and the remaining code or
so is the difference between the static residual that calibration holds and the staircase's pairs, which
carry the integrator's slow drift with the output level (about 260 uV per volt and cycle at both corners).

## Crossings

- **The OTA stacks lose saturation where passives and transistors sit at opposite corners.** At ff_1v08_85,
  ss_1v08_85 with bcs passives and ff_1v32_85 with wcs passives, the margin at the input common mode is -4 to
  -21 mV and the swing margin -8 to -24 mV (ota_sat, make crossings). The bias sets these headrooms with
  rppd drops, which follow the transistors only when both move to the same corner. Not mended yet.
- **The clock gap shrinks to 0.212 ns at ff_1v32_m40** (clock_phases, make crossings), since the gap varies
  2.6 times over the crossings against the 1.45 that the generator was sized for. Not mended yet.

## Drawn core

- **The core's bench first drew its bias from the bias block,** so the sign-off judged the row on the
  schematic only, since the bias block has no layout. The bench now carries a copy of the bias mirrors
  (benches/ota_core_loop.sp). That copy repeats spice/bias.sp and leaves out its power-down switches, so
  the bench's bias differs from the stage's. This is still to be resolved.
- **LVS refuses the cparasitic wire loads** inside ota_main, so they were taken out of the schematic. For a
  while the benches simulated ota_main without any wire load. The models configuration now gives ota_core
  its layout, so every bench that holds the core simulates its extraction, and the schematic of ota_main
  keeps no estimate.
- **The first DRC found 136 errors.** Half of a 9.865 um finger put shapes off the grid, and gate and drain
  stubs stood 0.12 um apart on Metal2 at the narrow dummy units. The drain strap centre is snapped to 5 nm,
  and the stubs keep a minimum distance. DRC then read 0 errors (signoff run signoff/ota_core.toml).
- **The extracted core carries far more wiring than the estimates.** Extraction gave about 345 fF on each
  folding node and 155 to 190 fF on each output, against 10 and 5 fF. Most of it is long parallel Metal3
  tracks out to the columns at the right edge. The extracted unity-gain frequency is 20 to 40 % below the
  schematic's (ota_core_loop at the four corners), and 120 MHz at ss_1v08_85 falls short of the 0.86 ns
  settling budget. Doubling the track pitches recovered about 15 % of it at 38 % more area. The columns
  now stand at the left end of the rows, the load resistors share rows with their OTA's capacitor, the
  replica's tail row is split in two, and the folding nodes and outputs take the tracks nearest each row.
  The wiring on the folding nodes fell from about 310 to 170 fF and on the outputs from about 130 to 57 fF
  (sums of the extracted wiring capacitors of each net), and the area from 145,714 to 84,142 um2. About
  100 fF of each folding node lies inside the kit's device cells (source and drain strips beside the
  folding node, mostly to VDD in the current sources), which routing cannot reach.
- **LVS failed after the neutralizing devices were added to ota_main.** The layout had 21 NMOS against 29
  in the schematic. The eight devices are now drawn in a third row of the input array, each below its
  input device's first unit, and LVS matches (signoff run signoff/ota_core.toml).
- **Magic's extraction has one transistor a finger,** 1285 devices where the schematic has 47. A stage run
  spends nearly all its time in the PSP evaluations, so that netlist would have made every stage run
  several times slower. layout/merge_fingers.py merges the fingers of one size that share all four nets
  into one device of ng fingers, keeps every wiring capacitor, and gives each device its source on the
  rail side as the schematic does. signoff takes that netlist as the project's own extraction, which must
  match the schematic and hold Magic's capacitance.
- **At ss_1v08_85 the gain error follows the core's wiring.** The stage bench on the extracted core read
  0.390 % (code 10, mean +0.275 %, code 16 0.195 %) with the first routing, whose settling time constant
  was 1.27 ns (loop), and 0.217 % (code 13, mean +0.109 %, code 16 0.117 %) with the shorter wiring at
  1.07 ns, against 0.184 % (code 12) on the schematic at 0.97 ns (signoff sim, one run each). At
  tt_1v20_27 the first routing read 0.034 % (code 17, spread 0.048 %). The folding nodes' extra
  capacitance lowers the OTA's second pole, and the slow corner is where the residual that calibration
  holds already parts most from the staircase's null. The cross-coupling of the virtual grounds in the
  extraction (at most 4.6 fF, and 3.7 fF between the main and replica virtual grounds on one side only)
  is too small to explain it: 3.7 fF on the replica's virtual ground moves the gain by about 0.005 %.
- **The saturation bench read the shorted dummies as its worst device** (-116 mV at tt_1v20_27) once the
  flat extraction was simulated, and it would have taken a neutralizing device as a pair-1 device for the
  gm figure. Devices with source and drain on one node carry no current, so both picks now pass them over
  (tests/test_saturation.py).
- **The planted fault on VBP lost its target** when VBP left the OTA's ports, and a fault in ota_main's
  schematic no longer reaches a simulation once the core is extracted. The fault now draws the VBPC
  resistor in the bias block at half its length, which lifts the cascode gates and takes the current
  sources out of saturation (input_cm_saturation reads -22 to -70 mV at the four corners, ota_sat with the
  patch applied by hand). At a tenth of the length the outputs no longer reached their levels and the
  bench stopped on it, which fails the row too but shows no figure.

## Model

- **The block deck found a second operating point.** The servo that holds each OTA's output at a level drove
  the virtual grounds without limit, and Newton settled on a solution with the gates beyond the rails and the
  output at its other end. The servo's drive is limited to +-0.1 V, which every level needs less than.
- **The trim currents took two thirds of the fit.** A DC sweep of a second DAC beside the whole core re-solved
  the core at every code, 2 s a code and 128 s for both tables at tt_1v20_27. The DAC now has its own deck
  on the bias block, with TAIL2 held at its operating point from the block deck, and takes 6 s.
- **Icarus matched no parameter name in a case statement on a string.** The model's set() is an if-else
  chain instead.
- **The first record held unknown logic.** RST_N started low, so the logic's asynchronous reset saw no edge
  before the first clock. The model's testbench now starts it high and pulls it low at time zero.
- **The 83-times figure did not show on the staircase.** With ideal OTAs of gain 100 the staircase reads
  1.09 % and 0.011 %, 99 times apart, because its pairs also cancel part of the integrator's leak. The
  figure of (1 + alpha)/A against its square is that of one transfer from rest, so the model bench prints
  that transfer's error (1.186 % and 0.0141 %, 84 times apart).
- **The loop bench stopped on some mismatch samples.** With the bench's 1 GOhm shunts and the default sparse
  solver, Newton met NaN in its first step on samples 7 and 28 of model_cal; with KLU it converged there, but on
  samples 18 and 39 it ended at the false operating point that the bench's own check stops on (the CMFB
  stand-ins off their DC value), where the default solver converged (signoff sim of model_cal, 40 samples,
  and the loop deck of sample 18 rerun by hand without KLU). The model's fit runs the loop bench with KLU and,
  where that run fails, once more with the default solver; the operating-point check judges both.
- **A longer wait after a clear made the error worse.** With 3-sigma offsets, 60 zero-input transfers left
  the open integrator at 0.33 V before the staircase, and the error went from 0.061 % (four transfers) to
  0.141 % (make model at tt_1v20_27). The stage keeps four transfers.

- **The transistor calibration sweep wrote no record.** `signoff sim` exits with 1 when a row is missed, so
  make stopped before isegain.cal_sweep wrote doc/cal_sweep.md, though all seven runs had given figures. The
  cal-sweep and model-cal targets now write their record whatever the exit status, and the record still lists
  every sample that gave no figures, and fails then.
- **CI ran past its 120 minutes.** The clean-clone CI run of aa87590 took 127 minutes (694 CPU-minutes):
  the stage's sign-off 92 minutes, because the locked rows' order starts the 60 MHz stage run only after the
  seven stage runs, model_cal and the model, and the planted faults 33 minutes, because the fault of
  model_cal reruns its 40 seeds two at a time. Each seed ran its DAC and plate decks only after both the
  block deck and the loop bench had ended; they now start as soon as the block deck is read, which takes a
  seed from 115 to 97 s with the same parameters (signoff sim of model_cal on two seeds). That does not bring
  CI within 120 minutes on this machine; it stays open under ci_budget in signoff/pending.

### Model against transistors (model_agreement)

The model bench found diff_pp of 0.041 at tt_1v20_27 and 0.1075, 0.1024 and 0.0710 percentage points at
ss_1v08_m40, ss_1v08_85 and ff_1v32_85 (signoff sim of the model bench, 2026-12-24, code 17 at every
corner), against 0.05. A run of the forced-code stage at ss_1v08_85 with both outputs and virtual grounds
saved compared the two transfer by transfer:

- **The replica leaked what the model did not.** On the staircase the replica's output ran up to 35.8 mV
  away from the main's, against 5.5 mV in the model, and the gap grew each transfer by about 2.1 % of the
  output level. The tie plate that joins the replica's virtual ground in phi2 samples the replica's output
  in phi1, so its switches' junctions and channel charge carry that level into the virtual ground. A deck
  of both networks on the stage's phases measured 22.4 fF of such plate capacitance on the replica and none
  on the main, 2.0 % of C2. Attempt 1: the model takes it (Cplate, fitted by the plate deck), and the
  replica's gap then follows the transistors within 1.7 mV. diff_pp at ss_1v08_85 fell from 0.102 to
  0.088 (the model rerun against the same transistor run). The figures of every corner are those of the
  model bench in signoff/pending.
- **What is left is the replica's gain in the stage.** A charge audit of the main over the staircase
  (the change of its phi1 charge, C1 Vin and the charge that C1 and Ctie take at the end of phi2) closes
  within 0.03 % of a step, and the main's virtual ground follows its fitted relation to the output within
  10 uV. The replica's virtual ground, however, lies up to 20 uV off its fitted relation at -0.3 V and 44 uV
  at -0.38 V, and -9 uV at +0.19 V: its gain in the stage is about 0.5 % lower than the block deck's, more at
  the negative end. The stage's output common mode sits 35 mV above VCM at ss_1v08_85 (571 mV against
  536 mV, both copies), where the block deck's CMFB stand-in holds VCM; fitting the gains at that common
  mode moved diff_pp to 0.073 but put both virtual grounds further off their relations, so it is not taken.
- **The plate capacitance is a circuit fault as well.** The tie holds the replica back by Ctie/C2, 5 % of
  the gap a transfer, against a leak of 2 % of the level, so at the staircase's ends pair 2 predicts the
  main's virtual ground from a level 35 mV off. Smaller switches on the tie's virtual-ground plate (the
  12 um NMOS and 4 um PMOS that sample the replica's output settle 55 fF in 0.2 ns at ss) would cut it; this
  belongs with the calibration's repair at the slow corners and is not made yet.
- **After attempt 1 the slow corners still miss.** The model bench with Cplate (signoff sim, 2026-12-25)
  calibrated to code 18 at every corner and read diff_pp of 0.017 at tt_1v20_27, 0.019 at ff_1v32_85, 0.079
  at ss_1v08_85 and 0.107 at ss_1v08_m40. At ss_1v08_85 the transistor pairs run from +0.056 % at the ends
  to -0.145 % in the middle against -0.023 to -0.092 % in the model, the bow of the main OTA's gain fall
  that the stage's higher output common mode deepens. At ss_1v08_m40 neighbouring transistor pairs read
  +0.071 and -0.104 %, a jump of 140 uV on an 80 mV step that no smooth gain curve gives. The same
  forced run with the largest time step cut from 0.25 to 0.05 ns (one ngspice run of the model bench's deck,
  2026-12-25) read every pair within 0.0017 % of the first, so the jump is the circuit's, not the time
  step's; a tighter reltol (1e-4) found no operating point, so that tolerance is not separated. Which
  block makes the jump at those levels is not found yet. The row stays open after one recorded attempt.

## Logic

- **The CLR-held test could not be trusted to count unknown outputs.** In Icarus 13, $isunknown of a
  concatenation read 1 on fully known bits in a small test. In tests/cases/cal_fsm_clr_held_tb.sv the same call
  counted no unknown cycle on the clean RTL, but once a $display of that call was added it counted every cycle,
  so its result depends on the code around it. The test and the self-checking bench now take each output alone
  and compare it bit by bit with 0 and 1. The test then counts the cycles in which it forces CAL_POL to x or one
  bit of TRIM to z, and reads 0 on the clean RTL.
- **The model does not see CAL_POL in the second clear cycle.** A copy of cal_fsm with CAL_POL low in that
  cycle passed every search of the self-checking bench: the strobe then follows one positive and one negative
  step instead of two negative ones, and with the model's default gains, which do not change with the output
  level, the difference from the auto-zero sample keeps its sign at every code. The bench now checks CLR,
  auto-zero, strobe and polarity in each of the six cycles of every decision.
