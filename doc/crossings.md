# Crossings

The four corners of the sign-off move process, supply and temperature together. We also ran each block's shortest bench at the crossings that the specification's ranges allow, where they pull apart. The runs are outside CI and use the same cells, benches and rows as the sign-off configuration, with six more corners.

## Corners

| corner | MOS | supply | temperature | res, cap |
|---|---|---|---|---|
| ss_1v08_m40 | ss | 1.08 V | -40 C | wcs |
| ff_1v08_85 | ff | 1.08 V | 85 C | bcs |
| ff_1v32_m40 | ff | 1.32 V | -40 C | bcs |
| ss_1v32_85 | ss | 1.32 V | 85 C | wcs |
| ss_1v08_85_bcs | ss | 1.08 V | 85 C | bcs |
| ff_1v32_85_wcs | ff | 1.32 V | 85 C | wcs |

Slow and cold at 1.08 V is the sign-off corner ss_1v08_m40. The last two rows put the passives against the transistors. The design has no bipolar device, so hbt follows the passives.

## Results

All figures are schematic, from one run of `make crossings` on 2026-12-24 (`signoff sim sweeps/crossings.toml loop ota_sat bias_settle clock_phases switches trim_dac preamp_noise --corner ss_1v08_m40,ff_1v08_85,ff_1v32_m40,ss_1v32_85,ss_1v08_85_bcs,ff_1v32_85_wcs --samples 0 -j 3`, 13 minutes on three cores, 39 CPU-minutes). Figures that miss their row are in bold. The command exits with an error while a row is missed.

| bench | figure | limit | ss_1v08_m40 | ff_1v08_85 | ff_1v32_m40 | ss_1v32_85 | ss_1v08_85_bcs | ff_1v32_85_wcs |
|---|---|---|---|---|---|---|---|---|
| loop | pm_main_deg | at least 55 | 87.1 | 78.4 | 78.2 | 79.0 | 83.0 | 77.8 |
| loop | pm_replica_deg | at least 55 | 85.8 | 77.2 | 76.5 | 77.8 | 82.0 | 76.3 |
| loop | cm_pm_main_deg | at least 55 | 108.1 | 108.8 | 105.5 | 104.1 | 109.7 | 104.1 |
| loop | cm_pm_replica_deg | at least 55 | 107.7 | 108.0 | 105.4 | 103.7 | 108.7 | 103.9 |
| loop | a1_db | 36 to 46 | 42.35 | 38.25 | 42.53 | 40.59 | 37.56 | 40.82 |
| loop | a2_db | 36 to 46 | 42.35 | 38.25 | 42.53 | 40.59 | 37.56 | 40.82 |
| loop | a3_db | 36 to 46 | 42.39 | 38.31 | 42.59 | 40.65 | 37.61 | 40.88 |
| ota_sat | margin_mv | at least 0 | 50.5 | **-3.95** | 41.9 | 29.3 | **-9.59** | **-20.8** |
| ota_sat | swing_margin_mv | at least 0 | 39.0 | **-8.20** | 36.9 | 24.9 | **-24.4** | **-20.8** |
| ota_sat | gain_match_pct | at most 1 | 0.097 | 0.148 | 0.105 | 0.099 | 0.191 | 0.086 |
| ota_sat | gm_main_ms | at least 1.5 (row at ss_1v08_85) | 2.56 | 2.00 | 2.68 | 2.07 | 1.97 | 2.10 |
| bias_settle | bias_settle_us | none on this bench | 0.537 | 0.365 | 0.336 | 0.492 | 0.437 | 0.462 |
| clock_phases | gap_min_ns | at least 0.3 | 0.317 | 0.387 | **0.212** | 0.364 | 0.470 | 0.314 |
| clock_phases | gap_max_ns | at most 0.6 | 0.390 | 0.455 | 0.260 | 0.413 | 0.545 | 0.362 |
| clock_phases | clock_ma | at most 0.25 | 0.143 | 0.152 | 0.187 | 0.177 | 0.140 | 0.194 |
| switches | r_c1_path_ohm | at most 1500 | 1394 | 469 | 347 | 607 | 819 | 305 |
| switches | r_c1_transfer_ohm | at most 1500 | 1204 | 503 | 366 | 628 | 876 | 323 |
| trim_dac | ratio_code0 | at most 0.76 | 0.7546 | 0.7560 | 0.7548 | 0.7549 | 0.7551 | 0.7558 |
| trim_dac | ratio_code31 | at least 1.24 | 1.2439 | 1.2424 | 1.2436 | 1.2434 | 1.2431 | 1.2427 |
| trim_dac | search_offset_lsb | -0.6 to -0.4 | -0.448 | -0.546 | -0.544 | -0.477 | -0.477 | -0.546 |
| trim_dac | monotonic | 1 (row on mismatch samples) | 1 | 1 | 1 | 1 | 1 | 1 |
| preamp_noise | input_noise_uv (.noise estimate) | at most 60 | **76.0** | **130.6** | **75.7** | **100.6** | **143.6** | **94.2** |

