# isegain_sc_integrator

isegain_sc_integrator is a fully differential switched-capacitor integrator stage for the baseband channel
filter of a receiver on IHP SG13G2. It runs at 40 MHz from the 1.2 V core supply (1.08 to 1.32 V, -40 to
85 C) with C1/C2 = 0.2, and aims at a charge-transfer gain error below 0.15 % from folded-cascode OTAs of
only about 40 dB. It uses predict-and-correct finite-gain compensation (Brigati, Maloberti and Torelli,
"Gain Enhancement Technique for High-Speed Switched-Capacitor Circuits", sections III to V): a replica
integrator on copies of the same capacitor networks predicts the virtual-ground displacement, and a second
input pair in the main OTA, driven from the replica's virtual ground, cancels it in the same transfer phase.
The match of the two pairs is trimmed at start-up by a 5-bit current DAC on the tail of the second pair,
set by a successive-approximation search on the sign of the main virtual-ground residual.

Every block is hand-written SPICE on sg13_lv devices and cap_cmim; the search is synthesisable
SystemVerilog, run inside ngspice through d_cosim on Icarus in the whole-stage testbench.

## Block diagram

```
 VINP/VINN ──┬──> sc_network (main) ──── VGm ──> ota_main pair 1 ─────────────> VOUTP/VOUTN ──> next stage
             │      C1 0.2 pF, C2 1 pF      │      ota_main pair 2 <── VGr            │
             │                              └──> cal_preamp ──> strongarm ──> cal_fsm ──> trim_dac ──> pair-2 tail
             └──> sc_network (replica) ─── VGr ──> ota_replica pair 1 ──> VOUTRP/VOUTRN
                    tie: Vo - Vo' into VGr                                  sc_load (dummy of the next stage)
 CLK ──> clock_phases ──> P1, P1E, P2, P2E, complements, gated input, calibration steps, CLR, AZ2, AZ3, strobe
                      └──> hold_phase ──> HOLD of the preamplifier
 IREF, RST_N ──> bias ──> VBN, VBNC, VBP, VBPC, VBCM, VCMI, VCM, VCALP, VCALN       sc_cmfb on each OTA
```

| block | file | function |
|---|---|---|
| ota_main | spice/ota_main.sp | folded cascode with two equal NMOS input pairs, output stack near weak inversion with a linear load across the outputs |
| ota_replica | spice/ota_replica.sp | the same OTA with pair 2 at VCMI and its tail at code 16 |
| ota_core | spice/ota_core.sp | both OTAs, drawn by layout/ota_core.py (241 x 349 um, 84,142 um2) and simulated from its extraction |
| sc_network | spice/sc_network.sp | C1, C2, transmission-gate switches, calibration input mux, differential CLR, reset presets, tie |
| sc_load | spice/sc_load.sp | the next integrator's input branch, as the replica's dummy load |
| sc_cmfb | spice/sc_cmfb.sp | switched-capacitor common-mode feedback, one per OTA |
| clock_phases | spice/clock_phases.sp | non-overlapping phases, early phases, complements and gating |
| bias | spice/bias.sp | IREF mirrors, cascode biases, VCMI replica, VCM and calibration ladder, power-down |
| trim_dac | spice/trim_dac.sp | I = I0 (0.75 + code/62) for the main pair-2 tail, half a step lower while the search runs |
| cal_preamp | spice/cal_preamp.sp | three auto-zeroed stages of gain at most 5, a hold behind the first, released stage by stage |
| hold_phase | spice/hold_phase.sp | HOLD: opens at the end of phi1, tracks from 3 ns after P1 rises, in the decision cycles only |
| strongarm | spice/strongarm.sp | StrongARM latch with SR latch |
| isegain_stage | spice/isegain_stage.sp | the stage, with kit inverters between the logic and every analog control |
| cal_fsm | rtl/cal_fsm.sv | settle wait, SAR search with a majority of three, override, status |

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V core supply |
| IREF | in | 10 uA reference current into the macro |
| CLK | in | 40 MHz clock; phi1 (sampling, output valid) while low, phi2 (transfer) while high; the stage's own phases follow CLK by about 2.5 ns (tt) |
| RST_N | in | low: bias off, integrators and CMFB preset, logic reset; calibration starts at release |
| CAL_EN | in | 1: calibrate after reset; 0: hold code 16 |
| TRIM_OVR, TRIM_IN[4:0] | in | the DAC takes TRIM_IN while TRIM_OVR is high |
| CLR | in | clears both integrators in the next phi1, once calibration is done |
| VINP, VINN | in | differential input, common mode at VCM +-20 mV, sampled when the stage's phi1 ends, about 2.5 ns after CLK rises (tt) |
| VOUTP, VOUTN | out | differential output, +-0.4 V, valid in phi1 |
| VCM | out | VDD/2 reference for the driving stage |
| TRIM[4:0], CAL_DONE, CAL_FAIL | out | code found, calibration done, final code of 0 or 31 |

