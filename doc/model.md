# Real-number model

The model (model/isegain_model.sv) follows both integrators one clock cycle at a time. It carries the
charge on each virtual ground and solves each phase's charge balance with the OTA relations below, and it
clocks the chip's own cal_fsm (rtl/cal_fsm.sv, not a copy) on the falling CLK edge.

## Equations

Quantities are differential and capacitances are per side.

- Each OTA's input follows its output through the gain's fall over the swing, 1/A(Vo) as a cubic in Vo.
  The replica's virtual ground is v1' = Vos' - integral of 1/A1 from 0 to Vo'.
- The main's is v1 = Vos - integral of 1/A2 from 0 to Vo - (A3/A2) v1', with
  A3/A2 = (A3/A2 at code 16) (I(code)/I(16))^k. I(code) is the DAC's pair-2 tail current, read outside and
  inside the search (half a step lower there), and k comes from A3 at codes 0, 16 and 31.
- In phi2, C1 transfers its sample onto C2 + Cp. In the replica, Ctie adds the Vo' - Vo that it took in
  phi1. The main's dummy tie loads its virtual ground with Ctie at VCMI.
- The replica's tie plate that joins its virtual ground in phi2 sampled Vo' in phi1, so its switches'
  junctions and channel charge (Cplate) bring Cplate Vo' into the virtual ground each transfer: the
  replica leaks Cplate/C2 of its level a transfer, which the tie holds back. The main's switched plates
  sample VCMI, so its Cplate is about zero. Cp is the rest of each virtual ground's load, which stays on it.
- A transfer settles with the replica's pole (tau'), and the main with its own pole (tau) plus the cascade
  term that the replica's step drives through pair 2. The transfer lasts T/2 less 1 ns of gaps and edges.
- In phi1, C2 + Cp hold the charge, and the read-out's hold takes the main virtual ground. At auto-zero it
  stores that value, and at the strobe the latch decides on the difference, with seeded Gaussian noise. A
  decision of 1 means under-compensated, so the code goes up.

## Fit

isegain/model_fit.py runs five decks on the netlist that signoff prepares for the corner or sample:

| deck | gives |
|---|---|
| block deck: ota_core, bias, trim_dac at the pair-2 tail, both sc_networks frozen in phi2, cal_preamp's first pair on the main virtual ground, CMFB as its steady state | A1, A2, A3 at nine output levels (-0.4 to +0.4 V) and at codes 0, 16 and 31, offsets, C1, C2, Ctie as simulated, the virtual grounds' total capacitance at 10 MHz (so Cp), VCAL |
| DAC deck: bias and trim_dac with TAIL2 held at its operating point | the tail current of every code, outside and inside the search |
| loop (benches/loop.sp) | the settling constants tau and tau' from each loop's crossover |
| plate deck: both sc_networks on the stage's phases (clock_phases from an ideal CLK), virtual grounds held at VCMI, outputs held at -0.4, 0 and +0.4 V | Cplate of each copy: minus the slope of the differential charge that one period leaves in the virtual grounds against the output level |
| preamp_noise (benches/preamp_noise.sp, model_cal only) | the read-out's noise per decision (.noise estimate), to which kT/(C2 + Cp) of the OTAs is added |

A mismatch sample reads three output levels in place of nine. Mismatch moves the offsets and the trim
currents, and hardly the gain's curvature.

## Benches

| bench | what it does | rows |
|---|---|---|
| model | fits the model at the corner, calibrates it without noise, runs it at that code with one staircase, then runs the stage on transistors at the same forced code (CAL_EN low, TRIM_OVR from reset, 126 cycles) and prints diff_pp, the largest difference of the level-pair errors | model_agreement at every corner |
| model_cal | on each of 40 fixed-seed mismatch samples at tt_1v20_27, fits the model on that sample's blocks, calibrates it with that sample's seed for the decision noise and prints the gain error of the calibrated staircase, the code, CAL_FAIL and the error at code 16 | gain_error_seeds |
| fsm | the self-checking testbench of cal_fsm around the model, and the reset test | fsm_failures, fsm_unknown_outputs |

The model bench also prints the figure of ideal OTAs: with A1 = A2 = A3 = 100 and alpha = 0.2, one
transfer from rest reads 1.186 % of gain error without pair 2 and 0.0141 % with it, 84 times less. The
staircase's level pairs read 1.09 % and 0.011 % for the same OTAs, because pairing an up step with a down
step between the same levels also cancels part of the leak of a finite-gain integrator.

