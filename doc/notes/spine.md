# Spine bench

The spine bench (`benches/spine.py`, command bench `spine`) drives the four-tap spine from the tuning chain's ring and d2c through the clock gate and its ring-domain flop, as catwalk_top places them, so the duty cycle at the far tap includes the d2c's and the gate's own errors and their edges. Each run is one mismatch sample.

1. The chain runs at vint = vmid for 20 ns a band, and the bands nearest 800 MHz and 500 MHz are kept. The bands are found by successive approximation two bits a round, in 10 runs (`tuning.search_bands`, described in the holdover notes), and the pick is the one that a sweep of all 16 bands gives.
2. One deck holds two chains at those bands, with vint at vmid, each driving its own gate and spine. The gate is held open through its flop, whose D is tied high. Each tap carries 150 fF, the d2c output carries another 10 fF for the divider's clock input, and each gate and spine has its own supply so that its power can be read.
3. After 15 ns, the duty cycle at tap3, at the d2c output and at the gate output is averaged over the whole cycles up to 40 ns, and the d2c output's 10 to 90% edges over the same time.

Both far-tap duty cycles are printed as `duty_pct`, so the duty row judges each of them. `power_mw` is the power of the gate, its flop and the spine with its four loads at the band near 800 MHz, from their own supply over whole cycles.

| Figure | Meaning |
|---|---|
| duty_pct | far-tap duty cycle, printed once for each band |
| duty_800_pct, duty_500_pct | the same, by band |
| duty_in_800_pct, duty_in_500_pct | duty cycle at the d2c output |
| duty_gate_800_pct, duty_gate_500_pct | duty cycle at the gate output (spine input) |
| rise_in_800_ps, fall_in_800_ps (and 500) | mean 10 to 90% edges at the d2c output |
| f_800_mhz, f_500_mhz | far-tap frequency |
| power_mw | gate, flop, spine and tap loads at the band near 800 MHz |

The chains of the band choice and of the spine deck draw their own mismatch, since they are separate decks. So the ring in the spine deck can sit a few percent off the frequency that the band choice saw, which is still a band near the target.

## Results

The results in this section and the next two were taken before the clock gate was placed, with d2c driving the spine directly. These come from the first-cut cells on the schematic (spine with its estimated wire loads), 8 mismatch samples a corner, with `signoff sim signoff/catwalk.toml spine --corner CORNER`. Each range runs over the 8 samples, and the run times were taken on a shared, loaded machine.

| Corner | Band near 800 MHz: f at tap3, duty | Band near 500 MHz: f at tap3, duty | power_mw | Run time |
|---|---|---|---|---|
| tt (1.8 V, 27 C) | bands 4 and 5: 752.9 to 813.6 MHz, 49.96 to 51.22% | band 0: 570.9 to 592.1 MHz, 49.40 to 50.81% | 4.55 to 4.92 | 675 s |
| ss (1.71 V, 125 C) | bands 2 and 3: 771.0 to 820.5 MHz, 50.42 to 52.16% | band 0: 705.1 to 723.0 MHz, 49.52 to 51.87% | 4.25 to 4.52 | 515 s |
| ff (1.89 V, −40 C) | bands 4 and 5: 764.1 to 833.5 MHz, 48.18 to 49.24% | band 0: 553.1 to 579.7 MHz, 48.12 to 49.35% | 5.07 to 5.53 | 712 s |

Every value lies within 43 to 57%. The d2c output itself sits within 48.5 to 50.7% at all three corners, so the spine moves the duty cycle by −1.4 to +1.5 points. The first-cut ring reaches no lower than band 0, so the "500 MHz" band runs at 553 to 723 MHz until the band DAC's range is widened.

## On the rebuilt tail path

The CI run of 7101a08 (stock ngspice build, `signoff run signoff/catwalk.toml`, extracted ring and schematic d2c and spine, 8 mismatch samples a corner) gave:

| Corner | Band near 800 MHz: f at tap3, duty | Band near 500 MHz: f at tap3, duty | d2c output duty | power_mw |
|---|---|---|---|---|
| tt (1.8 V, 27 C) | band 8: 792.2 to 808.6 MHz, 49.64 to 51.30% | band 1: 482.4 to 500.3 MHz, 49.56 to 50.75% | 49.05 to 50.68% | 4.79 to 4.89 |
| ss (1.71 V, 125 C) | band 11: 787.5 to 799.4 MHz, 49.96 to 52.18% | band 2: 483.3 to 499.1 MHz, 49.51 to 51.26% | 48.69 to 50.87% | 4.34 to 4.40 |
| ff (1.89 V, −40 C) | band 5: 803.0 to 824.3 MHz, 47.89 to 49.33% | band 0: 518.8 to 539.9 MHz, 48.36 to 49.56% | 49.05 to 50.48% | 5.33 to 5.47 |

