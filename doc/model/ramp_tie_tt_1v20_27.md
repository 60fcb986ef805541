Written by make model CORNER=tt_1v20_27 on 2026-12-25.

Model at tt_1v20_27, code 18 from the model's calibration, fitted by isegain.model_runs.

| run | replica lag, max (mV) | step error, max (%) | step error spread (%) | output peak (mV) |
|---|---|---|---|---|
| ramp, tie | 116.541 | 5.3392 | 10.6605 | 410.9 |
| ramp, no tie | 276.086 | 10.3124 | 19.9841 | 430.8 |

| Ctie (fF) | Vo' - Vo, max (mV) | Vo' - Vo, last (mV) | replica output, max (mV) |
|---|---|---|---|
| 0 | 365.74 | 365.74 | 347.6 |
| 25 | 206.94 | 206.94 | 184.8 |
| 50 | 153.18 | 153.18 | 127.9 |
| 100 | 109.95 | 109.95 | 79.0 |

| zero-input transfers after the clear | gain error, worst (%) | mean (%) |
|---|---|---|
| 1 | 0.0919 | -0.0460 |
| 2 | 0.0904 | -0.0458 |
| 4 | 0.0875 | -0.0452 |
| 60 | 0.1298 | +0.0133 |
