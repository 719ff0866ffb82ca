# Holding one band over temperature and supply

## The problem

The search fixes the band when the die leaves reset, and from then on only vint can follow the ring. A die can be calibrated at −40 C and 1.71 V and then run at 125 C and 1.89 V, or the other way round, so one band must reach the whole drift end to end from wherever the search left it. At a fixed tail current the extracted ring runs about 50% faster at 125 C than at −40 C (360 µA, 1.8 V, at tt, ss and ff), and 7 to 11% faster at 1.89 V than at 1.71 V (500 µA).

We handle it in two steps. The band DAC's current falls with temperature so that the ring at a fixed band and vint stays nearly put, and the integral converter's gain follows the band so that vint reaches about 20% of the frequency either way at every band.

## Temperature slope

The band DAC holds the whole slope, since both converters push and pull around a standing current of a few microamperes. Its step is a Vgs/R current of a weak-inversion lvt nfet, which falls by about a third from −40 to 125 C. Its base is a second Vgs/R current less a PTAT share of the beta multiplier's current, which falls by about 42% (band_dac notes). The pumps' references iref_cpp and iref_cpi are unchanged.

A slope proportional to the current cannot hold every band, because the ring needs its current to fall further at low frequencies, closer to its starting current. At 1.8 V on tt it needs 536, 460 and 333 µA for 800 MHz at −40, 27 and 125 C, and 321, 268 and 172 µA for 500 MHz. The difference between the two, which the steps supply, falls to 0.74 of its cold value, and the base must fall faster to supply the rest. The need hardly depends on process: the same ratios are 0.63 and 0.55 at ss and 0.61 and 0.54 at ff. These figures come from the extracted ring and its d2c driven by an ideal current (our own deck on the tree of b8ecc56, 16 currents from 60 to 1000 µA at each corner, temperature and supply).

## Integral path

vtoi_int forces vint − vmid across R1 and copies the core current into isum at (7 + band)/10, of either sign, so g_mi = (7 + band)/(10·R1) and the reach in percent of the tail current is nearly the same at every band (vtoi_int notes). The reach at a given frequency depends on which band carries it, though. With 800 MHz on band 8 at tt instead of band 10, vint has 15/17 of the reach that it had there, and the margins below fell accordingly. Because R1 does not slope with temperature while the tail current does, the reach in percent is smallest at −40 C and largest at 125 C.

Note that vmid is a divider of vdd (0.807 V at 1.71 V and 0.891 V at 1.89 V), and vtoi_int measures vint against vmid. At a fixed vint a supply step therefore moves the converter's current against the ring's own supply sensitivity, which takes some of the supply drift off vint.

## Temperature bench

`benches/temperature.py` (bench `temperature`, row `temperature_hold`) runs at the process corner of the run. For each corner of the box of −40 and 125 C by 1.71 and 1.89 V it runs the search as the controller does, on 64-cycle counts of tuning runs of the chain with vint tied to vmid: four bits decided from the top, f the highest code at or below 64, then the closer of f and f + 1. Each count is off by one in both directions in turn, and both picks are kept. With each pick it finds, by tuning runs at the opposite corner of the box, the vint that gives N × 50 MHz, and prints the least margin of that vint from 0.4 V and 1.3 V for N = 10, 13 and 16. A target out of reach gives the distance beyond the end, from the slope of the last two points. Runs are shared wherever a band, corner and vint repeat, and two simulator processes run at once.

It also prints drift_pct, the change of the band picked at −40 C and 1.71 V (N = 10, 13 and 16 in turn) between −40 and 125 C at 1.8 V with vint at vmid. No row judges it. The architecture aims at 4% end to end.

## Results

All figures come from the extracted ring in the chain, with the other blocks as schematics with junction areas and estimated wire loads. Each row is `signoff sim signoff/catwalk.toml temperature --corner C`, with margins and drift_pct for N = 10, 13 and 16. The runs on b8ecc56 made 113 to 130 tuning runs each, in 300 to 340 s of CPU.

| Tree | Corner | vint_margin_v | drift_pct |
|---|---|---|---|
| b8ecc56 (band DAC as trimmed) | tt | 0.249, 0.247, 0.243 | −0.57, −0.93, −1.84 |
| | ss | 0.176, 0.232, 0.147 | +2.49, +0.72, −0.59 |
| | ff | 0.152, 0.173, 0.208 | −7.00, −4.77, −4.27 |
| 6bc050d (band DAC trimmed to the old chain) | tt | 0.292, 0.325, 0.270 | −3.12, −1.68, −1.44 |
| | ss | 0.203, 0.271, 0.192 | +1.02, +0.75, +0.25 |
| | ff | 0.226, 0.247, 0.251 | −12.03, −6.39, −4.53 |