The c1_path, c1_transfer_path and pair1_gm rows name only the slow corners, and the bias settling row belongs to the stage bench, so these crossings show those figures against the limits without a row behind them. The trim DAC ran at its nominal devices only (`--samples 0`), so its monotonic figure is not the row's mismatch run. The stage benches and the read-out's preamp_range and preamp_threshold were not run.

The netlists were those of the working tree at the run. The preamplifier is spice/cal_preamp.sp as committed in 9ab9cbe (blob ea83c8f), with strongarm.sp (fa96f78) and hold_phase.sp (e208679) also as committed. The OTA netlists carried changes not yet committed (ota_core.sp 9e0d9b5, ota_main.sp 15e6eea, ota_replica.sp ef5e42e). The C1 input switch has its 84 um PMOS.

## Where blocks miss

- The OTA stacks lose saturation at three crossings. With passives against the transistors the margin at the input common mode falls from 18.1 mV at ss_1v08_85 to -9.6 mV at ss_1v08_85_bcs, worst in the main OTA's current sink (xm6a), and from 4.5 mV at ff_1v32_85 to -20.8 mV at ff_1v32_85_wcs, worst in the cascode of the current-source replica (xm8). The swing margin falls the same way, to -24.4 mV on the replica's sink at -484 mV. The bias sets these levels by IR drops on rppd resistors, which track the transistors' Vdsat only while resistors and transistors move to the same corner. At ff_1v08_85 the low supply takes the margin to -4.0 mV at the input common mode (the current-source replica, xm7) and -8.2 mV over the swing (the replica's folding source, xm3a, at +484 mV). The four sign-off corners meet both rows on the same netlist (ss_1v08_85 18.1 and 0.39 mV, ff_1v32_85 4.5 and 0.94 mV, tt_1v20_27 29.1 and 23.6 mV, from `signoff sim signoff/isegain.toml ota_sat --corner ss_1v08_85,ff_1v32_85,tt_1v20_27`), with little margin at the hot corners.
- The clock gap falls to 0.212 ns at ff_1v32_m40, against the row's 0.3 ns. Every cell of the gap is fastest there, and the spread of the gap from this crossing to ss_1v08_85_bcs (0.545 ns) is 2.6 times, against the 1.45 that the generator was sized for over the four corners. The largest gap stays inside 0.6 ns everywhere.
- The preamplifier's noise misses at every crossing, as it does at the four corners. The worst is 143.6 uV rms at ss_1v08_85_bcs, where the fast passives come with slow transistors.
- The loops, the OTA gains, the trim DAC, the bias settling and the C1 switch paths meet their limits at every crossing. The lowest phase margin is 76.3 degrees and the lowest gain 37.56 dB, both with passives against transistors.
