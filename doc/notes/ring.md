# ring design notes

The ring is three pseudo-differential current-starved stages. Each half stage is a starved inverter (a pull-up, and a switch above its tail), and a weak latch between the two halves keeps them in antiphase. isum enters a diode-connected reference, and the six tails (two per stage) mirror it at 1:4, so that the frequency follows the current that the band DAC and the converters put into isum.

## Tail mirror and isum diode

The diode and the tails are built from one unit, an nfet_01v8_lvt of 20/1 (nf 2) with its own res_high_po of 1.41 × 1.4 µm (600 Ω) from its source to vss. The diode holds three units and each half stage two, so the mirror is 1:4 and every unit sees the same current density and the same drop across its resistor. The units of one diode or one half stage share their source node, so the diode's resistors make 200 Ω and each tail's 300 Ω.

We chose each part for the following reasons.
- lvt, because its flicker in the kit's models is far below the standard device's. At L = 1 µm flicker is under a tenth of the diode's noise at 1 MHz, and the low threshold leaves room for the resistors under the headroom limit at isum.
- L = 1 µm and W = 20 µm a unit. The noise for a given V(isum) depends on W/L, but the ring's frequency at a given isum rises with the tail's width (see the failures below). A longer channel at the same W/L would need 40 µm units, which run the ring on 60% more current.
- 600 Ω a unit. g_m·R is about 0.7 at 150 µA a unit, which takes the device noise down about threefold for 90 mV of drop. It leaves 41 mV below the 1.0 V limit at ss, and 675 Ω would leave about 15 mV.
- Switches of 21/0.3 and pull-ups of 12/0.2 (were 11 and 16.5). The degenerated tails push more charge per cycle than the old ones, and the wider switch loads each output so that 800 MHz again needs about the old isum, with the same K_I there. The smaller pull-up saves ring current at the same frequency.
- Latch pull-ups of 0.9/0.2 (were 1.2). With the smaller pull-ups, 1.2 µm fought the starved fall and slowed the ring near 100 µA. The latch pull-downs stay at 1.5/0.3.

### Headroom at isum

The band DAC and the converters source isum through PMOS devices, so V(isum) must stay below 1.05 V at 800 µA (tt), 1.0 V at 650 µA (ss, 125 C) and 1.15 V at 1000 µA (ff, −40 C). The diode sets V(isum) alone, since the tails' gates draw no current. The table is the DC operating point of the extracted ring of commit 7fdc7b0 fed by a current source (our own deck, each corner at its supply and temperature). The three limit points are in bold.

| isum (µA) | 100 | 200 | 300 | 400 | 460 | 500 | 600 | 650 | 800 | 1000 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.597 | 0.673 | 0.734 | 0.788 | 0.819 | 0.839 | 0.886 | 0.909 | **0.976** | 1.061 |
| ss, 1.71 V, 125 C | 0.584 | 0.673 | 0.746 | 0.812 | 0.849 | 0.873 | 0.931 | **0.959** | 1.041 | 1.144 |
| ff, 1.89 V, −40 C | 0.604 | 0.668 | 0.719 | 0.765 | 0.790 | 0.807 | 0.847 | 0.866 | 0.922 | **0.993** |

The old diode (nfet_01v8 48/1, no resistor) gave 0.835 and 0.947 V at 400 and 800 µA at tt, 0.927 V at ss and 0.961 V at ff at the limit points (the same deck on its schematic devices). The tails need more drain voltage than before, about 0.3 V at 460 µA (90 mV across the resistor plus a V_dsat of 0.2 V), and the wider switches leave it to them.

### Noise at 1 MHz

The diode's figure is the equivalent noise current at isum, the input-referred noise of a `.noise` run with the current source at isum as input, so it includes the resistors and matches the noise bench's isum diode line for the old diode (26.8 against 27 pA/√Hz). The tail figure is the noise current of one half stage's tail, its gate held at V(isum) of the diode and its drain at 0.4 V, from the same kind of deck on schematic devices. Both at tt, 27 C.