On 6bc050d 800 MHz at tt fell on band 10 (band_dac notes). The worst cases on b8ecc56 are these:

| Corner | N | Search | Band | Tuned at | vint |
|---|---|---|---|---|---|
| tt | 16 | 125 C, 1.71 V, either count | 9 | −40 C, 1.89 V | 0.643 V |
| ss | 16 | 125 C, 1.89 V, either count | 9 | −40 C, 1.71 V | 1.153 V |
| ff | 10 | 125 C, 1.71 V, count −1 | 1 | −40 C, 1.89 V | 0.552 V |

The fixed-band drift from −40 to 125 C at each corner's own supply, from the ring_tune bench's four chains with vint at vmid (`signoff sim signoff/catwalk.toml ring_tune --corner C --at temp=T`, b8ecc56):

| Corner (supply) | Band 0 | Band 5 | Band 10 | Band 15 |
|---|---|---|---|---|
| tt (1.8 V) | 463 to 460 MHz, −0.7% | 694 to 686 MHz, −1.1% | 897 to 878 MHz, −2.2% | 1063 to 1039 MHz, −2.2% |
| ss (1.71 V) | 406 to 413 MHz, +1.6% | 596 to 604 MHz, +1.3% | 750 to 764 MHz, +1.8% | 862 to 899 MHz, +4.3% |
| ff (1.89 V) | 531 to 486 MHz, −8.6% | 812 to 765 MHz, −5.9% | 1065 to 1002 MHz, −5.9% | 1285 to 1203 MHz, −6.4% |

The range bench on the same tree (`signoff sim signoff/catwalk.toml range --corner C`) holds its rows with wide margins:

| Corner | f_low_mhz | f_high_mhz | overlap_pct | span_over_step | band 8 at vmid |
|---|---|---|---|---|---|
| tt | 342.12 | 1208.4 | 79.6 | 3.994 | 800.1 MHz |
| ss | 329.66 | 1054.9 | 82.2 | 4.502 | 703.3 MHz |
| ff | 410.09 | 1462.6 | 78.9 | 3.690 | 967.3 MHz |

## What limits it

The margins at ss are set by supply, not temperature. At −40 C and 1.71 V the ring runs short of headroom at high currents: at ss the ring alone runs 10.5% faster at 1.89 V than at 1.71 V with 500 µA, and 19.5% faster with 750 µA, while the fixed-band drift at 1.8 V stays within 2.5%. A band picked at 125 C and 1.89 V, run at −40 C and 1.71 V, therefore needs vint near 1.15 V at N = 16.

At the low bands at ff the temperature drift dominates. The PTAT share follows the beta multiplier, whose current goes as 1/(μR²), while the Vgs/R currents go as 1/R, so in proportion to the rest the share is 10% larger at ff and 7% smaller at ss than at tt (band DAC at 27 C). The base then falls too fast at ff and not fast enough at ss. In our trim model (below), the PTAT share that zeroes band 1's drift at 1.8 V is 0.85 of the share used at 6bc050d at tt, 0.99 at ss and 0.70 at ff. We took 0.875, which leaves band 1 at −6.0% at ff and +2.8% at ss. If the share followed Vgs/R across the corners exactly, the trim model puts bands 0, 1, 2, 4, 8 and 15 within −3.9 to +1.3% at all three corners (the share scaled by 1.08 at ss and 0.91 at ff). A PTAT current that goes as T/R would close only part of the gap, because res_high_po moves with the corners as well. An exploration cell of ΔVgs across a resistor (lvt nfets at 1:8 in weak inversion, about 10 µA, self-biased) gave 0.87 and 1.18 of its tt current at ss and ff, against 0.85 and 1.25 for the beta multiplier's share and 0.91 and 1.13 for Vgs(M9)/R3 (operating points at 27 C). We did not add it.

The least margin also depends on where a target falls between two bands, since one count of error in the unlucky direction can move the pick by a band. In the trim model a 1% change of the ring's frequency at every corner and temperature leaves the least margins at 0.17 V or more at tt and 0.15 V or more at ff, and at 0.089 V at ss. A 2% change gives 0.065 V at ss.

## How we trimmed

