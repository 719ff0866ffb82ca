# Crossings of the ranges

The sign-off corners pair slow transistors with high supply-side stress (ss, 1.71 V, 125 C, res and cap
high) and fast transistors with the other end (ff, 1.89 V, −40 C, res and cap low). The crossings pair
them the other way, so that a block which only works because its corners cancel shows up here.
`make crossings` runs every block bench at the four crossings through `benches/crossings.toml`,
outside CI, and holds the PFD and duty rows there too.

| Crossing | Process | Supply | Temperature | res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | −40 C | high |
| ff_hot_low | ff | 1.71 V | 125 C | low |
| ss_passives_low | ss | 1.71 V | 125 C | low |
| ff_passives_high | ff | 1.89 V | −40 C | high |

## What has been run

One run of `make crossings` on the merged blocks was stopped after the bias and PFD benches, because it
shared the machine with a CI run. The other benches (pump_prop, pump_int, vtoi_prop_dc, vtoi_int_dc,
band_dac_dc, ring_tune, d2c_duty, divider_count, spine) have not been run at the crossings, and the
crossings stand in `signoff/pending`.

| Bench | Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| bias_op | reference current, µA | 6.78 | 15.78 | 17.35 | 6.45 |
| bias_op | supply current, µA | 82.4 | 152.5 | 163.8 | 83.7 |
| bias_op | start-up time, µs | 1.09 | 1.01 | 1.10 | 1.06 |
| bias_op | supply current with en low, nA | 0.43 | 681.7 | 17.9 | 0.58 |
| pfd_step | reset pulse, ps | 299 | 193 | not run | not run |
| pfd_step | armed guard, stuck UP and DN, ns | 5.74, 5.74 | 5.08, 5.10 | not run | not run |
| pfd_step | unarmed guard, stuck UP and DN, ns | 29.9, 30.6 | 29.0, 29.8 | not run | not run |
| pfd_step | 4 ns error: tripped, slip | 0, 0 | 0, 0 | not run | not run |
| pfd_step | 6 ns error unarmed: slip, tripped | 1, 0 | 1, 0 | not run | not run |

The PFD holds every one of its rows at the two crossings run. The bias reference moves from 6.4 to
17.3 µA over the four crossings, because a beta multiplier's current goes as 1/(μ·R²) and the crossings
put low μ with low R and high μ with high R. The pumps take their reference from it, so the
pump currents move the same way at the passives crossings. The band DAC's unit is a V/R current and
does not. What that does to the loop's gain at the passives crossings has not been simulated.