| Figure at 1 MHz | Old ring (312c583) | New ring (7fdc7b0) | Ratio |
|---|---|---|---|
| isum diode with its resistors, at the 800 MHz point (405 and 460 µA), extracted | 26.76 pA/√Hz (85% flicker) | 7.53 pA/√Hz (9% flicker) | 0.28 |
| isum diode at 405 µA, extracted | 26.76 pA/√Hz | 7.35 pA/√Hz | 0.27 |
| one tail side at the 800 MHz point (261 and 297 µA), schematic devices | 19.7 pA/√Hz (83% flicker) | 6.02 pA/√Hz (9% flicker) | 0.31 |

About 31% of the new diode's noise comes from its resistors. At ss (125 C) the diode gives 8.12 pA/√Hz and at ff 7.17 pA/√Hz at 460 µA (extracted). The budget line of the isum diode is 8 pA/√Hz at tt, and the tail mirror's 5.1 ps in the jitter estimate should fall roughly in the tails' ratio, to about 1.6 ps, since K_I at 800 MHz is about the same. That estimate waits for the noise bench (see below).

### Frequency against isum

ring_tune at each corner, extracted ring from `signoff run signoff/ring.toml` at commit 7fdc7b0, schematic from `signoff sim signoff/ring.toml ring_tune --schematic` at the same commit (MHz):

| Corner | 100 µA | 150 µA | 250 µA | 360 µA | 500 µA | 650 µA | 750 µA | K_I at 360 µA (MHz/µA) |
|---|---|---|---|---|---|---|---|---|
| tt, extracted / schematic | 148 / 189 | 273 / 348 | 469 / 588 | 651 / 811 | 856 / 1062 | 1045 / 1287 | 1146 / 1404 | 1.560 / 1.908 |
| ss, extracted / schematic | 311 / 418 | 418 / 545 | 602 / 765 | 773 / 966 | 949 / 1169 | 1077 / 1308 | 1129 / 1362 | 1.422 / 1.664 |
| ff, extracted / schematic | 101 / 122 | 200 / 251 | 395 / 491 | 582 / 721 | 798 / 988 | 1011 / 1251 | 1143 / 1412 | 1.611 / 1.988 |

The old extracted ring gave 149, 300, 539, 734, 938 and 1229 MHz at 100, 150, 250, 360, 500 and 750 µA at tt, with K_I 1.603 MHz/µA. The new curve is lower in the middle and about as steep, so the band DAC must be trimmed to it. With the chain at band 15 and vint 1.3 V (ring_reach, at least 880 MHz) the extracted ring runs at 1164.2 MHz on 770.5 µA (tt), 1038.5 MHz on 596.5 µA (ss) and 1386.4 MHz on 967.1 µA (ff), against 1250.7, 1128.0 and 1461.4 MHz before.

At the 800 MHz point at tt the two rings compare as follows (extracted rings with their d2c load, our own transient deck, 10 cycles after 20 ns):

| At 800 MHz, tt | Old ring | New ring |
|---|---|---|
| isum | 402.5 µA | 459.5 µA (+14%) |
| ring supply current | 793 µA | 905 µA |
| ring and isum power | 2.15 mW | 2.46 mW |
| K_I | 1.50 MHz/µA | 1.42 MHz/µA |
| V(isum) | 0.83 V | 0.82 V |

The IP gains about 0.3 mW, against the 13 mW that the power budget allows at tt.

### Other benches on this ring

The main configuration's benches that run the extracted ring, each under `signoff sim signoff/catwalk.toml BENCH --corner C` at commit 7fdc7b0, the other blocks as committed then:

| Bench | Row | tt | ss | ff | Before (CI run of cc1f843) |
|---|---|---|---|---|---|
| range | range_low (at most 500 MHz) | 181.4 MHz | 173.7 MHz | 243.8 MHz | 179.7, 101.4, 259.6 MHz |
| range | range_high (at least 800 MHz) | 1163.7 MHz | 1038.0 MHz | 1385.8 MHz | 1250.0, 1127.5, 1460.8 MHz |
| range | band_overlap (at least 10%) | 79.6% | 80.8% | 77.1% | 76.95, 54.11, 76.64% |
| temperature | temperature_hold (at least 0.05 V) | 0.272 to 0.325 V | 0.077 to 0.250 V | 0.233 to 0.278 V | 0.290 to 0.358, 0.108 to 0.224, 0.179 to 0.287 V |
| spine, 8 mismatch samples | duty (43 to 57%) | 49.00 to 51.24% | 48.62 to 52.18% | 47.52 to 49.25% | 49.48 to 51.16, 49.14 to 52.21, 47.84 to 49.78% |
| d2c_duty | (no row) | 49.85%, 50.27% at the top | 49.91%, 50.49% | 49.79%, 49.91% | |

At tt the chain then reached 800 MHz at vmid with band 10 or 11 instead of 8 (spine bench). The band DAC was trimmed to the new ring afterwards, and 800 MHz at tt now falls on band 8 at vmid (band_dac and temperature notes, where the temperature margins on the trimmed chain are 0.147 V or more at every corner).

## Degenerated tails ran the ring fast and steep

Our first degenerated mirrors kept the ring's devices and only changed the units, and every one ran the ring much faster at a given isum. With lvt units of 64/1 and 750 Ω the schematic ring gave 1877 MHz at 360 µA against 906 MHz (tt, own deck), and drew 1281 µA from its supply against 719 µA. Two effects add up. A tail's gate-source capacitance holds its source near its gate's potential for some tens of picoseconds, so at the start of each fall the degeneration is bypassed and the tail passes more than its mirrored current. With 16/1 standard units and 225 Ω a side, the tail peaked at 157 µA a unit where the mirror gives 120 µA. Wide tails also never empty their node between two falls, so they conduct through the whole cycle instead of about half of it, and the ring current rises from twice isum to nearly four times.

We kept the units at 20 µm, which still lets the tail node empty, and loaded each output with a wider switch (21 µm) so that 800 MHz needs about the old isum again. The steeper curve that the wider switch alone gave (K_I 2.2 against 1.9 MHz/µA at 360 µA, schematic) came back down once the switches were wide enough and the pull-ups smaller.

## Wider switches slowed the ring near 100 µA

With 21 µm switches, 12 µm pull-ups and the old 1.2 µm latch pull-ups, the schematic ring ran at 128 MHz at 100 µA at tt and 98 MHz at ff (own deck), against 192 and 146 MHz for the old ring. The latch pull-up, which is not starved, fights the starved fall hardest at low current, and against a smaller main pull-up it weighs more. We cut it to 0.9 µm, in step with the main pull-up, and the ring gives 189 and 122 MHz there (ring_tune, schematic). The halves still run in antiphase with mismatch (duty rows above).

## A longer channel costs ring current

We also tried the long-channel mirror, units of 40/2 with 600 Ω, whose W/L matches the 20/1 units. Its diode gives 7.25 pA/√Hz at 405 µA and 0.956 V at 800 µA at tt, much as the 20/1 diode does. Its tails never empty their node, and even with 32 µm switches the ring needed 1153 µA of supply current at 360 µA of isum to reach 984 MHz (schematic, tt), against 719 µA for the old ring. We did not use it.

## The noise bench stops on the degenerated ring

