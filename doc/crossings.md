# Crossings of the ranges

The sign-off corners pair slow transistors with high supply-side stress (ss, 1.71 V, 125 C, res and cap
high) and fast transistors with the other end (ff, 1.89 V, −40 C, res and cap low). The crossings pair
them the other way, so that a block which only works because its corners cancel shows up here.
`make crossings` runs every block bench and the model bench at the four crossings through
`benches/crossings.toml`, outside CI, and holds there the rows that cover the same figures at the
sign-off corners (PFD, duty, vtoi_int settling, and the model's peaking, bandwidth and lock time).

| Crossing | Process | Supply | Temperature | res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | −40 C | high |
| ff_hot_low | ff | 1.71 V | 125 C | low |
| ss_passives_low | ss | 1.71 V | 125 C | low |
| ff_passives_high | ff | 1.89 V | −40 C | high |

## Runs

Every figure below is from the schematics, one run a crossing without mismatch (seed 1).

| Benches | Run |
|---|---|
| bias_op, and pfd_step at ss_cold and ff_hot_low | a first `make crossings` on the merged blocks, stopped after these benches because it shared the machine with a CI run |
| spine, ring_tune, pump_prop, pump_int, vtoi_prop_dc, vtoi_int_dc, band_dac_dc, d2c_duty, divider_count | `python3 benches/crossings.py spine ring_tune pump_prop pump_int vtoi_prop_dc vtoi_int_dc band_dac_dc d2c_duty divider_count --workers 3`, 21 December 2026 |
| pfd_step at ss_passives_low and ff_passives_high | `signoff sim benches/crossings.toml BENCH --corner C`, 21 December 2026 |
| vtoi_int_settle | `python3 benches/crossings.py vtoi_int_settle --workers 2`, 21 December 2026 |

The block benches feed the pumps, vtoi_prop and the band DAC from an ideal 10 µA reference, as at the
sign-off corners. vtoi_int_dc, ring_tune and spine carry the bias block and the whole tuning chain, and
so does the model bench, which measures every block at the crossing and then runs the real-number model
with the controller's codes at every N.

## Results

| Bench | Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| bias_op | reference current, µA | 6.78 | 15.78 | 17.35 | 6.45 |
| bias_op | supply current, µA | 82.4 | 152.5 | 163.8 | 83.7 |
| bias_op | start-up time, µs | 1.09 | 1.01 | 1.10 | 1.06 |
| bias_op | supply current with en low, nA | 0.43 | 681.7 | 17.9 | 0.58 |
| pfd_step | reset pulse, ps | 299 | 193 | 281 | 169 |
| pfd_step | armed guard, stuck UP and DN, ns | 5.74, 5.74 | 5.08, 5.10 | 5.32, 5.34 | 5.18, 5.20 |
| pfd_step | unarmed guard, stuck UP and DN, ns | 29.9, 30.6 | 29.0, 29.8 | 29.1, 30.0 | 29.2, 29.8 |
| pfd_step | 4 ns error: tripped, slip | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| pfd_step | 6 ns error unarmed: slip, tripped | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| pfd_step | 0.1 ns error: tripped UP, DN | not recorded | not recorded | 0, 0 | 0, 0 |
| pump_prop | code 1, UP and DN, µA | 2.00, 2.00 | 2.29, 2.04 | 2.13, 2.01 | 2.20, 2.05 |
| pump_prop | code 14, UP and DN, µA | 27.56, 28.09 | 29.24, 28.46 | 28.55, 28.31 | 28.91, 28.54 |
| pump_prop | code 31, UP and DN, µA | 60.22, 62.25 | 63.59, 63.27 | 62.31, 62.84 | 63.29, 63.60 |
| pump_prop | UP over DN at code 1, vp at vref −0.3, 0, +0.3 V, % | 2.2, 0.3, −1.6 | 15.1, 11.4, 8.1 | 8.6, 5.9, 2.7 | 9.9, 7.1, 3.4 |
| pump_prop | the same at code 14, % | −0.1, −1.9, −2.4 | 5.2, 2.7, 0.7 | 2.7, 0.8, −0.9 | 4.4, 1.3, 0.1 |
| pump_prop | the same at code 31, % | −1.1, −3.3, −3.8 | 3.7, 0.5, −2.6 | 1.6, −0.8, −3.4 | 3.4, −0.5, −0.8 |
| pump_prop | vp pulse, 25 ps and 1 ns lead, mV | 0.65, 14.72 | 0.90, 18.99 | 0.74, 18.76 | 0.86, 15.33 |
| pump_prop | charge, 25 ps and 1 ns lead, fC | 0.01, 26.27 | 1.03, 28.66 | 1.09, 28.42 | 0.78, 27.47 |
| pump_int | code 1, UP over vint 0.4, 0.85, 1.3 V, µA | 1.73, 1.72, 1.70 | 2.10, 2.08, 2.05 | 1.93, 1.91, 1.89 | 1.98, 1.96, 1.94 |
| pump_int | code 1, DN, µA | 1.69, 1.89, 1.95 | 2.11, 2.27, 2.39 | 1.94, 2.08, 2.16 | 1.94, 2.17, 2.36 |
| pump_int | code 10, UP over vint 0.4, 0.85, 1.3 V, µA | 19.65, 19.61, 19.40 | 20.87, 20.75, 20.49 | 20.52, 20.42, 20.17 | 20.55, 20.48, 20.30 |
| pump_int | code 10, DN, µA | 19.16, 20.23, 20.45 | 18.69, 20.01, 20.94 | 20.18, 21.00, 21.28 | 20.04, 21.25, 22.04 |
| pump_int | code 31, UP over vint 0.4, 0.85, 1.3 V, µA | 60.03, 59.86, 59.12 | 63.74, 63.39, 62.13 | 62.73, 62.43, 61.07 | 62.67, 62.50, 61.95 |
| pump_int | code 31, DN, µA | 58.43, 60.56, 61.03 | 58.33, 61.47, 63.24 | 60.92, 63.11, 63.70 | 60.99, 63.55, 64.95 |
| pump_int | hold leakage, largest, nA | 0.003 | 0.153 | 0.100 | 0.004 |
| pump_int | plainly gated pump, largest, nA | 0.001 | 1.217 | 0.478 | 0.001 |
| pump_int | kick when hold rises, mV | −0.047 | −0.083 | −0.090 | −0.082 |
| vtoi_prop_dc | ip at vp = vref, µA (vref 0.85 V) | 70.2 | 79.3 | 73.8 | 76.1 |
| vtoi_prop_dc | g_mp, µA/V | 204.2 | 228.9 | 241.4 | 205.4 |
| vtoi_prop_dc | g_mp·R_P | 2.23 | 2.11 | 2.16 | 2.32 |
| vtoi_prop_dc | tangent-line error over ±0.3 V at vref 0.80, 0.85, 0.90 V, % | 16.6, 4.4, 3.5 | 12.3, 12.7, 13.0 | 7.7, 8.2, 8.7 | 4.0, 3.2, 3.1 |
| vtoi_prop_dc | ip shift, tail node 0.6 to 1.0 V, µA | −1.49 | −1.39 | −1.31 | −1.34 |
| vtoi_int_dc | I_sum at band 0 and 15, µA | 222.1, 682.9 | 111.6, 533.5 | 125.2, 606.9 | 192.7, 585.5 |
| vtoi_int_dc | g_mi at band 0 and 15, µA/V | 108.6, 340.0 | 126.1, 396.1 | 130.8, 409.7 | 104.3, 327.3 |
| vtoi_int_dc | g_mi·0.45 V / I_sum, band 0 and 15 | 0.220, 0.224 | 0.508, 0.334 | 0.470, 0.304 | 0.244, 0.252 |
| vtoi_int_dc | span over the band step, band 0 and 15 | 3.30, 10.36 | 4.45, 13.98 | 4.23, 13.23 | 3.60, 11.32 |
| vtoi_int_dc | error against the end-point line, band 15, % | 2.36 | 6.17 | 8.56 | 0.39 |
| vtoi_int_dc | vmid, V | 0.806 | 0.806 | 0.804 | 0.894 |
| vtoi_int_settle | force or forcemid swing, 800 ns to 1 µs, µV | 0.0053 | 0.0041 | 0.0036 | 0.0057 |
| vtoi_int_settle | force − vint at 1 µs, mV | −10.1 | −3.8 | −6.2 | −2.9 |
| band_dac_dc | step, µA | 13.26 | 14.14 | 16.31 | 11.47 |
| band_dac_dc | band 0 and 15, µA | −19.8, 179.1 | −10.2, 201.9 | 2.9, 247.5 | −29.7, 142.3 |
| band_dac_dc | iq_vtp and iq_vti, µA | 10.96, 15.01 | 11.44, 16.01 | 13.14, 18.43 | 9.47, 13.01 |
| band_dac_dc | band 15 drop, isum 0.6 to 1.1 V, % | 4.84 | 4.69 | 4.15 | 5.83 |
| ring_tune | bare ring at 100, 360 and 750 µA, MHz | 165, 683, 1165 | 377, 1050, 1571 | 428, 963, 1398 | 137, 736, 1348 |
| ring_tune | K_I at 360 µA, MHz/µA | 1.560 | 1.792 | 1.526 | 1.924 |
| ring_tune | chain at vmid, bands 0, 5, 10, 15, MHz | 435, 694, 905, 1081 | 407, 814, 1083, 1295 | 485, 822, 1065, 1251 | 374, 679, 925, 1137 |
| ring_tune | chain I_sum, bands 0 and 15, µA | 217, 667 | 106, 515 | 119, 586 | 197, 599 |
| ring_tune | ring power at 360 µA, mW | 1.55 | 2.03 | 1.89 | 2.03 |
| d2c_duty | duty at 360 and 750 µA, % | 50.07, 50.60 | 50.04, 50.52 | 50.04, 50.60 | 49.79, 49.98 |
| d2c_duty | frequency at 360 and 750 µA, MHz | 682, 1165 | 1051, 1573 | 963, 1399 | 736, 1348 |
| d2c_duty | rise and fall, ps | 55, 40 | 52, 48 | 60, 56 | 40, 33 |
| d2c_duty | supply current, µA | 198 | 363 | 303 | 261 |
| divider_count | ratio at N = 10, 13, 16 | 10.000, 13.000, 16.000 | 10.000, 12.999, 16.000 | 10.000, 13.000, 16.000 | 10.000, 13.000, 16.000 |
| divider_count | highest clock with exact N = 16, MHz | 1600 | 1600 | 1600 | 1600 |
| divider_count | clock to output at N = 16, ps | 473 | 327 | 477 | 272 |
| divider_count | power, µW | 181 | 200 | 194 | 228 |
| spine | band near 800 MHz, far-tap f, duty | 7, 782.7 MHz, 47.79% | 5, 814.0 MHz, 51.33% | 5, 822.5 MHz, 51.48% | 7, 782.4 MHz, 48.53% |
| spine | band near 500 MHz, far-tap f, duty | 1, 491.4 MHz, 48.45% | 1, 516.9 MHz, 50.66% | 0, 484.7 MHz, 50.65% | 2, 505.8 MHz, 48.96% |
| spine | d2c output duty, 800 and 500, % | 49.96, 49.81 | 49.83, 49.70 | 49.85, 49.67 | 49.70, 49.71 |
| spine | spine power near 800 MHz, mW | 4.21 | 4.56 | 4.53 | 5.19 |

## What the crossings show

The bias, PFD, band DAC, ring, d2c, divider and spine work at every crossing. The PFD and duty rows
hold at all four, as does vtoi_int's settling row (vtoi_int_quiet, at most 5.7 nV of swing against
1 mV). The divider counts exactly at N = 10, 13 and 16 and up to 1.6 GHz. The spine's far tap stays
within 47.8 to 51.5%, and the chain's bands at vmid run from 374 to 485 MHz at band 0 and from 1081 to
1295 MHz at band 15, so 500 to 800 MHz lies inside the bands at every crossing. vtoi_int keeps its reach
(g_mi·0.45 V / I_sum at least 0.220 against 0.16) and its span (at least 3.3 band steps against 2).

