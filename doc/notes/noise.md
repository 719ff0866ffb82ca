# Noise and random jitter

ngspice has no periodic noise analysis, and its devices are silent in a transient. The jitter row is therefore an estimate, which we build in two steps. `benches/noise_blocks.py` measures each block's noise at the corner on the schematics, and `model/noise.py` shapes every source with the loop's linear model and integrates the ring output's phase noise from 10 kHz to 25 MHz. The loop equations are those of the real-number model, with the PFD's half-period delay (plus the divider delay) and the C_P pole. Every figure below is such an estimate, and none of it comes from a noiseless transient.

## Sources and how each is measured

| Source | Measurement | Enters the loop as |
|---|---|---|
| ring stages | impulse sensitivity from charge kicks, device noise at the cycle's bias points | frequency noise at the ring |
| tail mirror (the stages' tail devices) | same as the ring stages, kicks on the tail node | frequency noise at the ring |
| bias, band DAC, isum diode, vtoi_int, vtoi_prop | `.noise` of the chain at its operating point, output v(isum) | current into isum, times K_I |
| R_P and the idle proportional pump | noise current into vp held at vref | current into R_P with C_P |
| proportional and integral pumps while pumping | the same, pumping minus idle | scaled by the on-time, then as above or into C_I |
| PFD and divider edges | kT/C of the div, UP and DN nodes over their slew | timing noise at the PFD input |

The ring part works as follows. One transient of the chain (bias, band DAC, both converters, ring and d2c) runs at the 800 MHz operating point, and 48 kicks of 1 fC are placed five cycles apart, 24 on the first stage's outp and 24 on its tailp node, at phases spread over the cycle. A least-squares fit of the output's rising edges, with one step for each kick, gives the delay that each kick leaves, which is the impulse sensitivity h in s/C. The stage is pseudo-differential, so we take outn and tailn as outp and tailp half a cycle later. A second deck holds every device of the first stage at 24 bias points of the free-running cycle (all four terminals forced to the transient's voltages) and reads each device's drain-current noise by `.noise`, thermal and flicker apart. A device's noise leaves its drain and enters its source, so its sensitivity is h(source) − h(drain). White noise adds as the cycle mean of h²S, and flicker as the square of the cycle mean of h·√S, which is how the sensitivity's DC part upconverts it. The sum is multiplied by three stages and by f0² to give frequency noise.

For the tail path we convert the noise voltage on isum to an equivalent current with the isum diode's conductance (gm + gds of its three devices). At tt this is 2.887 mS, and the AC gain from vint to isum with g_mi = 50.5 µA/V gives 2.888 mS, so the conversion holds. The pump decks tie the proportional pump's vref to a quiet source, since vtoi_prop reads vp against vref and the bias block's noise on vref cancels in the loop. The pumping part counts for the on-time of each reference period (pfd_reset_delay_s × 50 MHz, 1.1% at tt), with the duty applied to white noise and its square to flicker.

The edge floor uses the integrated noise of each node at the operating point, with the drivers at a rail, which is kT/C of the node. We double it to cover the higher channel noise while a node switches, and stop the integral at 30 GHz, about the bandwidth of a 10 ps edge. Above that, the kit's gate and junction resistances leave a floor that a switching node never sees.

## Results at tt

Run: `noise` bench at tt (`benches/noise_blocks.py`, band 5, vint 0.687 V, ip_code 14 and ii_code 10 in the pump decks, schematic), with the model's first-cut tt parameter set (tests/cases/model_first_cut_tt.json). noise.py picked the design-point codes ip_code 16 and ii_code 10, which give K_P/2π 1.38 MHz, ζ 1.26, 2.12 MHz bandwidth and 0.98 dB peaking. The ring ran at 798.5 MHz.

| Source | Group | Free-running L(1 MHz) | Jitter (ps rms) |
|---|---|---|---|
| bias | tail path | −83.9 dBc/Hz | 19.73 |
| vtoi_prop | pumps, R_P and converters | −85.7 dBc/Hz | 16.87 |
| isum diode | tail path | −89.7 dBc/Hz | 10.55 |
| band DAC | tail path | −93.3 dBc/Hz | 7.53 |
| tail mirror | tail path | −94.6 dBc/Hz | 6.06 |
| ring stages | ring | −103.7 dBc/Hz | 2.15 |
| vtoi_int | pumps, R_P and converters | −104.9 dBc/Hz | 1.90 |
| R_P and idle cp_prop | pumps, R_P and converters | | 1.23 |
| cp_prop pumping | pumps, R_P and converters | | 0.66 |
| cp_int pumping | pumps, R_P and converters | | 0.35 |
| PFD and divider edges (110 fs an edge) | divider and PFD | | 0.04 |
| total (rss) | | | 29.81 |

| Group | Budget (ps) | Estimate (ps) |
|---|---|---|
| ring thermal and flicker | 4 | 2.15 |
| tail path (DAC outputs, isum diode, mirror, with the bias) | 3.5 | 24.37 |
| pumps, R_P and converters | 2.5 | 17.03 |
| divider and PFD | 1 | 0.04 |
| total | about 6 | 29.81 |

![Phase noise by source at tt](../plots/phase_noise.png)

The plot is written by `python3 doc/plots/phase_noise.py PARAMETERS.json RUN/noise_figures.json`, here with the first-cut tt parameters and the tt run above.

## The tail path misses the jitter row

The estimate at tt is 29.8 ps against the 12 ps row. The ring itself is near its budget. With 0.63 mW in the ring (351 µA at 1.8 V) its own devices give a figure of merit of about −164 dBc/Hz, and −154 dBc/Hz with its tail devices, against the budget's −155 dBc/Hz. What misses is every current that reaches isum. The beta multiplier's core devices (bias M2 and M3, mostly flicker) reach isum through the references of vtoi_prop, vtoi_int and the band DAC, each multiplied by the receiving mirror's gain. The isum diode's own flicker and vtoi_prop's input devices add about as much again. At 1 MHz the current into isum carries 70 pA/√Hz, and with K_I = 1.85 MHz/µA that is −81 dBc/Hz free-running, which a 2 MHz loop cannot remove.

The loop alone cannot close the gap. The best pair of codes within the dynamics rows (ip_code 26 and ii_code 22, 3.98 MHz bandwidth, 0.93 dB peaking) still gives 21.4 ps. The fix belongs to the blocks. Candidates are an RC filter on the gates of vtoi_prop's and vtoi_int's reference mirrors as the band DAC already has, larger gate area (or lower gm/I) in the bias core and the isum diode to cut flicker, and less mirror gain between the 10 µA references and isum. None of these is tried here.

## Limits of the method

- The sensitivity is sampled at 24 phases a node and interpolated linearly, and its linearity at 1 fC was not checked at a second charge.
- The n side's sensitivity comes from the p side by symmetry, and only the first stage is simulated (times three).
- The tail path is taken at the chain's DC operating point with the ring at its DC point. Its noise is converted at low frequency, so the stage tails' cyclostationary sampling of it is left out.
- The edge floor is a kT/C model on three nodes, not a simulation of every gate on the path.

## Running it

`signoff sim signoff/catwalk.toml noise --corner tt --out DIR` runs the noise bench at one corner. It finds the band and vint for 800 MHz by the loop bench's tuning runs, or takes `--band` and `--vint`, and writes `noise_figures.json` in its run folder. It took 222 s at tt with the band given. The model bench calls `noise_blocks.measure_blocks(folder, header, cells, vdd, band, vint, ip_code, ii_code, run)` and then `noise.jitter(parameters, figures, n_div)`. The table by source is printed by `python3 model/noise.py PARAMETERS.json FIGURES.json --n 16`.
