# Holdover bench

When the reference goes away the integral pump holds vint on C_I, and the ring's frequency walks off only as fast as vint leaks. The holdover bench (`benches/holdover.py`, command bench `holdover`) turns that leak into the drift that the specification limits:

drift = (dvint/dt) × (df/dvint) / f

We take it at vint 0.4 V, vmid and 1.3 V, in the band nearest 800 MHz and in the band nearest 500 MHz, and print the largest magnitude as `drift_ppm_per_us`. The plainly gated pump gets the same treatment and prints `plain_drift_ppm_per_us`. Every mismatch sample is one run of the bench.

## What one run does

1. **Band choice.** The tuning chain (bias, band DAC, both converters, ring and d2c, on transistors) runs at vint = vmid for 20 ns a band, and the bands whose frequency at vmid lies nearest 800 MHz and 500 MHz are kept. The search is described under "Band search" below.
2. **Oscillator gain.** For each of those bands the chain runs at vint 0.4 and 0.45 V, vmid − 25 mV, vmid, vmid + 25 mV, 1.25 and 1.3 V, 40 ns each. The gain at a hold voltage is the frequency step over the 50 mV pair beside it, and f is the frequency at the hold voltage itself.
3. **Hold.** For each hold voltage a deck holds cp_int at ii_code = 31, with its own C_I, and a chain at the band near 800 MHz on vint. The pump's reference and vmid come from that chain's bias block, so the preset T-switch sees the real vmid on its far side. The node starts at the hold voltage with the PFD idle, and hold rises at 1 µs through a kit clock buffer from a 50 Ω source with 100 ps edges. Beside it sits the plainly gated pump: the same UP source and lvt sink with their gates tied off, a 100 µm × 100 µm cap_mim_m3_1 and its own chain as load.
4. **Slope.** A straight line is fitted to vint from 3 µs to 13 µs, and each slope is turned into a drift with the gain and frequency of both bands at that voltage.

Code 31 is used because the sources' mismatch flows into the OTA in hold, and the larger it is, the larger the follower's offset across the open switch. Any code the register block sets leaks no more than that.

## Band search

The frequency at vmid rises with the band code, so the band nearest a target is either the highest band at or below the target or the band above it, and a tie goes to the lower band. We find that band by successive approximation two bits a round (`tuning.search_bands`). The first round runs bands 4, 8 and 12, which gives each target its group of four codes. The second round runs the rest of each group, with band 0 added to the lowest group, and the neighbour above the group is already known from the first round. Each round is one ngspice process, so the search takes 10 runs in two processes, where the old sweep of every band took 16 in one. It picks the same band as the whole sweep whenever the frequency rises with the code, and the bench stops with an error when a run shows a band slower than the one below it. A band whose ring stops reads 0 Hz, as before, and is never the nearest.

The runs stay at 20 ns with the frequency read from 10 ns on. A run of the chain costs about 1 s for its operating point and 0.24 s a nanosecond of transient (ss and 125 C, one ngspice process on the shared machine), so the transient is most of it, but a shorter run moves the frequency. Reading the CI run of 42dc4ce's 672 band runs of holdover and spine over 8 to 16 ns moved frequencies above 380 MHz by up to 0.33 MHz (0.86 MHz over 6 to 12 ns), while the two nearest bands of a target differed in distance by as little as 0.5 MHz (spine at tt, sample 3). The 20 ps step gives 62 steps a cycle at 800 MHz but only 41 to 45 at the bands above 1.1 GHz (bands 12 to 15 at ff and 125 C), which the search reads only to rule them out.

## Choices that are not obvious

**The rings are clamped in the hold decks.** Each chain in a hold deck has outp tied to vss and outn to vdd, so its ring stands still while bias, band DAC, converters and the ring's isum diode keep their operating point. A running ring forces 20 ps steps, and 13 µs of it would cost about a quarter of an hour a deck (the chain alone took 3.2 s for 40 ns at tt on an idle machine). vint only sees the vtoi_int gate, and the kit's models carry no gate tunnelling current (igcmod = igbmod = 0), so the running ring cannot change the DC current into vint. The gain runs use free-running chains.

