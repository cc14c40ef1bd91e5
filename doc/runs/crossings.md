# Crossing corners

Made by `make crossings` (python3 -m ductrim.crossings) on 2026-12-25. Each
bench ran once with `signoff sim benches/crossings.toml` (ramp at 10 us, release
at the corner's own supply, powerdown at code 16) on the netlists that
signoff/ductrim.toml names (the extracted bgr_core where it has a layout, the
schematic elsewhere), with no mismatch. amp is the exception, since its only row
is statistical, and it shows the range and sigma of its 20 samples. A cell with
no figure holds what signoff printed for that run.

| Corner | Process | Supply | Temperature | Passives and HBT |
|---|---|---|---|---|
| slow_cold_high | ss | 3.6 V | -40 C | wcs |
| fast_hot_low | ff | 2.7 V | 125 C | bcs |
| typical_slow_passives | tt | 3.3 V | 27 C | wcs |
| typical_fast_passives | tt | 3.3 V | 27 C | bcs |

## function

| Corner | vref_v | idd_ua |
|---|---|---|
| slow_cold_high | 1.2062 | 27.433 |
| fast_hot_low | 1.1935 | 44.026 |
| typical_slow_passives | 1.2092 | 32.191 |
| typical_fast_passives | 1.1957 | 37.587 |

## ramp

| Corner | vref_v | settle_err_mv | settle_us | vref_peak_v | startup_ua |
|---|---|---|---|---|---|
| slow_cold_high | 1.2062 | 0 | 9.2249 | 1.2062 | 0.42848 |
| fast_hot_low | 1.1935 | 0 | 13.422 | 1.1935 | 0.15714 |
| typical_slow_passives | 1.2092 | 0 | 11.614 | 1.2092 | 0.30474 |
| typical_fast_passives | 1.1957 | 0 | 9.1263 | 1.1957 | 0.30472 |

## release

| Corner | release_v |
|---|---|
| slow_cold_high | 0.974 |
| fast_hot_low | 0.612 |
| typical_slow_passives | 0.838 |
| typical_fast_passives | 0.838 |

## hung

| Corner | vref_v | settle_err_mv | settle_us |
|---|---|---|---|
| slow_cold_high | 1.2062 | 0 | 9.7867 |
| fast_hot_low | 1.1935 | 0 | 36.028 |
| typical_slow_passives | 1.2092 | 0 | 8.7113 |
| typical_fast_passives | 1.1957 | 0 | 7.3265 |

## powerdown

| Corner | off_na | off_vref_mv | wake_err_mv | wake_peak_v | pulse_err_mv | partial_err_mv |
|---|---|---|---|---|---|---|
| slow_cold_high | 0.078523 | -0.17537 | 0 | 1.2062 | 0 | 0 |
| fast_hot_low | 8.3449 | -0.20768 | 0 | 1.1935 | 0 | 0 |
| typical_slow_passives | 0.10667 | -0.30316 | 0 | 1.2092 | 0 | 0 |
| typical_fast_passives | 0.098853 | -0.28875 | 0 | 1.1957 | 0 | 0 |

## enable

| Corner | half_err_mv | half_idd_ua | ramp_err_mv | ramp_peak_v | ramp_idd_ua | glitch_err_mv |
|---|---|---|---|---|---|---|
| slow_cold_high | 0 | 0.68914 | 0.00028877 | 1.2062 | 48.178 | 0.15478 |
| fast_hot_low | 0 | 0.29146 | 0.0004 | 1.1935 | 44.272 | 0.12882 |
| typical_slow_passives | 0 | 0.51338 | 0.00028948 | 1.2092 | 39.509 | 0.15181 |
| typical_fast_passives | 0 | 0.51305 | 0.00022146 | 1.1957 | 46.693 | 0.17958 |

## loop

| Corner | pm_deg | dc_gain_db | overshoot_pct |
|---|---|---|---|
| slow_cold_high | -129.97 | 65.826 | 0 |
| fast_hot_low | 86.262 | 43.674 | 0 |
| typical_slow_passives | 85.838 | 52.182 | 0 |
| typical_fast_passives | 85.478 | 50.961 | 0 |

## psrr

| Corner | dc_db | f100k_db |
|---|---|---|
| slow_cold_high | 85.548 | 46.277 |
| fast_hot_low | 59.667 | 46.816 |
| typical_slow_passives | 70.073 | 47.684 |
| typical_fast_passives | 68.682 | 46.117 |

## amp

| Corner | vref_offset_mv | offset_gain |
|---|---|---|
| slow_cold_high | -5.7296..1.7567(sigma 2.22) | -14.546..-13.943(sigma 0.164) |
| fast_hot_low | -6.0055..2.3122(sigma 2.33) | -14.46..-13.909(sigma 0.15) |
| typical_slow_passives | -5.8841..1.9836(sigma 2.29) | -14.537..-13.955(sigma 0.158) |
| typical_fast_passives | -5.8524..1.9495(sigma 2.26) | -14.44..-13.868(sigma 0.156) |
