# Loop gain from coupled and separate probe runs

Made by `python3 -m ductrim.loop_coupling slow_cold_high 16` on 2026-12-26, at
code 16, on the slow_cold_high corner, no mismatch, extracted bgr_core, bgr_amp,
bgr_startup (corners of benches/crossings.toml). Both forms hand the node
voltages at the end of a 200 us power-up to the operating point, as the loop
bench does. The coupled form holds two copies of the reference on one supply (10
Ohm), one en node (10 kOhm from vdd) and one set of trim nodes, with the voltage
injection in one copy and the current injection in the other in one AC run. The
separate form is the loop bench, one copy with the two injections in two AC runs
from the same nodeset.

The table below gives VREF at the operating point and the loop gain of each form.

| Figure | coupled | separate |
|---|---|---|
| VREF at the operating point (V) | 1.206210 | 1.206210 |
| Loop gain at 0.1 Hz (dB) | 70.71 | 89.80 |
| Loop gain at 0.1 MHz (dB) | +0.75 | +1.50 |
| Loop gain at 0.75 MHz (dB) | -17.38 | -16.18 |
| Loop gain at 2 MHz (dB) | -1.90 | -27.94 |
| Loop gain at 5 MHz (dB) | -3.49 | -43.43 |
| Loop gain at 8 MHz (dB) | -11.50 | -38.72 |
| Highest gain from 0.5 to 20 MHz | +7.01 dB at 2.99 MHz | -12.52 dB at 0.501 MHz |
| Crossings of 0 dB | 3 | 1 |
| Least phase margin (deg) | -124.99 | 86.92 |

Each crossing of 0 dB is listed below with its phase margin.

| Form | Crossing | Margin (deg) |
|---|---|---|
| coupled | 108.8 kHz | 83.85 |
| coupled | 2177.7 kHz | -124.99 |
| coupled | 4193.1 kHz | 73.55 |
| separate | 118.9 kHz | 86.92 |