One block misses its design aim. The loop's own figures are in the model section below.

**vtoi_prop.** The tangent-line error over ±0.3 V reaches 12.7% at ff_hot_low, 8.2% at ss_passives_low
and 16.6% at ss_cold with vref at 0.80 V, against 3 to 6% at the sign-off corners. Hot with low
resistors, the PMOS copy of the vref side (MCP2) leaves saturation at the low end of vp. Slow and cold,
the vp follower cuts off at vp = 0.5 V, which is the low end when the bias gives vref near 0.806 V at
1.71 V. The gain at vp = vref is not affected. The block is left as it is (vtoi_prop notes), and no row
covers this figure.

Other figures move further than at the sign-off corners without missing a row or an aim.

- pump_prop: UP exceeds DN by 11.4% at code 1 at ff_hot_low (15.1% with vp 0.3 V below vref), against
  6.1% at tt and 7.1% at ff. The pump table never gives the loop a code below 7, and codes 14 and 31
  stay within 5.2% (cp_prop notes).
- pump_prop: a 25 ps UP lead at code 14 leaves 0.01 fC at ss_cold, against 0.78 to 1.09 fC at the
  other crossings and 0.80 to 1.05 fC at tt, ss and ff (about 0.7 fC is expected). So UP's switching
  runs about 25 ps behind DN's when slow and cold, which the locked loop would take as a static phase
  offset of that size, well inside the 100 ps lock row. The loop has not been run there.
