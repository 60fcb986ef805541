# isegain_sc_integrator datasheet

isegain_sc_integrator is a fully differential switched-capacitor integrator stage for the baseband channel filter of an IHP SG13G2 receiver. It runs from a 40 MHz clock and the 1.2 V core supply (1.08 to 1.32 V, -40 to 85 C), with C1/C2 = 0.2 in cap_cmim and OTAs on sg13_lv devices of only about 40 dB gain. A replica integrator predicts the virtual-ground displacement, and a second input pair in the main OTA cancels it in the same transfer phase. The match of the two pairs is trimmed at start-up by a 5-bit DAC on the second pair's tail, so that the charge-transfer gain error stays below the specification's 0.15 %.

## Ports

| port | direction | domain | description |
|---|---|---|---|
| VDD | supply | | 1.2 V core supply |
| VSS | supply | | ground |
| IREF | in | analog | 10 uA reference current into the macro |
| CLK | in | clock | 40 MHz clock, phi1 while low and phi2 while high |
| RST_N | in | logic, asynchronous | low powers the bias down, presets the integrators and the CMFB capacitors and resets the logic, and calibration starts at its release |
| CAL_EN | in | logic, falling CLK edge | high to calibrate after reset, low to hold code 16 |
| TRIM_OVR | in | logic, falling CLK edge | while high, the DAC takes TRIM_IN |
| TRIM_IN4 to TRIM_IN0 | in | logic, falling CLK edge | forced trim code, TRIM_IN4 the most significant bit |
| CLR | in | logic, falling CLK edge | clears both integrators in the next phi1, once CAL_DONE is high |
| VINP, VINN | in | analog, sampled | differential input, common mode at VCM within 20 mV |
| VOUTP, VOUTN | out | analog | differential output within ±0.4 V, valid in phi1 |
| VCM | out | analog | VDD/2 reference for the driving stage |
| TRIM4 to TRIM0 | out | logic, falling CLK edge | code found by calibration, TRIM4 the most significant bit |
| CAL_DONE | out | logic, falling CLK edge | calibration done |
| CAL_FAIL | out | logic, falling CLK edge | calibration ended at code 0 or 31 |

The logic levels are those of the kit's 1.2 V standard cells. Every logic output is driven by a kit inverter.

## Timing

### Clock

The stage samples in phi1, while CLK is low, and transfers charge in phi2, while CLK is high. Its own phases are derived from CLK with non-overlap gaps and follow it by about 2.5 ns at tt_1v20_27 and about 5 ns at the slow corners. The input is sampled when the stage's phi1 ends, so VINP and VINN must hold until about 2.5 ns after CLK rises at tt_1v20_27 and later at the slow corners. The testbench changes the input 3/8 of a period after CLK rises. The output is valid in phi1 and is read at its end, at the rising CLK edge.

The calibration logic is clocked at the start of phi1, on the falling CLK edge. Logic inputs should change in phi2, as the testbench does a quarter period after CLK rises.

### Reset and calibration

RST_N is asserted asynchronously and released through a two-stage synchroniser. While it is low the bias is off, the virtual grounds are preset to VCMI, the outputs to VCM, and the trim code is 16. After release the logic waits 80 cycles (2.0 us) for the bias and the CMFB, with the integrators held in clear, and then runs a successive-approximation search from the most significant bit. The trim DAC runs half a step low during the search, so the search rounds to the nearest code.

Each bit takes the majority of three decisions, and each decision takes six cycles:

| cycle | action |
|---|---|
| 1 | clear in phi1, first positive step in phi2 |
| 2 | second positive step, the outputs reach -0.4 V |
| 3 | the read-out holds the main virtual ground at the end of phi1 and auto-zeroes on it |
| 4 | clear in phi1, first negative step in phi2 |
| 5 | second negative step, the outputs reach +0.4 V |
| 6 | the read-out holds the virtual ground at the end of phi1, and the latch is strobed and decides on the difference from cycle 3 |

