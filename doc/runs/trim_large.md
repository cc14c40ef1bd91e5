# Large-sample trim run

Made by `make trim-large` (python3 -m ductrim.large) on 2026-12-24 with
`signoff sim signoff/ductrim.toml trim --samples N --seed 7`, on the extracted
bgr_core and the schematics of bgr_amp and bgr_startup. The seed differs from
CI's, so these draws are not CI's 20 samples. Each sample is trimmed to the
committed production target.

The run took 523 CPU minutes in 67 minutes on 8 cores, 1.3 CPU minutes a sample.
Planned: 300 samples at fast_hot, 100 samples at slow_cold. Run: 300 samples at fast_hot, 100 samples at slow_cold.

## fast_hot

300 of 300 samples gave figures.

| Figure | Limit | Worst | Mean | Sigma | 1 % | 50 % | 99 % |
|---|---|---|---|---|---|---|---|
| Box-method TC after trim | at most 60 ppm/C | 24.249 | 10.070 | 4.312 | 5.359 | 8.587 | 22.285 |
| Trim span up | at least 60 mV | 67.615 | 72.934 | 1.935 | 68.635 | 72.898 | 77.198 |
| Trim span down | at least 60 mV | 72.436 | 77.844 | 2.096 | 73.319 | 77.665 | 82.336 |
| Least step | at least 3 mV | 4.077 | 4.683 | 0.182 | 4.213 | 4.691 | 5.071 |
| Largest step | at most 6 mV | 5.882 | 5.070 | 0.190 | 4.706 | 5.050 | 5.587 |
| Trim error | at most 5 mV | 2.583 | 1.224 | 0.734 | 0.020 | 1.184 | 2.469 |
| Trimmed code |  |  | 17.240 | 2.915 | 10.990 | 17.000 | 24.000 |

## slow_cold

100 of 100 samples gave figures.

| Figure | Limit | Worst | Mean | Sigma | 1 % | 50 % | 99 % |
|---|---|---|---|---|---|---|---|
| Box-method TC after trim | at most 60 ppm/C | 25.693 | 10.293 | 4.679 | 5.637 | 8.841 | 25.327 |
| Trim span up | at least 60 mV | 68.374 | 72.830 | 2.020 | 68.915 | 72.773 | 76.987 |
| Trim span down | at least 60 mV | 72.904 | 77.748 | 2.200 | 73.543 | 77.770 | 82.196 |
| Least step | at least 3 mV | 4.189 | 4.675 | 0.196 | 4.209 | 4.683 | 5.089 |
| Largest step | at most 6 mV | 5.678 | 5.082 | 0.199 | 4.703 | 5.077 | 5.465 |
| Trim error | at most 5 mV | 2.503 | 1.320 | 0.680 | 0.109 | 1.366 | 2.351 |
| Trimmed code |  |  | 14.410 | 2.955 | 9.000 | 14.000 | 20.010 |