- pump_int: code 1 gives 1.70 to 1.73 µA up at ss_cold, 15% below the 2.04 µA a code of the design
  point, while code 10 is 2 to 3% low. The loop uses ii_code 1 to 8. The hold leakage is largest at
  ff_hot_low (0.153 nA at vint = 1.3 V, against 0.100 nA at ff and 125 C with 1.89 V), still far below the
  plainly gated pump's 1.217 nA. Scaled from the holdover bench (101 pA gives 0.56 ppm/µs), that is
  about 0.85 ppm/µs against 30.
- vtoi_int: the error against the end-point line at band 15 grows to 6.2% at ff_hot_low and 8.6% at
  ss_passives_low, against 4.4% at ss. This is the force error at vint = 0.4 V when hot (vtoi_int
  notes), larger with low resistors, since R1 then takes more current from the reference unit.

## Not run

Every run is one sample on the schematics, so the duty row's mismatch run and the extracted ring are
not part of these figures. The range, temperature, holdover, noise and loop benches were not run at the
crossings, so neither the lock on transistors nor the model's agreement with it is known there. No
block was changed, so no bench was rerun at tt, ss and ff for that reason. pump_prop was run at tt, ss
and ff only to compare its UP and DN currents, and once more at ss_cold with vp written out.

## On the drawn ring

