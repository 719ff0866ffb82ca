# band_dac design notes

## Reference follower out of saturation

The first unit reference forced the Vgs of a regular nfet_01v8 (about 0.75 V at 10 uA) across R1, and the reference unit was a regular pfet_01v8 at high overdrive. The reference unit's gate then sat near 0.46 V, below the 0.75 V that M6 has on its source, so M6 ran in triode and every unit gave about 14 uA instead of 24 uA. We moved M5 and M6 to nfet_01v8_lvt (the forced Vgs is now about 0.64 V and stays within 0.3% over tt, ss and ff) and made the units pfet_01v8_lvt at W = 8 µm, L = 2 µm. The reference gate now sits at 0.84 V or more, which leaves M6 about 0.2 V of headroom.

## Steering switches with their wells on the cell node

The steering switches first had their wells tied to the cell node. When a bit is off, the cell node falls to about 0.5 V while isum can be at 1.1 V, so the drain junction of the isum-side switch is forward biased by up to 0.6 V. Every switch well is now tied to vdd.

## Gate filters too close to the loop bandwidth

The noise bench at tt (band 6, schematic) put the band DAC and the bias block at 24.8 and 28.1 ps of the 52.5 ps estimate. Both reached isum through the band DAC. R2 with C1 on the unit gate had its corner near 730 kHz and R3 with C4 on the PTAT sink's gate near 1.3 MHz, which is at or above the loop bandwidth of about 2 MHz only in name, since the loop does not suppress noise there. R2's own thermal noise alone was 28 pA/√Hz at isum at 1 MHz. We made R2 and R3 four times longer (about 270 kΩ) and C1 and C4 60 µm by 60 µm MIM (about 7.2 pF), which puts both corners near 80 kHz. The band DAC then fell to 7.0 ps and the bias to 5.0 ps in the same estimate (run 3 in the noise notes). band_dac_dc at tt gives the same figures as before, since the change is a filter (step 12.86 µA, band 15 at 193.0 µA, iq_vtp 11.26 µA, iq_vti 13.88 µA).

Note that both gates now settle with a time constant of about 2 µs when the bias starts. The band search must not begin before the gates have settled, which the lock-time budget's 1 µs for bias and reset does not yet allow for.

The PTAT sink M32 (9 pA/√Hz at isum at 1 MHz, half of it flicker) is now the largest device of the block. It sinks 124 µA at band 6, and a longer sink is the next step.
