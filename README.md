# catwalk-spine

catwalk-spine is the fabric clock of a switch die's network-on-chip. It is an integer-N ring PLL in
SKY130 at 1.8 V that multiplies a 50 MHz reference by N = 10 to 16 (500 to 800 MHz) and carries the
clock across the fabric on a four-tap spine. The loop has separate proportional and integral paths,
each with its own charge pump and V-to-I converter, and the two currents are summed with a 4-bit band
current into the tail of a three-stage pseudo-differential ring. The integral pump uses the
low-off-leakage technique (Yamagishi, Ugajin and Tsukahara, "A 1-V 2.4-GHz PLL Synthesizer with a
Fully Differential Prescaler and a Low-Off-Leakage Charge Pump", Section II), so that the integral
node can hold the frequency while the reference is missing.

```
 ref ──►┌─────┐ up/dn ┌─────────┐ vp  ┌──────────┐ ip ┐
        │ PFD │──────►│ cp_prop │────►│vtoi_prop │────┤
 div ┌─►└─────┘       │ R_P C_P │     └──────────┘    │ isum  ┌──────┐ ┌─────┐  ┌───────┐
     │     │          └─────────┘                     ├──────►│ ring │►│ d2c │─►│ spine │─► tap0..tap3
     │     └─────────►┌─────────┐ vint┌──────────┐ ii │       └──────┘ └─────┘  └───────┘
     │                │ cp_int  │────►│ vtoi_int │────┤                   │
     │   hold, preset►│ OTA, C_I│     └──────────┘    │                   │
     │                └─────────┘     ┌──────────┐ ib │                   │
     │               band[3:0] ──────►│ band_dac │────┘                   │
     │                                └──────────┘                        │
     └────────────────────────── divider (÷N, TSPC) ◄────────────────────┘
 bias (beta multiplier, V/R pump references) feeds every block; catwalk_ctrl (SystemVerilog) runs from ref and div
```

## Status

Every part of the first specification is built. Every analog block is a schematic, the ring is drawn
(`layout/ring.tcl`), the control logic (`rtl/catwalk_ctrl.sv`) goes through the kit's stock OpenROAD
flow (`flow/`), and the real-number model (`model/catwalk_rnm.sv`) runs with the logic inside it.
Every bench that names the ring simulates its extraction (capacitance only). The tail path was rebuilt
for low noise: push-pull converters, a band DAC of degenerated units that carries the ring's
operating current, a degenerated isum diode and tails, and V/R pump references. CI runs the loop by
the specification's two-run procedure at every corner, and `make loop` runs the whole loop on
transistors at any corner, temperature and N. The four planted faults are caught, and
`doc/datasheet.md` is written by `make datasheet` from a sign-off run.

The spine's clock gate and the retune mode of the architecture's Modes section are built: catwalk_ctrl
drives clk_en and the divider's N (divider_n), catwalk_top retimes clk_en into the ring's domain
before a kit clock gate on the spine's input, and a change of N while locked retunes with the gate
open for N + 1 and closed until lock for any other change. The gate bench, the logic bench's retune
cases, the model bench's N + 1 overshoot and the loop bench's N + 1 step on transistors beside the
model cover them. `signoff/pending`, which CI prints, holds what is still open: the N − 1 step on
transistors beside the model, the logic's power against its budget, one listed miss of the logic
bench (a limit of the model's vtoi_int), fixed-band drift at the low bands, vtoi_prop's phase
margin when cold, the drawn divider and cp_int in the loop, and the supply rows supply_pushing and
supply_ripple, whose regulator (ring_ldo, the specification's later work) is not built yet.

## Results

Every figure names its run and says whether it comes from the extracted ring, the schematic or the
model. Every bench that names the ring simulates its extraction (capacitance only), and the other
blocks are schematics with junction areas. The figures below are from `.ci/run` (`signoff run` on
both configurations) on a clean clone of commit c1157f2 with the stock ngspice build
(FARM_NGSPICE=0), which took 54.6 minutes of wall time on 8 cores (385 minutes of CPU), with the
ring configuration at low priority beside catwalk. Both configurations ended in `SIGNOFF PASS`, with
every row met at every corner. The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V,
−40 C).

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| lock_typical, lock | at most 100 ps | 30.92 ps | 30.33 ps | 34.01 ps | loop bench, twelve reference cycles on transistors started in lock (extracted ring), largest error over the last ten |
| power | at most 18 mW at tt | 10.543 mW | 9.127 mW | 12.154 mW | the same run, last ten reference cycles (10.091, 8.675 and 11.702 mW), and the logic's 0.453 mW from the stock flow to the clock tree |
| spur | at most −35 dBc at ss, extracted | −68.25 dBc | −66.20 dBc | −69.37 dBc | the same run, ring output, extracted ring |
| loop_count_low, loop_count_high | N (held as the count less N, 0) | 16, 16 | 16, 16 | 16, 16 | the same run at N = 16 |
| loop_correction | at least 0.5 mV | 9.26 mV | 7.68 mV | 11.35 mV | twelve cycles on transistors with the reference 3 ns early, vint's rise over the first ten |
| agreement | at most 20% | 1.98% | 2.65% | 1.51% | that step run against the model from the measured free-running frequency and the same step |
| retune_agreement | at most 20% | 0.99% | 4.41% | 1.33% | loop bench, N = 15 to 16 on transistors started in lock beside the model, largest difference of the phase-error records over the transistors' largest error |
| transistors' N + 1 overshoot (no row) | | 0.806% | 0.980% | 0.855% | the same retune run; the model beside it 0.802, 0.916 and 0.864% |
| retune_overshoot | at most 2% | 1.126% | 1.107% | 1.376% | model, N to N + 1 for N = 10 to 15 on the bands that the search picked, worst (at N = 10 at each corner) |
| settle time (no row) | | 0.842 µs | 0.922 µs | 0.762 µs | settling run: ring, d2c and divider fitted to the ring bench at the corner, the rest on transistors; error inside 100 ps from then on |
| settling run's lock error and agreement (no row) | | 24.68 ps, 1.88% | 54.42 ps, 1.86% | 9.80 ps, 1.90% | the same settling run, last ten cycles, and against the model over its 1.4 µs |
| CPU time of the loop bench (no row) | | 38.9 min | 35.9 min | 56.9 min | all runs of the bench, the retune run among them, stock ngspice build, three corners side by side |
| peaking | at most 2 dB | 0.95 to 1.12 dB | 0.82 to 0.90 dB | 1.22 to 1.41 dB | model on block figures with the extracted ring, N = 10 to 16 (model bench) |
| bandwidth | 1.2 to 4 MHz | 2.24 to 2.40 MHz | 2.21 to 2.41 MHz | 2.19 to 2.48 MHz | model |
| lock_time | at most 20 µs | 10.6 to 11.1 µs | 11.2 to 12.1 µs | 10.1 to 11.9 µs | model with catwalk_ctrl, band search included, worst of four reference starts, from the first reference edge until every reference edge lies within 100 ps of a divided edge |
| jitter | at most 12 ps at tt (stretch 9 ps) | 5.16 ps | | | estimate from simulated sensitivities and device noise at band 8, ip_code 24, ii_code 8, extracted ring (model bench, `doc/notes/noise.md`) |
| noise_vtoi_int, noise_vtoi_prop, noise_isum_diode, noise_band_dac, noise_bias | 10, 8, 8, 10, 4 pA/√Hz at 1 MHz, tt | 7.54, 5.21, 7.47, 4.68, 3.12 | | | current noise at isum from `.noise` of the chain at 800 MHz, extracted ring (noise bench) |
| holdover | at most 30 ppm/µs at 125 C | | 2.37 to 2.49 | 5.57 to 7.04 | extracted ring in the chain, holdover bench, 8 mismatch samples and the nominal run |
| holdover_plain (no limit) | | | 10.6 | 70.9 | plainly gated pump in the same bench, nominal run |
| duty | 43 to 57% | 48.84 to 50.60% | 47.11 to 49.66% | 48.34 to 49.85% | extracted ring and d2c driving the spine through the clock gate, 8 mismatch samples, bands near 500 and 800 MHz |
| gate_pulse | at least 40% | 49.64% | 48.37% | 48.97% | gate bench: extracted ring, d2c, retiming flop, clock gate and spine with 150 fF taps, clk_en stepped at 20 phases of a ring period, both edges; shortest tap3 pulse |
| gate_count | 0 | 0 | 0 | 0 | the same run, 81 pulses at every tap |
| range_low | at most 500 MHz | 342.1 MHz | 329.7 MHz | 410.1 MHz | chain with the extracted ring, range bench |
| range_high | at least 800 MHz | 1208.4 MHz | 1054.9 MHz | 1462.6 MHz | same bench, where the tail current is 826.5, 619.2 and 1053.9 µA |
| band_overlap | at least 10% | 79.6% | 82.2% | 78.9% | same bench (span over step 3.99, 4.50, 3.69) |
| vint's reach from vmid, down and up (no row) | | 20.65%, 16.85% | 18.45%, 17.34% | 22.65%, 17.09% | same bench, least over the bands that reach into 500 to 800 MHz |
| temperature_hold | at least 0.05 V | 0.249, 0.247, 0.243 V | 0.176, 0.232, 0.147 V | 0.152, 0.173, 0.208 V | chain with the extracted ring, temperature bench, N = 10, 13, 16 |
| bias_start | at most 0.5% | 0.0001% | 0.0119% | 0.0001% | schematic bias, band DAC and converters from bias enable, the ring's isum diode and tails as load (bias_start) |
| ring_reach (ring configuration) | at least 880 MHz | 1208.9 MHz | 1055.4 MHz | 1463.6 MHz | extracted ring with its d2c on the chain at band 15 and vint 1.3 V, ring_tune |
| ring_area (ring configuration, no limit) | | 1674.8 µm² | | | drawn ring, signoff's bounding box |
| pfd_guard_armed_up | 4.5 to 6 ns | 5.26 ns | 5.47 ns | 5.08 ns | schematic, pfd_step (the DN rows read the same within 0.02 ns) |
| pfd_guard_unarmed_up | 25 to 35 ns | 29.3 ns | 28.9 ns | 29.4 ns | schematic, pfd_step |
| vtoi_int_quiet | at most 1 mV | under 0.001 mV | under 0.001 mV | under 0.001 mV | schematic, vtoi_int_settle |
| logic_bench, logic_reset | 0 | 0 failures (1 listed miss), 0 unknown outputs | | | Verilator and Icarus, no corner |
| logic_setup, logic_hold, logic_routing | at least 0 ns, 0 | 0.67 ns, 0.08 ns, 0 violations | | | routed logic, flow bench at the slow and fast libraries with a 5% derate |
| logic power in lock (no row; pending logic_power) | 0.3 mW budgeted | 0.438 mW | | | routed logic, flow bench (power_reference_mw); 1.424 mW while searching |

The model's peaking and bandwidth at the four crossings of the ranges (`make crossings`, outside CI)
are in `doc/crossings.md` (crossings run on commit f2ed765, whose circuits are those of 7101a08):
bandwidth 1.38 to 1.88, 2.53 to 2.77, 2.27 to 2.53 and 2.36 to 2.64 MHz and peaking 1.10 to 1.32,
1.16 to 1.28, 1.19 to 1.29 and 0.83 to 0.89 dB at ss_cold, ff_hot_low, ss_passives_low and
ff_passives_high, for N = 10 to 16.

The lock output rises later than the lock_time figure, since catwalk_ctrl declares lock only after
four good windows, and clk_en opens the spine's clock gate with it. In the logic bench's lock cases
it rose at most 17.1 µs after the first reference edge (15.8, 15.5 and 17.1 µs at most on the
typical, fast and slow sets, commit 7b9a19f, and 15.51 µs at most on the extracted ring's sets,
commit dda17a1). A system that waits for the fabric clock must allow for that.

The locked run starts from the preset vint, whose free-running frequency is a little off (800.007 MHz
at tt), and the loop takes that up as a phase offset over its twelve cycles. The whole transistor
loop (`make loop`, every block on transistors until lock) is in Getting started below, and
`doc/notes/loop.md` compares the two procedures and gives `make loop-sweep`'s table.

Random jitter is an estimate from simulated sensitivities and device noise (ring impulse sensitivity
from charge kicks, device noise by `.noise` at the cycle's bias points, tail path, converters, pumps,
PFD and divider), shaped by the loop equations in `model/noise.py`. It is not the jitter of a
noiseless run. By source at tt (model bench, same run): vtoi_int 2.41, isum diode 2.40, tail mirror
2.04, ring stages 1.87, vtoi_prop 1.67, band DAC 1.55, R_P and idle cp_prop 0.90, bias 0.83 ps rms,
the rest under 0.7 ps each. `doc/notes/noise.md` gives the method, the current noise at isum by
source and the path from 21.24 ps to this figure.

![Lock transient at tt](doc/plots/lock_transient.png)
![Phase noise by source at tt](doc/plots/phase_noise.png)
![Tuning curves at tt](doc/plots/tuning_curves_tt.png)
![Retune from N = 15 to 16](doc/plots/retune.png)

`doc/plots/lock_transient.py`, `phase_noise.py` and `tuning_curves.py` write the plots from the run
folders they name (the data is not committed). All three come from the CI run of 7101a08: the lock
transient from the loop bench at tt (the settling run with the fitted ring and divider, the
transistor step run and the model), the phase noise from the model bench at tt, and the tuning
curves from the range bench. Tuning curves at ss and ff are beside the tt one, and `ring_layout.py`
draws the ring from its GDS. `retune.py` draws the loop bench's retune runs from N = 15 to 16 at tt,
ss and ff, transistors and model, from the CI run of c1157f2. `doc/datasheet.md` gathers the results, ports, modes, registers and plots.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine (`signoff help`).
It runs the benches at the typical, slow and fast corners and holds each figure to the locked limits
in `signoff/catwalk.limits.toml`, an exact copy of the specification's locked limits. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the
pending list. The configuration is `signoff/catwalk.toml`, of kind models, since the IP's rows judge
transistor benches and a real-number model rather than a Liberty view. Its `[[cell]]` entry for the
ring names the drawn layout, so every bench that names the ring simulates the extraction.
`signoff/ring.toml`, of kind analog, holds the drawn ring alone: DRC (the kit's KLayout deck and
Magic's full rules), LVS, extraction, and the row ring_reach from the ring_tune bench, under the
locked `signoff/ring.limits.toml`. Its fault `tests/faults/layout_latch_width.patch` draws the latch
pull-ups at the pull-downs' width, which LVS must refuse.

## Faults

Each configuration carries planted faults, patches under `tests/faults/` that signoff applies to a
copy of the project, and each must make its named check fail. Every patch opens by saying that it is
a deliberate test bug.

| Fault | Part | Slip | Caught by |
|---|---|---|---|
| model_cp_decade | cp_prop (circuit) | C_P placed ten times over | the model's peaking row |
| vtoi_int_comp_to_vdd | vtoi_int (circuit) | the forcemid buffer's 10 pF hold capacitor C7 wired to force in place of its own node behind R20, so the force loops ring near both ends of the vint range (the name is the first cut's, whose slip it replaced) | vtoi_int_quiet at tt, ss and ff (28.9, 6.9 and 85.1 mV against at most 1 mV, `signoff sim` on a patched copy) |
| logic_search_keeps_f | catwalk_ctrl (logic) | the band search keeps f without weighing f + 1 | the logic bench |
| layout_latch_width | ring (layout, ring configuration) | the latch pull-ups drawn at the pull-downs' 1.5 µm | LVS |

## Getting started

```
make loop CORNER=ss TEMP=125 N=16   # the whole transistor loop at one corner, temperature and N
make loop-sweep                     # make loop at 3 corners, 3 temperatures and 3 N, into one table
make hold CORNER=ff TEMP=125        # holdover bench: drift of the low-leakage and the plainly gated pump
make rnm CORNER=tt                  # block benches, then the model at every N: peaking, bandwidth, lock time
make budget                         # power by block and phase noise by source with the jitter estimate, tt
make datasheet                      # doc/datasheet.md from a sign-off run (RUN_FOLDER, RUN_NAME)
make gds                            # every drawn block, build/gds/NAME.gds from layout/NAME.tcl (Magic, log beside it)
make test                           # Python packages, netlists, GDS, pytest, signoff run on every configuration, pending list
make crossings                      # block benches at the crossings of the ranges, outside CI
```

| Target | What it runs | Output | Time |
|---|---|---|---|
| `make loop` | loop bench at `CORNER`, `TEMP`, `N`, every block on transistors from the step until the phase error has settled within 100 ps and ten more reference cycles have passed, at most 5 µs after the step, past which it fails | build/signoff/loop-CORNERTEMP-nN | 22 to 39 CPU min a run on the stock ngspice build (7101a08, N = 16 at the three corners), 3.5 to 6.1 on the faster build (`make loop-sweep` on f60174b) |
| `make loop-sweep` | `make loop` at tt, ss and ff, `TEMP` −40, 27 and 125 and `N` 10, 13 and 16, at most `SWEEP_JOBS` (6) at a time, narrowed by `SWEEP_CORNERS`, `SWEEP_TEMPS` and `SWEEP_N` | build/signoff/loop-sweep.md (lock error, settle time, power, CPU time and exit status of every run, failures too) | 109 CPU min, 18 min of wall time (commit f60174b, faster build) |
| `make hold` | holdover bench; drift of both pumps at vint 0.4 V, vmid and 1.3 V for the bands nearest 800 and 500 MHz; `SAMPLES=8` adds the row's mismatch draws | build/signoff/hold-CORNERTEMP | 8 min (ff, 125 C) |
| `make rnm` | model bench: block figures, then the model from reset at N = 10 to 16, and the jitter estimate at tt | build/signoff/rnm-CORNERTEMP | 1.8 min at tt |
| `make budget` | budget bench: power by block from two short runs of the whole top at the 800 MHz band, then phase noise by source and the jitter estimate | build/signoff/budget-CORNERTEMP | 10.8 min at tt (stock build, 7101a08) |
| `make datasheet` | `doc/datasheet.py` on `RUN_FOLDER` (default build/signoff), named `RUN_NAME` | doc/datasheet.md | seconds |

`CORNER` must be a corner of signoff/catwalk.limits.toml (tt, ss, ff), `TEMP` a number from −40 to
125 and `N` an integer from 10 to 16. A bad value stops make with one line before anything is built.
`make loop` at N = 16 on each corner's own temperature, on a clean clone of 7101a08 with the stock
ngspice build (FARM_NGSPICE=0), the three runs side by side, extracted ring and the other blocks as
schematics:

| Run | Lock error | Settle time | Power (logic included) | Agreement with the model | CPU time |
|---|---|---|---|---|---|
| `make loop CORNER=tt TEMP=27 N=16` | 24.79 ps | 0.842 µs | 11.187 mW | 1.91% | 23.7 min (20.6 for the whole run) |
| `make loop CORNER=ss TEMP=125 N=16` | 53.73 ps | 0.942 µs | 9.780 mW | 2.49% | 22.2 min (19.1) |
| `make loop CORNER=ff TEMP=-40 N=16` | 16.87 ps | 0.802 µs | 12.795 mW | 1.77% | 38.8 min (34.5) |

The lock error, settle time and power are those of `make loop-sweep` on the faster build to the last
digit printed (`doc/notes/loop.md`), and every run exited 0.

hold, rnm and budget print their tables even where a row is missed. loop, hold, rnm and budget then
judge the rows of their bench that apply at `CORNER` (and at `TEMP` where a row is set at named
temperatures) from the run's table, list the rows set elsewhere, and exit non-zero when an applying
row is missed or not measured. `signoff sim` itself reads a row set at another corner as not
measured (jitter at ss and ff), so its exit status alone would fail those corners. The times were
taken on a shared machine.

`make test` is what CI runs (`.ci/run` checks for ngspice, xschem, Magic, Icarus, Verilator,
OpenROAD, Yosys, the stock flow and signoff, then installs the Python packages with `make
python-packages`). `make test` runs the
configurations side by side, at one priority, and prints each log when all are done. `signoff run` runs the
benches that a row uses: loop, model, noise, logic, flow, temperature, holdover, range, spine, gate,
bias_start, pfd_step and vtoi_int_settle, and for the drawn blocks' own configurations ring_tune,
divider_count and pump_int. The other block benches are run while
designing, one corner at a time, with `signoff sim signoff/catwalk.toml BENCH --corner tt`.

## Benches

| Bench | Kind | What it runs | Prints |
|---|---|---|---|
| loop | command (`benches/loop.py loop`) | presets from tuning runs of the chain, then block figures beside a 100 ns free pass on transistors and the stock flow to the clock tree, then three runs side by side: twelve reference cycles on transistors started in lock and again with the reference 3 ns early, and a 1.4 µs settling run with the ring, d2c and divider fitted to the ring bench; the model from the same step | lock_error_ps, power_mw, transistor_power_mw, logic_power_mw, spur_dbc, agreement_pct, settle_us, settling_lock_error_ps, cpu_minutes |
| flow | command, no corner (`benches/flow_report.py`) | `flow/run.sh`: catwalk_ctrl through the stock OpenROAD flow on sky130hd, slow and fast library corners with a 5% derate, then its power at the typical corner | setup_slack_ns, hold_slack_ns, violations, power_reference_mw, power_search_mw |
| model | command (`benches/loop.py model`) | block figures at the corner (`benches/blocks.py`), the model from reset at every N, tones for the closed-loop transfer, the noise decks and `model/noise.py` | peaking_db, bandwidth_mhz, lock_time_us for N = 10 to 16, jitter_ps, and the jitter of each group and source (jitter_NAME_ps) |
| noise | command (`benches/noise_blocks.py`) | the noise decks at the 800 MHz operating point: the ring's impulse sensitivity from charge kicks, device noise at the cycle's bias points, the tail path's `.noise` converted to current at isum by the measured isum conductance, the pumps and the edges | current noise at isum by source at 0.1, 1 and 10 MHz (isum_SOURCE_pa_1mhz and the like), held at tt to the budget of the architecture's noise section |
| bias_start | command (`benches/bias_start.py`) | the tail path from bias enable with the ring's isum diode and tails as load, bias_fast driven as catwalk_ctrl drives it | error_pct, the band current's error at the end of the 1 µs bias wait |
| logic | command, no corner | Verilator bench of catwalk_ctrl closed around the model with the sets in `tests/cases/`, and the Icarus reset test | failures, unknown_outputs |
| temperature | command | the chain at the four corners of −40 and 125 C by 1.71 and 1.89 V, band picked as the search would, vint found at the opposite corner | vint_margin_v for N = 10, 13, 16 |
| holdover | command | cp_int in hold with C_I and vtoi_int at 0.4 V, vmid and 1.3 V, the chain's vint gain at the 500 and 800 MHz bands, the plainly gated pump beside it | drift_ppm_per_us, plain_drift_ppm_per_us |
| range | command | the chain at every band at vint 0.4 V, vmid and 1.3 V | f_low_mhz, f_high_mhz, isum_top_ua, overlap_pct, span_over_step, reach_down_pct and reach_up_pct (the least reach of vint from vmid over the bands that reach into 500 to 800 MHz, in percent of frequency) |
| ring_tune | deck (both configurations) | bare rings with their d2c at fixed isum, chains at bands 0, 5, 10 and 15, and the chain at band 15 with vint at 1.3 V, whose own bias, DAC and converters give the tail current | f_mhz at each point, k_i_mhz_per_ua, f_top_mhz, isum_top_ua |
| spine | command | ring and d2c driving the spine with 150 fF taps, bands near 500 and 800 MHz | duty_pct, power_mw |
| pfd_step | deck | stuck and long pulses with the guard armed and unarmed, 4 ns and 6 ns errors, reset pulse | guard and slip figures |
| vtoi_int_settle | deck | a 10 mV vint step onto 20 pF, bands 0 and 15 | swing_mv |

The command benches run their decks through `benches/ngspice.py`, which stops the bench on a failed
or aborted run, a simulator error or a vector that the deck asks for and does not have.

The tuning chain `top/catwalk_chain.spice` (bias, band DAC, both converters, ring and d2c) is what
every bench that tunes the ring instantiates, and `top/catwalk_top.spice` wraps it with the pumps,
PFD, divider and spine. Every bench input passes through a kit clock buffer from a 50 Ω source with
100 ps edges. In the loop run the controller's outputs are static levels: band and vint from the
presets, ip_code and ii_code from the register block of catwalk_ctrl (read through
`benches/pump_codes.py`), guard_en low, and guard_clr high for the first 5 ns, as the controller does
in reset. The logic is not in the transistor netlist, so power_mw adds the logic's power in lock
(clk_div at 50 MHz) from the stock flow stopped after the clock tree (`flow/run.sh OUT cts`, typical
library, vectorless activity) to the transistor run's supply power, and prints both parts. `CATWALK_BEHAVIOURAL=pfd,ring make loop` swaps named blocks for the bring-up stand-ins in
`benches/behavioural.spice`, which are never part of the product.

## Control logic

catwalk_ctrl runs from the reference, with the divided clock driving only the window counter and the
watchdog. After reset it holds preset for 1 µs while the bias settles, with bias_fast high so that
the band DAC's gate filters are bypassed until ten reference cycles before the first window, and
pulses guard_clr, then
searches the band MSB first on 64-cycle counts of clk_div, compares f with f + 1, and accepts only a
bracket of 64 that a second reading of f + 1 confirms. Lock needs four slip-free windows within one
count of 64, and arms the 5 ns guard. The watchdog raises ref_lost after 32 divided cycles without a
reference edge and holds the integral pump. `doc/notes/logic.md` describes every state, and the
register table is generated by `rtl/pump_table.py` into `rtl/catwalk_pump_table.sv`.

| Port | Direction | Function |
|---|---|---|
| clk_ref | in | 50 MHz reference |
| clk_div | in | divided ring clock |
| rst_n | in | asynchronous reset, active low |
| n_div[4:0] | in | N, 10 to 16 |
| guard, slip | in | the PFD's guard and long-pulse outputs |
| band[3:0], ip_code[4:0], ii_code[4:0] | out | band and pump codes |
| bias_fast | out | bypasses the bias filters from reset to the end of the bias wait |
| guard_en, guard_clr | out | arm and clear the PFD's guard |
| preset, pfd_en, hold | out | loop mode |
| lock, ref_lost, cal_fail | out | status |

The logic bench (`benches/logic.py`, Verilator around `model/catwalk_rnm.sv`, parameter sets typed
into `tests/cases/logic_typical.json`, `logic_fast.json` and `logic_slow.json` from the model bench's
block figures at tt, ff and ss, with vtoi_prop's measured curve) runs 30 checks and checks bias_fast
in every case. The register table gives ip_code 11 to 31 and ii_code 7 and 8 by N and band, every
code inside 1 to 31, for K_P/2π = 1.6 MHz and ζ = 1.2 on the extracted ring's gain, with the pump
current following the band's own tail current (`rtl/pump_table.py`, `doc/notes/model.md`).

| Case | What it shows |
|---|---|
| lock from reset at N = 10, 13, 16, each set | search, acceptance and lock (first lock at 17.07 µs at most) |
| band0_only, band15_only, beyond_band15 on each set | every code can win; three counts beyond band 15 sets cal_fail with preset held and the fabric clocked |
| odd_band_0p8_step, fast_0p45_step | f against f + 1, and acceptance by measured counts |
| midway_unlucky | count error in the unlucky direction between two bands, ten reference phases |
| outage_2us_in_search, outage_25_edges_band8 | an interrupted window is repeated; a corrupted one is rejected and the search runs again |
| reference_lost_locked, two_outages_3us_apart | vint steps of 4.52 mV, and 4.52 then 23.98 mV, hold within 32 divided cycles |
| outage_15_edges_shifted | lock and guard_en drop before the guard clears, tracking resumes, guard armed again only with lock |
| supply_step_3pct | lock kept through a 3% ring step |
| ring_2pct_short, ring_2pct_short_after_lock | lock is never held on a ring that slips |
| n_change_13_to_16 | a new N restarts the search and locks |
| register, guard_clear_in_reset | codes inside 1 to 31; guard_clr pulses in reset |

The Icarus reset test drives every input through reset and counts the outputs still unknown after it.
The fault `tests/faults/logic_search_keeps_f.patch` makes the search keep f without weighing f + 1.

### Stock flow

`flow/run.sh OUT` takes catwalk_ctrl and its register table through the kit's stock OpenROAD flow
on sky130hd (`flow/config.mk`, `flow/constraint.sdc`), repaired and timed at the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) libraries with a 5% derate, and then reports its power with the
typical library. clk_ref runs at 20 ns and clk_div at 5 ns, 37% above the 146 MHz that band 15 at
N = 10 gives at ff on the extracted ring, and the clocks are asynchronous to each other. The flow
bench reads the figures back from the flow's own reports (`benches/flow_report.py`), and
`doc/notes/logic.md` gives the settings and the report lines.

| Figure | Value | Source |
|---|---|---|
| setup_slack_ns (logic_setup, at least 0) | 0.80 ns | routed, slow library (`signoff sim signoff/catwalk.toml flow`, commit f2ed765) |
| hold_slack_ns (logic_hold, at least 0) | 0.09 ns | routed, fast library, removal after the reference reset synchroniser |
| violations (logic_routing, at most 0) | 0 | router DRC, antenna and unrouted nets |
| logic power in lock, tt | 1.15 mW | routed design, vectorless activity, clk_div at 50 MHz (1.17 mW from the design after the clock tree, which the loop bench uses) |
| logic power while searching, tt | 1.52 mW | the same with clk_div at 146 MHz |

The clock tree and the registers' clock pins alone take 0.86 mW, so the logic is above the 0.3 mW that
the power budget gave it (listed in `signoff/pending`).

## Blocks

Each block is one xschem schematic in `cells/`, netlisted to `build/cells/NAME.spice` at build time.

| Block | Ports |
|---|---|
| bias | vdd vss fast en iref_cpp iref_cpi iref_vtp iref_vti iref_dac vref vmid |
| pfd | vdd vss ref div en guard_en guard_clr up upb dn dnb guard slip |
| cp_prop | vdd vss up upb dn dnb ip_code[4:0] iref vref vp |
| cp_int | vdd vss up upb dn dnb ii_code[4:0] hold guard preset iref vmid vint |
| vtoi_prop | vdd vss vp vref iref ip |
| vtoi_int | vdd vss vint vmid band[3:0] iref iq ii |
| band_dac | vdd vss fast band[3:0] iref ib iq_vtp iq_vti |
| ring | vdd vss isum outp outn |
| d2c | vdd vss inp inn out |
| divider | vdd vss clk n[4:0] out |
| spine | vdd vss in tap0 tap1 tap2 tap3 |

The band DAC carries the ring's operating current. Every current it puts into isum comes from
degenerated lvt pfet units (60/2.5 µm over 8.5 kΩ of res_high_po), copied from two references that
each carry four units: the step, a V_GS/R current in res_high_po, and the base, a second V_GS/R less a
share of the beta multiplier's PTAT current, which gives the fixed part of the temperature slope. The
gates are filtered (2 MΩ with 7.2 pF), and `fast` bypasses the filters while the bias starts. Both
converters push and pull around zero, with a class-AB standing current of a few µA at vint = vmid and
vp = vref. vtoi_int holds vint − vmid across R1 and copies its class-AB core at (7 + band)/10, so g_mi
follows the band current, and vtoi_prop holds vp − vref across R_G and copies its core 1:1. The ring's
isum diode and tails are nfet_01v8_lvt units over 600 Ω of res_high_po, mirrored 1:4. The pumps take
V_GS/R references in res_high_po (`iref_cpp`, `iref_cpi`), so their current does not follow the beta
multiplier's 1/(μR²). The bias block's `iref_vtp` output and the band DAC's `iq_vti` copy are no
longer used. `doc/notes/noise.md` gives the noise by source and `doc/notes/temperature.md` the
temperature mix.

| catwalk_top port | Function |
|---|---|
| vdd, vss | supply |
| ref | reference clock |
| bias_en | bias enable from the system, high no later than catwalk_ctrl's rst_n is released, since bias_fast bypasses the band DAC's gate filters (2 MΩ with 7.2 pF) only in reset and the 1 µs bias wait |
| bias_fast, pfd_en, guard_en, guard_clr, preset, hold | controls from catwalk_ctrl |
| band3..band0, ip4..ip0, ii4..ii0, n4..n0 | codes from catwalk_ctrl and N |
| guard | PFD guard tripped |
| slip | PFD pulse longer than about 5 ns, armed or not |
| div | divided clock |
| tap0..tap3 | spine taps |

Block figures on the schematics, each from its block bench under `signoff sim signoff/catwalk.toml
BENCH --corner tt` on commit 7101a08 (the PFD's ss and ff figures from the CI run of 7101a08):

| Block | Bench | Figures |
|---|---|---|
| bias | bias_op | 10.00 µA on each pump reference (iref_cpp, iref_cpi) and on iref_dac, 235 µW |
| pfd | pfd_step | reset pulse 212 ps; armed guard cuts a stuck UP and DN at 5.26 and 5.27 ns (5.47 at ss, 5.08 and 5.10 at ff); unarmed guard at 29.3 and 30.0 ns; slip pulses on a 6 ns error and not on 4 ns; 139 µW |
| cp_prop | pump_prop | 2.15, 28.62 and 62.62 µA UP at codes 1, 14 and 31, about 2.02 µA a code |
| cp_int | pump_int | code 10 gives 20.1 to 21.6 µA over vint 0.4 to 1.3 V; hold leakage at most 0.080 nA at ss and 0.100 nA at ff at 125 C, against 0.380 and 1.217 nA for a plainly gated pump, and hold kick −0.072 and −0.095 mV (`--at temp=125`) |
| vtoi_prop | vtoi_prop_dc | g_mp 230.0 µA/V, g_mp·R_P 2.31; push-pull around vref with 2.78 µA standing and 0.07 µA net at vp = vref; gain at +0.1 and −0.1 V 0.997 and 0.983 of g_mp; limits at +44.7 and −50.2 µA |
| vtoi_int | vtoi_int_dc, vtoi_int_settle | g_mi 116.8 µA/V at band 0 and 365.5 µA/V at band 15; g_mi·0.45 V over I_sum 0.223 and 0.251; swing after a 10 mV step under 0.001 mV |
| band_dac | band_dac_dc | step 27.85 µA; band 0 at 233.4 µA, band 8 at 456.1 µA, band 15 at 651.0 µA (isum held at 0.8 V); band 15 falls by 0.73% as isum rises from 0.6 to 1.1 V |
| ring | ring_tune | extracted: 651 MHz at 360 µA, K_I 1.560 MHz/µA; 1208.9 MHz at the chain's top (band 15, vint 1.3 V, 826.5 µA) |
| d2c | d2c_duty | duty 49.85% at 651 MHz and 50.27% at 1147 MHz on the extracted ring |
| divider | divider_count | exact ratios at N = 10, 13 and 16, and N = 16 exact up to 1600 MHz |

The chain's bands on the extracted ring (MHz), from the range bench in the CI run of 7101a08:

| Corner | vint | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | 0.4 V | 342 | 383 | 421 | 458 | 494 | 529 | 563 | 596 | 628 | 660 | 691 | 722 | 752 | 781 | 810 | 838 |
|  | vmid | 444 | 494 | 541 | 588 | 632 | 676 | 718 | 760 | 800 | 839 | 877 | 915 | 950 | 985 | 1018 | 1049 |
|  | 1.3 V | 540 | 599 | 656 | 711 | 764 | 815 | 865 | 913 | 958 | 1002 | 1043 | 1081 | 1117 | 1151 | 1181 | 1208 |
| ss (1.71 V, 125 C) | 0.4 V | 330 | 363 | 394 | 425 | 454 | 483 | 511 | 538 | 565 | 591 | 616 | 641 | 665 | 688 | 711 | 733 |
|  | vmid | 413 | 454 | 494 | 532 | 569 | 604 | 638 | 671 | 703 | 734 | 764 | 793 | 821 | 848 | 874 | 899 |
|  | 1.3 V | 514 | 565 | 613 | 659 | 703 | 745 | 785 | 823 | 860 | 894 | 926 | 957 | 985 | 1010 | 1034 | 1055 |
| ff (1.89 V, −40 C) | 0.4 V | 410 | 456 | 501 | 544 | 586 | 628 | 669 | 708 | 748 | 787 | 825 | 862 | 900 | 936 | 972 | 1008 |
|  | vmid | 532 | 591 | 648 | 704 | 759 | 812 | 865 | 917 | 967 | 1017 | 1065 | 1112 | 1158 | 1202 | 1244 | 1285 |
|  | 1.3 V | 628 | 697 | 765 | 831 | 895 | 958 | 1019 | 1078 | 1136 | 1191 | 1243 | 1293 | 1340 | 1384 | 1425 | 1463 |

## Drawn ring

`layout/ring.tcl` draws the ring in Magic's Tcl with the kit's layers: three stages, each a p half
and its mirror image, their degenerated tails and latches, the isum diode's three degenerated units,
the res_high_po resistors of all nine units, a substrate guard ring with tap columns between the
stages, and the n-well with its tap strip under the vdd rail. `make ring-gds` writes
`build/gds/ring.gds`, and `doc/plots/ring_layout.py` (run with `$PYTHON_EXE`) draws the plot below
from it. The block is 47.33 µm by 34.95 µm (1674.8 µm², signoff's bounding box) with 84 MOS fingers
and 15 resistors, and its wiring adds 215.3 fF in all (signoff pex). `doc/notes/ring.md` explains
the floor plan and the channel, whose tracks are ordered by phase.

![Drawn ring](doc/plots/ring_layout.png)

ring_tune on the extracted ring against the schematic ring (both under `signoff sim
signoff/ring.toml ring_tune` on commit 7fdc7b0, the schematic with `--schematic`):

| Corner | f at 360 µA, extracted / schematic | ratio over 100 to 750 µA | K_I at 360 µA, extracted / schematic | ring_reach (band 15, vint 1.3 V) |
|---|---|---|---|---|
| tt | 651 / 811 MHz | 0.78 to 0.82 | 1.560 / 1.908 MHz/µA (0.82) | 1208.9 MHz |
| ss | 773 / 966 MHz | 0.74 to 0.83 | 1.422 / 1.664 MHz/µA (0.85) | 1055.4 MHz |
| ff | 582 / 721 MHz | 0.80 to 0.83 | 1.611 / 1.988 MHz/µA (0.81) | 1463.6 MHz |

The ring_reach column is from the CI run of 7101a08 (`signoff run signoff/ring.toml`, ring_tune's 60 ns
transient), against the row's 880 MHz.

### Drawn divider and cp_int

`layout/divider.tcl` and `layout/cp_int.tcl` draw the divider and the integral pump the same way
(`make gds` writes every drawn block), and each is signed off alone in its own configuration,
`signoff/divider.toml` and `signoff/cp_int.toml`, against the schematic less its estimated wire loads
(`build/cells/drawn/`). The main configuration still simulates their schematics (signoff/pending,
drawn_blocks_in_loop). Figures from `signoff run` on each configuration, extracted against schematic
(`doc/notes/divider.md`, `doc/notes/cp_int.md`):

| Block | Area (bounding box) | Row | tt | ss | ff |
|---|---|---|---|---|---|
| divider | 542.4 µm² (36.1 × 15.0 µm) | divider_reach, at least 1600 MHz | 1600 / 1600 MHz | 1600 / 1600 MHz | 1600 / 1600 MHz |
| divider | | highest input divided by 16, own deck (no row) | 2000 / 2600 or more MHz | 1600 / 2200 MHz | 2600 or more MHz both |
| cp_int | 30119 µm² (152.6 × 197.4 µm) | pump_hold_leak at 125 C, at most 1.7 nA (stretch 0.57) | (0.176 / 0.089 nA, not a row corner) | 0.159 / 0.080 nA | 0.197 / 0.100 nA |
| cp_int | | hold kick at 125 C (no row) | −0.149 / −0.082 mV | −0.141 / −0.074 mV | −0.167 / −0.095 mV |

![Drawn divider](doc/plots/divider_layout.png)
![Drawn cp_int](doc/plots/cp_int_layout.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematics and symbols, one block each (sub-schematics for repeated stages) |
| layout/ | the drawing scripts of the ring, the divider and cp_int, Magic Tcl |
| flow/ | the stock OpenROAD flow's script, configuration, constraints and power script for catwalk_ctrl |
| top/ | the hand-written SPICE tuning chain and top level |
| benches/ | block decks, command benches, the measurement modules, the crossings configuration and the behavioural stand-ins |
| rtl/ | catwalk_ctrl, its generated register table and the table's generator |
| model/ | the real-number model, its parameter format and the noise script |
| signoff/ | the configurations (catwalk, and ring, divider and cp_int for the drawn blocks alone), the locked limits copies and the pending list |
| tests/ | pytest tests, parameter sets and inputs in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | the datasheet and its generator, design review table, crossings table, design notes and plots |

`benches/` also holds `measure.py`, `tuning.py`, `blocks.py`, `noise_blocks.py`, `pump_codes.py`,
`fitted.py` (the loop's fitted oscillator), `flow_report.py` (the flow bench), `targets.py` (the make
targets' checks and tables), `crossings.py`, `crossings.toml` and `behavioural.spice`, which the plan's
folder list does not name, because they serve the benches alone. The crossings configuration lives there and not in `signoff/`
because CI must not run it.

## Python packages

The scripts use numpy, scipy, control, pytest and matplotlib, all from PyPI as named in
`requirements.txt`. Every target that runs Python, `make loop` and `make test` among them, first
makes `build/python-packages.stamp` with `python3 -m pip install -r requirements.txt`, so a fresh
machine needs no other set-up step, and the install runs again only when the list changes
(`make python-packages` runs it alone). `doc/plots/ring_layout.py` runs with the kit's own Python
(`$PYTHON_EXE`), which brings the klayout module.