## Results

ota_core is drawn and every bench that holds it simulates its extraction; every other block is simulated from
its schematic with estimated wire loads. signoff labels such rows "schematic", since not every block is drawn.
The figures come from the CI run of commit bafc1b8 (`.ci/run` on a clean clone, 2026-12-24), unless a row
names another run. That run ended in SIGNOFF FAIL only because the read-out bench found no operating point
at ss_1v08_m40; its tolerances were tightened since, and the read-out rows below come from `signoff sim` runs of
that bench. Limits are the specification's, or the plan's block budgets where marked.

| figure (ota_core extracted) | tt_1v20_27 | ss_1v08_m40 | ss_1v08_85 | ff_1v32_85 | limit | status |
|---|---|---|---|---|---|---|
| gain error after calibration (stage), % | 0.051 | 0.231 | 0.217 | 0.083 | 0.15 (0.08 at tt) | met at tt and ff, not met at the slow corners |
| calibration code / CAL_FAIL (stage) | 17 / 0 | 9 / 0 | 13 / 0 | 17 / 0 | | |
| gain error at code 16 (stage, before calibration), % | 0.034 | 0.103 | 0.117 | 0.054 | printed alongside | |
| spread of the level-pair errors (stage), % | 0.060 | 0.167 | 0.210 | 0.071 | 0.05 (plan) | not met |
| cycles to CAL_DONE (stage) | 172.3 | 172.3 | 172.3 | 172.3 | 200 | met |
| bias settling to 1 %, us (stage) | 1.29 | 1.52 | 1.49 | 0.97 | 2.0 | met |
| CMFB settling to 1 %, us (stage) | 0.62 | 1.02 | 1.07 | 0.59 | 2.0 | met |
| power while integrating, mW (stage) | 3.15 | 2.59 | 2.60 | 3.72 | 5.2 at tt | met |
| gain error at 60 MHz (stage60), % | 0.323 | | | | 0.3 (stretch) | not met, code 9 |
| gain error on three mismatch samples at tt (stage), % | 0.046, 0.475, 0.396 | | | | 0.15 | not met on samples 2 and 3 (codes 0 and 2) |
| phase margin main / replica, deg (loop) | 75.5 / 74.6 | 82.4 / 81.7 | 78.9 / 78.2 | 73.6 / 73.1 | 55 | met |
| common-mode phase margin main / replica, deg (loop) | 106.2 / 106.0 | 107.8 / 107.4 | 107.1 / 106.5 | 107.8 / 107.5 | 55 | met |
| A1 / A3, dB (loop) | 40.8 / 40.9 | 42.3 / 42.4 | 39.2 / 39.2 | 39.8 / 39.8 | 36 to 46 (plan) | met |
| least Vds - Vdsat at VCMI +-20 mV, mV (ota_sat) | 29.1 | 50.5 | 18.1 | 4.5 | 0 | met |
| least Vds - Vdsat over +-0.2 V of output per side, mV (ota_sat) | 23.6 | 39.0 | 0.4 | 0.9 | 0 (plan) | met |
| fall of the main OTA's gain over that swing, % (ota_sat) | 6.5 | 8.0 | 12.9 | 6.0 | printed | |
| pair-1 gm, mS (ota_sat) | 2.26 | 2.56 | 1.99 | 2.07 | 1.5 at ss_1v08_85 (plan) | met |
| preamplifier input noise, uV rms (preamp_noise, .noise estimate) | 93.4 | 76.0 | 119.2 | 117.3 | 60 | not met |
| wrong decisions of five after +-40 mV at auto-zero (preamp_range, signoff sim) | 3 | 4 | 3 | 0 | 0 (plan) | not met |
| read-out threshold on three mismatch samples, uV (preamp_threshold, signoff sim) | +25, below -30 (printed -35), +25 | | | | +-15 (plan) | not met |
| C1 path in phi1 / phi2, worst over +-0.2 V, Ohm (switches) | | 1394 / 1204 | 819 / 876 | | 1500 at ss (plan) | met |
| trim DAC at code 0 / 31, I0 (trim_dac) | 0.755 / 1.244 | 0.755 / 1.244 | 0.755 / 1.243 | 0.756 / 1.243 | 0.75 / 1.25 nominal | met, monotonic on 10 samples |
| non-overlap gaps, ns (clock_phases) | 0.32 to 0.37 | 0.32 to 0.39 | 0.47 to 0.54 | 0.31 to 0.36 | 0.3 to 0.6 (plan) | met |
| phase margin of the drawn core alone, deg (ota_core_loop, signoff/ota_core.toml) | 74.2 | 81.3 | 78.2 | 72.4 | 55 | met, DRC and LVS clean |

