# Loop bench notes

## How the bench runs

`benches/loop.py loop` runs the loop at one corner, and the model beside it. A whole transistor run
from the step until lock takes 37 to 63 CPU minutes a corner on the extracted ring (CI run of
42dc4ce), over the 30 minutes after which the specification lets two runs serve in its place, so CI
runs the fitted two-run procedure at every corner. `make loop` (CATWALK_LOOP=whole) still runs the
whole loop, spine included, on transistors, at any corner, temperature and N, until the phase error
has settled and ten more reference cycles have passed (A whole run that settles late, below).

1. Presets. vmid comes from the bias block, the band from successive approximation with 50 ns
   tuning runs of the chain (top/catwalk_chain.spice) at vmid, and vint from the measured slope
   between vmid and vmid + 0.2 V.
2. Pump codes. ip_code and ii_code come from the register block of catwalk_ctrl
   (`rtl/catwalk_pump_table.sv`, read back in Icarus by `benches/pump_codes.py`).
3. Model parameters and the free pass, side by side. `blocks.measure_corner` measures the blocks at
   the same corner (static decks, ring windows, divider and PFD runs) and writes `model_params.json`.
   A pass of 100 ns with every block on transistors and the PFD off gives the free-running frequency,
   the divider's phase and the tail current (time average over its second half). Its operating point
   holds vint at the preset and the output of every flop in the divider at 0 V, and both are released
   at the start of the transient (The divider at the operating point, below).
4. Three runs side by side, each repeating the free pass's start and then enabling the PFD 2 ns
   ahead of the first reference edge:
   - locked: every block on transistors, the reference placed on the divider edge, twelve reference
     cycles. The divider count, power, spur and lock error come from its last ten cycles.
   - step: the same with the reference 3 ns early, twelve cycles. vint's rise over the first ten
     cycles shows the correcting sign, and its phase errors are compared with the model.
   - settling: bias, band DAC, both converters, the PFD and both pumps on transistors, with the
     ring, d2c and divider replaced by a fitted oscillator (`benches/fitted.py`). It loads isum with
     the ring's own devices on that node and their degeneration resistors, reads the ring bench's table of frequency against tail
     current at this corner, scaled to the free pass's frequency at its tail current, and runs a
     quadrature pair at that frequency over N whose zero crossings are the divider's edges. Its free
     pass and its 3 ns step run of 1.4 µs take the place of the whole run's settling.
5. Model. `model_bench.step_response` runs catwalk_rnm_loop with the same codes, vint and step, with
   the ring scaled to the free pass's frequency.

The controller's outputs are static in every run. guard_en and preset are low, guard_clr is high for
the first 5 ns (the controller does the same in reset), and hold is released when the PFD is
enabled. Every bench input passes through a kit clock buffer from a 50 Ω source with 100 ps edges.
The transistor runs use a 25 ps step and the settling run 100 ps (trap), which is 200 steps a cycle
of its 50 MHz oscillator.

| Figure | Run | Meaning |
|---|---|---|
| f_free_mhz | free pass | free-running frequency before enable |
| lock_error_ps | locked | largest phase error over the last ten reference cycles |
| power_mw | locked | mean supply power of the whole IP over the last ten reference cycles, logic not included |
| spur_dbc | locked | larger of the sidebands at ±50 MHz from the carrier, ring output (outp − outn), last ten reference cycles |
| transistor_count_min, _max | locked | ring cycles between divider edges over the last ten reference cycles |
| transistor_count_less_n_min, _max | locked | the same counts less N, which loop_count_low and loop_count_high hold to 0 |
| transistor_vint_change_mv | step | vint's rise over the first ten reference cycles after enable (a rise corrects an early reference) |
| agreement_pct | step | largest cycle-by-cycle difference of the transistor and model phase errors, as a share of the 3 ns step |
| initial_error_ps, settle_us | settling | first phase error, and the time after enable until the error enters and stays within 100 ps (at least ten cycles inside) |
| settling_lock_error_ps | settling | largest phase error over the last ten reference cycles of the settling run |
| settling_agreement_pct | settling | agreement_pct against the whole settling run |
| model_lock_error_ps | model | the model's own lock error, as lock_error_ps |
| cpu_minutes | all | CPU time of every simulation the bench ran at the corner |

The whole run (`make loop`) prints the same names, each from that one run.

The spur is read from the locked run. We resample the differential ring output on a uniform grid,
weight it with a Hann window over exactly ten reference periods, and read the carrier and both
sidebands with single-frequency DFTs.

## make loop over the whole range

The users' `make loop` takes any corner, a temperature from −40 to 125 C and N from 10 to 16. Away
from N = 16 and the corners' own temperatures, runs whose loop settled still ended with an error, for
three reasons.

