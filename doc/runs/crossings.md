# Crossing corners

Made by `make crossings` (python3 -m ductrim.crossings) on 2026-12-24. Each
bench ran once with `signoff sim benches/crossings.toml` (ramp at 10 us)
on the netlists that signoff/ductrim.toml names (the extracted bgr_core where it
has a layout, the schematic elsewhere), with no mismatch. A cell with no figure
holds what the bench printed last.

| Corner | Process | Supply | Temperature | Passives and HBT |
|---|---|---|---|---|
| slow_cold_high | ss | 3.6 V | -40 C | wcs |
| fast_hot_low | ff | 2.7 V | 125 C | bcs |
| typical_slow_passives | tt | 3.3 V | 27 C | wcs |
| typical_fast_passives | tt | 3.3 V | 27 C | bcs |

## function

| Corner | vref_v | idd_ua |
|---|---|---|
| slow_cold_high | 1.2061 | 20.527 |
| fast_hot_low | 1.1929 | 31.308 |
| typical_slow_passives | 1.2091 | 23.406 |
| typical_fast_passives | 1.1955 | 27.178 |

## ramp

| Corner | vref_v | settle_err_mv | startup_ua |
|---|---|---|---|
| slow_cold_high | 1.2061 | 0 | 0.42947 |
| fast_hot_low | 1.1929 | 0 | 0.15732 |
| typical_slow_passives | 1.209 | 0 | 0.30522 |
| typical_fast_passives | 1.1955 | 0 | 0.30522 |

## loop

| Corner | pm_deg | dc_gain_db | overshoot_pct |
|---|---|---|---|
| slow_cold_high | 84.833 | 77.129 | 0 |
| fast_hot_low | 87.051 | 66.333 | 0 |
| typical_slow_passives | 85.743 | 71.639 | 0 |
| typical_fast_passives | 86.796 | 70.719 | 0 |

## psrr

| Corner | dc_db | f100k_db |
|---|---|---|
| slow_cold_high | 85.421 | 48.213 |
| fast_hot_low | 59.454 | 46.357 |
| typical_slow_passives | 69.929 | 48.082 |
| typical_fast_passives | 68.473 | 46.337 |

## amp

| Corner | vref_offset_mv | offset_gain |
|---|---|---|
| slow_cold_high | -7.1299..3.53(sigma 3.1) | -14.506..-13.906(sigma 0.159) |
| fast_hot_low | -7.7856..3.3337(sigma 3.19) | -14.454..-13.896(sigma 0.146) |
| typical_slow_passives | -7.4006..3.5293(sigma 3.2) | -14.508..-13.929(sigma 0.153) |
| typical_fast_passives | -7.3361..3.421(sigma 3.14) | -14.42..-13.844(sigma 0.151) |