`signoff sim signoff/catwalk.toml noise --corner tt` at commit 7fdc7b0 stops with "ring device x5 reaches a net outside the first stage: x1_tailp isum x1_sourcep vss". The bench reads the first stage from its nets, and the tails' sources (x1_sourcep, x1_sourcen in the extraction, sourcep and sourcen in the schematic) and their resistors are new. It also reads the diode's conductance as the g_m and g_ds of nfet_01v8 devices, while the diode is now lvt and its conductance at isum is about 1/(R + 1/g_m), and it counts only MOS devices in the isum diode group, while the resistors (the diode's source node is degen) are part of it. The model bench uses the same code and stops too. The fix belongs in the noise bench, and until then the figures above come from our own decks.

## Switches limiting the current

The first stage had 2 µm switches under 10 µm tail units. Above about 360 µA of isum the tail node sat below 0.2 V, the tails were in triode and the switches set the current, so the frequency flattened at 1.1 GHz. We made the switches 11 µm (L = 0.3 µm) and the pull-ups 16.5 µm (L = 0.2 µm), which kept the tails in saturation up to 750 µA and set the frequency by isum again. The degenerated tails later took the switches to 21 µm and the pull-ups to 12 µm (see above).

## Latch pull-up bending the curve

The latch pull-ups are not starved. At 2 µm they fought the starved fall at low isum, the curve took an S shape (about 1.4 MHz/µA near 100 µA and 3.2 MHz/µA near 200 µA), and the ring ran at only 138 MHz at 100 µA. At 1.2 µm the curve was close to a straight line with an offset, and the two halves still ran in antiphase at every corner (the d2c duty stayed within 0.7% of 50%). With the smaller pull-ups of the degenerated ring it is 0.9 µm.

## Longer isum diode and tails moved the curve

The isum diode gave 11.2 ps of the jitter estimate at tt, 84% of its noise at 1 MHz being flicker. We tried L = 2 µm for the diode and the stage tails at the same W/L (W = 32 µm), which cuts their flicker power to a quarter. The schematic was left at L = 1 µm, because the curve moved too far. ring_tune at tt gave:

| Frequency (MHz) at isum (µA) | 100 | 150 | 250 | 360 | 500 | 750 | K_I (MHz/µA) |
|---|---|---|---|---|---|---|---|
| first cut, L = 1 µm | 175 | 341 | 600 | 816 | 1043 | 1364 | 1.780 |
| diode and tails W = 32 µm, L = 2 µm | 653 | 876 | 1250 | 1583 | 1902 | 2219 | 2.676 |
| diode W = 32 µm, tails W = 16 µm, L = 2 µm | under six cycles | 116 | 546 | 738 | 951 | 1270 | 1.633 |
| diode W = 32 µm, tails W = 17 µm, L = 2 µm | under six cycles | 381 | 603 | 802 | 1025 | 1356 | 1.708 |

At the same W/L the L = 2 µm tails carry almost twice the current, which says that the L = 1 µm tails run well below four times the diode current. With W = 17 µm tails the curve is within 2% from 250 to 750 µA, but at 100 µA the bench saw fewer than six cycles in its 60 ns window (the first cut ran at 175 MHz there), and the noise run with it (run 3 of the noise notes) gave the diode 7.2 ps while the ring's own figures could not be judged. The same ring on the compensated vtoi_int could not be judged either, because that noise run stopped in its kick transient (ngspice timestep too small at vtoi_int's steer2 node at 329 ns). A longer diode needs the tails resized and the start at low current checked at every corner. The degenerated lvt units above took the diode's noise down instead.

## Drawn ring

The ring is drawn by `layout/ring.tcl` in Magic's Tcl (`make ring-gds` writes `build/gds/ring.gds`). The script paints the device layers itself, so every coordinate is in the script. Poly runs vertically and each device's fingers join in a poly bar with its contact on one side. From the bottom up there are the resistor row, the tail row, the input row, a channel of six metal2 tracks, and the load row under the vdd rail in its n-well. The isum diode (six lvt fingers of 10/1) sits at the left of the tail row with its three resistors below it. Each half stage has its two resistors under its tail, between a metal1 bar that joins the tail's sources and the vss rail. Each stage is drawn as its p half, and the n half is the mirror image about the stage's centre line, so both sides of a pair see the same wiring. A substrate ring runs round the block, with tap columns between the stages up to the input row, and the n-well has its own tap strip under the vdd rail. Ports are labelled on metal1 (vdd, vss) and metal2 (isum, outp, outn).