The read-out's threshold is zero in the model, and the offset of the latch and the charge of the hold
switches are not drawn on the samples. The read-out's own rows (preamp_threshold_low and
preamp_threshold_high) measure them on transistors.

## Long runs

`make model CORNER=X` fits the model at one corner and runs the records below into doc/model/ (response_X.csv,
codes_X.csv and ramp_tie_X.md for each of the four corners). The figures here are from
`make model CORNER=tt_1v20_27`, 2026-12-25 (code 18 from the model's calibration, Cplate of the replica
included); the other corners' records are beside it.

### Frequency response

![Magnitude and phase error against the ideal integrator](model_response.png)

Against the ideal alpha z^-1 / (1 - z^-1), offsets left out, a 4000-cycle coherent sine at each frequency:

| frequency | uncompensated | compensated |
|---|---|---|
| 0.1 MHz | -0.208 dB, +8.93 deg | +0.037 dB, +3.78 deg |
| 1.0 MHz | -0.120 dB, +0.90 deg | +0.009 dB, +0.26 deg |
| 1.27 MHz | -0.126 dB, +0.62 deg | -0.005 dB, +0.05 deg |
| 10 MHz | -0.117 dB, +0.06 deg | +0.002 dB, +0.01 deg |

Near the unity-gain frequency (fs alpha / 2 pi, 1.27 MHz) compensation takes the magnitude error from
0.12 dB to below 0.01 dB and the phase error from 0.6 to 0.05 degrees. The phase lead at low frequencies is
the leak of the finite-gain integrator. Compensation reduces it only by about 2.4 times at 0.1 MHz: the
replica leaks Cplate/C2, 2 % of its level, each transfer, so pair 2 predicts the main's virtual ground from
a level that lags the main's, and what it misses grows with the level as a leak does. Before the model took
Cplate, the same run read +0.66 degrees at 0.1 MHz.

### Ramp (model_ramp)

The output ramps in 5 mV steps from 0 to +0.4 V, down to -0.4 V and back, offsets left out. With the tie
(Ctie = 50 fF) the replica's output differs from the main's by up to 116.5 mV at the ends of the ramp, and
without the tie by up to 276.1 mV; the step error of the 5 mV steps reaches 5.3 % with the tie and 10.3 %
without it. The difference follows the output level and does not build up from one step to the next: it is
the replica's leak of Cplate/C2 and its own 1/A1 a transfer, which the tie pulls back by Ctie/C2. So the tie
holds the replica without lag, but not at the main's level: at +-0.4 V the replica sits about 30 % of the
level short. Before the model took Cplate the difference was 14.8 mV. The smaller tie switches that would cut
Cplate are not made yet (doc/notes.md, Model against transistors).

### Tie under 3-sigma offsets (model_tie)

2000 zero-input transfers with the replica's offset 21 mV (3 sigma of the pair's offset difference, sigma
near 7 mV) from the main's, the output fed back to the input as the filter's loop closes round the
integrator:

| Ctie | Vo' - Vo | replica output |
|---|---|---|
| none | 366 mV | 348 mV |
| 25 fF | 207 mV | 185 mV |
| 50 fF | 153 mV | 128 mV |
| 100 fF | 110 mV | 79 mV |

Without the tie the replica's own plate leak now bounds its offset integration at 348 mV, near the end of
its swing. Ctie stays at 50 fF (C1/4): it holds the replica at 128 mV, inside the +-0.4 V differential
swing, and 100 fF would double the tie's load on the replica's virtual ground for 49 mV less. Without
Cplate the same run read 1648 mV with no tie and 171 mV with 50 fF.

### Wait after a clear

The stage bench waits four zero-input transfers after each clear before its staircase. With 3-sigma
offsets of opposite sign in the two OTAs (10.5 mV each), the model reads:

| zero-input transfers | gain error, worst | mean |
|---|---|---|
| 1 | 0.0919 % | -0.0460 % |
| 2 | 0.0904 % | -0.0458 % |
| 4 | 0.0875 % | -0.0452 % |
| 60 (three tie time constants) | 0.1298 % | +0.0133 % |

A longer wait does not help, because the open integrator keeps integrating its offset through the wait and
the staircase then runs beyond the levels that the fit reads, where the gain falls. Four transfers move the
figure by 0.0044 % from one transfer, within the 0.01 % that the wait must meet, so the stage keeps four.
At the other corners four transfers move it by 0.0042 % (ss_1v08_m40), 0.0047 % (ff_1v32_85) and 0.0100 %
at ss_1v08_85, which is at the 0.01 % and not below it (doc/model/ramp_tie_X.md).
