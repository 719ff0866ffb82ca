# Range bench

The range bench (`benches/range.py`, command bench `range`) runs the tuning chain (bias, band DAC, both converters, ring and d2c, on transistors) at every band with vint at 0.4 V, vmid and 1.3 V. One ngspice process a corner reruns a 40 ns transient for each of the 48 points (`alter` in a `.control` loop), and the frequency is taken at the d2c output from 10 ns on. vp sits on vref, both pump references are loaded by a diode like the pump's own, and clk carries 30 fF for the divider and the spine input.

| Figure | Meaning |
|---|---|
| f_low_mhz | band 0 at vint 0.4 V |
| f_high_mhz | band 15 at vint 1.3 V |
| overlap_pct | least overlap of two adjacent bands that reach into 500 to 800 MHz |
| span_over_step | least span of a band over the step to the next band at vmid, over the same pairs |

A band spans from its frequency at 0.4 V to that at 1.3 V. The overlap of bands b and b + 1 is the part of the two spans that they share, over the span of band b, so a gap between two bands reads negative. A pair counts when either of its bands reaches into 500 to 800 MHz. For example, in the tt run of the schematic band 4 spans 729 to 813 MHz and band 5 starts at 774 MHz, so their overlap is (813 − 774) / (813 − 729) = 47%.

The bench also writes `tuning_curves.csv` (band, vint, MHz) into its run folder, and `doc/plots/tuning_curves.py` draws the curves from it.

The ring is drawn, and every run of the bench simulates its extraction (capacitance only). The other blocks are schematics with junction areas.

## Results

With the band DAC trimmed to the rebuilt ring and converters (tree of b8ecc56, `signoff sim signoff/catwalk.toml range --corner CORNER`, extracted ring):

| Corner | f_low_mhz | f_high_mhz | overlap_pct | span_over_step | isum_top_ua | Band 8 at vmid |
|---|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | 342.12 | 1208.4 | 79.6 | 3.994 | 826.5 | 800.1 MHz |
| ss (1.71 V, 125 C) | 329.66 | 1054.9 | 82.2 | 4.502 | 619.2 | 703.3 MHz |
| ff (1.89 V, −40 C) | 410.09 | 1462.6 | 78.9 | 3.690 | 1053.9 | 967.3 MHz |

Every row holds with a wide margin. At tt the bands at vmid run from 444 MHz (band 0) to 1049 MHz (band 15), and 800 MHz falls on band 8, where the noise bench sets its operating point. Each run took about 70 s with the faster ngspice build that the design machine runs by default. Before the trim (6bc050d) the same bench gave 178.77, 1170.1 MHz and 79.63% at tt, 163.54, 1031.0 MHz and 80.07% at ss, and 243.38, 1405.0 MHz and 77.29% at ff, with 800 MHz on band 10 at tt.

### First cut

These come from the first-cut cells on the schematic, with `signoff sim signoff/catwalk.toml range --corner CORNER --out build/signoff/range-CORNER`. The run times were taken on a shared, loaded machine.

| Corner | f_low_mhz | f_high_mhz | overlap_pct | span_over_step | vmid | Run time |
|---|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | 526.38 | 1205.98 | 46.37 | 1.956 | 0.849 V | 515 s |
| ss (1.71 V, 125 C) | 676.23 | 1198.23 | 46.59 | 1.939 | 0.807 V | 292 s |
| ff (1.89 V, −40 C) | 495.90 | 1310.16 | 46.48 | 1.948 | 0.891 V | 477 s |

The first-cut chain misses 500 MHz at tt and ss, and the hot ss corner runs faster than tt because the ring speeds up as the die heats (the temperature section of the architecture). Every band spans just under two band steps, where the plan asks for at least two. Both are for the redesign of bias, band DAC and converters, which this bench follows without edits. The curves are plotted in `doc/plots/tuning_curves_tt.png`, `_ss.png` and `_ff.png`.

## Run length

The range bench runs 48 tuning points of 40 ns in one process, 396 to 641 s a corner in the CI run of 42dc4ce, and most of it is transient (about 0.24 s a nanosecond against 1 s for a point's operating point). We left it at 40 ns, because a shorter run changes its figures at ss. Reading that CI run's waveforms over 10 to 30 ns in place of 10 to 40 ns leaves tt and ff within 0.02 MHz and 0.01 points, but at ss f_low_mhz reads 116.84 in place of 101.38 MHz and overlap_pct 56.32 in place of 54.11%. At ss and 125 C, band 0 at vint 0.4 V runs at about 52 µA of tail current, and its period grows from cycle to cycle (4.8, 5.8, 8.6 and 11.2 ns after the first edge at 5.0 ns), so f_low_mhz there is a mean over a slowing clock rather than a steady frequency. It still holds range_low, and the pair that it enters into overlap_pct holds band_overlap by a wide margin.