Two synchroniser cycles, the 80-cycle wait, 15 decisions in 90 cycles and one cycle of final clear make CAL_DONE rise at the 173rd falling CLK edge after release, within the specification's 200 cycles. CAL_FAIL rises with CAL_DONE when the final code is 0 or 31. CAL_EN is read at the end of the wait. With CAL_EN low no search is run, code 16 is held and CAL_DONE rises at the 83rd falling edge.

### Trim override

While TRIM_OVR is high the DAC takes TRIM_IN at every falling CLK edge after reset release, during a search as well. TRIM4 to TRIM0 always show the code that calibration found, not the forced one. To measure the stage at a forced code, CAL_EN is held low and TRIM_OVR high from reset. TRIM_OVR should stay low during a search, because the search then decides at the forced code.

### Clear

CLR is ignored until CAL_DONE is high, since calibration drives the clears itself. After that, CLR is sampled at each falling CLK edge and clears both integrators in the phi1 that the edge starts. A clear should last one clock period. The clear shorts the virtual grounds and empties their offset charge, which the first transfer after it rebuilds as a small output step. The input should therefore stay at zero for at least one transfer after a clear, and the testbench keeps it at zero for four.

## Test conditions

The stage's figures below come from the whole-stage testbench of 244 cycles (make sim runs 300). The clock reaches CLK through 50 Ohm with 50 ps edges, RST_N, CAL_EN, TRIM_OVR and CLR arrive through 1 kOhm each, and IREF comes from a 10 uA source through 1 kOhm. The driving stage sits at VCM with 100 Ohm on each side. The outputs drive the next integrator's input branch (C1 of 0.2 pF per side), switched by copies of the stage's own phases.

After each clear and four zero-input transfers, the input steps the output by 80 mV from 0 to -0.4 V, up to +0.4 V and back to 0. Each step up and the step down between the same two levels form a pair, which cancels the offset and its integration. The gain error is the largest magnitude over the ten pairs, taken against C1/C2 as simulated in that run with its mismatch. The capacitors are not drawn yet, so that ratio carries no extracted wiring. After the calibrated staircases, TRIM_OVR forces code 16 and the staircase is repeated, which gives the pre-calibration error.

## Performance

Every row of the specification's limits is listed. The transistor figures are from the schematic blocks, with ota_core simulated from its extraction in every bench that holds it. Bold marks a figure that misses its limit, and a dash marks a corner that the row does not name.