- At N = 10 and 13 the count rows failed, because they held the count itself to 16. The bench now
  also prints the count less N, and the rows hold that to 0 from both sides, which at N = 16 is the
  same bound as before.
- At ss, −40 C and N = 10 the error settled at 1.32 µs, so the 1.4 µs run kept only four cycles
  after it, and no settle time came out.
- At ff, 125 C and N = 16 the block measurement's ring table stopped with "the ring gave 2 edges in
  window 16". That window is band 0 with vp 0.3 V below vref, and the ring runs at 47.2 MHz there
  (23.7 µA). The table now measures any window with fewer than three edges again, alone, in a
  100 ns window (three edges down to about 21 MHz), and leaves out, with a note, a point that is
  slower still. At ff the extra run cost 2.4 s (a 60 ns window, the first version of this).

## A whole run that settles late

The whole run runs ngspice in pipe mode. The transient is started to 5 µs after enable
(`SETTLE_LIMIT` in `benches/loop.py`) with a stop condition at 1.4 µs. At each pause the bench writes
the reference and divider waveforms, and stops the run once the phase error has stayed inside
100 ps with at least ten reference cycles after it. Otherwise it sets the next stop ten cycles
later and resumes. A run that has not settled by 5 µs prints its figures and fails with that
reason. A run that settles early enough ends at 1.4 µs, as before, and the two-run procedure of CI
does not use this at all.

Resuming costs nothing beyond the extra time simulated. In `make loop CORNER=ss TEMP=-40 N=10`
(faster ngspice build, extracted ring) the run paused at 1513 ns after 122 CPU seconds, which
include the operating point, and the next ten cycles to 1713 ns took 15 CPU seconds more. Running
again from the start to a longer stop would have cost the first 122 seconds a second time.

The first try of the pipe-mode run failed at its first pause with "doAnalyses: Too many iterations
without convergence". ngspice reports a pause through the same message as a failed analysis, and
prints whatever error text an earlier step left behind. Here that was the iteration limit of the
first Newton attempt at the operating point, before gmin stepping converged, while a small RC deck
printed "pause requested". The bench now drops the doAnalyses line that directly follows each
"condition met" line before it looks for failures, and any other doAnalyses line still fails
the run.

