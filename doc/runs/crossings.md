# Crossing corners

Made by `make crossings` (python3 -m ductrim.crossings) on 2026-12-26. Each
bench ran once with `signoff sim benches/crossings.toml` (ramp at 10 us, release
at the corner's own supply, powerdown at code 16) on the netlists that
signoff/ductrim.toml names (the extracted bgr_core, bgr_amp and bgr_startup),
with no mismatch. amp is the exception, since its only row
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
| slow_cold_high | 1.2062 | 27.505 |
| fast_hot_low | 1.1934 | 44.101 |
| typical_slow_passives | 1.2092 | 32.28 |
| typical_fast_passives | 1.1957 | 37.719 |

## ramp

| Corner | vref_v | settle_err_mv | settle_us | vref_peak_v | startup_ua |
|---|---|---|---|---|---|
| slow_cold_high | 1.2062 | 0 | 9.515 | 1.2062 | 0.42848 |
| fast_hot_low | 1.1934 | 0 | 13.831 | 1.1934 | 0.15714 |
| typical_slow_passives | 1.2092 | 0 | 11.516 | 1.2092 | 0.30473 |
| typical_fast_passives | 1.1957 | 0 | 9.3169 | 1.1957 | 0.30472 |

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
| slow_cold_high | 1.2062 | 0 | 9.1325 |
| fast_hot_low | 1.1934 | 0 | 35.078 |
| typical_slow_passives | 1.2092 | 0 | 8.2197 |
| typical_fast_passives | 1.1957 | 0 | 7.1237 |

## powerdown

| Corner | off_na | off_vref_mv | wake_err_mv | wake_peak_v | pulse_err_mv | partial_err_mv |
|---|---|---|---|---|---|---|
| slow_cold_high | 0.078654 | -0.16211 | 0 | 1.2062 | 0 | 0 |
| fast_hot_low | 7.7797 | -0.2259 | 0 | 1.1934 | 0 | 0 |
| typical_slow_passives | 0.10537 | -0.27575 | 0 | 1.2092 | 0 | 0 |
| typical_fast_passives | 0.10449 | -0.26295 | 0 | 1.1957 | 0 | 0 |

## enable

| Corner | half_err_mv | half_idd_ua | ramp_err_mv | ramp_peak_v | ramp_idd_ua | glitch_err_mv |
|---|---|---|---|---|---|---|
| slow_cold_high | 0 | 0.6969 | 0.00019824 | 1.2062 | 73.386 | 0.36105 |
| fast_hot_low | 0 | 0.29118 | 0.00012724 | 1.1934 | 44.345 | 0.26436 |
| typical_slow_passives | 0 | 0.51326 | 0.0002985 | 1.2092 | 53.233 | 0.35695 |
| typical_fast_passives | 0 | 0.51299 | 0.0002119 | 1.1957 | 65.191 | 0.3807 |

## loop

| Corner | pm_deg | dc_gain_db | overshoot_pct |
|---|---|---|---|
| slow_cold_high | 86.839 | 89.68 | 0 |
| fast_hot_low | 87.55 | 82.718 | 0 |
| typical_slow_passives | 86.884 | 88.561 | 0 |
| typical_fast_passives | 87.369 | 87.643 | 0 |

## psrr

| Corner | dc_db | f100k_db |
|---|---|---|
| slow_cold_high | 85.372 | 44.84 |
| fast_hot_low | 60.953 | 45.518 |
| typical_slow_passives | 74.073 | 46.264 |
| typical_fast_passives | 72.512 | 45.184 |

## amp

| Corner | vref_offset_mv | offset_gain |
|---|---|---|
| slow_cold_high | -5.9682..6.6315(sigma 3.44) | -14.353..-14.021(sigma 0.083) |
| fast_hot_low | -6.6506..7.1307(sigma 3.68) | -14.29..-14.012(sigma 0.0739) |
| typical_slow_passives | -6.3335..6.934(sigma 3.59) | -14.349..-14.048(sigma 0.0781) |
| typical_fast_passives | -6.233..6.8511(sigma 3.55) | -14.263..-13.965(sigma 0.0774) |
