# ring design notes

## Switches limiting the current

The first stage had 2 µm switches under 10 µm tail units. Above about 360 µA of isum the tail node sat below 0.2 V, the tails were in triode and the switches set the current, so the frequency flattened at 1.1 GHz. We made the switches 11 µm (L = 0.3 µm) and the pull-ups 16.5 µm (L = 0.2 µm), which keeps the tails in saturation up to 750 µA and sets the frequency by isum again.

## Latch pull-up bending the curve

The latch pull-ups are not starved. At 2 µm they fought the starved fall at low isum, the curve took an S shape (about 1.4 MHz/µA near 100 µA and 3.2 MHz/µA near 200 µA), and the ring ran at only 138 MHz at 100 µA. At 1.2 µm the curve is close to a straight line with an offset, and the two halves still run in antiphase at every corner (the d2c duty stays within 0.7% of 50%).
