# Spine bench

The spine bench (`benches/spine.py`, command bench `spine`) drives the four-tap spine from the tuning chain's ring and d2c, so the duty cycle at the far tap includes the d2c's own error and its edges. Each run is one mismatch sample.

1. The chain runs at vint = vmid for 20 ns a band, and the bands nearest 800 MHz and 500 MHz are kept. The bands are found by successive approximation two bits a round, in 10 runs (`tuning.search_bands`, described in the holdover notes), and the pick is the one that a sweep of all 16 bands gives.
2. One deck holds two chains at those bands, with vint at vmid, each driving its own spine. Each tap carries 150 fF, the spine input carries another 10 fF for the divider's clock input, and each spine has its own supply so that its power can be read.
3. After 15 ns, the duty cycle at tap3 and at the spine input is averaged over the whole cycles up to 40 ns.

Both far-tap duty cycles are printed as `duty_pct`, so the duty row judges each of them. `power_mw` is the spine's power with its four loads at the band near 800 MHz, from its own supply over whole cycles.

| Figure | Meaning |
|---|---|
| duty_pct | far-tap duty cycle, printed once for each band |
| duty_800_pct, duty_500_pct | the same, by band |
| duty_in_800_pct, duty_in_500_pct | duty cycle at the spine input (d2c output) |
| f_800_mhz, f_500_mhz | far-tap frequency |
| power_mw | spine and its tap loads at the band near 800 MHz |

The chains of the band choice and of the spine deck draw their own mismatch, since they are separate decks. So the ring in the spine deck can sit a few percent off the frequency that the band choice saw, which is still a band near the target.

## Results

These come from the first-cut cells on the schematic (spine with its estimated wire loads), 8 mismatch samples a corner, with `signoff sim signoff/catwalk.toml spine --corner CORNER`. Each range runs over the 8 samples, and the run times were taken on a shared, loaded machine.

| Corner | Band near 800 MHz: f at tap3, duty | Band near 500 MHz: f at tap3, duty | power_mw | Run time |
|---|---|---|---|---|
| tt (1.8 V, 27 C) | bands 4 and 5: 752.9 to 813.6 MHz, 49.96 to 51.22% | band 0: 570.9 to 592.1 MHz, 49.40 to 50.81% | 4.55 to 4.92 | 675 s |
| ss (1.71 V, 125 C) | bands 2 and 3: 771.0 to 820.5 MHz, 50.42 to 52.16% | band 0: 705.1 to 723.0 MHz, 49.52 to 51.87% | 4.25 to 4.52 | 515 s |
| ff (1.89 V, −40 C) | bands 4 and 5: 764.1 to 833.5 MHz, 48.18 to 49.24% | band 0: 553.1 to 579.7 MHz, 48.12 to 49.35% | 5.07 to 5.53 | 712 s |

Every value lies within 43 to 57%. The d2c output itself sits within 48.5 to 50.7% at all three corners, so the spine moves the duty cycle by −1.4 to +1.5 points. The first-cut ring reaches no lower than band 0, so the "500 MHz" band runs at 553 to 723 MHz until the band DAC's range is widened.

## On the rebuilt tail path

The CI run of 7101a08 (stock ngspice build, `signoff run signoff/catwalk.toml`, extracted ring and schematic d2c and spine, 8 mismatch samples a corner) gave:

| Corner | Band near 800 MHz: f at tap3, duty | Band near 500 MHz: f at tap3, duty | d2c output duty | power_mw |
|---|---|---|---|---|
| tt (1.8 V, 27 C) | band 8: 792.2 to 808.6 MHz, 49.64 to 51.30% | band 1: 482.4 to 500.3 MHz, 49.56 to 50.75% | 49.05 to 50.68% | 4.79 to 4.89 |
| ss (1.71 V, 125 C) | band 11: 787.5 to 799.4 MHz, 49.96 to 52.18% | band 2: 483.3 to 499.1 MHz, 49.51 to 51.26% | 48.69 to 50.87% | 4.34 to 4.40 |
| ff (1.89 V, −40 C) | band 5: 803.0 to 824.3 MHz, 47.89 to 49.33% | band 0: 518.8 to 539.9 MHz, 48.36 to 49.56% | 49.05 to 50.48% | 5.33 to 5.47 |

Every value lies within 43 to 57%. The widened band DAC now has a band within a few percent of 500 MHz at tt and ss; at ff band 0 still runs at 519 to 540 MHz at vmid, and the loop reaches 500 MHz there through vint (range bench, 410 MHz at 0.4 V). power_mw is the spine and its four tap loads alone at the band near 800 MHz, from its own supply.

## Band search and run time

The band choice used to sweep all 16 bands in one process. It now searches in two rounds of 3 and 7 runs. Two samples at tt (`signoff sim signoff/catwalk.toml spine --corner tt --samples 2 -j 1`, extracted ring) printed every figure exactly as the CI run of 42dc4ce did, with bands 9 and 3 (sample 1) and 8 and 2 (sample 2). The band choice took 48.8 and 55.0 s against 77.9 and 79.7 s in that CI run, and the whole run 120.1 and 122.2 s against 145.5 and 138.5 s. The machine was more loaded for the new runs: their spine decks took 71.3 and 67.6 s against 67.6 and 58.8 s.
