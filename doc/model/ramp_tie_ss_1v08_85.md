Written by make model CORNER=ss_1v08_85 on 2026-12-25.

Model at ss_1v08_85, code 18 from the model's calibration, fitted by isegain.model_runs.

| run | replica lag, max (mV) | step error, max (%) | step error spread (%) | output peak (mV) |
|---|---|---|---|---|
| ramp, tie | 113.132 | 6.6079 | 13.1133 | 412.4 |
| ramp, no tie | 271.247 | 12.3253 | 24.3195 | 434.8 |

| Ctie (fF) | Vo' - Vo, max (mV) | Vo' - Vo, last (mV) | replica output, max (mV) |
|---|---|---|---|
| 0 | 371.13 | 371.13 | 353.8 |
| 25 | 215.66 | 215.66 | 194.3 |
| 50 | 160.29 | 160.29 | 135.9 |
| 100 | 114.78 | 114.78 | 85.2 |

| zero-input transfers after the clear | gain error, worst (%) | mean (%) |
|---|---|---|
| 1 | 0.0930 | -0.0377 |
| 2 | 0.0966 | -0.0371 |
| 4 | 0.1030 | -0.0355 |
| 60 | 0.3549 | +0.0985 |
