Written by make model CORNER=ff_1v32_85 on 2026-12-25.

Model at ff_1v32_85, code 18 from the model's calibration, fitted by isegain.model_runs.

| run | replica lag, max (mV) | step error, max (%) | step error spread (%) | output peak (mV) |
|---|---|---|---|---|
| ramp, tie | 122.761 | 6.3404 | 12.6556 | 412.3 |
| ramp, no tie | 285.416 | 12.0451 | 23.5101 | 432.6 |

| Ctie (fF) | Vo' - Vo, max (mV) | Vo' - Vo, last (mV) | replica output, max (mV) |
|---|---|---|---|
| 0 | 341.76 | 341.76 | 323.7 |
| 25 | 192.59 | 192.59 | 170.2 |
| 50 | 143.14 | 143.14 | 117.4 |
| 100 | 103.74 | 103.74 | 71.7 |

| zero-input transfers after the clear | gain error, worst (%) | mean (%) |
|---|---|---|
| 1 | 0.1084 | -0.0557 |
| 2 | 0.1068 | -0.0554 |
| 4 | 0.1037 | -0.0548 |
| 60 | 0.1341 | +0.0073 |