| Figure | ss, −40 C, N = 10 | ff, 125 C, N = 16 |
|---|---|---|
| band, vint preset | 3, 0.7325 V | 6, 0.8971 V |
| pump codes | ip_code 10, ii_code 5 | ip_code 23, ii_code 8 |
| f_free_mhz | 499.759 | 801.213 |
| settle_us | 1.322 | 0.502 |
| run after the step | 1.60 µs (paused at 1.4 and 1.6 µs) | 1.40 µs |
| lock_error_ps | 69.03 | 8.12 |
| power_mw (with the logic's 1.154) | 7.069 | 12.338 |
| spur_dbc | −71.23 | −53.64 |
| transistor_count_less_n_min, _max | 0, 0 | 0, 0 |
| transistor_vint_change_mv | 5.581 | 5.181 |
| agreement_pct | 3.18 | 2.11 |
| cpu_minutes (bench) | 3.99 | 3.71 |

Both columns come from `make loop` with the loop bench of commit 7f2101d and the ring table's first,
60 ns slow window, every block on transistors with the ring extracted, and both exited with every
row met.

## make loop-sweep

`make loop-sweep` runs `make loop` at tt, ss and ff, −40, 27 and 125 C and N = 10, 13 and 16 (27
runs), at most six at a time (`SWEEP_JOBS`), each in its own folder
(build/signoff/loop-CORNERTEMP-nN, its output in build/signoff/loop-sweep/). It writes one markdown
table, build/signoff/loop-sweep.md, with every run's lock error, settle time, power, CPU time and
exit status, and the reason of each failure, and exits non-zero if any run failed. `SWEEP_CORNERS`,
`SWEEP_TEMPS` and `SWEEP_N` narrow it, for example
`make loop-sweep SWEEP_CORNERS=tt SWEEP_TEMPS=125 SWEEP_N="10 13" SWEEP_JOBS=1`.

The whole sweep ran on the final tail path (main at commit f60174b, faster ngspice build, extracted
ring, the other blocks as schematics, six runs at a time). Every run locked with every row of the
loop bench met, and every run settled within 1.3 µs of the step. The 27 runs took 109 CPU minutes in all and 18 minutes of wall time.

| Corner | Temperature (C) | N | Exit status | Lock error (ps) | Settle time (µs) | Power (mW) | CPU (min) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 10 | 0 | 38.00 | 0.962 | 8.627 | 4.1 |
| tt | -40 | 13 | 0 | 24.93 | 0.902 | 9.975 | 4.2 |
| tt | -40 | 16 | 0 | 25.77 | 0.902 | 11.329 | 4.4 |
| tt | 27 | 10 | 0 | 24.94 | 0.822 | 8.490 | 3.8 |
| tt | 27 | 13 | 0 | 23.39 | 0.862 | 9.856 | 4.0 |
| tt | 27 | 16 | 0 | 24.79 | 0.842 | 11.187 | 4.0 |
| tt | 125 | 10 | 0 | 19.05 | 0.762 | 8.187 | 3.9 |
| tt | 125 | 13 | 0 | 18.11 | 0.782 | 9.571 | 4.0 |
| tt | 125 | 16 | 0 | 21.85 | 0.762 | 10.941 | 4.0 |
| ss | -40 | 10 | 0 | 60.67 | 1.042 | 7.759 | 3.9 |
| ss | -40 | 13 | 0 | 62.51 | 1.062 | 8.916 | 3.9 |
| ss | -40 | 16 | 0 | 61.31 | 1.282 | 10.174 | 4.4 |
| ss | 27 | 10 | 0 | 57.78 | 1.002 | 7.544 | 3.7 |
| ss | 27 | 13 | 0 | 42.09 | 0.942 | 8.773 | 3.7 |
| ss | 27 | 16 | 0 | 52.83 | 0.982 | 10.012 | 3.7 |
| ss | 125 | 10 | 0 | 44.99 | 0.882 | 7.305 | 3.6 |
| ss | 125 | 13 | 0 | 59.92 | 0.962 | 8.529 | 3.5 |
| ss | 125 | 16 | 0 | 53.73 | 0.942 | 9.780 | 3.6 |
| ff | -40 | 10 | 0 | 16.78 | 0.722 | 9.905 | 4.9 |
| ff | -40 | 13 | 0 | 17.47 | 0.782 | 11.319 | 5.4 |
| ff | -40 | 16 | 0 | 16.87 | 0.802 | 12.795 | 6.1 |
| ff | 27 | 10 | 0 | 15.92 | 0.682 | 9.735 | 3.9 |
| ff | 27 | 13 | 0 | 17.02 | 0.662 | 11.186 | 4.0 |
| ff | 27 | 16 | 0 | 12.87 | 0.722 | 12.706 | 4.3 |
| ff | 125 | 10 | 0 | 9.31 | 0.622 | 9.481 | 3.8 |
| ff | 125 | 13 | 0 | 11.41 | 0.662 | 10.988 | 3.9 |
| ff | 125 | 16 | 0 | 11.38 | 0.662 | 12.519 | 3.9 |

The lock error is the largest phase error over the last ten reference cycles and the settle time is
when the error entered 100 ps for good. Power includes the logic's 1.167 mW from the stock flow. The
three corners' own points are tt at 27 C, ss at 125 C and ff at −40 C with N = 16: 24.79, 53.73 and
16.87 ps, settled at 0.842, 0.942 and 0.802 µs, 11.187, 9.780 and 12.795 mW, in 4.0, 3.6 and 6.1 CPU
minutes. The slow process settles last and ends with the largest errors, 42 to 63 ps.

The same three points ran again on a clean clone of 7101a08 with the stock ngspice build
(FARM_NGSPICE=0, `make loop CORNER=tt TEMP=27 N=16` and its ss and ff twins, side by side). They
printed the same lock error, settle time and power to the last digit, and took 23.7, 22.2 and 38.8
CPU minutes (20.6, 19.1 and 34.5 for the whole run itself), about six times the faster build's.

## The divider at the operating point

The tt, 125 C, N = 10 run of that sweep did not lock. Dynamic gmin stepping, true gmin stepping and
source stepping all failed on the whole top, and ngspice fell back to its transient operating point.
That transient does not take `.ic`, so vint started at 0.270 V instead of the preset 0.802 V, the
ring ran at 107 MHz, and the bench stopped at "only 2 divider cycles in the locked part". A stronger
shunt (`rshunt=1e10`) and ten times as many gmin and source steps failed the same way. Since then the
bench stops at the free pass when vint does not start within 10 mV of its preset, so such a run costs
its operating point and no more.

The rebuilt tail path moved the failure. We ran the free pass alone at all 27 points of the sweep
(worktree at 6bc050d, default build, extracted ring). Eight points converged by dynamic gmin
stepping, 15 needed true gmin stepping and ss, −40 C, N = 10 needed source stepping. Three fell back
to the transient operating point, with vint at 0.264 V (tt, −40 C, N = 13), 0.302 V (ff, 125 C,
N = 10) and 0.320 V (ff, 125 C, N = 13). At ff the fallback alone took 210 and 169 CPU seconds.
tt, 125 C, N = 10 now converged by dynamic gmin stepping.

The cause is the divider. With the clock static, each TSPC flop has nodes that only leakage and the
1 TΩ shunt define, and the prescaler and counter loops all pass through them. We cut the free pass
deck of tt, −40 C, N = 13 to 1 ns and swapped one block at a time for a resistor stand-in. Without
the divider, the top converged by dynamic gmin stepping in 1.4 s. Without the d2c, the PFD or the
spine, it still fell back. A `.nodeset` of every node from the divider-less solution did not help
either (true gmin at 15 points, the fallback at both ff, 125 C points). Which points fail depends on
the N code on the counter's load inputs, the corner and the temperature, so it moves whenever a block
changes.

The loop decks now hold the q output of every flop in the divider at 0 V with `.ic`, beside vint.
ngspice applies `.ic` only to the operating point, so the flops are released at the start of the
transient and the divider counts on from that state. The hold breaks every loop of the divider, and
the rest of the top is solved as before. At the 24 points where the unheld operating point
converged, the starting vint, clock and ring outputs agree with it within 2 nV. The ring starts a
little earlier, since the released flops kick the d2c (first clock edge at 2.3 ns instead of 3.6 ns
at tt, 125 C, N = 10), which the free pass absorbs. The bench finds the flops in the netlist (every
subcircuit with ports clk, d and q placed in the divider), so a stand-in divider, as in the settling
run, gets no hold.

With the hold, all 27 points converged by dynamic gmin stepping, and so did 81 more with vint 50 mV
above or below its preset or with the band's lowest bit flipped.

The cost was measured on the same decks cut to 1 ns, so that the time is mostly the operating point
(CPU seconds, parsing included, one run at a time).

| Point | Unheld, default build | Held, default build | Unheld, stock build | Held, stock build |
|---|---|---|---|---|
| tt, 27 C, N = 16 (unheld by true gmin) | 4.0 | 2.1 | 19.8 | 6.7 |
| tt, 125 C, N = 10 | 2.9 | 1.9 | 11.0 | 5.9 |
| ss, −40 C, N = 10 (unheld by source stepping) | 4.2 | 1.9 | 26.1 | 7.2 |
| ss, 125 C, N = 16 (unheld by true gmin) | 3.8 | 1.8 | 23.6 | 6.5 |
| ff, −40 C, N = 16 | 3.6 | 3.2 | 10.7 | 7.3 |
| ff, 125 C, N = 10 (unheld by the fallback) | 210.4 | 1.6 | | |

So the hold saves 3 to 19 s on every transistor deck of the loop bench on the stock build, and CI
runs three of them a corner. The fitted settling run has no flops and is unchanged.

## Whole runs with the hold

`make loop` at the four points below, on commit 1b10ee3 (the hold, the time-averaged tail current and
the fitted ring's degeneration, on the pump codes by N and band), default build, extracted ring, two
runs at a time. Every operating point converged by dynamic gmin stepping, every run settled by its
first check at 1.4 µs after the step, and every row was met.

| Figure | tt, 125 C, N = 10 | tt, 27 C, N = 16 | ss, 125 C, N = 16 | ff, −40 C, N = 16 |
|---|---|---|---|---|
| band, vint preset | 3, 0.9021 V | 10, 0.8496 V | 13, 0.8014 V | 7, 0.8806 V |
| pump codes | ip_code 12, ii_code 6 | ip_code 24, ii_code 7 | ip_code 29, ii_code 7 | ip_code 20, ii_code 7 |
| f_free_mhz | 500.09 | 799.98 | 799.64 | 800.08 |
| settle_us | 0.762 | 0.842 | 0.902 | 0.762 |
| lock_error_ps | 19.08 | 20.82 | 44.18 | 20.93 |
| power_mw (with the logic's 1.189) | 8.131 | 11.061 | 9.700 | 12.610 |
| spur_dbc | −66.09 | −60.41 | −69.27 | −51.22 |
| transistor_count_less_n_min, _max | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| transistor_vint_change_mv | 5.665 | 8.020 | 6.702 | 9.809 |
| agreement_pct | 2.52 | 2.12 | 2.28 | 2.04 |
| model_lock_error_ps (model) | 66.89 | 67.05 | 89.50 | 32.95 |
| whole run, CPU min | 3.4 | 3.5 | 3.4 | 5.3 |
| cpu_minutes (bench) | 4.65 | 4.48 | 4.22 | 6.42 |

The same points with the same bench on the pump codes before those by N and band (one run at a
time) also locked with every row met, with lock errors of 26.91, 27.51, 70.04 and 18.25 ps, settling
at 0.842, 0.862, 1.042 and 0.702 µs, and 3.80 to 5.64 CPU minutes a bench.

## Results

The tt and ff figures come from the loop bench in the CI run of commit 0873550 on a clean clone; the
ss figures from `signoff sim signoff/catwalk.toml loop --corner ss` on commit 8a1c1a6, which differs
only in letting a corner whose model can't be fitted run its transistor loop (the CI run's ss stopped
in the block measurement). Both hold the compensated vtoi_int, the filtered tail path, the
reference-period PFD, the register block's codes and a 1.4 µs run after the step. Every figure is
from the schematics, or from the model where it says so.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, vint preset | 6, 0.835 V | 7, 0.796 V | 4, 0.865 V |
| f_free_mhz | 799.991 | 799.818 | 799.835 |
| lock_error_ps | 36.99 | 52.37 | 15.02 |
| settle_us | 0.882 | 0.842 | 0.822 |
| power_mw (logic not included) | 9.294 | 8.094 | 10.678 |
| spur_dbc | −69.98 | −82.31 | −59.60 |
| transistor_count_min, _max | 16, 16 | 16, 16 | 16, 16 |
| transistor_vint_change_mv | 6.098 | 4.769 | 6.597 |
| model_lock_error_ps (model) | 98.80 | 101.05 (see below) | 81.92 |
| agreement_pct | 2.38 | 3.89 (see below) | 2.77 |
| cpu_minutes (bench) | 36.37 | 26.80 | 51.84 |

The ss model figures come from a later `signoff sim signoff/catwalk.toml loop --corner ss --out /tmp/resonant/loop-ss`, after vtoi_int was fitted as a zero and a resonant pair (model notes, "A converter with a lead"). Its transistor figures are the same as in the table to the last digit, and the bench took 37.58 CPU minutes.

The earlier runs of this section (commits ed77e46 and 40f27f6) did not lock at tt or ss, because
vtoi_int oscillated (next sections). With the compensated vtoi_int the whole loop locks at every
corner run here.

## On the drawn ring

With the ring drawn, every block of the loop run is on transistors and the ring is its extraction. The first runs kept the codes designed on the schematic ring (`signoff sim signoff/catwalk.toml loop` at each corner, PTAT sink at 42.4 µm):

| Figure | tt | ss | ff |
|---|---|---|---|
| codes | first redesign (K_P/2π 1.4 MHz, ζ 1.3): ip_code 20, ii_code 5 | ip_code 20, ii_code 4 | ip_code 20, ii_code 6 |
| band, vint preset | 8, 0.810 V | 9, 0.853 V | 5, 0.917 V |
| lock_error_ps | 33.03 | 91.63 | 17.10 |
| settle_us | 0.842 | 1.142 | 0.842 |
| power_mw (logic not included) | 9.471 | 8.307 | 10.941 |
| spur_dbc (extracted ring) | −63.11 | −68.37 | −59.47 |
| agreement_pct | 2.44 | 2.30 | 2.93 |
| cpu_minutes | 40.49 | 36.40 | 62.47 |

The ss run met the lock row by only 8 ps. Its error was still decaying with a time constant near 0.8 µs at the end of the run, which is the overdamped tail of the integral path, so we designed the codes again at K_P/2π = 1.6 MHz and ζ = 1.2 (logic notes). The model bench then gives peaking 0.92 to 1.02 dB, bandwidth 2.49 to 2.62 MHz and lock time 10.8 to 11.4 µs at tt, 0.71 to 0.79 dB, 2.75 to 3.00 MHz and 10.3 to 12.3 µs at ss, and 1.07 to 1.20 dB, 2.60 to 2.78 MHz and 10.2 to 10.9 µs at ff (N = 10 to 16, extracted ring). The loop bench with these codes and the PTAT sink at 47.5 µm (`signoff sim signoff/catwalk.toml loop`):

| Figure | tt | ss |
|---|---|---|
| codes | ip_code 23, ii_code 7 | ip_code 23, ii_code 6 |
| band, vint preset | 8, 0.873 V | 10, 0.821 V |
| lock_error_ps | 33.97 | 53.04 |
| settle_us | 0.862 | 0.902 |
| power_mw (logic not included) | 9.548 | 8.326 |
| spur_dbc (extracted ring) | −65.37 | −86.39 |
| agreement_pct | 2.00 | 2.57 |
| cpu_minutes | 39.18 | 34.82 |

The ff run was stopped to free the machine for CI, whose figures are in the README.

## Back to two runs

On the extracted ring the whole run took 49.0, 43.8 and 73.2 CPU minutes at tt, ss and ff in the CI
run of 42dc4ce, and that CI took 136 minutes on a clean clone, above the 120 minutes that CI is
given. Every corner was above the 30 minutes after which the specification lets two runs serve, so
the bench now runs the fitted two-run procedure at every corner (How the bench runs, above).

The first cut of the fitted run (next section) ran its stand-in ring at the ring's own frequency, so
the simulator still took steps of a few picoseconds and the run cost as much as the whole one. The
new stand-in runs at the divided rate. Its phase is a quadrature pair at f/N, the d2c squares it and
the divider passes it on, so nothing in the settling run moves faster than the PFD's pulses and the
run takes a 100 ps step. At tt the 1.5 µs settling run took 8.5 minutes against 41.6 for the whole
run (`signoff sim signoff/catwalk.toml loop`, machine shared with other runs).

| Figure | tt | ss | ff |
|---|---|---|---|
| f_free_mhz (transistors) | 800.39 | 800.07 | 799.34 |
| lock_error_ps (locked, transistors) | 65.78 (before the edge fix) | 39.06 | 28.30 |
| power_mw (locked, transistors, logic not included) | 9.547 | 8.328 | 10.912 |
| spur_dbc (locked, extracted ring) | −65.88 | −77.19 | −51.47 |
| transistor_count_min, _max (locked) | 16, 16 | 16, 16 | 16, 16 |
| transistor_vint_change_mv (step) | 7.317 | 6.570 | 9.325 |
| agreement_pct (step against model) | 1.79 | 2.48 | 1.08 |
| settle_us (settling) | 0.902 | 0.802 | 0.682 |
| settling_lock_error_ps (settling) | 36.52 | 46.37 | 14.13 |
| settling_agreement_pct (settling against model) | 3.38 | 2.10 | 2.01 |
| cpu_minutes (bench, all runs) | 46.35 | 40.01 | 56.85 |
| wall time of the bench | 21 min | 27 min | 27 min |

The tt column comes from /tmp/lp/tt, run before the edge fix below, ss from /tmp/lp/ss after it and
ff from /tmp/lp/ff2 after the second scaling below. The machine carried four other workloads, so the
times are high. The whole runs of the CI run of 42dc4ce settled at 0.862, 0.902 and 0.682 µs, and
the settling runs give 0.902, 0.802 and 0.682 µs. At ff the settling run's phase error stays within
10 ps of the whole run's over the whole record.

Two things went wrong on the way.

- The locked run at tt began at −60 ps and took most of its ten cycles to come in. The reference
  source crosses mid-supply half an edge (50 ps) after its delay, which the placement left out, so
  every run's reference came 50 ps late (the whole runs of 42dc4ce began at 2941 to 2954 ps for a
  3 ns step). The placement now takes the half edge off. The ss locked run then began at −2.7 ps.
- The first ff settling run settled at 0.862 µs against the whole run's 0.682 µs, with 12.5% between
  it and the model. Its oscillator ran 0.5% fast, because the fitted deck drew 441.8 µA at isum
  where the transistor pass drew 439.3 µA, so the loop had a frequency step to correct as well. The
  table is now scaled twice: once at the transistor pass's tail current, then again from a trial
  free pass of the fitted deck, so that its free-running frequency equals the transistor pass's
  (settling_free_ratio, 0.99997 at ff). The stand-in also reads the diode's channel current alone,
  no longer the current that charges isum's capacitance.

In the CI run of 00c0965 (`.ci/run` on a clean clone, both configurations side by side) the bench gave
lock_error_ps 56.14, 39.06 and 28.30 at tt, ss and ff, settle_us 0.842, 0.882 and 0.682, agreement_pct
1.63, 2.48 and 1.08, and settling_agreement_pct 2.01, 2.05 and 2.01. The tt locked run starts at
−6.5 ps and settles near −50 ps within five cycles, because its preset vint runs the ring at
800.39 MHz, and the proportional path holds that offset until the integral path takes it up, which
takes longer than twelve cycles. The bench took 44.7, 42.2 and 58.9 CPU minutes, and the ff bench
29 minutes of wall time, of which the two transistor runs took 19.

`make loop` runs the whole transistor loop as before.

## The fitted ring on degenerated devices

After the ring's isum diode and tails moved onto their own 600 Ω res_high_po, the two-run bench at tt
stopped at its fitted trial pass with "fewer than two rising edges in the window" (default build).
The stand-in kept every device gated by isum and sent their other nodes to vdd, which for a degenerated diode put its far terminal at vdd, so it drew 25 pA and the fitted
oscillator stood still. The stand-in now keeps any terminal that has a resistor to vss, with the
resistor, so the diode and the tails sit at their own operating point. With that, the bench at tt
(`signoff sim signoff/catwalk.toml loop --corner tt`, commit 1b10ee3, extracted ring, run alone)
gave the figures below.

| Figure | tt |
|---|---|
| lock_error_ps (locked) | 29.99 |
| settle_us (settling) | 0.822 |
| settling_free_ratio | 0.99974 |
| agreement_pct, settling_agreement_pct | 1.82, 2.16 |
| power_mw | 11.061 |
| cpu_minutes (bench), default build | 3.72 (1.8 min of wall time) |
| cpu_minutes (bench), stock build | 18.01 (7.8 min of wall time) |

Both builds gave the same figures to the last digit. The settling run's 0.822 µs is 20 ns short of
the whole run's at tt, 27 C, N = 16 (Whole runs with the hold, above), one reference cycle.

The free pass's tail current, which scales the fitted table before the trial pass corrects it, is
now a time average. It was the mean of the samples, which the simulator's step density weights. At
tt, 125 C, N = 10 it read 171.33 µA unheld and 171.81 µA held, where the time averages are 171.99
and 172.00 µA.

## The whole loop fits in one run

The first bench ran a fitted settling run of 3.2 µs (ring, d2c and divider replaced by stand-ins
fitted at the corner) beside ten transistor cycles. It rested on an estimate of 55 s for every 40 ns
of the whole netlist, taken from a short run whose time was mostly its operating point. Timed apart,
the operating point takes about 25 s and the transient 0.8 to 1.2 s for every nanosecond at tt, so a
whole run of 1.5 µs costs about as much as the fitted settling run did (28 minutes at tt), and CI
failed when the bench passed its 45-minute limit at ff. We therefore dropped the fitted run and its
stand-ins. The ten-cycle figures (divider count and correction sign) now come from the whole run.

## Retune to N + 1 on transistors

Beside its other runs, the loop bench runs a retune on transistors (`retune_run` in `benches/loop.py`). Every block is on transistors with the extracted ring, as in the locked run. The loop starts in lock at N = 15 on the band that the search picks for 800 MHz, with vint preset from the tuning runs' slope so that the ring runs at 750 MHz, the codes of N = 15 on that band, the PFD on and the guard unarmed, as catwalk_ctrl runs a retune. 70 ns after the first reference edge, mid divider cycle, the n pins and the pump codes step to those of N = 16, and the run goes on for 0.6 µs. In the model the overshoot peaks 0.37 to 0.50 µs after the change, and by 0.6 µs the phase error is down to about half its peak. The model (`retune_response` in `benches/model_bench.py`) runs beside it from the same free-running frequency, phase and change.

The bench prints at which divider edge after the change the first cycle of 16 began on transistors and in the model, the overshoot in both (the ring frequency averaged over each divider cycle, its largest value over 16 × 50 MHz, less 1; `step_overshoot_pct`, `model_step_overshoot_pct`), and `step_difference_pct`: the largest difference of the two phase-error records, paired edge by edge, over the transistors' largest phase error. The retune_agreement row holds it to 20% at every corner. `tests/test_retune.py` checks the overshoot, the pairing and the reload edge on records with known answers.

From `.ci/run` on a clean clone of commit c1157f2 (stock ngspice build), extracted ring, the other blocks on their schematics:

| Figure | tt | ss | ff |
|---|---|---|---|
| band, vint preset | 8, 0.7072 V | 11, 0.6774 V | 5, 0.7155 V |
| codes at 15, then 16 (ip, ii) | 24, 8 then 24, 8 | 28, 8 then 29, 8 | 19, 8 then 20, 8 |
| retune_free_mhz | 748.609 | 747.882 | 749.014 |
| first cycle of 16, transistors and model | divider edge 1, edge 1 | edge 1, edge 1 | edge 1, edge 1 |
| step_overshoot_pct (transistors) | 0.806 | 0.980 | 0.855 |
| model_step_overshoot_pct (model) | 0.802 | 0.916 | 0.864 |
| overshoot's cycle after the change, transistors and model | 0.374, 0.374 µs | 0.495, 0.455 µs | 0.354, 0.354 µs |
| step_difference_pct | 0.99 | 4.41 | 1.33 |
| retune run, wall time under CI's load | 24.6 min | 22.7 min | 34.6 min |
| cpu_minutes (whole bench) | 38.93 | 35.89 | 56.94 |

The model's N + 1 overshoot at every N from 10 to 15 is in the model notes (Retune to N + 1). The retune run is the longest of the bench's runs, and it raised the bench's CPU time from 26.7, 25.4 and 37.0 minutes (CI run of 7101a08) to the figures above.

## A 1.4 µs run ends inside the integral tail

The whole run was planned at 1.4 µs after the step, from a tt run that entered 100 ps at 0.94 µs
with ii_code 10. The register block now sets ii_code 3 (about 12.7 µA) at N = 16, and with it the
model, fed from the block measurement at each corner, settles at 1.22 µs at tt, 1.28 µs at ss and
1.14 µs at ff. Its largest error over the last ten cycles of a 1.4 µs run was 105 ps at tt and 116 ps
at ss, so that run would judge the tail of the step rather than the locked loop. The slow part is
the integral path's real pole near ω_z, which a type-II loop with ζ near 1 leaves after a phase step.
The run is therefore 1.6 µs, which leaves at least ten cycles after settling at every corner.

## Limit cycle from vtoi_int

With the reworked analog blocks the whole loop does not lock at tt or ss. It follows the model
through the pull-in, and from about 0.45 µs after enable (0.6 µs at ss) the ring's period within
each reference cycle starts to swing, until it sweeps 1165 to 1350 ps (about ±7%) at half the
reference rate. vint and vp stay within a few millivolts, so the swing comes from inside the tail
path. A run at tt saving the converters' and band DAC's inner nodes (0.65 µs after the step, same
cells) showed the band DAC, vtoi_prop, vref and vmid quiet, while vtoi_int's force and forcemid
nodes oscillate at 30 to 35 MHz. Their swing grows from 0.04 mV before enable to 0.8 V peak to
peak, doubling about every 40 ns once the PFD's kicks have seeded it, and it already grows with
the PFD still off. The same run with the first-cut band DAC and vtoi_int (and the new PFD and the
same pump codes) stayed quiet, with the ring period within 1248 to 1252 ps at 0.6 µs and the phase
error falling smoothly to −179 ps at 0.65 µs as the model does.

So vtoi_int's two force loops, coupled through R1, are unstable on their own. The 50 ns tuning
runs and the DC benches are too short to see a growth from so small a seed. The fix belongs to
vtoi_int, and a transient of about 1 µs with vint held at a source would show it on the block bench.
Until then the loop bench reports the corners as not locked.

## A run that ends out of lock

The ss run of the same merge stopped at the spur with "no carrier at 8e+08 Hz in the window",
because a ±7% frequency swing at 25 MHz leaves almost nothing at the carrier, and so it printed no
figure at all. The bench now prints every other figure and leaves spur_dbc out with a comment, so
the spur row reads as not measured while the lock row shows the error.

## Time limit at ff

The ff run of commit 40f27f6 passed the bench's 45-minute limit inside its whole run (over 33 CPU
minutes by then), and signoff stopped it. The whole run now costs about 1.4 s of CPU for every
nanosecond at tt on this machine (39.4 minutes for 1.71 µs in the run of ed77e46), more than the
0.8 to 1.2 s measured on the first cut, because the PFD's timers and the converters' feedback loops
add devices. The limit is now 120 minutes. The ff run of ed77e46 had
spent over 44 CPU minutes in its whole run and had not finished when this note was written, so
twice its time is not yet known.

