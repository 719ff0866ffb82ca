# Holding one band over temperature and supply

## The problem

The search fixes the band when the die leaves reset, and from then on only vint can follow the ring. A die can be calibrated at −40 C and 1.71 V and then run at 125 C and 1.89 V, or the other way round, so one band must reach the whole drift end to end from wherever the search left it. The first-cut chain at tt, band 5 and vint 0.687 V ran at 682, 800 and 1042 MHz at −40, 27 and 125 C, and at a fixed isum the ring moves 46% over the range. The first-cut vint span covered about ±6%.

We handle it in two steps. The tail current falls with temperature so that the ring's frequency at a fixed band and vint stays roughly put, and the integral converter's gain follows the band so that vint reaches about 20% of the frequency either way at every band.

## Temperature slope

The band DAC now holds the whole slope, since the rebuilt converters carry only a small standing current (see the band_dac notes). Its step is a Vgs/R current of a weak-inversion lvt nfet, which falls to about 0.74 of its cold value from −40 to 125 C. Its base is a second Vgs/R current less a PTAT share of the beta multiplier's current, which falls to about 0.39. The pumps' references iref_cpp and iref_cpi are unchanged.

A slope proportional to the current cannot hold every band. The ring needs its current to fall to about 0.74 of its cold value at high bands and much further at low bands, so the base falls faster than the step. Before the converters were rebuilt, the fixed part came from a PTAT sink on isum (M32, 47.5 µm wide for the drawn ring, below) and the rest from a unit of Vgs/R less a PTAT share that set the DAC's units and both converters' standing currents. The new DAC was trimmed to give the old chain's current at vint = vmid and vp = vref, within 2.2% at bands 0, 5, 10 and 15 at tt, ss and ff and at −40, 27 and 125 C. The results below come from the old chain, and the final trim against this bench waits for the rebuilt ring and converters.

## Integral path

vtoi_int forces vint − vmid across a resistor and copies the result through units weighted like the DAC's, so g_mi = (7 + band)/R1 and the reach in percent of the tail current is nearly the same at every band (vtoi_int notes). Because R1 does not slope with temperature while the tail current does, the reach in percent is smallest at −40 C and largest at 125 C, so we sized it for the cold end.

Note that vmid is a divider of vdd (0.815 V at 1.71 V and 0.90 V at 1.89 V), and vtoi_int measures vint against vmid. At a fixed vint a supply step therefore moves the converter's current against the ring's own supply sensitivity, which takes some of the 5.8% supply drift off vint.

## Temperature bench

`benches/temperature.py` (bench `temperature`, row `temperature_hold`) runs at the process corner of the run. For each corner of the box of −40 and 125 C by 1.71 and 1.89 V it runs the search as the controller does, on 64-cycle counts of tuning runs of the chain with vint tied to vmid: four bits decided from the top, f the highest code at or below 64, then the closer of f and f + 1. Each count is off by one in both directions in turn, and both picks are kept. With each pick it finds, by tuning runs at the opposite corner of the box, the vint that gives N × 50 MHz, and prints the least margin of that vint from 0.4 V and 1.3 V for N = 10, 13 and 16. A target out of reach gives the distance beyond the end, from the slope of the last two points. Runs are shared wherever a band, corner and vint repeat, and two simulator processes run at once.

It also prints drift_pct, the change of the band picked at −40 C and 1.71 V (N = 10, 13 and 16 in turn) between −40 and 125 C at 1.8 V with vint at vmid. No row judges it.

## Results

All figures are from the schematic, with junction areas and estimated wire loads.

