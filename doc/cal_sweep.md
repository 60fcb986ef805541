Written by `make cal-sweep CAL_SAMPLES=6 CAL_JOBS=6` through isegain.cal_sweep; one fixed-seed mismatch sample a row.

| sample | code | before calibration (%) | after calibration (%) | CAL_FAIL | result |
|---|---|---|---|---|---|
| 1 | 15 | 0.0732 | 0.0464 | 0 | meets 0.15 % |
| 2 | 0 | 0.0394 | 0.4751 | 1 | misses |
| 3 | 2 | 0.0506 | 0.3956 | 0 | misses |
| 4 | 17 | 0.0960 | 0.1211 | 0 | meets 0.15 % |
| 5 | 0 | 0.0659 | 0.3945 | 1 | misses |
| 6 | 12 | 0.1321 | 0.2274 | 0 | misses |

6 of 6 samples gave figures. The worst error after calibration is 0.4751 % (sample 2), 4 samples exceed 0.15 %, and CAL_FAIL rose on 2.
