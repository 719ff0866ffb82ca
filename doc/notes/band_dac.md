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

A current proportional to the unit cannot hold every band, since the ring needs a smaller ratio of hot to cold current at low bands than at high bands. M32 therefore sinks a PTAT current from isum, a copy of iref through its own gate filter (R3 with C4) at 10.6 times (about 86 µA at −40 C, 106 µA at 27 C and 133 µA at 125 C). Its rise with temperature is the fixed part of the slope.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| band[3:0] | in | band code |
| iref | in | 10 µA from bias (beta multiplier, PTAT) |
| ib | out | band current into isum, less the PTAT sink |
| iq_vtp | out | reference for vtoi_prop, into its NMOS diode |
| iq_vti | out | quiescent reference for vtoi_int, into its NMOS diode |

The step is set by the unit and by vtoi_int's copy of it, so a band step is (1 + 9/8) units, about 27.7 µA at tt and 27 C.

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
