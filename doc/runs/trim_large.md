# Large-sample trim run

Made by `make trim-large` (python3 -m ductrim.large) on 2026-12-25 with
`signoff sim signoff/ductrim.toml trim --samples N --seed 7`, on the extracted
bgr_core, bgr_amp and bgr_startup. The seed differs from
CI's, so these draws are not CI's 20 samples. Each sample is trimmed to the
committed production target.

The run took 182 CPU minutes in 24 minutes on 8 cores, 1.3 CPU minutes a sample.
Planned: 300 samples at fast_hot, 100 samples at slow_cold. Run: 100 samples at fast_hot, 40 samples at slow_cold.

## fast_hot

100 of 100 samples gave figures.

| Figure | Limit | Worst | Mean | Sigma | 1 % | 50 % | 99 % |
|---|---|---|---|---|---|---|---|
| Box-method TC after trim | at most 60 ppm/C | 25.790 | 9.771 | 4.502 | 5.024 | 8.265 | 23.672 |
| Trim span up | at least 60 mV | 68.581 | 73.005 | 1.947 | 69.371 | 72.913 | 77.327 |
| Trim span down | at least 60 mV | 72.834 | 77.868 | 2.065 | 74.091 | 77.886 | 83.162 |
| Least step | at least 3 mV | 3.842 | 4.669 | 0.177 | 4.231 | 4.685 | 4.980 |
| Largest step | at most 6 mV | 5.826 | 5.048 | 0.195 | 4.743 | 5.001 | 5.507 |
| Trim error | at most 5 mV | 2.595 | 1.241 | 0.715 | 0.033 | 1.229 | 2.489 |
| Trimmed code |  |  | 17.030 | 2.894 | 9.990 | 17.000 | 22.020 |

## slow_cold

40 of 40 samples gave figures.

| Figure | Limit | Worst | Mean | Sigma | 1 % | 50 % | 99 % |
|---|---|---|---|---|---|---|---|
| Box-method TC after trim | at most 60 ppm/C | 32.751 | 10.890 | 6.047 | 5.218 | 9.159 | 31.081 |
| Trim span up | at least 60 mV | 69.609 | 73.152 | 1.811 | 69.719 | 72.948 | 77.174 |
| Trim span down | at least 60 mV | 74.248 | 78.054 | 1.895 | 74.453 | 77.993 | 82.629 |
| Least step | at least 3 mV | 4.323 | 4.667 | 0.139 | 4.344 | 4.653 | 4.955 |
| Largest step | at most 6 mV | 5.816 | 5.079 | 0.197 | 4.775 | 5.048 | 5.673 |
| Trim error | at most 5 mV | 2.505 | 1.180 | 0.780 | 0.003 | 1.098 | 2.489 |
| Trimmed code |  |  | 13.800 | 2.653 | 7.780 | 14.000 | 19.000 |
