# band_dac design notes

## Reference follower out of saturation

The first unit reference forced the Vgs of a regular nfet_01v8 (about 0.75 V at 10 uA) across R1, and the reference unit was a regular pfet_01v8 at high overdrive. The reference unit's gate then sat near 0.46 V, below the 0.75 V that M6 has on its source, so M6 ran in triode and every unit gave about 14 uA instead of 24 uA. We moved M5 and M6 to nfet_01v8_lvt (the forced Vgs is now about 0.64 V and stays within 0.3% over tt, ss and ff) and made the units pfet_01v8_lvt at W = 8 µm, L = 2 µm. The reference gate now sits at 0.84 V or more, which leaves M6 about 0.2 V of headroom.

## Steering switches with their wells on the cell node

The steering switches first had their wells tied to the cell node. When a bit is off, the cell node falls to about 0.5 V while isum can be at 1.1 V, so the drain junction of the isum-side switch is forward biased by up to 0.6 V. Every switch well is now tied to vdd.
