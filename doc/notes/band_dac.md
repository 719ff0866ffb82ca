# band_dac design notes

## Design

The band DAC carries the ring's operating current. Both converters push and pull around a standing current of a few microamperes, so with vint at vmid and vp at vref the ring runs on the DAC alone. The DAC is trimmed so that 800 MHz at tt falls on band 8 with vint at vmid. At tt, 27 C a band step is 27.8 µA, band 0 is 233 µA and band 8 is 456 µA.

Every current that reaches isum comes from one kind of cell, the unit: an lvt pfet (W = 60 µm, L = 2.5 µm, its well on its own source) over 8.5 kΩ of res_high_po in its source. Units are repeated, never multiplied, so that they match. Two references set the units' gates:

- The step reference forces the Vgs of M5 across R1 through the follower M6. M5 is an lvt nfet deep in weak inversion at 10 µA, so Vgs(M5)/R1 alone falls by 33% from −40 to 125 C, which is how the step falls. Four units carry Vgs(M5)/R1, about 111 µA at tt, 27 C, so each unit on the step gate is one step.
- The base reference does the same with M9 and R3, and M12 injects a PTAT share of the beta multiplier's current into R3. Its four units carry Vgs(M9)/R3 − I(M12), about 133 µA at tt, 27 C, which falls by 42% from −40 to 125 C. Seven units on the base gate give the base.

The output is therefore

    ib = (7/4) · I_base_ref + (band/4) · I_step_ref

Each reference's gate reaches its units through an RC filter (R5 or R6, about 2 MΩ, with 7.2 pF of MIM to vdd), so the references' noise is filtered above about 6 kHz. The switched units are steered to isum or dumped to vss and never stop, so the gate lines never see a band change. The base units drive isum through M19, an always-on copy of a steering switch, so that base and steps see the same drain voltage.

The old DAC took its temperature slope from a unit of Vgs/R less a PTAT share, times 7 + band, less a PTAT sink on isum. We kept Vgs/R and PTAT but moved the PTAT subtraction inside the base reference, behind its filter. The sink on isum is gone, and with it the sink's noise and the current that the output units had to supply for it. Because M5 and M9 run in weak inversion, Vgs/R is steep enough that the step needs no PTAT share at all, and the base takes about 9 times the beta multiplier's current where the old chain's base took about 22 times.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| fast | in | high during the bias wait, shorts both gate filters |
| band[3:0] | in | band code |
| iref | in | 10 µA from bias (beta multiplier, PTAT) |
| ib | out | band current into isum |
| iq_vtp | out | 0.41 of a step for vtoi_prop, 11.3 µA at tt |
| iq_vti | out | 0.56 of a step, 15.7 µA at tt, for vtoi_int's iq pin |

Both copies stay within 1% of the current they had before the trim. vtoi_prop biases its tails and cascodes from iq_vtp. The push-pull vtoi_int leaves iq unconnected, so iq_vti carries no current in the chain.

## Sizes

| Device | Size | Reason |
|---|---|---|
| unit M1 | lvt pfet, 60/2.5 µm, 6 fingers, well on source | about 0.2 V of overdrive at a step, so that 0.24 V across the resistor gives g_m·R of about 2. The length holds the output resistance that the well on the source costs |
| unit R1 | res_high_po, 1/25 µm | 8.5 kΩ, 0.24 V at a step and 0.28 V at a base unit's 33 µA, so the unit keeps its current within 1% down to 0.7 V of headroom |
| M5 | lvt nfet, 160/1 µm | deep weak inversion at 10 µA, Vgs 0.41 V at tt, 27 C, falling like the step (see the trim below) |
| M9 | lvt nfet, 200/2 µm | weak inversion, a fit to the base's slope together with M12 |
| M6, M10 | lvt nfet, 64/1 µm | followers that saturate with 0.11 V |
| M7, M11 with R2, R4 | 8/1 µm, 13 kΩ | a ninth of the reference current lifts the follower's drain 0.15 V above the unit gates (see the failures below) |
| R1, R3 | res_high_po, 2/21.28 and 2/12.2 µm | 3.6 and 2.1 kΩ, four steps and four base units |
| M12 | pfet, 81.8/4 µm | 51 µA of PTAT share at tt, 27 C, 1.7 times pbias |
| M1, M2, M3 | 8/2, 24/2, 48/4 µm | pbias at three times iref, so that M12 is under twice its diode |
| C1, C2 | MIM 20 and 30 µm square | dominant poles of the two core loops |
| R5, R6 with C3, C4 | 0.35/2200 µm and MIM 60 µm square | 2 MΩ and 7.2 pF, a corner near 6 kHz with the units' gates |
| M13, M15 | lvt nfet, 4/0.15 µm | fast-start switches, on at gates near 0.8 V |
| M14, M16 | pfet, 8/0.15 µm | fast-start switches for gates near 1.4 V, short so that their channel charge is small |
| steering | lvt pfet, 8/0.35 µm a unit | at most 35 mV across it at 0.7 V of headroom |
| M36, M37 with R7, R8 | lvt pfet 22.5/2.5 and 31.4/2.5 µm over 1/60.7 and 1/43.8 µm | the two converter copies, on the step gate |