Every value lies within 43 to 57%. The widened band DAC now has a band within a few percent of 500 MHz at tt and ss; at ff band 0 still runs at 519 to 540 MHz at vmid, and the loop reaches 500 MHz there through vint (range bench, 410 MHz at 0.4 V). power_mw is the spine and its four tap loads alone at the band near 800 MHz, from its own supply.

## Band search and run time

The band choice used to sweep all 16 bands in one process. It now searches in two rounds of 3 and 7 runs. Two samples at tt (`signoff sim signoff/catwalk.toml spine --corner tt --samples 2 -j 1`, extracted ring) printed every figure exactly as the CI run of 42dc4ce did, with bands 9 and 3 (sample 1) and 8 and 2 (sample 2). The band choice took 48.8 and 55.0 s against 77.9 and 79.7 s in that CI run, and the whole run 120.1 and 122.2 s against 145.5 and 138.5 s. The machine was more loaded for the new runs: their spine decks took 71.3 and 67.6 s against 67.6 and 58.8 s.

## Clock gate and retiming

The spine's input passes through a kit clock gate, sky130_fd_sc_hd__dlclkp_4, so that the fabric never sees the ring while it searches or after cal_fail (the architecture, Modes). The gate's latch is transparent while the ring clock `clk` is low, and GCLK is `clk` and the latched enable. GATE must therefore have settled before each rising edge of `clk` and must not move right after one. catwalk_ctrl's clk_en changes in the reference domain, so catwalk_top takes it through two kit flops (sky130_fd_sc_hd__dfxtp_1) before GATE:

| Instance | Clock | D | Q |
|---|---|---|---|
| xgate_sync | div | clk_en | enable_div |
| xgate_retime | clk | enable_div | enable_ring (GATE) |
| xgate_latch (dlclkp_4) | clk | enable_ring | gclk, the spine's input |

The flop on `div` has a whole divided cycle (20 ns in lock, 5 ns at the search's fastest) to settle a metastable sample. The flop on `clk` moves GATE 10 to 21% of a ring period after a rising edge (gate bench, all three corners), while the latch is still closed. The latch then takes the new value at the falling edge, half a period before the next rising edge, so its setup (about 0.27 ns in the kit's Liberty at ss, 100 C and 1.60 V) and hold are met. The divider stays on the ungated `clk`, so the loop and the controller's counts run whether the gate is open or not.

The spine's first inverter is 12/4 µm. dlclkp_4's output stage (4 × 1 µm over 4 × 0.65 µm) drives it at a fan-out near 2.5, where dlclkp_2 would give about 5 and slower edges at the spine's input.

The new cells also load `clk`. By the kit's Liberty pin capacitances at tt, d2c now drives the divider's clkbuf_4 (2.1 fF), the flop's CLK (1.8 fF) and the latch's CLK (4.9 fF), 8.8 fF of pins in all. Before the gate, d2c drove the divider and the spine's 16 µm first inverter, which the d2c_duty bench stands in for with about 30 fF of gate. So d2c's load falls, and its edges in the spine bench get faster at every corner (table below). The flop on `div` adds 1.8 fF to the divider's output, beside the PFD's input.

## Gate bench

The gate bench (`benches/gate.py`, command bench `gate`) checks the retiming against clk_en changing at every phase of the ring. It picks the band nearest 800 MHz at vmid as the spine bench does and places the chain's ring and d2c (10 fF for the divider's clock input), the ring-domain flop, the gate and the spine with 150 fF on every tap. clk_en drives the flop's D through the bench's 50 Ω source and kit clock buffer. It stands for the output of the flop on `div`, which can change at any phase of the ring.

1. A first pass of the deck measures the ring's period over 16 cycles after 16 ns. An alterparam moves the whole schedule of clk_en onto that period, and a reset starts the second pass with the same mismatch sample.
2. From 24 ns on, clk_en rises at phase k/20 of a period and falls 4 periods later at the same phase, for k = 0 to 19. That is 40 changes, 4 to 4.05 periods apart, and the run ends 10 periods after the last one.
3. The phase of each change is measured from the run, at the flop's D against the rising edge of `clk` before it. The bench fails if the phases of either edge leave a gap of more than 10% of the period. Pulses are counted where each tap crosses mid-supply, from 1 ns before the first change, when every tap must be low.