The ring_tune bench carries four whole chains at bands 0, 5, 10 and 15 with vint tied to vmid, beside the bare rings at fixed isum. Runs at both temperature ends (`signoff sim signoff/catwalk.toml ring_tune --corner C --at temp=-40` and `--at temp=125`, at the corner's own supply) give the fixed-band drift:

| Corner (supply) | Band 0 | Band 5 | Band 10 | Band 15 | Bare ring at 360 µA |
|---|---|---|---|---|---|
| tt (1.8 V) | 477 to 467 MHz, −2.2% | 781 to 804 MHz, +3.0% | 1029 to 1038 MHz, +0.9% | 1239 to 1228 MHz, −0.9% | 713 to 1041 MHz, +46% |
| ss (1.71 V) | 439 to 464 MHz, +5.8% | 698 to 728 MHz, +4.2% | 910 to 928 MHz, +2.0% | 1085 to 1091 MHz, +0.5% | 683 to 963 MHz, +41% |
| ff (1.89 V) | 525 to 406 MHz, −22.5% | 887 to 863 MHz, −2.8% | 1178 to 1149 MHz, −2.5% | 1427 to 1381 MHz, −3.2% | 736 to 1094 MHz, +49% |

The temperature bench gives the vint margins:

| Corner | N = 10 | N = 13 | N = 16 | drift_pct (N = 10, 13, 16) | Run |
|---|---|---|---|---|---|
| tt | 0.258 V | 0.324 V | 0.223 V | −2.2, +3.5, +2.9 | `signoff sim signoff/catwalk.toml temperature --corner tt`, 130 tuning runs, 753 s of CPU |
| ss | 0.164 V | 0.093 V | 0.142 V | +11.1, +8.1, +5.4 | `signoff sim signoff/catwalk.toml temperature --corner ss`, 128 tuning runs, 790 s of CPU |
| ff | 0.096 V | 0.234 V | 0.291 V | −19.6, −6.7, −3.5 | `signoff sim signoff/catwalk.toml temperature --corner ff`, 113 tuning runs, 808 s of CPU |

The worst cases are always a band picked hot at 1.89 V and run cold at 1.71 V, or the other way round. At ss the chain still runs faster hot than cold at its low bands, so a band picked hot needs vint high when cold (1.21 V for N = 13). At ff it is the other way round: band 1 picked at 125 C and 1.89 V needs 0.50 V at −40 C and 1.71 V for N = 10.

Each tuning run is an ngspice process of its own. We tried running the runs of one round that share a temperature and supply in one process, one transient after another, with measure names of their own for each run. At tt it left every pick and figure of the CI run of 42dc4ce as it was, except one margin, 0.3439 V against 0.3440 V at N = 13, and put the 102 runs into 32 processes, but it took 923 and 966 s of CPU in two runs against 963 s in CI (`signoff sim signoff/catwalk.toml temperature --corner tt`). Reading the deck and the models costs about 2 s of CPU against 11 s for a whole tuning run (the CI deck of band 8 at −40 C and 1.71 V, timed alone), and the saving was lost in the scatter of a shared machine, so the bench keeps one process a run.

## What limits it

The fixed-band drift at tt stays within 3.5%, and from band 5 up within 4.2% at ss and 3.2% at ff. The lowest bands move further and in opposite directions, by up to +11% at ss (band 1 at 1.8 V) and −22.5% at ff (band 0). Two things add up here. The PTAT sink follows the beta multiplier, which is 14% low at ss and 26% high at ff, so the fixed part of the slope is smallest where it is needed most. The ring's own need also depends on process at low current, where it sits close to its starting current. The margins above come from the vint reach, which at about 20% of the frequency either way is larger than the 16% that the budget asked for. A PTAT reference that goes as T/R would take out the first effect, and a slope that follows the threshold voltage of the ring's own devices would be needed for the second.

## On the drawn ring

The extracted ring carries its wiring capacitance at every temperature, so it needs a slightly different slope. With the sink as it was (M32 at W = 42.4 µm) the temperature bench on the extracted ring gave 0.0045 V at ss for N = 13: band 3, picked at 125 C and 1.89 V with the count one high, needed vint = 1.295 V at −40 C and 1.71 V. We widened the PTAT sink, which takes more current hot than cold and so pulls the hot end of the low bands down. Each row is `signoff sim signoff/catwalk.toml temperature --corner C` on the extracted ring, margins for N = 10, 13 and 16:

| M32 width | tt | ss | ff |
|---|---|---|---|
| 42.4 µm | 0.312, 0.246, 0.261 V | 0.193, 0.0045, 0.133 V | 0.151, 0.276, 0.346 V |
| 50.9 µm | | 0.306, 0.224, 0.203 V | 0.068, 0.217, 0.229 V |
| 47.5 µm (kept) | 0.358, 0.344, 0.290 V | 0.108, 0.137, 0.224 V | 0.179, 0.287, 0.247 V |

At 47.5 µm drift_pct reads 0.19, 0.95 and −0.34 at tt, 7.56, 3.89 and 1.25 at ss, and −19.33, −7.45 and −4.53 at ff (N = 10, 13, 16). The wider sink moves the low bands at ss and ff in opposite directions, as the section above expects, and 50.9 µm went too far at ff.

## Earlier trims

| Change | ss margin | Note |
|---|---|---|
| iq_vti one unit, R1 at 150 µm | 0.054 V (N = 10) | first full set at tt, ss and ff |
| iq_vti 9/8 unit, R1 at 130 µm | 0.093 V (N = 13) | vint reach up by about 15%, ff worst 0.096 V (N = 10) |

The first set gave 0.259, 0.296 and 0.360 V at tt and 0.126, 0.252 and 0.242 V at ff.

## Failures met

**Ring too slow for the measurement window.** At 125 C and 1.71 V, band 1 at vint = 0.4 V ran at about 370 MHz on tt, and band 0 at ff barely ran at all, because the PTAT sink takes most of the tail current there. Six periods after 12 ns did not fit the 34 ns run, the measure failed and the bench stopped. The bench now measures up to four periods in 40 ns, takes fewer when the later edges are missing, and treats a ring that gives fewer than two edges as stopped. A stopped point is left out of the vint search, which then works from vmid and 1.3 V.