The drawn core measures 241 by 349 um (84,142 um2, doc/ota_core.png). The open rows, with their reasons, are
in signoff/pending. Calibration finds code 17 at tt_1v20_27 and ff_1v32_85, but at the slow corners it lands
three to seven codes below 16 although code 16 reads less, and on two of the three mismatch samples the latch
decides against its held input and the search runs to the lowest codes; doc/notes.md has the attempts.

The real-number model (doc/model.md), the logic's bench and flow give these rows (signoff sim of each bench,
2026-12-25, unless a row names another run):

| figure | tt_1v20_27 | ss_1v08_m40 | ss_1v08_85 | ff_1v32_85 | limit | status |
|---|---|---|---|---|---|---|
| model against transistors at code 18, largest difference of the level-pair errors, pp (model) | 0.017 | 0.107 | 0.079 | 0.019 | 0.05 | met at tt and ff, not met at the slow corners |
| stage at code 18 on transistors / in the model, % (model) | 0.076 / 0.079 | 0.135 / 0.064 | 0.145 / 0.092 | 0.112 / 0.093 | printed | |
| worst gain error after the model's calibration over 40 fixed seeds, % (model_cal, make model-cal) | 0.112 (seed 32) | | | | 0.15 | met, CAL_FAIL on none, codes 9 to 24 |
| failures of the logic's self-checking bench / unknown outputs after reset (fsm) | 0 / 0 | | | | 0 | met |
| routed cal_fsm: DRC violations, derate (flow) | 0, 5 % | | | | 0, 5 % | met |
| setup / hold slack at the flow's slow and fast corners, ns (flow) | slow 6.479 / 0.387, fast 7.228 / 0.133 | | | | 0 | met |

The model's calibration lands worse than code 16 on 25 of its 40 seeds, and in the model the replica sits up
to 116.5 mV off the main at the ends of the swing, because the replica's tie plate leaks 2 % of its level a
transfer (signoff/pending, tie_plate). The transistor calibration sweep ran on 6 of its 40 seeds
(`make cal-sweep CAL_SAMPLES=6 CAL_JOBS=6`, doc/cal_sweep.md, 2026-12-25): calibration reads 0.046, 0.475,
0.396, 0.121, 0.395 and 0.227 % (codes 15, 0, 2, 17, 0 and 12, CAL_FAIL on two) against 0.040 to 0.132 % at
code 16, so on transistors the read-out's faults of the mismatch samples outweigh what the model shows. The
other 34 seeds and the forced-code sweeps of the four corners are not run yet.

## Commands

On a fresh machine with the kit under $PDK_ROOT, ngspice, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with
its flow scripts, Yosys and signoff:

```
make sim      # the whole stage at typical as transistors, calibration included, 300 cycles
make test     # draws and extracts the core, pytest, then signoff run signoff/ota_core.toml and signoff/isegain.toml
```

`make sim CORNER=ss_1v08_m40` runs another corner, and `make sim-BENCH CORNER=X` runs any one bench of
signoff/isegain.toml at one corner. `make code-sweep CORNER=X` runs the stage at forced trim codes side by side
(CAL_EN low, TRIM_OVR from reset, one staircase; ISEGAIN_CODES and ISEGAIN_JOBS set the codes and how many run
at once, one thread each) and records the signed gain error against the code in doc/code_sweep/;
`make code-sweep-plot` draws doc/code_sweep.png from those records. `make core` draws the core into
build/layout/ota_core.gds, extracts it with `signoff extract` and merges the extraction's fingers into
build/extracted/ota_core_merged.spice, which every bench that holds the core simulates; `make core-plot`
redraws doc/ota_core.png.

