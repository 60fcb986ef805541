Written by make model CORNER=tt_1v20_27 on 2026-12-24.

Model at tt_1v20_27, code 17 from the model's calibration, fitted by isegain.model_runs.

| run | replica lag, max (mV) | step error, max (%) | step error spread (%) | output peak (mV) |
|---|---|---|---|---|
| ramp, tie | 14.831 | 0.4311 | 0.8619 | 401.2 |
| ramp, no tie | 45.197 | 1.6186 | 2.7527 | 411.3 |

| Ctie (fF) | Vo' - Vo, max (mV) | Vo' - Vo, last (mV) | replica output, max (mV) |
|---|---|---|---|
| 0 | 1648.48 | 1648.48 | 1648.5 |
| 25 | 328.31 | 328.31 | 307.7 |
| 50 | 195.14 | 195.14 | 170.7 |
| 100 | 121.35 | 121.35 | 90.9 |

| zero-input transfers after the clear | gain error, worst (%) | mean (%) |
|---|---|---|
| 1 | 0.0558 | +0.0072 |
| 2 | 0.0577 | +0.0074 |
| 4 | 0.0614 | +0.0079 |
| 60 | 0.1411 | +0.0563 |