| row | limit | unit | corners | tt_1v20_27 | ss_1v08_m40 | ss_1v08_85 | ff_1v32_85 | source | run |
|---|---|---|---|---|---|---|---|---|---|
| gain_error | ≤ 0.15 | % | all four | 0.051 | **0.231** | **0.217** | 0.083 | stage, schematic with core extracted | CI run of bafc1b8 |
| gain_error_mismatch | ≤ 0.15 | % | tt_1v20_27, 3 samples | 0.046, **0.475**, **0.396** | - | - | - | stage, schematic with core extracted | CI run of bafc1b8 |
| gain_error_typical | ≤ 0.08 | % | tt_1v20_27 | 0.051 | - | - | - | stage, schematic with core extracted | CI run of bafc1b8 |
| cal_cycles | ≤ 200 | cycles | all four | 172.3 | 172.3 | 172.3 | 172.3 | stage, schematic with core extracted | CI run of bafc1b8 |
| bias_settle | ≤ 2.0 | us | all four | 1.29 | 1.52 | 1.49 | 0.97 | stage, schematic with core extracted | CI run of bafc1b8 |
| cmfb_settle | ≤ 2.0 | us | all four | 0.62 | 1.02 | 1.07 | 0.59 | stage, schematic with core extracted | CI run of bafc1b8 |
| power | ≤ 5.2 | mW | tt_1v20_27 | 3.15 | 2.59 | 2.60 | 3.72 | stage, schematic with core extracted | CI run of bafc1b8 |
| pm_main | ≥ 55 | deg | all four | 75.5 | 82.4 | 78.9 | 73.6 | loop, schematic with core extracted | CI run of bafc1b8 |
| pm_replica | ≥ 55 | deg | all four | 74.6 | 81.7 | 78.2 | 73.1 | loop, schematic with core extracted | CI run of bafc1b8 |
| pm_cm_main | ≥ 55 | deg | all four | 106.2 | 107.8 | 107.1 | 107.8 | loop, schematic with core extracted | CI run of bafc1b8 |
| pm_cm_replica | ≥ 55 | deg | all four | 106.0 | 107.4 | 106.5 | 107.5 | loop, schematic with core extracted | CI run of bafc1b8 |
| input_cm_saturation | ≥ 0 | mV | all four | 29.1 | 50.5 | 18.1 | 4.5 | ota_sat, schematic with core extracted | CI run of bafc1b8 |
| preamp_noise | ≤ 60 | uV rms | all four | **93.4** | **76.0** | **119.2** | **117.3** | preamp_noise, schematic, .noise estimate | CI run of bafc1b8 |
| gain_error_seeds | ≤ 0.15 | % | tt_1v20_27, 40 seeds | 0.112 (worst, seed 32) | - | - | - | model_cal, model fitted on the schematic blocks with the core extracted | make model-cal, 2026-12-25 (doc/model/model_cal.md) |
| model_agreement | ≤ 0.05 | pp | all four | 0.017 | **0.107** | **0.079** | 0.019 | model against stage at code 18, schematic with core extracted | signoff sim of model, 2026-12-25 |
| fsm_failures | ≤ 0 | | tt_1v20_27 | 0 | - | - | - | fsm, RTL around the model | signoff sim of fsm, 2026-12-25 |
| fsm_unknown_outputs | ≤ 0 | | tt_1v20_27 | 0 | - | - | - | fsm, RTL in Icarus | signoff sim of fsm, 2026-12-25 |
| flow_violations | ≤ 0 | | tt_1v20_27 | 0 | - | - | - | flow, routed logic | signoff sim of flow, 2026-12-25 |
| flow_derate | ≥ 5 | % | tt_1v20_27 | 5 | - | - | - | flow, routed logic | signoff sim of flow, 2026-12-25 |
| flow_setup_slack_slow | ≥ 0 | ns | tt_1v20_27 | 6.479 | - | - | - | flow, routed logic | signoff sim of flow, 2026-12-25 |
| flow_hold_slack_slow | ≥ 0 | ns | tt_1v20_27 | 0.387 | - | - | - | flow, routed logic | signoff sim of flow, 2026-12-25 |
| flow_setup_slack_fast | ≥ 0 | ns | tt_1v20_27 | 7.228 | - | - | - | flow, routed logic | signoff sim of flow, 2026-12-25 |
| flow_hold_slack_fast | ≥ 0 | ns | tt_1v20_27 | 0.133 | - | - | - | flow, routed logic | signoff sim of flow, 2026-12-25 |
| gain_error_60mhz (stretch) | ≤ 0.3 | % | tt_1v20_27 | **0.323** | - | - | - | stage60, schematic with core extracted | CI run of b8e1d17 |
| gain_error_tight (stretch) | ≤ 0.1 | % | all four | 0.051 | **0.231** | **0.217** | 0.083 | stage, schematic with core extracted | CI run of bafc1b8 |
| pm_main_core (drawn core) | ≥ 55 | deg | all four | 74.2 | 81.3 | 78.2 | 72.4 | ota_core_loop, extracted core alone | CI run of bafc1b8 |

The power row names the typical corner alone, and the other corners are printed beside it. The flow times its own slow and fast corners, so its rows stand at one corner. The last row belongs to the drawn core's own configuration, which also holds DRC and LVS (both clean in the same run).

The calibrated codes of the CI run of bafc1b8 were 17, 9, 13 and 17 at the four corners in the order of the table, and 15, 0 and 2 on the three mismatch samples. The pre-calibration errors at code 16 were 0.034, 0.103, 0.117 and 0.054 %.