| Figure | Meaning |
|---|---|
| pulse_min_pct | shortest high pulse at tap3, in percent of the ring period (row gate_pulse, at least 40 at every corner) |
| count_spread | largest difference between the numbers of high pulses at tap0 to tap3 (row gate_count, at most 0 at every corner) |
| count_tapN, pulse_min_tapN_pct, low_min_tapN_pct | pulses counted at each tap, and its shortest high and low pulse |
| phase_rise_min_pct, phase_rise_max_pct, phase_rise_gap_pct (and fall) | spread of the measured phases of clk_en's changes, and their largest gap round the period |
| gate_delay_min_pct, gate_delay_max_pct | GATE's change after the ring edge that moved it |
| f_mhz | ring frequency over the run |

`signoff sim signoff/catwalk.toml gate --corner CORNER` on ea3a5a9, extracted ring with schematic d2c, kit cells and spine, no mismatch:

| Corner | Band, f | Phases covered (rise, fall), largest gap | GATE after the edge | Pulses at tap0..tap3 | Shortest pulse, tap0..tap3 | pulse_min_pct | count_spread |
|---|---|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | 8, 799.96 MHz | 1.4 to 96.4%, 3.3 to 98.3%, 5.1% | 12.9 to 15.1% | 81 each | 49.06, 49.23, 49.41, 49.64% | 49.64 | 0 |
| ss (1.71 V, 125 C) | 11, 793.3 MHz | 1.3 to 96.3%, 2.4 to 97.5%, 5.3% | 18.3 to 20.7% | 81 each | 47.44, 47.73, 48.04, 48.37% | 48.37 | 0 |
| ff (1.89 V, −40 C) | 5, 812.4 MHz | 4.3 to 99.3%, 1.6 to 96.6%, 5.1% | 9.8 to 10.7% | 81 each | 49.73, 49.46, 49.18, 48.97% | 48.97 | 0 |

Each run took 4 to 5 minutes. The 20 openings give 81 pulses and not 80, because one rise falls just before a ring edge and is taken at once, while its fall, a little later in the period, waits for the next edge. Every tap counts the same pulses, and the shortest pulse at every tap lies within 2.6 points of half a period, so no change of clk_en leaves a short pulse.

Without the ring-domain flop, the latch is all that stands between clk_en and the spine. The gate bench's ss deck, with xgate_retime replaced by a wire and run by hand with ngspice under signoff's start-up file, gave a shortest pulse of 37.7% at tap0 and 38.5% at tap3, below the row, with 82 pulses at every tap. The flop lifts the shortest tap3 pulse at ss from 38.5% to 48.4%.

The first schedule took the period from 8 cycles after 8 ns. The ring still drifts by a few parts in 10^4 after that, and over the run's 170 periods the phase steps came out at 4.83% of a period in place of 5%, which left a gap of 8.3% at tt. The period is now measured over 16 cycles after 16 ns, and the largest gap is 5.1 to 5.3% at every corner.

## Through the gate

The spine bench with the gate, on ea3a5a9 (`signoff sim signoff/catwalk.toml spine --corner CORNER -j 1`), extracted ring and schematic d2c, gate and spine, 8 mismatch samples a corner:

| Corner | Band near 800 MHz: tap3 duty | Band near 500 MHz: tap3 duty | d2c output duty | gate output duty | d2c edges, rise and fall | power_mw |
|---|---|---|---|---|---|---|
| tt | band 8: 48.84 to 50.60% | band 1: 49.46 to 50.17% | 49.14 to 50.77% | 48.66 to 50.61% | 38.2 to 38.9 ps, 34.3 to 35.5 ps | 4.90 to 5.00 |
| ss | band 11: 47.11 to 49.66% | band 2: 48.35 to 49.46% | 48.75 to 50.93% | 46.50 to 49.26% | 47.1 to 48.2 ps, 43.3 to 45.1 ps | 4.43 to 4.50 |
| ff | band 5: 48.34 to 49.85% | band 0: 49.08 to 49.72% | 49.14 to 50.57% | 49.88 to 51.42% | 31.7 to 32.6 ps, 28.6 to 29.7 ps | 5.45 to 5.59 |

Every value lies within 43 to 57%. Before the gate, the same bench at tt on a41a951, with the same seeds, printed 49.64 to 51.30% at band 8, 49.56 to 50.75% at band 1, 49.05 to 50.68% at the d2c output and 4.79 to 4.89 mW, the same figures as the CI run of 7101a08 above, and its saved waveforms give d2c edges of 52.3 to 53.2 ps rising and 45.6 to 46.8 ps falling (with `gate.transition_times`). The added cells change how the seeds' draws fall on the devices, so the samples before and after are not the same circuits, and ranges are compared. Between its input and its output, sample by sample, the gate moves the duty cycle by −0.6 to 0.0 points at tt, −2.3 to −1.0 points at ss and +0.3 to +1.0 points at ff. At ss that takes the far tap from 49.51 to 52.18% before the gate to 47.11 to 49.66%, which keeps 4.1 points to the row's lower limit. The gate and its flop add 0.09 to 0.12 mW at each corner.
