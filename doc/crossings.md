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

## Runs

Every figure below is from the schematics, one run a crossing without mismatch (seed 1).

| Benches | Run |
|---|---|
| bias_op, and pfd_step at ss_cold and ff_hot_low | a first `make crossings` on the merged blocks, stopped after these benches because it shared the machine with a CI run |
| spine, ring_tune, pump_prop, pump_int, vtoi_prop_dc, vtoi_int_dc, band_dac_dc, d2c_duty, divider_count | `python3 benches/crossings.py spine ring_tune pump_prop pump_int vtoi_prop_dc vtoi_int_dc band_dac_dc d2c_duty divider_count --workers 3`, 21 December 2026 |
| pfd_step at ss_passives_low and ff_passives_high | `signoff sim benches/crossings.toml pfd_step --corner C`, 21 December 2026 |

The benches feed the pumps, vtoi_prop and the band DAC from an ideal 10 µA reference, as at the
sign-off corners. vtoi_int_dc, ring_tune and spine carry the bias block and the whole tuning chain.

## Results

RESULTS_TABLE

## What the crossings show

The bias, PFD, band DAC, ring, d2c, divider and spine work at every crossing, and the PFD and duty rows
hold at all four. The spine's far tap stays within 47.8 to 51.5%, and the chain's bands at vmid run from
374 to 485 MHz at band 0 and from 1081 to 1295 MHz at band 15, so 500 to 800 MHz lies inside the bands at
every crossing. vtoi_int keeps its reach (g_mi·0.45 V / I_sum at least 0.220 against 0.16) and its span
(at least 3.3 band steps against 2).

One block misses its design aim.

**vtoi_prop.** The tangent-line error over ±0.3 V reaches 12.7% at ff_hot_low, 8.2% at ss_passives_low
and 16.6% at ss_cold with vref at 0.80 V, against 3 to 6% at the sign-off corners. Hot with low
resistors, the PMOS copy of the vref side (MCP2) leaves saturation at the low end of vp. Slow and cold,
the vp follower cuts off at vp = 0.5 V, which is the low end when the bias gives vref near 0.806 V at
1.71 V. The gain at vp = vref is not affected. The block is left as it is (vtoi_prop notes), and no row
covers this figure.

Other figures move further than at the sign-off corners without missing a row or an aim.

- pump_prop: UP exceeds DN by 11.4% at code 1 at ff_hot_low (15.1% with vp 0.3 V below vref), against
  about 6% in the design notes. CODE1_CORNERS The loop uses ip_code 7 to 17, where the mismatch stays
  within 5.2%.
- pump_int: code 1 gives 1.70 to 1.73 µA up at ss_cold, 15% below the 2.04 µA a code of the design
  point, while code 10 is 2 to 3% low. The loop uses ii_code 1 to 8. The hold leakage is largest at
  ff_hot_low (0.153 nA at vint = 1.3 V, against 0.100 nA at ff and 125 C with 1.89 V), still far below the
  plainly gated pump's 1.217 nA. Scaled from the holdover bench (101 pA gives 0.56 ppm/µs), that is
  about 0.85 ppm/µs against 30.
- vtoi_int: the error against the end-point line at band 15 grows to 6.2% at ff_hot_low and 8.6% at
  ss_passives_low (4.4% at ss). This is the force error at vint = 0.4 V when hot (vtoi_int notes),
  larger with low resistors, since R1 then takes more current from the reference unit.

## Bias spread and loop gain

BIAS_PARAGRAPH

## Not run

NOT_RUN