Note that every corner's whole run is now above 30 CPU minutes on this machine, which by the
specification's rule would bring back the fitted settling run. We have not brought it back, because
the transistor loop does not lock for a reason that a fitted ring would hide, and the time will be
measured again once vtoi_int is stable.

## Repeated time points broke the edge search

ngspice writes two rows at one time at some breakpoints, so the crossing search saw time that did
not increase and stopped. `measure.distinct_times` now keeps the later row of each such pair and
still refuses time that runs backwards.

## .ic beside XSPICE stand-ins

With the first all-behavioural loop, `.ic` on the integral node made ngspice 45 crash with a
segmentation fault. Small decks with the same XSPICE models and an `.ic` ran, so the cause was not
narrowed further. The behavioural integral pump forces its start voltage for the first nanosecond
instead (`vint_start`).

## No operating point at ff

At ff (1.89 V, −40 C) the transistor loop's operating point failed: gmin and source stepping both
gave up, and the transient operating point ran for 40 minutes without an answer. With a behavioural
divider, or with a behavioural ring and d2c, it converged in seconds. The TSPC flops hold dynamic
nodes that have no DC path while the d2c output sits in mid-rail at the ring's balanced operating
point, and at −40 C the junction leakage is too small to define them. The loop decks now set
`rshunt=1e12`, which converged the same deck in 26 s. A shunt of 1 TΩ puts under 2 pA on any
node, which is small against the integral node's hold budget of 4.4 nA.

## Guard latch at power-up

The first ten-cycle transistor run at tt showed no integral correction at all (vint moved by
−0.001 mV) while the settling run locked. The PFD's guard latch has no defined power-up state, and
in that run it came up set, which held both pumps off. The controller must pulse guard_clr in reset,
and the loop bench does so for the first 5 ns. The bench prints `guard_high_v`, the highest guard
voltage after the clear.

## Ring probes inside the chain

The first whole run failed at its very end because `v(xtop.xchain.outp)` does not exist. The ring's
outputs are ports of catwalk_chain, so the flattened nets carry the top level's names
(`xtop.outp`, `xtop.outn`). The bench now saves those.

## Ring windows of the block measurement

After the analog blocks moved to a band DAC that reaches below 500 MHz, the block measurement
stopped with "the ring gave 2 edges in window 0". Band 0 runs near 410 MHz at tt, which leaves two
rising edges in the 5.8 ns that a 9 ns window keeps after settling. The windows are now 15 ns.
