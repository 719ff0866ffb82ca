# band_dac design notes

## Design

The band DAC sets most of the ring's tail current, and it also holds that current's temperature slope, because the ring's own frequency at a fixed current rises by about 46% from −40 to 125 C. The unit reference forces the Vgs of M5 (nfet_01v8_lvt, 10 µA from iref) across R1 (res_high_po, W = 0.69 µm, L = 67.3 µm). M29 then injects a copy of iref (W = 4.7 µm against 8 µm, so about 5.9 µA at 27 C) into the same node, and M6 carries what is left:

    I_unit = Vgs(M5) / R1 − 0.59 · I_ref

Vgs/R1 falls about 7% from −40 to 125 C, while iref comes from the beta multiplier and rises about 57%, so the difference falls from about 15.6 µA to 11.5 µA (a ratio near 0.74). The ratio hardly moves with process (0.66 to 0.68 at ss, tt and ff in the first trim), because both terms scale with 1/R. The reference unit M7 feeds the gate filter (R2 with C1, about 220 ns) and every unit copies the filtered gate: 7 base units, 1, 2, 4 and 8 switched units, and two copies for the converters.

| Output | Copy of the unit | Goes to |
|---|---|---|
| ib | 7 + band | isum |
| iq_vtp | 6.5/8 | vtoi_prop's reference, so its quiescent current slopes too |
| iq_vti | 9/8 | vtoi_int's quiescent current per unit |

A current proportional to the unit cannot hold every band, since the ring needs a smaller ratio of hot to cold current at low bands than at high bands. M32 therefore sinks a PTAT current from isum, a copy of iref through its own gate filter (R3 with C4) at 11.9 times (W = 47.5 µm). It was 10.6 times (about 86 µA at −40 C, 106 µA at 27 C and 133 µA at 125 C) until the drawn ring asked for a steeper slope at low bands (temperature notes). Its rise with temperature is the fixed part of the slope.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| band[3:0] | in | band code |
| iref | in | 10 µA from bias (beta multiplier, PTAT) |
| ib | out | band current into isum, less the PTAT sink |
| iq_vtp | out | reference for vtoi_prop, into its NMOS diode |
| iq_vti | out | quiescent reference for vtoi_int, into its NMOS diode |

The step is set by the unit and by vtoi_int's copy of it, so a band step is (1 + 9/8) units, about 27.7 µA at tt and 27 C.

## Bands at tt

Every band from tuning runs of the chain at tt, 27 C and 1.8 V, with vint at 0.4 V, at vmid and at 1.3 V (schematic, MHz). The runs are the same 40 ns tuning runs that the temperature bench uses.

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.4 V | 273 | 344 | 409 | 468 | 522 | 573 | 621 | 666 | 710 | 751 | 791 | 830 | 867 | 904 | 939 | 973 |
| vmid | 439 | 515 | 583 | 647 | 706 | 762 | 816 | 867 | 916 | 963 | 1008 | 1052 | 1094 | 1135 | 1174 | 1212 |
| 1.3 V | 578 | 658 | 732 | 802 | 867 | 929 | 988 | 1044 | 1098 | 1149 | 1199 | 1246 | 1292 | 1335 | 1377 | 1417 |

The bands now span 273 to 1417 MHz, against 526 to 1206 MHz in the first cut. A drawn ring at 0.45 of the schematic would still fall short of 800 MHz at band 15, so the range stays open until the ring is drawn.

## Block figures

From `signoff sim signoff/catwalk.toml band_dac_dc --corner C`, with 10 µA into iref and isum held at 0.8 V (schematic):

| Figure | tt, 27 C | ss, 125 C | ff, −40 C |
|---|---|---|---|
| step | 13.81 µA | 10.76 µA | 17.35 µA |
| band 15 | 193.0 µA | 125.3 µA | 271.8 µA |
| iq_vtp | 11.26 µA | 8.69 µA | 14.26 µA |
| iq_vti | 15.63 µA | 12.15 µA | 19.67 µA |