The crossings were run again once the ring was drawn, with `benches/crossings.toml` naming the ring's
layout as signoff/catwalk.toml does, so every bench that holds the ring simulates its extraction. The
benches that hold the ring or the band DAC, whose PTAT sink was widened for the drawn ring, ran again:
`python3 benches/crossings.py ring_tune model spine band_dac_dc vtoi_int_dc d2c_duty --workers 3` on
commit da72af8, beside a CI run, and bias_op and pfd_step in a first pass of all benches that was
stopped after them. pump_prop, pump_int, vtoi_prop_dc, vtoi_int_settle and divider_count were not run
again, because their blocks have not changed since the runs above. ring_tune at ff_passives_high was
stopped by signoff's 30-minute limit while it waited for a core at low priority, and was run again
alone (`--crossings ff_passives_high`).

| Bench | Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| bias_op | reference current, µA | 6.78 | 15.78 | 17.35 | 6.45 |
| ring_tune | bare extracted ring at 100, 360 and 750 µA, MHz | 142, 611, 1048 | 369, 946, 1414 | 387, 857, 1254 | 119, 663, 1220 |
| ring_tune | K_I at 360 µA, MHz/µA | 1.406 | 1.583 | 1.372 | 1.761 |
| ring_tune | chain at vmid, bands 0 and 15, MHz | 368, 961 | 282, 1136 | 372, 1094 | 303, 1014 |
| ring_tune | chain at band 15 and vint 1.3 V (f_top), MHz | 1119 | 1388 | 1296 | 1188 |
| d2c_duty | duty at 360 and 750 µA, % | 50.00, 50.48 | 49.86, 50.38 | 49.85, 50.45 | 49.75, 49.90 |
| band_dac_dc | step, µA | 13.26 | 14.14 | 16.31 | 11.47 |
| band_dac_dc | band 0 and 15, µA | −36.0, 162.9 | −24.5, 187.6 | −12.0, 232.7 | −45.2, 126.8 |
| vtoi_int_dc | I_sum at band 0 and 15, µA | 210.9, 671.6 | 90.0, 511.6 | 100.7, 582.0 | 182.5, 575.3 |
| vtoi_int_dc | g_mi·0.45 V / I_sum, band 0 and 15 | 0.232, 0.228 | 0.628, 0.348 | 0.583, 0.317 | 0.257, 0.256 |
| spine | band near 800 MHz, far-tap f, duty | 10, 799.1 MHz, 47.75% | 7, 801.2 MHz, 51.13% | 7, 789.5 MHz, 51.29% | 10, 819.2 MHz, 48.44% |
| spine | band near 500 MHz, far-tap f, duty | 3, 516.9 MHz, 48.36% | 2, 502.1 MHz, 50.26% | 2, 518.4 MHz, 50.40% | 3, 486.2 MHz, 48.95% |

