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
| ota_main | spice/ota_main.sp | folded cascode with two equal NMOS input pairs |
| ota_replica | spice/ota_replica.sp | the same OTA with pair 2 at VCMI and its tail at code 16 |
| ota_core | spice/ota_core.sp | both OTAs, the block to be drawn |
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

All figures are from the schematic (no block is drawn or extracted yet). They come from the CI run
(`.ci/run` on a clean clone of commit 6ab0bee, 2026-12-23, SIGNOFF OPEN), except the per-corner clock gaps,
which come from `signoff sim signoff/isegain.toml clock_phases --corner CORNER` on the same circuit. Limits
are the specification's, or the plan's block budgets where marked.

| figure (schematic) | tt_1v20_27 | ss_1v08_m40 | ss_1v08_85 | ff_1v32_85 | limit | status |
|---|---|---|---|---|---|---|
| gain error after calibration (stage), % | 0.508 | 0.159 | 0.477 | 0.089 | 0.15 (0.08 at tt) | not met: calibration lands on a wrong code |
| gain error at code 16 (stage, TRIM_OVR), % | 0.132 | 0.133 | 0.300 | 0.064 | printed alongside | |
| calibration code / CAL_FAIL (stage) | 0 / 1 | 15 / 0 | 31 / 1 | 15 / 0 | | |
| cycles to CAL_DONE (stage) | 172.3 | 172.3 | 172.3 | 172.3 | 200 | met |
| bias settling to 1 %, us (stage) | 1.04 | 1.32 | 1.27 | 0.74 | 2.0 | met |
| CMFB settling to 1 %, us (stage) | 0.47 | 0.67 | 0.59 | 0.34 | 2.0 | met |
| power while integrating, mW (stage) | 2.20 | 1.78 | 1.83 | 2.65 | 5.2 at tt | met |
| gain error at 60 MHz (stage60), % | 0.525 | | | | 0.3 (stretch) | not met, code 0 |
| gain error on three mismatch samples at tt (stage), % | 4.27, 0.82, 4.90 | | | | 0.15 | not met: code 31 on each, 3.3 to 4.3 % already at code 16 on two |
| phase margin main / replica, deg (loop) | 87.5 / 87.5 | 99.5 / 99.5 | 93.0 / 92.9 | 83.1 / 83.2 | 55 | met |
| common-mode phase margin main / replica, deg (loop) | 97.6 / 97.6 | 110.6 / 110.5 | 101.3 / 101.2 | 95.2 / 95.3 | 55 | met |
| A1 / A3, dB (loop) | 41.0 / 41.1 | 42.0 / 42.1 | 39.2 / 39.3 | 40.5 / 40.5 | 36 to 46 (plan) | met |
| least Vds - Vdsat at VCMI +-20 mV, mV (ota_sat) | 55.9 | 74.6 | 47.6 | 33.4 | 0 | met |
| pair-1 gm, mS (ota_sat) | 1.86 | 2.05 | 1.63 | 1.73 | 1.5 at ss_1v08_85 (plan) | met |
| preamplifier input noise, uV rms (preamp_noise, .noise estimate) | 71.4 | 57.1 | 80.0 | 86.5 | 60 | not met |
| wrong decisions, +-40 mV at auto-zero (preamp_range) | 3 | 2 | 2 | 2 | 0 (plan) | not met |
| C1 path in phi1 / phi2, Ohm (switches) | 589 / 599 | 1185 / 1204 | 856 / 876 | 317 / 323 | 1500 at ss (plan) | met |
| trim DAC at code 0 / 31, I0 (trim_dac) | 0.755 / 1.244 | 0.755 / 1.244 | 0.755 / 1.243 | 0.756 / 1.243 | 0.75 / 1.25 nominal | met, monotonic on 10 samples |
| non-overlap gaps, ns (clock_phases) | 0.32 to 0.37 | 0.32 to 0.39 | 0.47 to 0.55 | 0.32 to 0.37 | 0.3 to 0.6 (plan) | met |

The open rows, with their reasons, are in signoff/pending. The model, the calibration sweep over 40 seeds,
the drawn core and the logic's flow are not built yet.

## Commands

On a fresh machine with the kit under $PDK_ROOT, ngspice, Icarus Verilog and signoff:

```
make sim      # the whole stage at typical as transistors, calibration included, 300 cycles
make test     # pytest, then signoff run signoff/isegain.toml
```

`make sim CORNER=ss_1v08_m40` runs another corner. `.ci/run` installs what the project uses into a local
virtual environment and runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). CI runs
`signoff run signoff/isegain.toml` whole. Only a run that ends in SIGNOFF PASS is signed off. Until then,
every row that is not met and every part not built yet stands in signoff/pending with its reason, and CI
prints that list.

## CPU time

CPU time of one run of each bench on this machine (one ngspice thread each, the `user` time of `time
signoff sim`), 2026-12-23:

| bench | CPU time a run | runs in CI |
|---|---|---|
| stage (240 cycles, about 690 MOS) | 25 to 26.5 min | 7 (four corners and three seeds) |
| stage60 (240 cycles) | 26 min | 1 |
| clock_phases | 6 min | 4 |
| loop, ota_sat, bias_settle, trim_dac (ten samples), switches together | 0.8 to 1 min | 4 |
| preamp_noise and preamp_range together | about 2 min | 4 |

A stage run is about twice the plan's budget of 12 CPU-minutes. The stage runs go side by side on 8 cores,
so the CI wall time is about one stage run plus pytest; the measured wall time of the last CI run is
35.5 minutes (2130 s, 254 CPU-minutes), SIGNOFF OPEN, on a clean clone of commit 2f7c454.