At tt, band 0 gives −14.2 µA (the sink is larger than the base) and the step from 7 to 8 is within 0.1% of the mean step. The band step of the chain adds vtoi_int's copy, 29.4 µA at tt (vtoi_int notes).

## Reference follower out of saturation

The first unit reference forced the Vgs of a regular nfet_01v8 (about 0.75 V at 10 uA) across R1, and the reference unit was a regular pfet_01v8 at high overdrive. The reference unit's gate then sat near 0.46 V, below the 0.75 V that M6 has on its source, so M6 ran in triode and every unit gave about 14 uA instead of 24 uA. We moved M5 and M6 to nfet_01v8_lvt (the forced Vgs is now about 0.64 V and stays within 0.3% over tt, ss and ff) and made the units pfet_01v8_lvt at W = 8 µm, L = 2 µm. The reference gate now sits at 0.84 V or more, which leaves M6 about 0.2 V of headroom.

## Steering switches with their wells on the cell node

The steering switches first had their wells tied to the cell node. When a bit is off, the cell node falls to about 0.5 V while isum can be at 1.1 V, so the drain junction of the isum-side switch is forward biased by up to 0.6 V. Every switch well is now tied to vdd.

## PTAT sink too small for the low bands

The first trim used a 54 µA sink at 27 C with a steeper unit (ratio 0.67). The chain then ran 8.5% faster at 125 C than at −40 C on band 0, 3% on band 5, and 2.8% slower on band 15 (tt, vint at vmid, 1.8 V). Fitting the needed hot current against the cold current over the bands gave a proportional ratio near 0.74 with a fixed fall of about 70 µA, so the sink was doubled and the unit's PTAT share reduced.

## Residual that depends on process

The PTAT sink comes from the beta multiplier, whose current goes as 1/(µR²). It is about 14% low at ss (high resistors) and 26% high at ff (low resistors), while the ring at ss needs more slope at its low bands than at tt, and at ff less. The chain at 1.8 V and vmid therefore still moves from −40 to 125 C by +11% (band 1), +8% (band 4) and +5% (band 7) at ss, and by −26% (band 0), −9% (band 2) and −3% (band 5) at ff, against +0.4% to +3.4% at tt. A PTAT reference that goes as T/R (a weak-inversion core) would remove the sink's own spread, but not the ring's.

## Mid-temperature dip

Both the unit and the sink are close to linear in temperature, while the ring needs slightly more current at 27 C than a straight line between −40 and 125 C gives. The chain at tt therefore runs 3 to 5% below both ends at 27 C. The loop covers this with vint, since the dip is smaller than the end-to-end allowance.

## Gate filters too close to the loop bandwidth

The noise bench at tt (band 6, schematic) put the band DAC and the bias block at 24.8 and 28.1 ps of the 52.5 ps estimate. Both reached isum through the band DAC. R2 with C1 on the unit gate had its corner near 730 kHz and R3 with C4 on the PTAT sink's gate near 1.3 MHz, which is at or above the loop bandwidth of about 2 MHz only in name, since the loop does not suppress noise there. R2's own thermal noise alone was 28 pA/√Hz at isum at 1 MHz. We made R2 and R3 four times longer (about 270 kΩ) and C1 and C4 60 µm by 60 µm MIM (about 7.2 pF), which puts both corners near 80 kHz. The band DAC then fell to 7.0 ps and the bias to 5.0 ps in the same estimate (run 2 of the noise notes). band_dac_dc at tt gives the same figures as before, since the change is a filter (step 12.86 µA, band 15 at 193.0 µA, iq_vtp 11.26 µA, iq_vti 13.88 µA).

Note that both gates now settle with a time constant of about 2 µs when the bias starts. The band search must not begin before the gates have settled, which the lock-time budget's 1 µs for bias and reset does not yet allow for.

The PTAT sink M32 (9 pA/√Hz at isum at 1 MHz, half of it flicker) is now the largest device of the block. It sinks 124 µA at band 6, and a longer sink is the next step.