Every reference carries at least a quarter of what it drives: the step reference four of 15 steps, the base reference four of seven units, pbias 30 µA for 71 µA of copies at tt. The PTAT share still comes from the beta multiplier's 10 µA iref, through M1 to M3 and M12, so the bias block's own noise reaches isum with a gain of about 9 (M12 carries 5.1 times iref, and the base units 7/4 of their reference) before the filter.

## Block figures

From `signoff sim signoff/catwalk.toml band_dac_dc --corner C` (schematic, commit b8ecc56), with 10 µA into iref and isum held at 0.8 V. The chain rows are band 8 with iref from the bias block.

| Figure | tt, 27 C | ss, 125 C | ff, −40 C |
|---|---|---|---|
| step | 27.85 µA | 20.28 µA | 35.99 µA |
| band 0 | 233.4 µA | 147.7 µA | 326.9 µA |
| band 8 | 456.1 µA | 309.9 µA | 614.9 µA |
| band 15 | 651.0 µA | 451.8 µA | 866.8 µA |
| band 8, chain | 456.1 µA | 308.2 µA | 614.6 µA |
| iq_vtp | 11.33 µA | 8.20 µA | 14.70 µA |
| iq_vti | 15.66 µA | 11.35 µA | 20.31 µA |
| PTAT share, chain | 50.9 µA | 53.8 µA | 51.0 µA |
| own current, chain | 540 µA | 413 µA | 683 µA |
| band 15 loss, isum 0.6 V to vdd − 0.7 V | 0.73% | 0.66% | 0.71% (to 1.15 V) |
| band 0 loss, same | 0.75% | 0.66% | 0.75% |
| band 8 error at 1 µs after enable | +0.04% | −0.02% | +0.06% |

The same bench at both temperature ends (`--at temp=T`, µA):

| Corner | step, −40 / 27 / 125 C | band 0, −40 / 27 / 125 C | PTAT share, chain, −40 / 27 / 125 C |
|---|---|---|---|
| tt | 32.24 / 27.85 / 21.71 | 283.9 / 233.4 / 164.3 | 40.7 / 50.9 / 64.7 |
| ss | 29.65 / 25.77 / 20.28 | 254.0 / 209.6 / 147.7 | 34.2 / 42.5 / 53.8 |
| ff | 35.99 / 30.91 / 23.92 | 326.9 / 268.7 / 190.1 | 51.0 / 64.5 / 82.5 |

The DAC's own current is the supply current that is neither ib nor the copies: 345 µA for the references, cores and mirrors at tt, 27 C, plus 27.8 µA for each dumped step, 540 µA (0.97 mW) at band 8. The old DAC took 263 µA at band 8 on the same count (its dumped units and the current that its sink took back from isum), and the old vtoi_int dumped another 109 µA at band 8.

## Trim to the new ring

The ring was rebuilt with degenerated lvt tails, and it needs about 460 µA for 800 MHz at tt where the old one needed 405 µA. The push-pull converters add almost nothing at vmid (vtoi_int's net current there is +3 to +6 µA, from its buffer's offset). With the DAC as first trimmed, 800 MHz at tt fell on band 10 and the bands at vmid spanned 306 to 993 MHz. We moved it to band 8 so that the noise bench's operating point has vtoi_int at a moderate copy ratio, and set the temperature slope against the temperature bench on the new blocks.

