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