A change of the DAC moves every band at every corner, and the temperature bench takes about 5 minutes of CPU a corner, so we searched on a model assembled from exploration decks and checked each choice with the benches. The model combines three tables, each at tt, ss and ff and at −40, 27 and 125 C with 1.71, 1.8 and 1.89 V:

- the extracted ring and its d2c with 30 fF against an ideal current (16 currents from 60 to 1000 µA);
- the chain's DC currents with the extracted ring, by band and vint from 0.3 to 1.4 V, each converter through its own sense source, and V(isum) against the tail current;
- the band DAC and the bias block alone, by band against V(isum) from 0.55 to 1.1 V, for the trimmed values and for R1, R3 and M12 each 20% off, between which the currents are interpolated.

The frequency at a band and vint is the ring's at the sum of the three currents. The search, the count and the vint rule are imported from `benches/temperature.py`. On 6bc050d the model gave every margin of the temperature bench within 0.006 V, drift_pct within 0.22 points and the range bench's frequencies at vmid within 1 MHz, and on b8ecc56 every margin within 0.006 V. It leaves out the tuning runs' own measurement scatter, which is about 1 mV of vint.

## Earlier trims

Before the converters were rebuilt, the fixed part of the slope came from a PTAT sink on isum (M32), and the rest from a unit of Vgs/R less a PTAT share that set the DAC's units and both converters' standing currents. On the drawn ring, with the sink at 42.4 µm, the temperature bench gave 0.0045 V at ss for N = 13, because band 3, picked at 125 C and 1.89 V with the count one high, needed vint = 1.295 V at −40 C and 1.71 V. Widening the sink took more current hot than cold and pulled the hot end of the low bands down. Each row is `signoff sim signoff/catwalk.toml temperature --corner C` on the extracted ring of that time, margins for N = 10, 13 and 16:

| M32 width | tt | ss | ff |
|---|---|---|---|
| 42.4 µm | 0.312, 0.246, 0.261 V | 0.193, 0.0045, 0.133 V | 0.151, 0.276, 0.346 V |
| 50.9 µm | | 0.306, 0.224, 0.203 V | 0.068, 0.217, 0.229 V |
| 47.5 µm (kept then) | 0.358, 0.344, 0.290 V | 0.108, 0.137, 0.224 V | 0.179, 0.287, 0.247 V |

At 47.5 µm drift_pct read 0.19, 0.95 and −0.34 at tt, 7.56, 3.89 and 1.25 at ss, and −19.33, −7.45 and −4.53 at ff. Earlier still, on the schematic ring, iq_vti at one unit with R1 at 150 µm gave 0.054 V at ss (N = 10), and 9/8 of a unit with R1 at 130 µm gave 0.093 V (N = 13).

The sink, the old DAC and the converters' standing currents are gone. The band DAC now carries the whole slope, and its first trim reproduced the old chain's currents (band_dac notes).

Each tuning run is an ngspice process of its own. We tried running the runs of one round that share a temperature and supply in one process, one transient after another. At tt it left every pick and figure of the CI run of 42dc4ce as it was, except one margin (0.3439 V against 0.3440 V at N = 13), but it took 923 and 966 s of CPU in two runs against 963 s in CI. Reading the deck and the models costs about 2 s of CPU against 11 s for a whole tuning run, and the saving was lost in the scatter of a shared machine, so the bench keeps one process a run.

## Failures met

**Ring too slow for the measurement window.** At 125 C and 1.71 V, band 1 at vint = 0.4 V ran at about 370 MHz on tt, and band 0 at ff barely ran at all, because the PTAT sink took most of the tail current there. Six periods after 12 ns did not fit the 34 ns run, the measure failed and the bench stopped. The bench now measures up to four periods in 40 ns, takes fewer when the later edges are missing, and treats a ring that gives fewer than two edges as stopped. A stopped point is left out of the vint search, which then works from vmid and 1.3 V.

**Margin lost with 800 MHz on band 8.** R1, R3 and M12 alone (e4a5c97: 22.65, 12.2 and 84.2 µm, M5 at 80 µm) put 800 MHz on band 8 but left 0.222, 0.134 and 0.131 V at tt, ss and ff, and a 1% shift of the ring took the ss margin to 0.033 V in the trim model. At ss the top bands ran 1 to 1.5% faster hot than cold, so a band picked hot needed vint high when cold and at low supply. The steeper step of the doubled M5 (b8ecc56) slows the top bands hot, and the least margins rose to 0.243, 0.147 and 0.152 V.
