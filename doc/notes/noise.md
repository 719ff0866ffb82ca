# Noise and random jitter

ngspice has no periodic noise analysis, and its devices are silent in a transient. The jitter row is therefore an estimate, which we build in two steps. `benches/noise_blocks.py` measures each block's noise at the corner on the schematics, and `model/noise.py` shapes every source with the loop's linear model and integrates the ring output's phase noise from 10 kHz to 25 MHz. The loop equations are those of the real-number model, with the PFD's half-period delay (plus the divider delay), the C_P pole and the converters' poles. Every figure below is such an estimate, and none of it comes from a noiseless transient.

## Sources and how each is measured

| Source | Measurement | Enters the loop as |
|---|---|---|
| ring stages | impulse sensitivity from charge kicks, device noise at the cycle's bias points | frequency noise at the ring |
| tail mirror (the stages' tail devices and their source resistors) | same as the ring stages, kicks on the tail node | frequency noise at the ring |
| bias, band DAC, isum diode (with its source resistors), vtoi_int, vtoi_prop | `.noise` of the chain at its operating point, output v(isum), over the ring's own conductance at isum | current into isum, times K_I |
| R_P and the idle proportional pump | noise current into vp held at vref | current into R_P with C_P |
| proportional and integral pumps while pumping | the same, pumping minus idle | scaled by the on-time, then as above or into C_I |
| PFD and divider edges | kT/C of the div, UP and DN nodes over their slew | timing noise at the PFD input |

The ring part works as follows. One transient of the chain (bias, band DAC, both converters, ring and d2c) runs at the 800 MHz operating point, and 48 kicks of 1 fC are placed five cycles apart, 24 on the first stage's outp and 24 on its tailp node, at phases spread over the cycle. A least-squares fit of the output's rising edges, with one step for each kick, gives the delay that each kick leaves, which is the impulse sensitivity h in s/C. The stage is pseudo-differential, so we take outn and tailn as outp and tailp half a cycle later. A second deck holds every device of the first stage at 24 bias points of the free-running cycle (all four terminals forced to the transient's voltages) and reads each device's drain-current noise by `.noise`, thermal and flicker apart. A device's noise leaves its drain and enters its source, so its sensitivity is h(source) − h(drain). White noise adds as the cycle mean of h²S, and flicker as the square of the cycle mean of h·√S, which is how the sensitivity's DC part upconverts it. The sum is multiplied by three stages and by f0² to give frequency noise.

A resistor that returns a first-stage device's source (or drain) to vss is part of that device. The bench finds it by its nets, so the same search serves the schematic, where the stage is ring_stage with its own net names, and the flat extraction, whose degeneration nets can carry any name Magic gives them. Such a net must lead through kit resistors to vss and nowhere else, and every device on it must be measured with it and share one held net, or the bench stops. In the device deck the degeneration net is left free, with its resistor in place, and the device's current is read at its held terminal, so both the degenerated channel noise and the resistor's own noise arrive as the current that the composite draws from the tail node. The resistor is then weighed like its device, as a current from that tail node to vss, and counts in the tail mirror.

For the tail path we convert the noise voltage on isum to an equivalent current with the ring's own small-signal conductance at isum. The tail deck injects an AC current into isum at the same operating point and divides the ring branch's current (through the chain's vsense) by v(isum) at 1 kHz. The other blocks' output conductance on isum stays out, since the ring's tails follow the diode's current alone. A degenerated diode then converts at about gm/(1 + gm·R) and not at gm + gds. On the extracted ring the probe gives 3.037 mS against 3.052 mS from the devices' gm + gds, which moves every isum figure by 0.5%, for example vtoi_int from 42.85 to 42.64 pA/√Hz at 1 MHz (noise bench code of 628bb7e run stand-alone on the deck that `signoff sim signoff/catwalk.toml noise --corner tt` wrote, extracted ring, band 8, vint 0.873 V). The model bench's estimate moves from 21.24 to 21.14 ps (`signoff sim signoff/catwalk.toml model --corner tt` at commit 4f2c4f3, extracted ring). The resistors of a degenerated diode count in the isum diode's group.

Both searches were tried on two degenerated variants of the ring in `tests/cases/` (three diodes and twelve tails in ring_stage form, and the extraction with each of its 30 fingers given its own res_high_po to vss), each put in place of the ring in the same tt deck. The schematic variant's diode measures 0.8385 mS, against 0.840 mS from its devices' gm/(1 + (gm + gmbs)·R) at gm·R = 2.2, where gm + gds would have read 3.04 mS and overstated its current noise 3.6 times. Its isum diode falls to 7.8 pA/√Hz at 1 MHz, and the flat variant gives 7.9 pA/√Hz. These variants run the ring at 1.3 to 1.6 GHz at that band and are no design, only a test of the bench.

The noise bench prints each budgeted source's current noise at isum at 0.1, 1 and 10 MHz in pA/√Hz (for example `isum_vtoi_int_pa_1mhz`, `isum_diode_pa_1mhz`), and the project rows noise_vtoi_int, noise_vtoi_prop, noise_isum_diode, noise_band_dac and noise_bias hold the 1 MHz figures at tt to the architecture's noise budget (10, 8, 8, 10 and 4 pA/√Hz). The pump decks tie the proportional pump's vref to a quiet source, since vtoi_prop reads vp against vref and the bias block's noise on vref cancels in the loop. The pumping part counts for the on-time of each reference period (pfd_reset_delay_s × 50 MHz, 1.1% at tt), with the duty applied to white noise and its square to flicker.

The edge floor uses the integrated noise of each node at the operating point, with the drivers at a rail, which is kT/C of the node. We double it to cover the higher channel noise while a node switches, and stop the integral at 30 GHz, about the bandwidth of a 10 ps edge. Above that, the kit's gate and junction resistances leave a floor that a switching node never sees.

## Results

The estimate now meets the jitter row and its stretch row: 5.16 ps rms from 10 kHz to 25 MHz at 800 MHz and tt, against 12 ps (stretch 9 ps). It comes from the model bench at tt on commit f2ed765 (`signoff sim signoff/catwalk.toml model --corner tt`, extracted ring, the other blocks as schematics, N = 16, band 8, vint 0.851 V, ip_code 24, ii_code 8), and the CI run of 7101a08 (stock ngspice build, same circuits) printed the same 5.156 ps, the same figures by source within 0.01 ps, and the same current noise at isum at 1 MHz as the noise bench on commit 567c94d below (printed as 7.537, 5.209, 7.472, 4.685 and 3.119 pA/√Hz). Like every figure in this note it is an estimate from simulated sensitivities and device noise, not the jitter of a noiseless run.

The tail path was rebuilt so that the band DAC carries the ring's operating current and both converters push and pull around zero with a standing current of a few µA (band_dac, vtoi_int, vtoi_prop and ring notes). The current noise at isum by source, from the noise bench at tt on commit 567c94d (`signoff sim signoff/catwalk.toml noise --corner tt`, band 8, vint 0.851 V, 799.9 MHz), against the architecture's budget at 1 MHz and the first-cut figures of the CI run of 47267c7:

| Source | 0.1 MHz | 1 MHz | 10 MHz | Budget at 1 MHz | Before, 1 MHz |
|---|---|---|---|---|---|
| vtoi_int | 8.15 | 7.54 | 7.26 | 10 | 43 |
| vtoi_prop | 6.62 | 5.21 | 5.15 | 8 | 22 |
| isum diode | 11.29 | 7.47 | 7.13 | 8 | 27 |
| band DAC | 12.64 | 4.69 | 4.54 | 10 | 13 |
| bias | 5.95 | 3.12 | 0.83 | 4 | 7 |
| all five (rss) | 20.5 | 13.1 | 12.3 | 19 | 57 |

All figures are in pA/√Hz at isum. Each budget line is a row of the noise bench at tt (noise_vtoi_int, noise_vtoi_prop, noise_isum_diode, noise_band_dac and noise_bias). Below about 300 kHz the loop's integral path suppresses isum noise, so the larger figures at 0.1 MHz (the band DAC's filter resistors and the diode's flicker) cost little.

Jitter by source from the same model bench run (ps rms):

| Source | Group | Jitter |
|---|---|---|
| vtoi_int | pumps, R_P and converters | 2.42 |
| isum diode | tail path | 2.40 |
| tail mirror | tail path | 2.04 |
| ring stages | ring | 1.87 |
| vtoi_prop | pumps, R_P and converters | 1.68 |
| band DAC | tail path | 1.55 |
| R_P and the idle proportional pump | pumps, R_P and converters | 0.90 |
| bias | tail path | 0.83 |
| proportional pump while pumping | pumps, R_P and converters | 0.61 |
| integral pump while pumping | pumps, R_P and converters | 0.51 |
| PFD and divider edges | divider and PFD | 0.02 |
| total (rss) | | 5.16 |

By group it is tail path 3.61, pumps, R_P and converters 3.18, ring 1.87 and divider and PFD 0.02 ps. The loop's bandwidth in that run is 2.25 to 2.40 MHz over N = 10 to 16, so the result takes no credit from a wider loop. Before the rebuild the same bench gave 21.24 ps (CI run of 47267c7), and in between, with every block rebuilt but the codes of the old table, 5.44 ps (model bench at tt on commit 1434769).

What changed in each source:

- vtoi_int. The class-A cell copied a sink of a few µA 7 to 22 times into isum. The push-pull cell copies a class-AB core of ten units at (7 + band)/10, so its largest ratio is 2.2, and at vint = vmid each output carries only a few µA.
- vtoi_prop. The standing 75 µA is gone, and the output copies its class-AB pair 1:1.
- isum diode and tail mirror. Both are nfet_01v8_lvt units over 600 Ω of res_high_po. In the kit's models the lvt devices' flicker is far below the regular devices' (under 9% of the diode's noise at 1 MHz, against 85% before), and degeneration cuts the channel noise, so the diode fell from 27 to 7.5 pA/√Hz and the tail mirror from 5.1 to 2.0 ps.
- band DAC and bias. Every unit is a degenerated lvt pfet (g_m·R of 2.1), each reference carries four units, and the PTAT part sits inside the base reference behind its filter instead of in a sink on isum.

## First-cut runs

Every figure here is an estimate from simulated sensitivities and device noise on the schematics at tt. The noise came from `signoff sim signoff/catwalk.toml noise --corner tt`, which picked the band and vint for 800 MHz itself. noise.py used ip_code 13 and ii_code 3, the codes of the register block at N = 16. The loop parameters came from `benches/blocks.py` run on the branch before the noise changes, with two stand-ins because blocks.py fails on the present design. Its ring table skips the windows where the ring does not run (band 0 gives almost no band current with the PTAT sink), and its PFD run looks for the armed guard between 11 and 14 ns while the guard now cuts at 5 ns, so that threshold was written as 5 ns. The same parameters serve every run below, which leaves the loop at K_P/2π = 1.17 MHz, bandwidth 1.97 to 2.00 MHz and peaking 1.56 to 1.66 dB. The noise changes move g_mp by −2% and g_mi by −3%, which this leaves out.

| Run | Design | Band, vint | Jitter (ps rms) |
|---|---|---|---|
| 1 | branch as merged from the temperature work (first-cut noise) | 6, 0.920 V | 52.5 |
| 2 | band DAC, vtoi_int and vtoi_prop changed, first-cut ring | 7, 0.811 V | 28.4 |
| 3 | run 2 with the ring at L = 2 µm (diode W = 32 µm, tails W = 17 µm) | 7, 0.848 V | 31.6 |
| 4 | run 2 merged with the later temperature work, before vtoi_int's compensation | 6, 0.835 V | 29.2 |
| 5 | run 4 with vtoi_int's Miller compensation (this branch) | 6, 0.835 V | 26.9 |
| 6 | main before run 7's change (loop parameters of the last CI run) | 6, 0.835 V | 29.8 |
| 7 | run 6 with vtoi_int's reference four units wide, since reverted (same parameters as run 6) | 6, 0.835 V | 24.6 |

With the design-point codes that noise.py picks when none are given (ip_code 16, ii_code 2, 2.34 MHz bandwidth) run 1 gives 48.0 ps, run 2 gives 26.5 ps and run 5 gives 25.3 ps.

Runs 6 and 7 take the block figures of the last CI run at tt instead, which is the model bench's model_params.json at tt (K_P/2π 1.08 MHz, bandwidth 1.78 MHz, peaking 0.93 dB with the same codes). In run 7 vtoi_int's reference M14 and the sinks M17 and M18 carry four units of current and R1 is a quarter, so M17's and M14's noise reach isum at a quarter of the band ratio (the block's own note gives the sizes and figures). The tail current noise at isum falls from 51.7 to 41.7 pA/√Hz at 1 MHz and from 55.1 to 28.8 pA/√Hz at 10 MHz, and vtoi_int's own part from 37.2 to 21.0 and from 50.1 to 17.4 pA/√Hz. vtoi_int's jitter falls from 20.1 to 11.2 ps and the total from 29.8 to 24.6 ps. The parameter file still holds the one-unit cell's g_mi and converter dynamics. g_mi is unchanged within 0.1% at every corner, but the zero that C1 puts into the converter's response moves from about 3 MHz to about 13 MHz, and the estimate leaves that out. In run 7 the largest sources are the isum diode (12.3 ps), vtoi_prop (11.4 ps), vtoi_int (11.2 ps), the band DAC (9.0 ps), the bias (7.6 ps) and the tail mirror (7.2 ps). The change kept vtoi_int's DC figures and settling, but the temperature bench's vint search stopped at ff with it, on two tuning runs only 0.2 mV apart whose frequencies differ by less than the runs resolve. So the cell went back to one unit. The search is mended since, and the four-unit cell now passes the temperature bench at every corner, but the model bench's converter fit refuses its response (vtoi_int notes), so it is still out of the design.

By source (ps rms):

| Source | Group | Run 1 | Run 2 | Run 3 | Run 4 | Run 5 |
|---|---|---|---|---|---|---|
| vtoi_int | pumps, R_P and converters | 28.98 | 17.69 | 17.68 | 17.20 | 18.86 |
| bias | tail path | 28.12 | 4.97 | 4.94 | 5.13 | 5.13 |
| band DAC | tail path | 24.78 | 6.99 | 6.95 | 7.03 | 7.03 |
| vtoi_prop | pumps, R_P and converters | 18.03 | 10.14 | 10.10 | 10.40 | 10.40 |
| isum diode | tail path | 11.18 | 11.12 | 7.16 | 11.18 | 11.18 |
| tail mirror | tail path | 6.85 | 9.71 | 13.22 | 6.39 | 6.85 |
| ring stages | ring | 2.61 | 9.88 | 16.83 | 14.29 | 2.43 |
| R_P and idle cp_prop | pumps, R_P and converters | 1.32 | 1.32 | 1.32 | 1.32 | 1.32 |
| cp_int pumping | pumps, R_P and converters | 1.31 | 1.36 | 1.36 | 1.31 | 1.31 |
| cp_prop pumping | pumps, R_P and converters | 0.69 | 0.70 | 0.70 | 0.69 | 0.69 |
| PFD and divider edges | divider and PFD | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 |
| total (rss) | | 52.46 | 28.44 | 31.63 | 29.22 | 26.86 |

The filters cut the bias and the band DAC by a factor of four to six, and vtoi_int and vtoi_prop by 1.5 to 1.8. The ring stage and tail mirror figures of runs 2 to 4 are not trustworthy, because vtoi_int oscillated while the ring was kicked (see below). Run 5 has the compensation and gives the first-cut ring's figures again (sensitivity 1.53 ps/fC rms on outp). The ring itself is unchanged between runs 1, 2, 4 and 5.

The branch of run 4 (before the compensation) was also run at ss and ff, with the loop parameters from blocks.py on the same design at that corner (the same two stand-ins, and at ss two ring windows whose frequency did not rise with isum left out).

| Corner | Band, vint | vtoi_int | vtoi_prop | isum diode | band DAC | bias | tail mirror | ring stages | Total (ps rms) |
|---|---|---|---|---|---|---|---|---|---|
| ss | 7, 0.796 V | 18.28 | 10.11 | 9.08 | 6.40 | 4.07 | 7.43 | 4.17 | 25.56 |
| ff | 4, 0.865 V | 15.70 | 11.38 | 12.64 | 7.42 | 5.81 | 64.04 | 240.31 | 249.96 |

At ff the kicked ring's sensitivity came out at 49.5 ps/fC rms on outp (2.3 at ss), so the ff ring and tail mirror figures only show how strongly vtoi_int oscillates there. The tail-path sources agree with tt within 20%.

![Phase noise by source at tt](../plots/phase_noise.png)

The plot is written by `doc/plots/phase_noise.py` from the CI run that its caption names.

## What the changes were

The current into isum carried 111 pA/√Hz at 1 MHz in run 1 and 52 pA/√Hz in run 2. Every change adds a filter to a bias gate or lengthens a device, and none of them touches a signal path. Each block's own note gives its cause, its fix and its bench figures before and after.

| Block | Change | Pole added |
|---|---|---|
| band_dac | R2 and R3 at L = 300 µm (about 270 kΩ), C1 and C4 at 60 × 60 µm MIM (about 7.2 pF) | unit gate and PTAT sink gate near 80 kHz (were 730 kHz and 1.3 MHz) |
| vtoi_int | R4 (270 kΩ) and C4 (7.2 pF) between M16 and the gates of M17 and M18, and M16 to M18 at W = 6 µm, L = 4 µm | quiescent sink gate near 80 kHz |
| vtoi_prop | RG (270 kΩ) and CG (7.2 pF) between MREF and the gates of MNB and MOFS, MREF, MNB and MOFS at L = 2 µm, MCN1 and MCS1 at W = 8 µm, L = 2 µm | offset and follower bias gate near 80 kHz. The copy node pole (MCN1, far above 28 MHz) moves down by about half |

The 80 kHz poles carry no loop signal, so the proportional path from vp to isum and the integral path keep their poles. They do slow the bias start, with time constants of about 2 µs, which the lock-time budget's 1 µs for bias and reset does not cover yet.

## Why the first cut missed the jitter row

Run 5 is at 26.9 ps against the 12 ps row. What limits it, largest first:

- vtoi_int (18.9 ps). M17's channel noise, mostly thermal, and M14's reach isum multiplied by the unit's output ratio (7 + band, 13 at band 6). In the tail run M17 alone gives 27 pA/√Hz at isum from 4 to 20 MHz. A longer M17 runs out of room at vint = 0.4 V, and degeneration needs more than 12 kΩ before its resistor is quieter than the device. The fix is a smaller ratio with more current in the unit, which belongs to the block's current mix. Run 7 did this with four units of current in the reference, which halves M17's and M14's part and brings vtoi_int to 11.2 ps for 0.17 mW more at tt. It is reverted until the temperature bench can run with it. A pole in the integral path does not help. In the model with run 2's noise, a pole at 2 MHz on the vtoi_int path cuts its part to 15.3 ps but narrows the loop to 1.71 MHz, and the total only falls to 28.15 ps.
- isum diode (11.1 ps). Its flicker (84% of its noise at 1 MHz) needs a longer channel, which is run 3. That moves the ring's curve because the first cut's L = 1 µm tails carry well under four times the diode current. The ring's own note gives the attempts.
- vtoi_prop (10.4 ps). What is left is the copy pair, MOFS and the follower devices at 4 to 10 pA/√Hz each.
- The band DAC (7.0 ps), now led by the PTAT sink M32 (9 pA/√Hz at isum at 1 MHz) and the thermal noise of R2 and R3, the tail mirror (6.9 ps) and the bias (5.1 ps), which still reaches isum below the 80 kHz corners.

The model bench now prints the figure itself. At tt it gives 25.06 ps, with the controller's band and codes at N = 16 (band 6, ip_code 17, ii_code 5, the model's bandwidth 2.26 MHz and the loop equations' 2.60 MHz), from noise_blocks run inside the bench on the present blocks (model bench run at tt on the merged resonant-converter branch, schematic). By source it is vtoi_int 17.9, isum diode 10.1, vtoi_prop 9.6, band DAC 6.7, tail mirror 6.1, bias 5.1 and ring stages 2.2 ps.

Two checks show how far the row is. First, a white current noise at isum alone, in the same loop, gives 4.4 ps for every 10 pA/√Hz, so 12 ps allows about 27 pA/√Hz for every source together, against the 52 pA/√Hz at 1 MHz (55 at 10 MHz) that the tail path carries now. Second, a wider loop only helps a little. With the same noise and parameters, raising the codes at N = 16 gives:

| ip_code, ii_code | Bandwidth, loop equations (MHz) | Peaking (dB) | Jitter (ps) |
|---|---|---|---|
| 17, 5 (present table) | 2.60 | 0.95 | 25.06 |
| 20, 6 | 3.24 | 0.87 | 23.17 |
| 24, 7 | 4.09 | 0.78 | 21.53 |
| 28, 8 | 4.90 | 0.78 | 20.42 |

The bandwidth row ends at 4 MHz at every corner and N, and the model at ss already runs up to 13% above tt (2.54 against 2.26 MHz), so this is worth about 3 ps at most. The tail path has to come down about twofold at the same current. The architecture books it at 3.5 ps with high-overdrive devices, and each source above is a copy multiplied by a ratio of 7 to 22 from a reference of a few microamperes. The cure is a tail path built from fewer, larger-current references (run 7 shows the effect for vtoi_int), the isum diode at a longer channel with the ring's tails to match (run 3), and vtoi_prop's copy pair and follower at more current. Each of these moves the ring's curve or the power, so they belong with the drawn ring, when the bands and the loop are set again. None of them is in the design yet.

## vtoi_int oscillated at about 39 MHz

The kick run assumes that the chain holds still apart from the kicks. Run 2's sensitivity came out larger and ragged (rms 1.93 ps/fC on outp against 1.55 ps/fC in run 1, with neighbouring kicks of opposite sign up to 13 ps/fC on tailp), so we reran its kick deck with every kick at zero charge. The fit then still found steps of 1.46 ps rms, against 0.26 ps rms for the same test on run 1. The cycle mean of vtoi_int's force and forcemid nodes grows at about 39 MHz in both. In run 1 it doubles about every 55 ns (1.2 mV peak to peak after 330 ns), and with the vtoi_int change of run 2 about every 45 ns (8.7 mV). The ring's period follows it.

We tried three variants of vtoi_int in that deck (same stand-alone ngspice, 330 ns):

| Variant | Growth of force, first to last sixth |
|---|---|
| first-cut sinks, no filter (run 1) | 0.044 to 0.99 mV |
| filter, first-cut sinks | 0.072 to 2.06 mV |
| long sinks, no filter | 0.067 to 2.20 mV |
| filter and long sinks (run 2) | 0.096 to 6.84 mV |
| run 2 with the amplifiers' C1 and C2 at 40 × 40 µm | 0.020 to 0.13 mV |

The oscillation predates the noise changes, and four times the compensation capacitance slows it without stopping it. The Miller compensation with a nulling resistor that vtoi_int has now stops it, and run 5 has it. vtoi_int_settle gives a force swing of 4.9 × 10⁻⁶ mV at tt with the long, filtered sinks (2.4 × 10⁻⁶ mV without them), 2.7 × 10⁻⁶ mV at ss and 5.5 × 10⁻⁶ mV at ff. A kick run with zero charge is a quick check that the chain holds still, and we would add it to the noise bench.

## The kicked run stopped after the compensation

With vtoi_int's Miller compensation in place, the ring_kicks transient of the model bench at tt
stopped at 246 ns with "timestep too small" at the source of a vtoi_int sink (model bench run at tt on
the merged blocks, schematic). The same deck with `rshunt=1e12` and with gear integration both ran
to the end. We kept trap and added the 1 TΩ shunt, as the loop bench has, to the free and the kicked
run alike so that the two still differ only by the kicks.

That did not hold. In the CI run of the same code the model bench at tt chose another band and vint,
so the kicks fell elsewhere, and the kicked run stopped at 245.955 ns, exactly where kick 35 (on a
stage's tail node) begins. The same deck stopped there with the shunt, without it, and with gear
integration, each time naming another node in the band DAC or vtoi_int.

The cause was the kick's own corners. The kick times were written to 0.1 ps and fell a fraction of the
5 ps step off the time grid. Rerunning the failing deck with every kick moved onto a whole step (and,
separately, onto a whole picosecond) ran to the end, and the unchanged deck stopped at 245.955 ns again
(stand-alone ngspice on the CI run's deck, tt). `kick_schedule` now starts every kick on a whole step,
and the model bench prints jitter_ps at tt again (25.0 ps, see the results).

## Limits of the method

- The sensitivity is sampled at 24 phases a node and interpolated linearly. A repeat of the tt kicks at 2 fC gave an rms sensitivity 2% (outp) and 3% (tailp) higher and a mean 6% and 5% higher, so the 1 fC kicks are close to linear. Single kicks differed by up to 0.3 ps/fC between the two runs.
- The n side's sensitivity comes from the p side by symmetry, and only the first stage is simulated (times three).
- The tail path is taken at the chain's DC operating point with the ring at its DC point. Its noise is converted at low frequency, so the stage tails' cyclostationary sampling of it is left out.
- A device's white noise is read at the top of the grid (1 GHz). With source degeneration the source node's capacitance bypasses part of the resistor there. In the schematic variant above a tail device's white density at 1 GHz was twice its value at 10 MHz, while its resistor's changed by 3%, so the tail mirror of a degenerated ring is read on the high side.
- The edge floor is a kT/C model on three nodes, not a simulation of every gate on the path. Its operating point comes from a 100 ns transient, because the divider's dynamic nodes defeat gmin and source stepping. At ss that point gave kT/C up to twice what the default 10 µs transient operating point gave (which took five minutes), so the floor is good to a factor of about 1.4 in time, which hardly matters at 0.06 ps or less.

## Running it

`signoff sim signoff/catwalk.toml noise --corner tt --out DIR` runs the noise bench at one corner. It finds the band and vint for 800 MHz by the loop bench's tuning runs, or takes `--band` and `--vint`, and writes `noise_figures.json` in its run folder. The runs above took 5 to 6 minutes each at tt on a shared machine. The first-cut runs took 251 s at tt, 223 s at ss and 240 s at ff, of which the tuning runs took 34 to 44 s, the kicks 100 to 110 s and the divider and PFD transient 60 to 90 s. The model bench calls `noise_blocks.measure_blocks(folder, header, cells, vdd, band, vint, ip_code, ii_code, run)` and then `noise.jitter(parameters, figures, n_div, band, ip_code, ii_code)`, and prints jitter_ps with the jitter of each group and each source (for example `jitter_tail_path_ps`, `jitter_vtoi_int_ps`), which no row judges. The table by source is printed by `python3 model/noise.py PARAMETERS.json FIGURES.json --n 16 --band 5 --ip-code 13 --ii-code 3`.

## On the drawn ring

The extracted ring has 0.84 to 0.87 of the schematic ring's gain, so the same current noise at isum makes less frequency noise, and the loop was designed again for it at K_P/2π = 1.6 MHz and ζ = 1.2 (logic notes). The model bench at tt on the extracted ring (signoff sim, band 8, ip_code 23, ii_code 7, the loop equations' bandwidth 3.06 MHz) gives 21.24 ps, still above 12 ps. By source it is vtoi_int 16.09, isum diode 8.14, vtoi_prop 7.27, band DAC 5.24, tail mirror 5.12, bias 3.81 and ring stages 1.86 ps. With the first codes on the extracted ring (K_P/2π 1.4 MHz, ζ 1.3, ip_code 20, ii_code 5, before the PTAT sink was widened) the same bench gave 23.07 ps. The first model bench on the extracted ring stopped in its noise runs (ngspice: no such vector xchain.xring.x1.tailn), because the extraction is flat and names the stage's inner nets x1_tailp and x1_tailn, and it has no ring_stage subcircuit whose devices the device-noise run could take. The noise runs now find the first stage and the isum diode in the flat netlist by their nets (`noise_blocks.ring_names`): a first-stage device is one whose drain or source is a first-stage output or tail, and a diode is one whose gate and one other terminal are isum.
