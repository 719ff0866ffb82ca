# ring design notes

## Switches limiting the current

The first stage had 2 µm switches under 10 µm tail units. Above about 360 µA of isum the tail node sat below 0.2 V, the tails were in triode and the switches set the current, so the frequency flattened at 1.1 GHz. We made the switches 11 µm (L = 0.3 µm) and the pull-ups 16.5 µm (L = 0.2 µm), which keeps the tails in saturation up to 750 µA and sets the frequency by isum again.

## Latch pull-up bending the curve

The latch pull-ups are not starved. At 2 µm they fought the starved fall at low isum, the curve took an S shape (about 1.4 MHz/µA near 100 µA and 3.2 MHz/µA near 200 µA), and the ring ran at only 138 MHz at 100 µA. At 1.2 µm the curve is close to a straight line with an offset, and the two halves still run in antiphase at every corner (the d2c duty stays within 0.7% of 50%).

## Longer isum diode and tails moved the curve

The isum diode gave 11.2 ps of the jitter estimate at tt, 84% of its noise at 1 MHz being flicker. We tried L = 2 µm for the diode and the stage tails at the same W/L (W = 32 µm), which cuts their flicker power to a quarter. The schematic is left at L = 1 µm, because the curve moved too far. ring_tune at tt gave:

| Frequency (MHz) at isum (µA) | 100 | 150 | 250 | 360 | 500 | 750 | K_I (MHz/µA) |
|---|---|---|---|---|---|---|---|
| first cut, L = 1 µm | 175 | 341 | 600 | 816 | 1043 | 1364 | 1.780 |
| diode and tails W = 32 µm, L = 2 µm | 653 | 876 | 1250 | 1583 | 1902 | 2219 | 2.676 |
| diode W = 32 µm, tails W = 16 µm, L = 2 µm | under six cycles | 116 | 546 | 738 | 951 | 1270 | 1.633 |
| diode W = 32 µm, tails W = 17 µm, L = 2 µm | under six cycles | 381 | 603 | 802 | 1025 | 1356 | 1.708 |

At the same W/L the L = 2 µm tails carry almost twice the current, which says that the L = 1 µm tails run well below four times the diode current. With W = 17 µm tails the curve is within 2% from 250 to 750 µA, but at 100 µA the bench saw fewer than six cycles in its 60 ns window (the first cut ran at 175 MHz there), and the noise run with it (run 3 of the noise notes) gave the diode 7.2 ps while the ring's own figures could not be judged. The same ring on the compensated vtoi_int could not be judged either, because that noise run stopped in its kick transient (ngspice timestep too small at vtoi_int's steer2 node at 329 ns). A longer diode needs the tails resized and the start at low current checked at every corner.

## Drawn ring

The ring is drawn by `layout/ring.tcl` in Magic's Tcl (`make ring-gds` writes `build/gds/ring.gds`). The script paints the device layers itself, so every coordinate is in the script. Poly runs vertically and each device's fingers join in a poly bar with its contact on one side. From the bottom up there are the tail row, the input row, a channel of six metal2 tracks, and the load row under the vdd rail in its n-well. The isum diode (six fingers of 8/1) sits at the left of the tail row. Each stage is drawn as its p half, and the n half is the mirror image about the stage's centre line, so both sides of a pair see the same wiring. A substrate ring runs round the block, with short tap columns between the stages, and the n-well has its own tap strip under the vdd rail. Ports are labelled on metal1 (vdd, vss) and metal2 (isum, outp, outn).

signoff's own DRC (the kit's KLayout deck and Magic's full rules) and LVS passed on the first drawing. The extraction (capacitance only) is what every bench that names the ring now simulates, and the estimated 5 fF loads at each stage output are gone from the schematic.

| Drawn ring | |
|---|---|
| Size | 47.33 µm × 28.5 µm, 1367.9 µm² (signoff's bounding box) |
| Devices | 72 fingers |
| Wiring capacitance (signoff pex) | 185.6 fF (203 fF in the first drawing) |

### Channel tracks coupled the outputs

In the first drawing every channel track ran the full width of the block, and the tracks were in stage order, so the two outputs of a stage lay side by side for 45 µm. The extraction put 4.8 fF between outp and outn of each stage and about 20 fF on every output, and the ring ran at 1121 MHz at band 15 with vint at 1.3 V at tt (signoff run of signoff/ring.toml on that drawing). Two changes followed. Each track now runs only between the vias that it meets, and the tracks are ordered by phase (1p, 2n, 3p, 1n, 2p, 3n), so neighbouring tracks are 60 degrees apart and no track lies beside its own complement. The same point then ran at 1266 MHz, and the output nets carry 13 to 17 fF in all (`signoff extract signoff/ring.toml ring`).

### Extracted against schematic

ring_tune at each corner, the schematic ring (no estimated loads) under `signoff sim signoff/ring.toml ring_tune --schematic`, the extracted ring under the same command without `--schematic`:

| Corner | 100 µA | 150 µA | 250 µA | 360 µA | 500 µA | 750 µA | K_I at 360 µA |
|---|---|---|---|---|---|---|---|
| tt | 149 / 192 MHz (0.78) | 300 / 392 (0.77) | 539 / 675 (0.80) | 734 / 906 (0.81) | 938 / 1146 (0.82) | 1229 / 1487 (0.83) | 1.603 / 1.897 MHz/µA (0.85) |
| ss | 387 / 523 (0.74) | 504 / 662 (0.76) | 691 / 879 (0.79) | 857 / 1071 (0.80) | 1029 / 1267 (0.81) | 1254 / 1519 (0.83) | 1.372 / 1.576 (0.87) |
| ff | 119 / 146 (0.81) | 213 / 272 (0.78) | 449 / 560 (0.80) | 663 / 813 (0.82) | 888 / 1080 (0.82) | 1220 / 1471 (0.83) | 1.761 / 2.086 (0.84) |

The extracted ring runs at 0.74 to 0.83 of the bare schematic, lowest at small currents, where the fixed wiring capacitance weighs most. Against the schematic with its old 5 fF estimates the extracted ring is about 0.9 at the top of the range (range bench, f_high 1265 against 1404 MHz at tt).

The top of the range, band 15 with vint at 1.3 V on the chain's own tail current (ring_reach):

| Corner | isum | Extracted | Schematic |
|---|---|---|---|
| tt | 786.6 µA | 1265.7 MHz | 1528.6 MHz |
| ss | 612.7 µA | 1142.4 MHz | 1395.2 MHz |
| ff | 983.7 µA | 1477.0 MHz | 1771.2 MHz |

With the PTAT sink widened to 47.5 µm (temperature notes) the chain gives less current at the top, and ring_reach reads 1250.6 MHz at 771.3 µA (tt), 1128.0 MHz at 597.2 µA (ss) and 1461.5 MHz at 968.0 µA (ff) on the extracted ring (`signoff sim signoff/ring.toml ring_tune` at each corner).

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