## Curves

The four curves are drawn by `isegain/plot_datasheet.py`, each from a small table. Each subcommand reads its table, checks every column and number, and writes a PNG of 600 by 350 pixels. All four are drawn: the gain error against output level from the stage on transistors, and the gain error against the trim code, the calibration over 40 seeds and the frequency response from the model.

### Gain error against output level

![Level-pair gain error against output level](datasheet_levels.png)

The curve shows the error of each level pair of the calibrated staircase against the pair's midpoint, one line a corner, from the stage bench on the schematic blocks with the core extracted. `make datasheet-levels` writes its table, doc/datasheet/levels.csv, from the stage bench's run folders that `make test` leaves in build/signoff/, one a corner, and draws the PNG; the table's first line names the command that wrote it, and `plot_datasheet levels --from-table` redraws the PNG from the table alone. The command takes only calibrated staircases. The drawn curve comes from the stage runs of the clean-clone CI run of aa87590 (`make datasheet-levels STAGE_RUNS=` that run's stage folder), whose figures equal those of bafc1b8. At the slow corners the calibrated codes (9 and 13) leave every pair positive, and the pairs in the outer 0.2 V of each end read 0.14 to 0.23 %; at tt_1v20_27 and ff_1v32_85 (code 17) the pairs bow by 0.06 to 0.07 % from the middle to the ends.

### Gain error against trim code

![Signed gain error against trim code](datasheet_codes.png)

The curve shows the signed error of the worst level pair against the trim code at each corner, with a ring on the code of least error. Its table (corner, code, signed_pct, worst_pct) comes from the forced-code records of make code-sweep or from the model, and `--source` names which in the title. The drawn curve is the model's: `make datasheet-plots` gathers doc/model/codes_*.csv, written by `make model` at each corner, into doc/datasheet/codes.csv and draws it. In the model the staircase's error is least at code 15 at every corner, and the model's calibration lands on code 18, three codes above it (Known limits, the replica's plate leak). The transistor sweeps of make code-sweep are not run yet, and the model differs from the transistor stage by up to 0.107 percentage points (model_agreement, below).

### Calibration over mismatch seeds

![Calibrated code and gain error over mismatch seeds](datasheet_seeds.png)

The figure shows the histogram of calibrated codes and the gain error of each seed after calibration and at code 16, with the 0.15 % limit, from the model's calibration over 40 fixed seeds at tt_1v20_27. `make model-cal` runs the model_cal bench over the 40 seeds, writes doc/model/model_cal.md and the table doc/datasheet/seeds.csv (seed, code, gain_error_pct, precal_pct, cal_fail), and `make datasheet-plots` draws it. The worst seed reads 0.112 % (seed 32), none fails calibration, and the codes run from 9 to 24. On some seeds calibration lands on a code that reads worse than code 16 (seed 1: 0.109 against 0.091 %), because the replica's share of the switches' plate charge is not what the main's is (Known limits). The transistor sweep over the same seeds (make cal-sweep) has been run on the first 6 of them (doc/cal_sweep.md): there calibration lands on codes 15, 0, 2, 17, 0 and 12 and reads 0.046, 0.475, 0.396, 0.121, 0.395 and 0.227 %, four of six above 0.15 % and CAL_FAIL on two, against 0.040 to 0.132 % at code 16. The transistor read-out decides against its held input in 9 to 15 strobes on the four failing samples (5 on sample 4, none on sample 1), which the model, whose read-out threshold is zero, does not show.

### Response against the ideal integrator

![Magnitude and phase error against frequency](model_response.png)

