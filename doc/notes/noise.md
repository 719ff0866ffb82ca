# Noise and random jitter

ngspice has no periodic noise analysis, and its devices are silent in a transient. The jitter row is therefore an estimate, which we build in two steps. `benches/noise_blocks.py` measures each block's noise at the corner on the schematics, and `model/noise.py` shapes every source with the loop's linear model and integrates the ring output's phase noise from 10 kHz to 25 MHz. The loop equations are those of the real-number model, with the PFD's half-period delay (plus the divider delay), the C_P pole and the converters' poles. Every figure below is such an estimate, and none of it comes from a noiseless transient.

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

For the tail path we convert the noise voltage on isum to an equivalent current with the isum diode's conductance (gm + gds of its three devices). At tt this is 2.86 to 2.89 mS. In one tt run the AC gain from vint to isum, with g_mi = 50.5 µA/V, gave 2.888 mS against 2.887 mS from the devices, so the conversion holds. The pump decks tie the proportional pump's vref to a quiet source, since vtoi_prop reads vp against vref and the bias block's noise on vref cancels in the loop. The pumping part counts for the on-time of each reference period (pfd_reset_delay_s × 50 MHz, 1.1% at tt), with the duty applied to white noise and its square to flicker.

The edge floor uses the integrated noise of each node at the operating point, with the drivers at a rail, which is kT/C of the node. We double it to cover the higher channel noise while a node switches, and stop the integral at 30 GHz, about the bandwidth of a 10 ps edge. Above that, the kit's gate and junction resistances leave a floor that a switching node never sees.

## Results