The drawn ring works at every crossing, and 500 to 800 MHz lies inside the chain's bands at vmid at
every crossing run. The far tap's duty stays within 47.75 to 51.29%, against 43 to 57%. These runs
still had the pumps on the beta multiplier, and the model's figures of that time are replaced by the
model section below.

## Model

The model bench was run again at every crossing on the push-pull converters, the band DAC that carries
the ring's operating current, the V/R pump references and the pump table by N and band (`signoff sim
benches/crossings.toml model --corner C` at commit 52575e6, extracted ring). The figures are from the
model, with the block figures that the bench measures at the crossing. Lock time is the worst of four
reference starts, and K_P/2π and ζ are the loop equations' at the band that the search picked.

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| peaking over N = 10 to 16, dB | 1.08 to 1.24 | 1.09 to 1.30 | 1.13 to 1.32 | 0.82 to 0.91 |
| bandwidth, MHz | 1.46 to 1.76 | 2.45 to 3.14 | 2.30 to 2.67 | 2.34 to 2.46 |
| lock time, µs | 12.34 to 13.02 | 11.56 to 11.98 | 11.74 to 11.94 | 12.46 to 12.96 |
| K_P/2π, MHz | 1.01 to 1.22 | 1.62 to 2.05 | 1.55 to 1.78 | 1.59 to 1.66 |
| ζ | 1.06 to 1.17 | 1.04 to 1.19 | 1.02 to 1.12 | 1.31 to 1.41 |
| bands at N = 10 and 16 | 4, 14 | 3, 8 | 3, 9 | 4, 10 |
| proportional pump, UP and DN a code, µA | 1.795, 1.832 | 2.290, 2.242 | 2.445, 2.443 | 1.776, 1.753 |
| g_mp·R_P | 2.265 | 2.120 | 2.257 | 2.342 |
| vtoi_prop's curve at ∓0.3 V, µA | −52.0, +42.2 | −39.0, +37.9 | −47.6, +43.4 | −48.8, +44.4 |

Peaking, bandwidth and lock time hold at all four crossings, and with them every row of
`benches/crossings.toml` that the model prints. ss_cold sets the low end of the bandwidth, because its
ring needs about 620 µA for 800 MHz with α near 0.64, and ff_hot_low the high end, because its
α/I_sum at 500 MHz is 1.3 times tt's. With the earlier table, whose ip_code followed N alone, the same
blocks gave 1.11 to 1.31 MHz at ss_cold, under 1.2 MHz at N = 15 and 16, and 1.75 to 2.88 MHz at the
other three (commit 495684c). The model notes give the choice of the pump reference and of the banding.

## On the rebuilt tail path

The tail path was rebuilt for noise (band DAC carrying the operating current, push-pull converters,
degenerated lvt isum diode and tails, V/R pump references, pump codes by N and band), so every
crossing was run again. The figures below are from `python3 benches/crossings.py bias_op pfd_step
pump_prop pump_int vtoi_prop_dc vtoi_int_dc vtoi_int_settle band_dac_dc ring_tune d2c_duty
divider_count spine model bias_start --workers 4` on commit f2ed765 (extracted ring, the other blocks
as schematics, seed 1). In that run vtoi_int_settle at ss_passives_low printed its swing as 1.03e-04
mV, which signoff read as not measured, so `benches/crossings.toml` now reads it as printed, as the
main configuration does, and `signoff sim benches/crossings.toml vtoi_int_settle --corner
ss_passives_low` on commit f60174b gave the same 1.03e-04 mV, met. Every row of
`benches/crossings.toml` is then met at all four crossings: the model's peaking, bandwidth and lock
time for N = 10 to 16, the PFD's guard and slip rows, the duty at tap3, vtoi_int_quiet and
bias_start.

| Bench | Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| bias_op | pump reference iref_cpp, µA | 9.07 | 11.03 | 12.06 | 8.55 |
| bias_op | beta multiplier output, µA | 6.78 | 15.78 | 17.35 | 6.45 |
| bias_op | supply current, µA | 105.2 | 165.9 | 178.3 | 105.0 |
| pump_prop | code 14 UP / DN, µA | 27.56 / 28.09 | 29.24 / 28.46 | 28.55 / 28.31 | 28.91 / 28.54 |
| pump_int | code 10 UP / DN at vmid, µA | 19.61 / 20.23 | 20.75 / 20.01 | 20.42 / 21.00 | 20.48 / 21.25 |
| vtoi_prop_dc | g_mp, µA/V | 208.5 | 230.6 | 253.2 | 206.3 |
| vtoi_prop_dc | gain at +0.1 / −0.1 V over g_mp | 0.998 / 0.983 | 0.964 / 0.951 | 0.978 / 0.965 | 1.007 / 0.991 |
| vtoi_int_dc | g_mi band 0 / 15, µA/V | 107.2 / 333.4 | 123.8 / 388.1 | 127.4 / 397.9 | 104.8 / 330.3 |
| vtoi_int_dc | I_sum at vmid, band 0 / 15, µA | 276.5 / 721.2 | 169.0 / 568.9 | 197.3 / 652.3 | 240.8 / 624.9 |
| vtoi_int_settle | swing_mv | 8.4e-05 | 8.3e-05 | 0.0001 | 2e-05 |
| band_dac_dc | step / band 8 / band 15, µA | 29.65 / 491.2 / 698.8 | 23.79 / 380.4 / 546.9 | 26.99 / 441.8 / 630.8 | 27.02 / 440.0 / 629.1 |
| ring_tune | f at 360 µA, MHz | 525 | 846 | 735 | 623 |
| ring_tune | f_top_mhz (band 15, vint 1.3 V) | 944 | 1318 | 1143 | 1272 |
| d2c_duty | duty, % | 50.01 | 49.90 | 49.89 | 49.76 |
| divider_count | f_max_mhz | 1600 | 1600 | 1600 | 1600 |
| spine | duty at tap3, near 800 / 500 MHz, % | 47.84 / 48.51 | 51.23 / 50.46 | 51.48 / 50.56 | 48.48 / 48.93 |
| bias_start | error_pct | 0.074 | 0.011 | 0.010 | 0.000 |
| model | peaking, dB | 1.10 to 1.32 | 1.16 to 1.28 | 1.19 to 1.29 | 0.83 to 0.89 |
| model | bandwidth, MHz | 1.38 to 1.88 | 2.53 to 2.77 | 2.27 to 2.53 | 2.36 to 2.64 |
| model | lock time, µs | 10.52 to 11.66 | 10.34 to 12.10 | 9.92 to 12.20 | 10.50 to 11.42 |
| model | peaking, dB, at N = 10 / 16 | 1.16 / 1.32 | 1.21 / 1.22 | 1.28 / 1.26 | 0.85 / 0.88 |
| model | bandwidth, MHz, at N = 10 / 16 | 1.75 / 1.38 | 2.73 / 2.53 | 2.39 / 2.27 | 2.64 / 2.44 |
| pfd_step | guard_pulse_ns | 5.74 | 5.08 | 5.32 | 5.18 |
| pfd_step | guard_unarmed_pulse_ns | 29.9 | 29 | 29.1 | 29.2 |
| pfd_step | reset_pulse_ps | 299 | 193 | 281 | 169 |

The rows at N = 10 and 16 are from `signoff sim benches/crossings.toml model --corner X --out
build/signoff/xmodel-X` at each crossing on a clean clone of 7101a08 (faster ngspice build, the same
circuits as f2ed765), which gave the ranges above again to the digits shown.

The pump reference now moves from 0.85 to 1.21 of its tt value over the corners and crossings, where
the beta multiplier moves from 0.65 to 1.73, so the model's bandwidth stays between 1.38 MHz (ss_cold,
N = 16) and 2.77 MHz (ff_hot_low). vtoi_prop stays within 5% of its slope at vref over vref ± 0.1 V
at every crossing, the worst being ff_hot_low (0.951 at −0.1 V).