**The window.** In a trial deck of the first-cut cells at ss and 125 C, the slope read from 1 to 3 µs after the hold edge already agreed with the later slope within 0.02 µV/µs, so the OTA has taken over the sources' node long before the window opens. Over 10 µs a 0.1 nA hold current on 20 pF moves vint by 50 µV, which is five hundred times the simulator's voltage tolerance (0.1 µV).

**One load band.** A first version of the bench held each band on its own decks, and at ss and 125 C the two bands gave the same slope to 0.1 nV/µs, because vint sees nothing of the load but a gate. The hold decks now put only the band near 800 MHz on vint, which halves their cost.

**Mismatch.** Every deck of a run uses the sample's seed, but the decks hold different circuits, so the chains of the gain runs and those of the hold decks draw their own mismatch. The gain moves little with mismatch, and the hold slope is the figure that mismatch moves. `signoff` also runs the bench once without mismatch for the stretch and plain rows, which carry no sample count.

**The 500 MHz band on the first-cut ring.** At ss and 125 C the first-cut ring runs at about 700 MHz in band 0, so the "500 MHz band" there is band 0 well above 500 MHz. The bench reports what the chain gives and will follow the temperature redesign of bias, band DAC and converters without edits.

## Results

These come from the first-cut cells on the schematic at 125 C, with `signoff sim signoff/catwalk.toml holdover --corner CORNER --at temp=125 --samples 8`. Ranges run over the 8 mismatch samples, and the run time covers them and the run without mismatch, on a shared, loaded machine. A negative slope means that vint falls.

| Figure | ss, 1.71 V | ff, 1.89 V |
|---|---|---|
| bands used (frequency at vmid) | 2 or 3 (785 to 804 MHz), 0 (688 to 720 MHz) | 0 for both (970 to 1019 MHz) |
| hold slope at 0.4 V, vmid, 1.3 V | −3.67 to −3.69, −3.80 to −3.84, −3.90 to −4.04 µV/µs | −4.36 to −4.54, −4.63 to −4.82, −4.71 to −5.03 µV/µs |
| hold current on 20 pF, largest | 81 pA | 101 pA |
| plainly gated pump, same points | −15.9 to −16.4, −17.3 to −17.7, −18.7 to −19.3 µV/µs | −49.8 to −51.4, −55.7 to −57.4, −60.0 to −61.8 µV/µs |
| vint gain, both bands | 73 to 95 MHz/V | 16.5 to 18.3 MHz/V at 0.4 V, 110 to 122 MHz/V at vmid and 1.3 V |
| kick when hold rises | −0.05 to −0.11 mV | −0.07 to −0.14 mV |
| drift_ppm_per_us | 0.478 to 0.522 (0.489 without mismatch) | 0.534 to 0.566 (0.562 without mismatch) |
| plain_drift_ppm_per_us | 2.25 to 2.46 (2.31 without mismatch) | 6.64 to 7.20 (6.80 without mismatch) |
| run time | 1534 s | 1334 s |

Both corners hold the binding 30 ppm/µs and the 10 ppm/µs stretch goal by a wide margin, and the low-leakage pump leaks about a twelfth of what the plainly gated pump leaks at ff. The hold current hardly moves with mismatch, so it is set by junction leakage on vint rather than by the OTA's offset. The first-cut vtoi_int gives only 73 to 122 MHz/V, and the wider converter planned for temperature (about 285 MHz/V at 800 MHz) will scale the drift up by about three, still far inside both limits. On the first-cut chain no band reaches 500 MHz at 125 C, so both corners judge the lowest band.

## On the rebuilt tail path

The CI run of 7101a08 (stock ngspice build, `signoff run signoff/catwalk.toml`, extracted ring in the chain, schematic cp_int and converters, 8 mismatch samples and the run without mismatch at each corner, 125 C) gave:

| Figure | ss, 1.71 V | ff, 1.89 V |
|---|---|---|
| bands used (800 MHz, 500 MHz) | 11 and 2 in every run | 6 and 0 (nominal), 5 and 0 in some samples |
| hold slope at 0.4 V, vmid, 1.3 V | −3.66 to −3.68, −3.80 to −3.83, −3.90 to −4.02 µV/µs | −4.43 to −4.58, −4.67 to −4.81, −4.70 to −5.02 µV/µs |
| vint gain over both bands and the three points | 230 to 420 MHz/V | 297 to 489 MHz/V |
| kick when hold rises | −0.05 to −0.11 mV | −0.07 to −0.13 mV |
| drift_ppm_per_us | 2.37 to 2.49 (2.42 without mismatch) | 5.57 to 7.04 (6.25 without mismatch) |
| plain_drift_ppm_per_us | 10.2 to 11.2 (10.6 without mismatch) | 64.7 to 81.7 (70.9 without mismatch) |

The hold slopes are those of the first cut within 0.2 µV/µs, since cp_int did not change; the drift grew by the vint gain, which the push-pull vtoi_int raised from 73 to 122 MHz/V to 230 to 489 MHz/V, as the note above expected. Both corners stay inside the binding 30 ppm/µs and the 10 ppm/µs stretch goal, and the low-leakage pump still drifts about a quarter (ss) and a tenth (ff) of what the plainly gated pump does. The worst figure is the 500 MHz band with vint at 0.4 V, where the ring runs slowest and the same slope is the largest share of its frequency.

## Band 0 stopped at ff and 125 C

After the PTAT sink was widened for the drawn ring, the holdover bench at ff and 125 C failed in one of its eight mismatch samples (sample 6): its band sweep at vmid found fewer than two clock edges at one band, and the frequency measure stopped the bench. Band 0 there carries little more than the converters' quiescent currents, since the sink takes most of the DAC's base current when hot, so the ring stops or runs far below the 20 ns run's window. Such a band is never the one nearest 500 or 800 MHz. The band choice in the holdover and spine benches now takes a clock with fewer than two edges after settling as 0 Hz and says so on stderr (`tuning.point_frequency`). Every other tuning run still fails on a missing edge. The rerun (`signoff sim signoff/catwalk.toml holdover --corner ff --at temp=125 --samples 8`) gave 5.87 to 8.01 ppm/µs over the samples and 8.32 ppm/µs nominal, with band 6 for 800 MHz and band 2 for 500 MHz.

## Run time of the band search

`signoff sim signoff/catwalk.toml holdover --corner ss --at temp=125 --samples 2 -j 1` with the search printed every figure of the nominal run and of samples 1 and 2 exactly as the CI run of 42dc4ce did (bands 10 and 2, 11 and 3, 10 and 2). The band choice took 59.1, 49.7 and 61.9 s against 78.5, 71.0 and 77.3 s in that CI run. At ff and 125 C (`--corner ff`, the same samples) every figure again matched the CI run, with bands 6 and 2 in all three runs, and the band choice took 49.6, 45.8 and 47.0 s against 90.1, 87.5 and 87.0 s. The machine was more loaded for the new runs, whose gain runs took up to 33% longer than the same decks in CI, so the saving on a quiet machine is larger than these wall times show. The gain and hold runs are as before and take about 200 s of the 270 s that a run takes.

A shorter gain run would change what it measures. Reading the CI run's gain runs over 10 to 30 ns in place of 10 to 40 ns moved a gain by up to 32%, at the 500 MHz band with vint at 0.4 V at ff and 125 C, where the ring runs at 134 to 231 MHz and its period still lengthens by about 1% from the first cycles after 10 ns to the last. That point gives drift_ppm_per_us at ff and 125 C (8.32 ppm/µs without mismatch in the CI run), so the figure carries that settling error as well. It is far inside the 30 ppm/µs limit, and the bench is left as it was.
