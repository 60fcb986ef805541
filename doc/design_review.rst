Design review of the plan
=========================

The plan of the integrator was reviewed before design work by reviewers who had not written it. They
worked concrete cases by hand and with small charge-balance scripts, without circuit simulation, and
reported only faults they could show with a failing case. A second reading of the plan added three
cases, numbered 23 to 25 so that the findings of the review below keep their numbers. The table keeps each finding, the fix taken into the design and what in this
project covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 27 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - CLR emptied C2 and pulled the virtual grounds to VCM. At ss_1v08_m40 (VCMI 0.75 V, VCM 0.54 V)
       the tails cut off, and the common mode came back only 15 % per transfer, so auto-zero and the
       first measurement steps ran on starved pairs.
     - serious
     - CLR shorts VGP to VGN and VOUTP to VOUTN only, so the common-mode charge of C2 stays. RST_N
       presets the virtual grounds to VCMI and the outputs to VCM. C1's input plates return to VCM.
     - stage bench figures vg_cm_main_mv and vg_cm_replica_mv (virtual-ground common mode one
       transfer after the first calibration clear, against VCMI), project rows at every corner
   * - 2
     - Output offset storage behind 40 dB of preamplifier gain clipped on the main virtual ground's
       own offset (sigma about 9 mV). A clipped preamplifier ends the search at code 0 or 31.
     - serious
     - Three preamplifier stages of gain at most 5, offsets stored stage by stage, linear for
       +-40 mV at auto-zero. CAL_FAIL flags a final code of 0 or 31.
     - preamp_range bench on the stage's own phases, bias and loads (+-40 mV at auto-zero, then
       +-60 uV decided right), project row preamp_range at every corner; gain_error_mismatch on three
       seeds
   * - 3
     - Auto-zero and strobe were taken in unlike states: four transfers of integrated offset lay
       between them, and the auto-zero came 0.3 ns after a switch opened while the node recovered.
     - serious
     - A symmetric six-cycle decision. Both samples are taken at the end of phi1, two transfers after
       a clear, with steps of opposite sign.
     - cal_fsm (sequence); the stage bench runs the sequence on transistors at every corner and counts
       decisions against the held latch input (readout_disagreements); the code lands about 1.2 codes
       below the staircase's null at tt_1v20_27 (gain_error rows open in signoff/pending)
   * - 4
     - The settling sum left out the switch resistance, assumed 11.5 ns instead of about 10 ns, and
       treated the main OTA as one pole although it follows the replica through pair 2.
     - serious
     - Closed-loop time constant at most 0.86 ns, pair-1 gm at least 1.5 mS at ss_1v08_85, each C1
       path at most 1.5 kOhm, a tie dummy on the main virtual ground.
     - gain_error at ss_1v08_85; loop bench; switches bench row r_c1_path_ohm at both ss corners;
       stage60 (stretch)
   * - 5
     - The virtual-ground common mode followed the input common mode one to one, and a tie returned
       to VCM pulled the replica virtual ground 40 to 70 mV low.
     - serious
     - Input common mode is VCM +-20 mV from the macro's VCM port, phi2 reference is VCM, the tie
       carries no common-mode charge.
     - ota_sat bench at VCMI and +-20 mV (input_cm_saturation at every corner)
   * - 6
     - Decision noise left out the OTAs' sampled noise and the factor root 2 of two samples: about
       110 uV rms against about 60 uV per trim step.
     - moderate
     - Budget of 80 uV rms per decision with both OTAs, seeded noise in the model, majority of three.
     - preamp_noise bench (the preamplifier's part); model_cal draws the decision noise from
       preamp_noise's output noise and the OTAs' noise at each seed (about 190 uV rms at the latch
       input at tt_1v20_27, doc/model.md)
   * - 7
     - CI time: seven stage runs and four at 60 MHz came to about 225 CPU-minutes, and faults on
       stage rows rerun them at every corner.
     - serious
     - Pre-calibration error from the same run by TRIM_OVR, about 240 cycles in CI, stage60 at
       typical only, faults on short benches, a measured CPU table.
     - README table of CPU time per bench and the CI wall time
   * - 8
     - A wait of 64 cycles let calibration start before a bias that meets its own 2 us row had
       settled.
     - moderate
     - A wait of 80 cycles; bias and CMFB designed to settle in 1.0 us (1.2 us at ss).
     - stage bench figure settle_margin_us, project row at every corner
   * - 9
     - The null condition counted (1 + alpha) twice.
     - minor
     - A3/A1 = 1/(1 - e'), with e' = 1/(beta' A1).
     - model unit test at A = 100 (tests/test_model.py: error below 1/50 of the plain integrator's),
       and the model bench prints the ideal figures, 1.186 % uncompensated against 0.0141 %
   * - 10
     - Five bits of 1.6 % reach -25.6 % to +24.0 %, not +-25 %.
     - minor
     - I = I0 (0.75 + code/62).
     - trim_dac bench: end points, step and monotonicity over ten mismatch samples
   * - 11
     - The tie's residual is 84 mV at 3 sigma with C1/4, not 30 mV.
     - minor
     - Figure corrected; Ctie to be set from a long model run.
     - make model's 2000-cycle run with 3-sigma offsets at Ctie of 0, 25, 50 and 100 fF
       (doc/model.md, Tie under 3-sigma offsets): 50 fF keeps the replica at 171 mV
   * - 23
     - The tie compared outputs from different samples (main before the transfer, replica after),
       so on a slow ramp the replica lagged a full step and calibration nulled A3/A1 about 5 % high.
     - serious
     - The tie holds Vo - Vo' of one instant: in phi1 it sits between the main and replica outputs,
       in phi2 between VCMI and the replica virtual ground in the restoring sense.
     - sc_network (tie branch); make model's 5 mV ramp across +-0.4 V: the replica stays within
       14.8 mV of the main with the tie and lags by 45.2 mV without it (doc/model.md, Ramp)
   * - 24
     - No configuration required the extracted core, DRC or LVS, so a wrong layout could pass every
       row.
     - serious
     - A configuration of kind analog for ota_core and the stage on its extracted netlist.
     - signoff/ota_core.toml (DRC, LVS and the drawn core's phase margin); every bench that holds the
       core simulates its merged extraction, and the gain figures are marked as schematic since the
       other blocks are not drawn
   * - 25
     - CLR held high from reset until CAL_DONE shorted the virtual ground at both the auto-zero and the
       strobe, so the search ended on noise at any code without a failure flag.
     - serious
     - The CLR port is ignored until CAL_DONE; only cal_fsm drives the clear switches before.
     - cal_fsm (clr passes only in RUN); an Icarus test with CLR held high from reset, which checks
       30 clear cycles in the search, 15 strobes and the right code (tests/test_cal_fsm.py)

Review of the first landing
===========================

The whole stage of the first landing was run by its own CI on a clean clone, by one diagnosis run that
saved the read-out around the first decisions, and by a forced-code sweep at tt_1v20_27 and ss_1v08_85.
The netlists and benches were read. A second reading of the revised plan added findings 19 to 22.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 27 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Read-out race: P1E fell 0.2 ns before STB and moved the main virtual ground by about 60 mV per volt
       of output, P2 rose 0.17 ns after it, and the hold opened 0.35 ns after STB. The latch took about 3 ns,
       decided 1, 0, 0 on held inputs of +15, +22 and +25 mV, and calibration ended at codes 0, 15 and 31.
     - serious
     - Every phase is delayed by about 2.5 ns. Stage 2 is released, the hold opens, stage 3 and the latch
       input are released and the latch is strobed, all from CLK itself, and the latch resolves before P1E
       falls. The hold tracks only in the auto-zero and strobe cycles.
     - stage bench figure readout_disagreements (project row, every corner); preamp_range bench on the
       stage's own phases, bias and loads: readout_resolve, readout_hold, readout_release and
       readout_settle rows at every corner
   * - 13
     - No view of the error against the code: the null lies near code 20 at tt_1v20_27 and near 19 at
       ss_1v08_85, against 16 as the starting code.
     - serious
     - make code-sweep with a plot in doc/
     - make code-sweep CORNER=X runs the stage at forced codes side by side (CAL_EN low, TRIM_OVR from
       reset, one staircase after the settle wait) and records the signed error against the code in
       doc/code_sweep/; make code-sweep-plot draws doc/code_sweep.png. At code 17 (tt_1v20_27) the forced
       run reads every level pair within 0.001 % of the calibrated run at that code. The corner sweeps are
       not run yet, listed in signoff/pending
   * - 14
     - Mismatch samples read 4.3 and 4.9 % on the pair from level -1 to 0 only: the differential clear
       empties the virtual grounds' offset charge, which the first transfer rebuilds.
     - serious
     - zero-input transfers after each clear before the staircase; the clear's offset step printed apart
     - four zero-input transfers after each clear in the stage bench; the measurement rejects a staircase
       that starts in the first transfer after a clear and prints clear_offset_step_mv
       (tests/test_stage.py, synthetic offset step after a clear)
   * - 15
     - Gain droops at the ends of the output range: at code 16 the pair errors spread over 0.29 % at
       ss_1v08_85 and about 0.09 % at tt_1v20_27, and calibration moves every pair alike.
     - serious
     - output stacks with headroom for +-0.2 V per side at 1.08 V, spread within a third of the limit
     - sources, cascodes and sinks near weak inversion and a 0.8 MOhm load across the outputs; ota_sat
       sweeps the swing (row swing_saturation at every corner, gain droop printed); the stage prints the
       spread of the level-pair errors (row gain_error_spread, 0.05 %), which is open: 0.065 % at
       tt_1v20_27 and 0.154 % at ss_1v08_85 (stage bench, signoff sim)
   * - 16
     - bias_settle, cmfb_settle and settle_margin were read in a window that ends when calibration starts,
       so a run with 1 s time constants passed them.
     - serious
     - judge each node against its settled value after calibration
     - each node is judged against its median in the zero-input wait after the first clear that follows
       calibration; a synthetic run with 1 s time constants misses both rows and the margin
       (tests/test_stage.py)
   * - 17
     - CI took 65.7 minutes and 423 CPU-minutes, a stage run 45 to 48 CPU-minutes, so a 2-core machine
       would not finish within 120 minutes.
     - serious
     - CI's bench runs within 4.4 times one stage run, a stage run within 0.45 of it
     - the stage runs with trapezoidal integration and KLU (about 0.7 of the CPU time, held to the
       measurement floor by tests/test_floor.py); the clock_phases bench takes a 10 ps step (half its
       time); the read-out threshold has its own short bench. A looser truncation-error tolerance halved
       the stage run but moved the level-pair errors by up to 0.1 % (doc/notes.md), so it is not used.
       The budget is not met yet, listed in signoff/pending
   * - 18
     - Block benches with stand-ins: preamp_range had ideal bias and phases that placed the kick after
       HOLD, loop loaded the virtual ground with a pair unlike the preamplifier's.
     - moderate
     - the real neighbour blocks in the block benches
     - preamp_range runs on bias, clock_phases, hold_phase, both networks, both loads and both CMFB
       circuits; preamp_noise on the bias block; loop on the real cal_preamp
   * - 19
     - With every auto-zero switch released after the hold opens, the hold's charge lands on 400 fF in the
       auto-zero cycle and on about 120 fF in the strobe cycle; 0.05 fC of mismatch in it is about one trim
       step.
     - serious
     - stage 2's auto-zero released just before the hold opens, stage 3's after stage 2 settles
     - preamp_threshold bench on the stage's phases: equal inputs in both cycles, threshold within 15 uV
       on three fixed-seed mismatch samples (rows preamp_threshold_low and preamp_threshold_high)
   * - 20
     - A budget in absolute CPU-minutes does not say on which machine; counted with twelve stage runs it
       did not add up.
     - serious
     - budget in units of the first stage run on the same machine; the model-moving fault on model_cal
     - the model-moving fault (tests/faults/trim_dac_fixed_gate.patch) is aimed at model_cal; the
       budget is not met yet, listed in signoff/pending (ci_budget)
   * - 21
     - The replica works at its own output level, off the main's by the tie residual, so a gain
       difference between the stacks costs first order, and the end pairs lie outside calibration's span.
     - serious
     - OTA gains within 1 % of each other over +-0.2 V per side plus that displacement; equal output
       common modes
     - ota_sat drives both OTAs over the swing with the replica 42 mV further out: rows ota_gain_match
       (1 %) and ota_cm_match_low and ota_cm_match_high (5 mV) at every corner; the end pairs are inside
       calibration's span since calibration steps to +-0.4 V
   * - 22
     - One zero-input transfer after a clear leaves the tie residual relaxing through the staircase.
     - moderate
     - wait three time constants, or less where the model shows under 0.01 % of effect
     - four transfers of wait in the stage bench, which at tt_1v20_27 on the nominal netlist leave every
       level pair within 0.002 % of the run without a wait; make model's runs after waits of 1, 2, 4
       and 60 transfers with 3-sigma offsets read 0.0558, 0.0577, 0.0614 and 0.1411 % (doc/model.md,
       Wait after a clear): four move the figure by 0.006 % from one, and a longer wait lets the offset
       carry the output to where the gain falls
