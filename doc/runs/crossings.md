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
| slow_cold_high | 1.2061 | 20.486 |
| fast_hot_low | 1.1929 | 31.158 |
| typical_slow_passives | 1.2091 | 23.347 |
| typical_fast_passives | 1.1955 | 27.095 |

## ramp

| Corner | vref_v | settle_err_mv | settle_us | vref_peak_v | startup_ua |
|---|---|---|---|---|---|
| slow_cold_high | 1.2061 | 0 | 9.2857 | 1.2061 | 0.4285 |
| fast_hot_low | 1.1929 | 0 | 13.842 | 1.1929 | 0.15716 |
| typical_slow_passives | 1.209 | 0 | 11.505 | 1.209 | 0.30475 |
| typical_fast_passives | 1.1955 | 0 | 9.0982 | 1.1955 | 0.30475 |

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
| slow_cold_high | 1.2061 | 0 | 9.7298 |
| fast_hot_low | 1.1929 | 0 | 36.251 |
| typical_slow_passives | 1.209 | 0 | 9.3305 |
| typical_fast_passives | 1.1955 | 0 | 8.0622 |

## powerdown

| Corner | off_na | off_vref_mv | wake_err_mv | wake_peak_v | pulse_err_mv | partial_err_mv |
|---|---|---|---|---|---|---|
| slow_cold_high | 0.016974 | -0.17744 | 0 | 1.2061 | 0 | 0 |
| fast_hot_low | 5.0937 | -0.44056 | 0 | 1.1929 | 0 | 0 |
| typical_slow_passives | 0.039393 | -0.30755 | 0 | 1.209 | 0 | 0 |
| typical_fast_passives | 0.039284 | -0.29315 | 0 | 1.1955 | 0 | 0 |

## enable

| Corner | half_err_mv | half_idd_ua | ramp_err_mv | ramp_peak_v | ramp_idd_ua | glitch_err_mv |
|---|---|---|---|---|---|---|
| slow_cold_high | 0 | 0.6726 | 0.00036812 | 1.2061 | 48.161 | 0.096674 |
| fast_hot_low | 0 | 0.28532 | 0.00034462 | 1.1929 | 34.186 | 0.084017 |
| typical_slow_passives | 0 | 0.51 | 0.00024216 | 1.209 | 38.402 | 0.091712 |
| typical_fast_passives | 0 | 0.50984 | 1.9784e-05 | 1.1955 | 45.275 | 0.11183 |

## loop

| Corner | pm_deg | dc_gain_db | overshoot_pct |
|---|---|---|---|
| slow_cold_high | 84.852 | 77.115 | 0 |
| fast_hot_low | 87.136 | 65.86 | 0 |
| typical_slow_passives | 85.763 | 71.63 | 0 |
| typical_fast_passives | 86.836 | 70.691 | 0 |

## psrr

| Corner | dc_db | f100k_db |
|---|---|---|
| slow_cold_high | 85.428 | 48.199 |
| fast_hot_low | 59.449 | 45.833 |
| typical_slow_passives | 69.931 | 47.982 |
| typical_fast_passives | 68.475 | 46.203 |

## amp

| Corner | vref_offset_mv | offset_gain |
|---|---|---|
| slow_cold_high | -5.8323..1.6546(sigma 2.22) | -14.548..-13.943(sigma 0.165) |
| fast_hot_low | -6.5344..1.756(sigma 2.33) | -14.465..-13.912(sigma 0.15) |
| typical_slow_passives | -6.0644..1.794(sigma 2.29) | -14.538..-13.956(sigma 0.158) |
| typical_fast_passives | -6.0645..1.7259(sigma 2.26) | -14.442..-13.869(sigma 0.156) |
