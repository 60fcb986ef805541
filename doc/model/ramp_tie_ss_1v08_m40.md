Written by make model CORNER=ss_1v08_m40 on 2026-12-25.

Model at ss_1v08_m40, code 18 from the model's calibration, fitted by isegain.model_runs.

| run | replica lag, max (mV) | step error, max (%) | step error spread (%) | output peak (mV) |
|---|---|---|---|---|
| ramp, tie | 110.873 | 4.2933 | 8.5861 | 409.1 |
| ramp, no tie | 266.412 | 8.3269 | 16.0477 | 427.5 |

| Ctie (fF) | Vo' - Vo, max (mV) | Vo' - Vo, last (mV) | replica output, max (mV) |
|---|---|---|---|
| 0 | 391.18 | 391.18 | 372.7 |
| 25 | 221.77 | 221.77 | 199.7 |
| 50 | 163.51 | 163.51 | 138.6 |
| 100 | 116.32 | 116.32 | 86.2 |

| zero-input transfers after the clear | gain error, worst (%) | mean (%) |
|---|---|---|
| 1 | 0.0718 | -0.0344 |
| 2 | 0.0704 | -0.0342 |
| 4 | 0.0676 | -0.0336 |
| 60 | 0.1394 | +0.0261 |