The resistors copy the kit's generator for res_high_po at 1.41 µm (a 2.16 µm contact head at each end of the body), and Magic reports the body 0.16 µm longer than drawn, so a 1.24 µm body extracts as L = 1.4 µm. Magic names the device sky130_fd_pr__res_high_po_1p41, so the schematic uses the kit's symbol of that name, and netgen then matches the two. The lvt channels are painted as nfetlvt, from which Magic writes the LVTN layer.

signoff's own DRC (the kit's KLayout deck and Magic's full rules) and LVS passed on the first drawing of the ring. The extraction (capacitance only) is what every bench that names the ring simulates, and the schematic carries no estimated loads.

| Drawn ring (signoff run of signoff/ring.toml, commit 7fdc7b0) | Now | Before (312c583) |
|---|---|---|
| Size | 47.33 µm × 34.95 µm drawn, 1674.8 µm² by signoff's bounding box (47.58 × 35.2 µm with the implants) | 1367.9 µm² (47.58 × 28.75 µm) |
| Devices | 84 MOS fingers and 15 resistors | 72 fingers |
| Wiring capacitance (signoff pex) | 215.3 fF | 185.6 fF |
| Wiring on each stage output | 14.5 to 18.4 fF | 13 to 17 fF |
| Wiring on isum | 53.9 fF | |

![Drawn ring](../plots/ring_layout.png)

### Via enclosure at the latch pull-up