The curve shows the magnitude and phase error against the ideal integrator, without and with compensation, around the integrator's unity-gain frequency, from `make model CORNER=tt_1v20_27`, which writes its table doc/model/response_tt_1v20_27.csv (frequency_hz, magnitude_db_uncompensated, phase_deg_uncompensated, magnitude_db_compensated and phase_deg_compensated) and draws it with the response subcommand. The tables of the other corners are in doc/model/ beside it. At tt_1v20_27 compensation takes the magnitude error near the unity-gain frequency (1.27 MHz) from 0.126 dB to 0.005 dB and the phase error from 0.62 to 0.05 degrees; at 0.1 MHz the phase lead falls only from 8.9 to 3.8 degrees, because the replica's plate leak makes the prediction miss a part that grows with the level (doc/model.md, Long runs).

## Power

The stage bench takes the mean supply current over the 20 cycles after the first clear that follows calibration, while the stage integrates, and prints it as power. That current includes the 10 uA reference, which the bench draws from the same supply.

| | tt_1v20_27 | ss_1v08_m40 | ss_1v08_85 | ff_1v32_85 |
|---|---|---|---|---|
| power while integrating, mW | 3.15 | 2.59 | 2.60 | 3.72 |
| mean supply current, mA (power over supply) | 2.63 | 2.40 | 2.41 | 2.82 |

These are from the stage bench, schematic with the core extracted, in the CI run of bafc1b8, against the specification's 5.2 mW at typical. The phase generator alone draws 0.143 mA at ss_1v08_m40 (clock_phases, schematic, the make crossings run of Crossings, Results), against the project's 0.25 mA. The current in reset and during calibration is not measured.

## Area

Only ota_core is drawn. It holds both OTAs, with their input pairs in common centroid, their load resistors and their 0.25 pF source-gate capacitors, and measures 241 by 349 um (84,142 um²) as drawn by make core. DRC and LVS were clean in the CI run of bafc1b8.

The other blocks are not drawn, so the area of the macro is not known. As an estimate, the capacitors outside the core need the plate areas below, summed from the cap_cmim instances as sized in the schematics. Those sizes put 0.2 pF on an 11.5 um square, about 1.5 fF/um² with 40 aF/um of edge. Spacing, wiring, switches and transistors are left out.