The noise came from `signoff sim signoff/catwalk.toml noise --corner C` at tt, ss and ff (schematic, band and vint from the loop bench's tuning runs, ip_code 14 and ii_code 10 in the pump decks). The loop parameters came from `benches/blocks.py` at the same corner. noise.py used the codes that the register block gives at N = 16 for that band (ip_code 13, ii_code 3).

| Corner | Band, vint | Ring | K_P/2π, ζ | Bandwidth, peaking | Jitter (ps rms) |
|---|---|---|---|---|---|
| tt | 5, 0.687 V | 799.5 MHz | 1.18 MHz, 1.91 | 1.70 MHz, 0.47 dB | 34.7 |
| ss | 2, 0.944 V | 800.0 MHz | 1.22 MHz, 2.23 | 1.87 MHz, 0.37 dB | 31.9 |
| ff | 4, 0.992 V | 799.3 MHz | 1.21 MHz, 1.69 | 1.71 MHz, 0.58 dB | 35.6 |

By source (ps rms), with the free-running phase noise at 1 MHz at tt for the sources that act on the ring directly:

| Source | Group | L(1 MHz) at tt | tt | ss | ff |
|---|---|---|---|---|---|
| bias | tail path | −84.2 dBc/Hz | 23.25 | 21.78 | 23.00 |
| vtoi_prop | pumps, R_P and converters | −86.2 dBc/Hz | 18.75 | 18.12 | 19.97 |
| isum diode | tail path | −90.0 dBc/Hz | 12.43 | 9.93 | 13.70 |
| band DAC | tail path | −93.6 dBc/Hz | 9.54 | 6.03 | 9.25 |
| tail mirror | tail path | −94.6 dBc/Hz | 7.09 | 7.27 | 7.56 |
| ring stages | ring | −103.6 dBc/Hz | 2.51 | 4.03 | 1.97 |
| vtoi_int | pumps, R_P and converters | −105.2 dBc/Hz | 2.03 | 2.31 | 2.13 |
| R_P and idle cp_prop | pumps, R_P and converters | | 1.30 | 1.38 | 1.23 |
| cp_prop pumping | pumps, R_P and converters | | 0.68 | 0.83 | 0.57 |
| cp_int pumping | pumps, R_P and converters | | 0.63 | 0.66 | 0.63 |
| PFD and divider edges | divider and PFD | | 0.05 | 0.06 | 0.01 |

| Group | Budget (ps) | tt | ss | ff |
|---|---|---|---|---|
| ring thermal and flicker | 4 | 2.51 | 4.03 | 1.97 |
| tail path (DAC outputs, isum diode, mirror, with the bias) | 3.5 | 28.92 | 25.73 | 29.31 |
| pumps, R_P and converters | 2.5 | 18.92 | 18.34 | 20.14 |
| divider and PFD | 1 | 0.05 | 0.06 | 0.01 |
| total (rss) | about 6 | 34.65 | 31.85 | 35.62 |

The edge timing was 151 fs an edge at tt, 187 fs at ss and 38 fs at ff. With the design-point codes that noise.py picks when none are given (ip_code 15, ii_code 9 at tt) the loop is wider (2.23 MHz) and the tt estimate is 29.5 ps. An earlier run of the bench at tt with the longer edge operating point gave 34.65 ps as well, and one with the netlist passed by hand gave 35.13 ps.

![Phase noise by source at tt](../plots/phase_noise.png)

The plot is written by `doc/plots/phase_noise.py` from the tt run above: `python3 doc/plots/phase_noise.py PARAMETERS.json RUN/noise_figures.json --band 5 --ip-code 13 --ii-code 3`.

## The tail path misses the jitter row

The estimate at tt is 34.7 ps against the 12 ps row, and the other corners are no better. The ring itself is near its budget. With 0.65 mW in the ring (359 µA at 1.8 V) its own devices give a figure of merit of about −164 dBc/Hz, and −154 dBc/Hz with its tail devices, against the budget's −155 dBc/Hz. What misses is every current that reaches isum. The beta multiplier's core devices (bias M2 and M3, mostly flicker) reach isum through the references of vtoi_prop, vtoi_int and the band DAC, each multiplied by the receiving mirror's gain. The isum diode's own flicker and vtoi_prop's input devices add about as much again. At 1 MHz the current into isum carries 69 pA/√Hz at tt, and with K_I = 1.79 MHz/µA that is −81 dBc/Hz free-running, which a loop of about 2 MHz cannot remove.

The loop alone cannot close the gap. At tt the best pair of codes within the dynamics rows (ip_code 23 and ii_code 20, 4.0 MHz bandwidth, 1.08 dB peaking) still gives 22.5 ps. The fix belongs to the blocks. Candidates are an RC filter on the gates of vtoi_prop's and vtoi_int's reference mirrors as the band DAC already has, larger gate area (or lower gm/I) in the bias core and the isum diode to cut flicker, and less mirror gain between the 10 µA references and isum. None of these was tried here.

## Limits of the method

- The sensitivity is sampled at 24 phases a node and interpolated linearly. A repeat of the tt kicks at 2 fC gave an rms sensitivity 2% (outp) and 3% (tailp) higher and a mean 6% and 5% higher, so the 1 fC kicks are close to linear. Single kicks differed by up to 0.3 ps/fC between the two runs.
- The n side's sensitivity comes from the p side by symmetry, and only the first stage is simulated (times three).
- The tail path is taken at the chain's DC operating point with the ring at its DC point. Its noise is converted at low frequency, so the stage tails' cyclostationary sampling of it is left out.
- The edge floor is a kT/C model on three nodes, not a simulation of every gate on the path. Its operating point comes from a 100 ns transient, because the divider's dynamic nodes defeat gmin and source stepping. At ss that point gave kT/C up to twice what the default 10 µs transient operating point gave (which took five minutes), so the floor is good to a factor of about 1.4 in time, which hardly matters at 0.06 ps or less.

## Running it

`signoff sim signoff/catwalk.toml noise --corner tt --out DIR` runs the noise bench at one corner. It finds the band and vint for 800 MHz by the loop bench's tuning runs, or takes `--band` and `--vint`, and writes `noise_figures.json` in its run folder. The runs above took 251 s at tt, 223 s at ss and 240 s at ff, of which the tuning runs took 34 to 44 s, the kicks 100 to 110 s and the divider and PFD transient 60 to 90 s. The model bench calls `noise_blocks.measure_blocks(folder, header, cells, vdd, band, vint, ip_code, ii_code, run)` and then `noise.jitter(parameters, figures, n_div, band, ip_code, ii_code)`. The table by source is printed by `python3 model/noise.py PARAMETERS.json FIGURES.json --n 16 --band 5 --ip-code 13 --ii-code 3`.