Four values set the DAC: R1 (the step), R3 (the base's level), M12 (the PTAT share and so the base's slope) and M5 (the step's slope). The search ran on exploration decks and the temperature bench's own search rule (temperature notes, How we trimmed), and every step was checked with the benches. The table gives the values and what the benches read. Margins are the temperature bench's vint margins for N = 10, 13 and 16, each `signoff sim signoff/catwalk.toml temperature --corner C` on the extracted ring.

| Tree | R1, R3 (µm) | M12, M5 (µm) | step, band 0, band 8 at tt (µA) | band at vmid for 800 MHz, tt | Least margin tt, ss, ff |
|---|---|---|---|---|---|
| 6bc050d, first trim | 21.65, 15.25 | 93.5, 80 | 29.3, 162.3, 396.8 | 10 (799.8 MHz) | 0.270, 0.192, 0.226 V |
| e4a5c97 | 22.65, 12.2 | 84.2, 80 | 28.1, 231.1, 455.8 | 8 (799.6 MHz) | 0.222, 0.134, 0.131 V |
| b8ecc56 | 21.28, 12.2 | 81.8, 160 | 27.8, 233.4, 456.1 | 8 (800.1 MHz) | 0.243, 0.147, 0.152 V |

R7 and R8 went from 65 and 46.9 µm to 60.7 and 43.8 µm so that the converter copies kept their currents. Moving 800 MHz down two bands costs vint reach, since vtoi_int's gain goes as 7 + band. We took back part of it with the PTAT share, which was too large for the new ring at tt and ff, and with the step's slope. Doubling M5 puts its Vgs about 20 mV lower, deeper in weak inversion, and the step then falls by 33% from −40 to 125 C instead of 29%. That slows the top bands at ss when hot, where a band picked at 125 C and 1.89 V needed vint at 1.17 V at −40 C and 1.71 V. The step core's loop still settles a 0.5 µA step into its sense node with under 4% overshoot at tt (27 C) and at ss and ff at both temperature ends (exploration deck on the b8ecc56 netlist, C1 unchanged).

## First trim against the old chain

This was the DAC's first trim, before the rebuilt ring and converters were merged.

The target is the old chain's isum (bias, old DAC and both converters, vint at vmid, vp at vref, isum held at 0.85 V), against the new DAC fed by the same bias block into the same 0.85 V. Both are exploration decks on schematics (55e5a62 for the target, 3f14e9f for the DAC), in µA:

| Corner | band 0, target | band 0, DAC | step, target | step, DAC | band 15, target | band 15, DAC |
|---|---|---|---|---|---|---|
| tt, −40 C | 218.5 | 218.1 (−0.2%) | 32.86 | 32.85 (0.0%) | 711.4 | 710.8 (−0.1%) |
| tt, 27 C | 161.9 | 162.1 (+0.1%) | 29.33 | 29.30 (−0.1%) | 602.0 | 601.6 (−0.1%) |
| tt, 125 C | 87.1 | 86.0 (−1.2%) | 24.47 | 24.39 (−0.3%) | 454.2 | 451.9 (−0.5%) |
| ss, −40 C | 205.2 | 203.6 (−0.8%) | 30.19 | 29.81 (−1.3%) | 658.1 | 650.8 (−1.1%) |
| ss, 27 C | 156.0 | 154.7 (−0.8%) | 27.02 | 26.60 (−1.6%) | 561.3 | 553.7 (−1.4%) |
| ss, 125 C | 89.8 | 87.9 (−2.1%) | 22.57 | 22.08 (−2.2%) | 428.4 | 419.2 (−2.2%) |
| ff, −40 C | 236.3 | 238.6 (+1.0%) | 36.84 | 37.38 (+1.5%) | 788.9 | 799.2 (+1.3%) |
| ff, 27 C | 168.1 | 171.8 (+2.2%) | 32.85 | 33.41 (+1.7%) | 660.8 | 672.9 (+1.8%) |
| ff, 125 C | 80.7 | 81.6 (+1.1%) | 27.46 | 28.07 (+2.2%) | 492.6 | 502.7 (+2.0%) |

R1 and R3 set the level and M12 the base's slope, each from a least-squares fit over these nine points. What is left goes with process, not temperature: Vgs/R runs about 1.5% low at ss and 1.8% high at ff against the old mix of Vgs/R and the beta multiplier's current. The trim above replaced it.

## Noise

Current noise into isum held at 0.9 V, band 8, DAC and bias block alone, from a .noise deck of our own (schematic, 3f14e9f), in pA/√Hz:

| Group | 0.1 MHz | 1 MHz | 10 MHz |
|---|---|---|---|
| unit resistors, 8 step units on | 3.22 | 3.22 | 3.21 |
| unit resistors, 7 base units | 2.76 | 2.76 | 2.75 |
| unit pfets, 8 step units on | 2.61 | 2.44 | 2.47 |
| unit pfets, 7 base units | 2.39 | 2.25 | 2.27 |
| filter resistor R5 | 11.3 | 1.13 | 0.11 |
| filter resistor R6 | 11.4 | 1.15 | 0.11 |
| bias block | 4.73 | 0.30 | 0.01 |
| iref mirror M1 | 2.13 | 0.12 | 0.01 |
| cores, references, switches, copies | under 0.5 | under 0.2 | under 0.2 |
| DAC and bias, tt, 27 C | 13.4 | 4.63 | 4.51 |
| same, ss, 125 C | 10.4 | 4.58 | 4.55 |
| same, ff, −40 C | 17.0 | 4.71 | 4.46 |

The floor above 1 MHz is the units' own resistors and channels, close to 4kT/R for the 630 Ω that band 8's units make together. The old DAC in the same deck gave 122.8, 14.9 and 8.5 pA/√Hz at 81 µA, with the bias block at 94, 7.1 and 0.23. Below the filters' corner the filter resistors dominate.

`signoff sim signoff/catwalk.toml noise --corner tt` (extracted ring, commit 3f14e9f, old converters) picked band 1 for 800 MHz, because the old converters still add their standing currents to the DAC's. There the band DAC gave 11.4, 3.35 and 3.21 pA/√Hz and the bias block 6.1, 1.46 and 1.53 pA/√Hz at 0.1, 1 and 10 MHz (noise_band_dac_a2_per_hz = 1.125e-23, noise_bias_a2_per_hz = 2.135e-24). The bias block's flat part above 1 MHz reaches isum through the old converters, not through the DAC.

On the trimmed DAC, `signoff sim signoff/catwalk.toml noise --corner tt` (extracted ring, b8ecc56, band 8, vint 0.850 V, 799.9 MHz) gives these currents at isum, against the noise budget's lines at 1 MHz:

| Source | 0.1 MHz | 1 MHz | 10 MHz | Budget at 1 MHz |
|---|---|---|---|---|
| band DAC | 12.64 | 4.69 | 4.54 pA/√Hz | 10 |
| bias | 5.95 | 3.12 | 0.83 pA/√Hz | 4 |
| vtoi_int | 8.15 | 7.54 | 7.26 pA/√Hz | 10 |
| vtoi_prop | 6.62 | 5.21 | 5.15 pA/√Hz | 8 |
| isum diode | 11.29 | 7.47 | 7.13 pA/√Hz | 8 |

On 6bc050d, where 800 MHz fell on band 10, the same bench gave 4.97 (band DAC), 3.54 (bias) and 8.48 pA/√Hz (vtoi_int) at 1 MHz. At band 8 vtoi_int copies its core at 1.5 instead of 1.7.

## Fast start

While `fast` is high, M13 to M16 short R5 and R6, so each gate line is driven by its reference's four units. Both references settle within 0.8 µs of bias enable at every corner, and opening the switches moves the band current by under 0.1%, that is under 0.06 of a count in a 64-cycle window. From an exploration deck of bias and DAC at band 8, enable at 10 ns and `fast` high until 0.8 µs, against the DC solution with `fast` low (schematic, 3f14e9f):

| Corner | Error at 0.7 µs | Opening kick, step and base gate | Error at 1 µs |
|---|---|---|---|
| tt, 27 C | −0.01% | −0.12, −0.11 mV | +0.03% |
| ss, 125 C | −0.55% | −0.06, 0.00 mV | −0.09% |
| ff, −40 C | 0.00% | −0.19, −0.20 mV | +0.05% |
| ss, −40 C | −0.31% | −0.20, −0.23 mV | +0.04% |
| ff, 125 C | +0.01% | +0.13, +0.52 mV | −0.09% |

band_dac_dc runs the same case at its own corner (start_error_pct_1us, and start_error_pct_open just before the switches open). Once open, the filters settle with about 25 µs, so whatever error is left at 0.8 µs stays through the search. On b8ecc56 it reads start_error_pct_open −0.0001, −0.038 and +0.0001% and start_error_pct_1us +0.04, −0.02 and +0.06% at tt, ss and ff. In the chain the switches open later than in this deck, 1.02 µs after enable, since catwalk_ctrl waits 50 reference cycles (bias notes, Fast start).

## Failures met

**Follower out of saturation at ss and −40 C.** With the follower's drain on the unit gates, M6 had 14 mV across it at ss, −40 C and 1.71 V, where the lvt pfets' Vgs is largest. Band 15 was 0.55% low at 1.71 V and 3.7% low at 1.67 V. Two changes mend it. M7 (M11 in the base) takes a ninth of the follower current through R2 (R4), which lifts the follower's drain 0.15 V above the unit gates and follows the reference current, so it costs the reference units no headroom at ff and 125 C. A PTAT current through the same resistor had pushed the reference units out of saturation there (their ratio to the outputs rose by 4%). M7 starves where it is needed most, though, because its own drain sits on the unit gates, so the units' wells now sit on their own sources, which takes the body effect (about 50 mV) out of their Vgs. At ss, −40 C the step follower now has 0.23 V at 1.71 V, and band 15 is 0.24% below its 1.8 V value at 1.67 V. A wider follower did not help, and deeper weak inversion in M5 helped but worsened the trim at ss and ff to ±4.6%.

**Base reference oscillating.** The base core ran at about 50 MHz, because M9 and M12's drain load the force node and put its pole below the loop's crossover. C2 at the sense node made it the dominant pole (C1 does the same for the step core). A step of 0.5 µA into either sense node now settles without overshoot at tt, ss and ff at both temperature ends. A 5 pF sense capacitor also worked but left band 8 35% low 1 µs after enable, since the sense node charges from 10 µA.

**Fast start too slow.** The first switches, nfet and pfet of 1 µm at minimum length, hardly conduct at gates near 0.85 V, where both sit near threshold with body effect, and the gates were 80 mV off when `fast` fell. The base reference was then two units, too weak to charge its line within 0.8 µs at ss, 125 C (3% error at 1 µs). We moved to an lvt nfet, gave the base reference four units and kept the units at L = 2.5 µm rather than 3 µm, since the units' gates make most of the lines' capacitance (with 3 µm the error at 1 µs was −0.27% at ss, 125 C).

**Opening kick.** An lvt pfet switch (L = 0.35 µm) put 1.1 mV on the base gate at ff, 125 C, where that gate sits near 1.4 V and the pfet carries the switch, a 0.2% step in the band current. Long-L inverters that open the switches slowly did not help, since the nfet then opened late into a high-impedance line. A regular pfet at 0.15 µm with an lvt nfet of half its width leaves at most 0.52 mV.

**Base without cascode.** With the base units straight on isum, band 0 lost 1.0% between isum at 0.6 V and 0.7 V below vdd, while the steered units lost 0.8% behind their switches. M19 gives the base the same drain. The wells on the sources then cost another 0.1 to 0.2%, which the longer units won back.

**PTAT share at the drain.** Injecting M12's current at the base units' drain instead of R3 made the base's supply slope smaller, but M12 then ran with 0.28 V across it at ff and 125 C, and the fit to the target fell from ±2.3% to ±3.8%. The share stays at R3.

The steering switches' wells stay on vdd, as in the old DAC: with a well on the cell node, a dumped cell at 0.5 V forward-biases the isum-side drain.

## What is open

The base falls with supply at the hot end (band 0 by 3.7% from 1.71 to 1.87 V at ff, 125 C, and 1.2% at tt, 27 C, on 3f14e9f), because the bias block's iref rises 1.7% over that range and the base takes a PTAT share. The steps hold within 0.1%. This works against the ring's own rise with supply.

The PTAT share follows the beta multiplier (1/(μR²)) while the rest of the DAC follows 1/R, so the base falls too fast at ff and not fast enough at ss. The low bands drift most: drift_pct reads −7.0% at ff and +2.5% at ss for N = 10 (temperature notes).

iq_vti is still a copy on the step gate, but the push-pull vtoi_int leaves its iq pin open, so the copy carries nothing. Taking it out changes the DAC's pins and catwalk_chain.