| block | copies | capacitance a copy, pF | plate area, um² |
|---|---|---|---|
| sc_network (C1, C2, tie) | 2 | 2.5 | 3,302 |
| sc_load (replica's dummy load) | 1 | 0.4 | 264 |
| sc_cmfb | 2 | 0.3 | 394 |
| bias (decoupling, VCM and calibration ladder) | 1 | 13.5 | 8,953 |
| cal_preamp (hold, coupling and reference levels) | 1 | 2.7 | 1,776 |
| hold_phase (ramp) | 1 | 0.01 | 7 |
| total outside the core (estimate) | | about 22 | 14,696 |

The bias block's decoupling and reference capacitors take about 60 % of that area.

## Known limits

The stage is not signed off. The items below stand open in the sign-off, with their best figures. Unless a line says otherwise, the figures are from the schematic blocks with the core extracted, in the CI run of bafc1b8.

Rows not met:

- gain_error is met at tt_1v20_27 (0.051 %) and ff_1v32_85 (0.083 %) and missed at ss_1v08_85 (0.217 %, code 13) and ss_1v08_m40 (0.231 %, code 9). At both slow corners code 16 reads less (0.117 and 0.103 %), so calibration lands below the staircase's null there.
- gain_error_mismatch is met on sample 1 (0.046 %) and missed on samples 2 and 3 (0.475 and 0.396 %, codes 0 and 2). On those two samples the latch decided against its held input in 15 and 12 strobes, the replica's output common mode sat 7.1 and 6.7 mV off the main's, and the CMFB settled in 3.3 and 3.9 us.
- The spread of the level-pair errors misses the project's 0.05 % at every corner (0.060 % at tt_1v20_27, 0.071 % at ff_1v32_85, 0.167 % at ss_1v08_m40, 0.210 % at ss_1v08_85). The main OTA's gain falls by 6 to 13 % over the output swing, so the pairs bowl.
- preamp_noise reads 76.0 to 119.2 uV rms against 60 uV (.noise estimate, schematic). A 1 pF hold capacitor gave 54.6 uV but did not settle the next stage's kick.
- The project's preamp_range row sees 3, 4, 3 and 0 wrong decisions out of five at the four corners, against none (schematic, signoff sim runs of the read-out bench).
- The read-out threshold reads +25 uV, below -30 uV and +25 uV on the three samples, against 15 uV either way (schematic, signoff sim runs of the read-out bench).
- The stretch row at 60 MHz reads 0.323 % against 0.3 % (code 9, CI run of b8e1d17), and the 0.1 % stretch row is missed at both slow corners. Stretch rows gate nothing.

- model_agreement is met at tt_1v20_27 (0.017 pp) and ff_1v32_85 (0.019 pp) and missed at ss_1v08_m40 (0.107 pp) and ss_1v08_85 (0.079 pp), each at code 18, the model's calibrated code at every corner (signoff sim of the model bench, 2026-12-25). At those codes the transistor stage reads 0.076, 0.135, 0.145 and 0.112 % and the model 0.079, 0.064, 0.092 and 0.093 %. At ss_1v08_85 the transistor stage's level pairs bow about three times as much as the model's, and at ss_1v08_m40 they jump by up to 0.18 % between neighbouring pairs, which no smooth gain curve follows.

Other open items:

- The replica's tie plate samples the replica's output in phi1 and joins its virtual ground in phi2, so its switches' junctions and channel charge leak part of the output level into that virtual ground each transfer (about 22 fF, 2 % of C2, fitted by the model's plate deck). In the model the replica then sits up to 116.5 mV off the main at the ends of the ±0.4 V ramp, compensation cuts the integrator's phase lead at 0.1 MHz only from 8.9 to 3.8 degrees, and calibration lands on code 18 at every corner, three codes above the code of least staircase error; over the 40 model seeds it reads worse than code 16 on 25, though the worst stays at 0.112 %. Smaller tie switches on the replica's side are the planned repair and are not made yet.
- The transistor calibration sweep (make cal-sweep CAL_SAMPLES=6 CAL_JOBS=6, 2026-12-25, about 41 CPU-minutes a seed) ran on 6 of the 40 seeds: four miss 0.15 % after calibration (worst 0.475 %, code 0) and CAL_FAIL rose on two. The other 34 seeds are not run.
- At the slow corners the read-out's threshold lies off zero, at +227 uV of the virtual-ground difference at ss_1v08_85 against -84 uV at tt_1v20_27, which costs about two codes. This is not repaired.
- The forced-code sweeps of the four corners are not run.
- The output stacks keep only 0.4 mV of swing margin at ss_1v08_85 and 0.9 mV at ff_1v32_85, the gain droops by up to 12.9 %, and the extracted core's settling time constant is 1.07 ns at ss_1v08_85 against a budget of 0.86 ns.
- At three crossings of the specification's ranges the OTA stacks leave saturation, by up to 20.8 mV at the input common mode and 24.4 mV over the swing (make crossings, schematic core). These are ff_1v08_85, and ss_1v08_85 and ff_1v32_85 with the passives at the opposite corner.
- The clock's non-overlap gap falls to 0.212 ns at ff_1v32_m40 against 0.3 ns (make crossings, schematic).
- The preamplifier's noise misses at every crossing, worst at 143.6 uV at ss_1v08_85 with bcs passives (make crossings, schematic).
- A clear held longer than one phi1 is read from its first sample by the measurement. The testbench drives one-period clears, so no figure is affected.
- A stage run takes about 45 CPU-minutes, and the CI run took 446 CPU-minutes and 65.5 minutes on 8 cores, about ten stage runs against a budget of 4.4.
- The drawn core's own bench biases it from a copy of the bias mirrors without their power-down switches, so its bias differs from the stage's.
- TRIM_OVR raised in the middle of a search does not stop it, and CAL_FAIL cannot tell a real null at code 0 or 31 from a read-out stuck at one decision (fsm bench).
