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

| Corner | vref_v | settle_err_mv | settle_us | startup_ua |
|---|---|---|---|---|
| slow_cold_high | 1.2061 | 0 | 5.3636 | 0.4285 |
| fast_hot_low | 1.1929 | 0 | 6.7837 | 0.15737 |
| typical_slow_passives | 1.209 | 0 | 5.1686 | 0.30475 |
| typical_fast_passives | 1.1955 | 0 | 0.9872 | 0.30475 |

## release

| Corner | release_v |
|---|---|
| slow_cold_high | 0.978 |
| fast_hot_low | 0.642 |
| typical_slow_passives | 0.848 |
| typical_fast_passives | 0.848 |

## hung

| Corner | vref_v | settle_err_mv | settle_us |
|---|---|---|---|
| slow_cold_high | 1.2061 | 0 | 6.0353 |
| fast_hot_low | 1.1929 | 0 | 7.2097 |
| typical_slow_passives | 1.209 | 0 | 7.3042 |
| typical_fast_passives | 1.1955 | 0 | 6.0244 |

## powerdown

| Corner | off_na | off_vref_mv | wake_err_mv | pulse_err_mv |
|---|---|---|---|---|
| slow_cold_high | 0.015883 | 0.011923 | 0 | 0 |
| fast_hot_low | 5.3789 | 0.0016908 | 0 | 0 |
| typical_slow_passives | 0.03063 | 0.01649 | 0 | 0 |
| typical_fast_passives | 0.030698 | 0.0068363 | 0 | 0 |

## loop

| Corner | pm_deg | dc_gain_db | overshoot_pct |
|---|---|---|---|
| slow_cold_high | 84.822 | 77.115 | 0 |
| fast_hot_low | 87.1 | 66.195 | 0 |
| typical_slow_passives | 85.733 | 71.63 | 0 |
| typical_fast_passives | 86.802 | 70.691 | 0 |

## psrr

| Corner | dc_db | f100k_db |
|---|---|---|
| slow_cold_high | 85.428 | 48.183 |
| fast_hot_low | 59.479 | 45.821 |
| typical_slow_passives | 69.931 | 47.966 |
| typical_fast_passives | 68.475 | 46.191 |

## amp

| Corner | vref_offset_mv | offset_gain |
|---|---|---|
| slow_cold_high | -5.8323..1.6546(sigma 2.22) | -14.548..-13.943(sigma 0.165) |
| fast_hot_low | -6.5522..1.7302(sigma 2.33) | -14.465..-13.912(sigma 0.15) |
| typical_slow_passives | -6.0644..1.794(sigma 2.29) | -14.538..-13.956(sigma 0.158) |
| typical_fast_passives | -6.0645..1.7259(sigma 2.26) | -14.442..-13.869(sigma 0.156) |