The real-number model (model/isegain_model.sv, doc/model.md) is fitted at each corner from block benches
of the circuit. `make model CORNER=X` fits it and runs its long records, the gain error at every forced code,
the frequency response against the ideal integrator, the 5 mV ramp, the tie under 3-sigma offsets and the
wait after a clear, into doc/model/ and doc/model_response.png. `make cal-sweep` runs the stage with its
calibration on fixed-seed mismatch samples on transistors (CAL_SAMPLES, 40 by default, CAL_JOBS at once,
one thread each; about 41 CPU-minutes a seed) and records codes, errors and failures in doc/cal_sweep.md; `make model-cal` runs the model's
calibration over its 40 fixed seeds (MODEL_CAL_JOBS at once) into doc/model/model_cal.md and the seeds curve's
table. `make flow` takes cal_fsm
through the kit's stock OpenROAD flow (OpenROAD, Yosys and KLayout, with the flow in FLOW_HOME) and prints
its violations and slacks. `make datasheet-plots` redraws the datasheet's curves of the model from their
tables in doc/datasheet/ and doc/model/, and `make datasheet-levels`, after `make test`, draws the level-pair
curve from the calibrated stage runs in build/signoff/.

`.ci/run` installs what the project uses into a local virtual environment and runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). CI runs
`signoff run signoff/ota_core.toml` (DRC, LVS and the phase margin of the drawn core) and
`signoff run signoff/isegain.toml` whole. Only a run that ends in SIGNOFF PASS is signed off. Until then,
every row that is not met and every part not built yet stands in signoff/pending with its reason, and CI
prints that list.

## CPU time

CPU time of one run of each bench on this machine (8 cores, one ngspice thread a run, the `user` time of
`time signoff sim` or the CPU time of the ngspice process, with up to eight other runs beside it), 2026-12-24:

| bench | CPU time a run | runs in CI |
|---|---|---|
| stage (244 cycles, about 690 MOS, core extracted) | about 45 min in the CI run of bafc1b8 | 7 (four corners and three seeds) |
| stage60 (244 cycles) | about 43 min in CI | 1 |
| forced-code stage run of make code-sweep (126 cycles) | 23 min (schematic core) | none |
| clock_phases (three duty cycles) | 5 min | 4 |
| preamp_range (five decisions) | 8 min | 4 |
| preamp_threshold (six decisions) | 9 min | 3 |
| loop, ota_sat, bias_settle, trim_dac (ten samples), switches, preamp_noise together | about 1 min | 4 |
| make core and signoff run signoff/ota_core.toml (DRC, LVS, four loop runs, one fault) | about 1 min | 1 |
| model (five fitting decks, the model's runs, one forced-code stage run of 126 cycles) | about 23 min, of which the stage run takes 20 to 22 (ngspice's analysis time, signoff sim -j 4 beside other runs, 2026-12-25) | 4 |
| model_cal (fitting decks and model runs of one seed) | 2.4 min a seed (289 s of user time for two seeds side by side, signoff sim of model_cal, 2026-12-25, with one other run on the machine) | 80 (40 seeds, and again under its planted fault) |
| fsm (self-checking bench and reset test in Icarus) | 6 s (wall) | 1, and once more under its planted fault |
| flow (OpenROAD flow of cal_fsm) | 84 s | 1 |

A stage run is about the first landing's 45 CPU-minutes measured here, against the plan's budget of 0.45 of
it. The CI run of bafc1b8 added up to about ten such runs against 4.4, and the model's benches add about
four more (92 CPU-minutes for the model at four corners, about 190 for model_cal and its fault), so CI now
adds up to about 15 (signoff/pending, ci_budget). The CI run of commit aa87590 on a clean clone took 7617 s
(127 minutes, 694 CPU-minutes) and ended in SIGNOFF OPEN: its sign-off of the stage took 92 minutes and the
planted faults 33, of which nearly all is model_cal's 40 seeds rerun two at a time. That is over the 120
minutes at which CI is stopped. Since that run each seed's plate and DAC decks start as soon as its block
deck is read, which takes a seed from 115 to 97 s with the same parameters (signoff sim of model_cal on two
seeds); CI has not run it yet. The CI run of commit bafc1b8, before the model's benches, took 3929 s
(65.5 minutes, 446 CPU-minutes with pytest). The stage figures of the aa87590 run equal those of bafc1b8
in every digit printed above.