In the first drawing of the degenerated ring, the latch pull-up moved right (to 3.5 µm from the half stage's edge) to line up with its pull-down, and the metal2 bus under the load row still ended at 3.85 µm. Both DRC decks refused the via on the pull-up's drain (KLayout m2.5, six places, and Magic met2.5, 72 edges). The bus now runs to 4.4 µm, like the input row's output bus.

### Channel tracks coupled the outputs

In the first drawing every channel track ran the full width of the block, and the tracks were in stage order, so the two outputs of a stage lay side by side for 45 µm. The extraction put 4.8 fF between outp and outn of each stage and about 20 fF on every output, and the ring ran at 1121 MHz at band 15 with vint at 1.3 V at tt (signoff run of signoff/ring.toml on that drawing). Two changes followed. Each track now runs only between the vias that it meets, and the tracks are ordered by phase (1p, 2n, 3p, 1n, 2p, 3n), so neighbouring tracks are 60 degrees apart and no track lies beside its own complement. The same point then ran at 1266 MHz, and the output nets carried 13 to 17 fF in all (`signoff extract signoff/ring.toml ring`).

### Extracted against schematic

The extracted ring runs at 0.74 to 0.83 of the bare schematic (table in the section on frequency against isum), lowest at small currents, where the fixed wiring capacitance weighs most, and K_I at 360 µA is 0.81 to 0.85 of the schematic's. The old ring gave the same spread of ratios on its drawing.

## ring_tune run time

ring_tune holds nine bare rings and five whole chains in one transient, so every step solves all fourteen oscillators, and the step is set by whichever of them is switching. It ran 100 ns at 15 ps and took 1089, 913 and 1401 s of analysis at tt, ss and ff in the CI run of 42dc4ce. The transient now stops at 60 ns. Each frequency is read after 20 ns of start-up in place of 40 ns, over ten cycles as before, five at 150 µA, and three in place of five at 100 µA, which is the slowest ring (119 MHz at ff). The means of the tail and ring currents and the isum node run over 30 to 60 ns in place of 60 to 100 ns.

We checked that nothing moves beyond its own noise. The runs at tt and ff below carried extra measures that read each frequency after 15 and 25 ns as well, and each mean over 20 to 50, 25 to 55 and 40 to 60 ns, and those readings spread as far as the change from the old windows did. The figures against the CI run of 42dc4ce, extracted ring (`signoff sim signoff/ring.toml ring_tune --corner C`):

| Figure | tt, old | tt, new | ff, old | ff, new | Spread of the extra windows |
|---|---|---|---|---|---|
| f_mhz_i100 | 149.188 | 149.186 | 119.214 | 119.213 | 20 ppm |
| f_mhz_i360 | 733.650 | 733.652 | 662.848 | 662.851 | 3 ppm |
| f_mhz_i750 | 1229.18 | 1229.22 | 1220.13 | 1220.18 | 82 ppm |
| f_mhz_band00 | 339.423 | 339.424 | 422.072 | 422.058 | 36 ppm |
| f_mhz_band15 | 1064.57 | 1064.55 | 1263.28 | 1263.32 | 119 ppm |
| f_top_mhz | 1250.58 | 1250.69 | 1461.46 | 1461.36 | 64 ppm |
| isum_top_ua | 771.300 | 771.284 | 968.018 | 968.049 | 66 ppm |
| k_i_mhz_per_ua | 1.6041 | 1.6043 | 1.76114 | 1.7619 | |
| v_isum_i360 | 0.820445 | 0.820450 | 0.817628 | 0.817641 | 19 ppm |
| i_ring_ua_i360 | 730.328 | 730.510 | 741.282 | 741.547 | 892 ppm |

Every other frequency moved by 100 ppm or less (f_mhz_band10 at ff by 97 ppm, whose extra windows spread by 97 ppm), and every other mean by 200 ppm or less (isum_ua_band15 at tt by 197 ppm, or 0.12 µA, whose extra windows spread by 105 ppm). k_i_mhz_per_ua is the difference of the rings at 380 and 340 µA over 40 µA, so a 30 ppm change of either frequency, the spread that f_mhz_i340 shows at ff, moves it by about 300 ppm. The ring current at 360 µA carries the ring's supply ripple, and its mean moves by up to 900 ppm from one 30 ns window to another.

At ss the committed deck ran without the extra measures. f_top_mhz read 1127.98 against 1127.99 MHz, no other frequency moved by more than 25 ppm, k_i_mhz_per_ua read 1.37132 against 1.3712, the means moved by 209 ppm or less (isum_ua_band00, 0.02 µA), and i_ring_ua_i360 by 513 ppm.

The 60 ns run took 718, 573 and 954 s of analysis at tt, ss and ff, against 1089, 913 and 1401 s. The machine was more loaded for the new runs, which took 166, 141 and 199 ms a time step against 151, 134 and 175 ms in CI, so on the CI machine the cut is about 40%, in step with the 4320, 4077 and 4805 time steps against 7199, 6791 and 8006.

The 15 ps step gives 50 steps a cycle up to 1.33 GHz, so f_top_mhz at ff (1461 MHz) is read at 46 steps a cycle, which is below the 50 that we hold frequency runs to. The cut left the step as it was.

Running each oscillator in a transient of its own would cut much further. Alone at tt, the ring at 360 µA took 5.6 s of analysis for the 60 ns and the chain at band 15 took 16.0 s, so the fourteen would take about 160 s against 718 s together. A plain deck can't do that on this kit, though. We tried `.if` blocks chosen by a parameter, with alterparam and reset between the runs, and ngspice 45 then stops while reading the kit's models (Undefined parameter [rrdl], [cp1f] and so on), even for a deck that holds a single resistor under `.if`. It would take a command bench that writes one deck for each oscillator.

On the degenerated ring (commit 7fdc7b0) the analysis took 27, 26 and 39 s at tt, ss and ff with the default ngspice build, and 257 s at tt with the stock build (FARM_NGSPICE=0).
