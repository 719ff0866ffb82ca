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

Every part that the specification names is built. Every analog block is a schematic, the ring is
drawn (`layout/ring.tcl`), the control logic (`rtl/catwalk_ctrl.sv`) goes through the kit's stock
OpenROAD flow (`flow/`), and the real-number model (`model/catwalk_rnm.sv`) runs with the logic inside
it. Every bench that names the ring simulates its extraction (capacitance only). CI runs the loop by the
specification's fitted two-run procedure at every corner, because the whole transistor run took 37 to
63 CPU minutes a corner, over the 30 that the specification allows for it. `make loop` still runs the
whole loop on transistors. The four planted faults are caught, every make target that the
specification names works, and `doc/datasheet.md` is written by `make datasheet` from a sign-off run.

Every row of the specification is met at every corner but one: the random-jitter estimate, 21.24 ps at
tt against 12 ps, with its four recorded attempts in `doc/notes/noise.md`. It stands in
`signoff/pending` with the project's own open items (the logic's power against its budget, the tail
path's power, fixed-band drift at the low bands, the bias start-up, vtoi_int's peaking, the search
rule's wording, the logic bench's parameter sets and the crossings), which CI prints.

## Results

Every figure names its run and says whether it comes from the extracted ring, the schematic or the
model. Every bench that names the ring simulates its extraction (capacitance only), and the other
blocks are schematics with junction areas. The figures below are from `.ci/run` (`signoff run` on
both configurations) on a clean clone of commit cc1f843, which took 83 minutes on 8 cores with a
crossings run beside it at low priority. The block figures come from each block bench under `signoff sim` at tt.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| lock_typical, lock | at most 100 ps | 56.14 ps | 39.06 ps | 28.30 ps | loop bench, twelve reference cycles on transistors started in lock (extracted ring), largest error over the last ten |
| power | at most 18 mW at tt | 10.702 mW | 9.482 mW | 12.066 mW | the same run, last ten reference cycles (9.548, 8.328 and 10.912 mW), and the logic's 1.154 mW from the stock flow to the clock tree |
| spur | at most −35 dBc at ss, extracted | −67.31 dBc | −77.19 dBc | −51.47 dBc | the same run, ring output, extracted ring |
| loop_count_low, loop_count_high | N (held as the count less N, 0) | 16, 16 | 16, 16 | 16, 16 | the same run at N = 16 |
| loop_correction | at least 0.5 mV | 7.47 mV | 6.57 mV | 9.33 mV | twelve cycles on transistors with the reference 3 ns early, vint's rise over the first ten |
| agreement | at most 20% | 1.63% | 2.48% | 1.08% | that step run against the model from the measured free-running frequency and the same step |
| settle time (no row) | | 0.842 µs | 0.882 µs | 0.682 µs | settling run: ring, d2c and divider fitted to the ring bench at the corner, the rest on transistors; error inside 100 ps from then on |
| settling run's lock error and agreement (no row) | | 30.96 ps, 2.01% | 55.14 ps, 2.05% | 14.13 ps, 2.01% | the same settling run, last ten cycles, and against the model over its 1.4 µs |
| CPU time of the loop bench (no row) | | 45.2 min | 42.3 min | 58.3 min | all runs of the bench, three of them side by side, on a loaded machine |
| peaking | at most 2 dB | 0.92 to 1.02 dB | 0.71 to 0.79 dB | 1.07 to 1.20 dB | model on block figures with the extracted ring, N = 10 to 16 (model bench) |
| bandwidth | 1.2 to 4 MHz | 2.49 to 2.62 MHz | 2.75 to 3.00 MHz | 2.60 to 2.78 MHz | model |
| lock_time | at most 20 µs | 10.8 to 11.4 µs | 10.3 to 12.3 µs | 10.2 to 10.9 µs | model with catwalk_ctrl, band search included, worst of four reference starts |
| jitter | at most 12 ps at tt | 21.24 ps (not met) | | | estimate from simulated sensitivities and device noise at band 8, ip_code 23, ii_code 7, extracted ring (model bench, `doc/notes/noise.md`) |
| holdover | at most 30 ppm/µs at 125 C | | 3.62 to 4.33 | 5.87 to 8.32 | extracted ring in the chain, holdover bench, 8 mismatch samples and the nominal run |
| holdover_plain (no limit) | | | 16.1 to 19.0 | 72.0 to 94.4 | plainly gated pump in the same bench |
| duty | 43 to 57% | 49.48 to 51.16% | 49.14 to 52.21% | 47.84 to 49.78% | extracted ring and d2c driving the spine, 8 mismatch samples, bands near 500 and 800 MHz |
| range_low | at most 500 MHz | 179.7 MHz | 101.4 MHz | 259.6 MHz | chain with the extracted ring, range bench |
| range_high | at least 800 MHz | 1250.0 MHz | 1127.5 MHz | 1460.8 MHz | same bench, where the tail current is 771.3, 597.2 and 968.0 µA |
| band_overlap | at least 10% | 76.95% | 54.11% | 76.64% | same bench (span over step 3.91, 5.31, 3.62) |
| temperature_hold | at least 0.05 V | 0.358, 0.344, 0.290 V | 0.108, 0.137, 0.224 V | 0.179, 0.287, 0.247 V | chain with the extracted ring, temperature bench, N = 10, 13, 16 |
| ring_reach (ring configuration) | at least 880 MHz | 1250.7 MHz | 1128.0 MHz | 1461.4 MHz | extracted ring with its d2c on the chain at band 15 and vint 1.3 V, ring_tune |
| ring_area (ring configuration, no limit) | | 1367.9 µm² | | | drawn ring, signoff's bounding box |
| pfd_guard_armed_up | 4.5 to 6 ns | 5.26 ns | 5.47 ns | 5.08 ns | schematic, pfd_step (the DN rows read the same within 0.02 ns) |
| pfd_guard_unarmed_up | 25 to 35 ns | 29.3 ns | 28.9 ns | 29.4 ns | schematic, pfd_step |
| vtoi_int_quiet | at most 1 mV | under 0.01 mV | under 0.01 mV | under 0.01 mV | schematic, vtoi_int_settle |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | | Verilator and Icarus, no corner |
| logic_setup, logic_hold, logic_routing | at least 0 ns, 0 | 0.79 ns, 0.08 ns, 0 violations | | | routed logic, flow bench at the slow and fast libraries with a 5% derate |

The locked run starts from the preset vint, whose free-running frequency is a little off (800.39 MHz
at tt), and the loop takes that up as a phase offset of about 50 ps over its twelve cycles. The whole
runs of the CI run of 42dc4ce, every block on transistors until lock, ended at 33.97, 53.04 and
18.46 ps, settled at 0.862, 0.902 and 0.682 µs and drew 9.548, 8.326 and 10.911 mW without the logic.
`doc/notes/loop.md` compares the two procedures.

Random jitter is an estimate from simulated sensitivities and device noise (ring impulse sensitivity
from charge kicks, device noise by `.noise` at the cycle's bias points, tail path, converters, pumps,
PFD and divider), shaped by the loop equations in `model/noise.py`. It is not the jitter of a
noiseless run. `doc/notes/noise.md` gives the method and the figure by source.

![Lock transient at tt](doc/plots/lock_transient.png)
![Phase noise by source at tt](doc/plots/phase_noise.png)
![Tuning curves at tt](doc/plots/tuning_curves_tt.png)

`doc/plots/lock_transient.py`, `phase_noise.py` and `tuning_curves.py` write the plots from the run
folders they name (the data is not committed). The lock transient comes from the CI run of cc1f843
(the settling run with the fitted ring and divider, the transistor step run and the model), and the
phase noise and tuning curves from the CI run of 42dc4ce, whose range and model figures the later runs
repeat to the last digit. Tuning curves at ss and ff are beside the tt one, and `ring_layout.py` draws
the ring from its GDS. `doc/datasheet.md` gathers the results, ports, modes, registers and plots.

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
make ring-gds                       # the drawn ring, build/gds/ring.gds (Magic, log in build/gds/ring.log)
make test                           # netlists, ring GDS, pytest, signoff run on every configuration, pending list
make crossings                      # block benches at the crossings of the ranges, outside CI
```

| Target | What it runs | Output | Time |
|---|---|---|---|
| `make loop` | loop bench at `CORNER`, `TEMP`, `N`, every block on transistors from the step until the phase error has settled within 100 ps and ten more reference cycles have passed, at most 5 µs after the step, past which it fails | build/signoff/loop-CORNERTEMP-nN | 3.5 to 6.1 CPU min a run (`make loop-sweep` on commit f60174b, faster ngspice build) |
| `make loop-sweep` | `make loop` at tt, ss and ff, `TEMP` −40, 27 and 125 and `N` 10, 13 and 16, at most `SWEEP_JOBS` (6) at a time, narrowed by `SWEEP_CORNERS`, `SWEEP_TEMPS` and `SWEEP_N` | build/signoff/loop-sweep.md (lock error, settle time, power, CPU time and exit status of every run, failures too) | 109 CPU min, 18 min of wall time (commit f60174b, faster build) |
| `make hold` | holdover bench; drift of both pumps at vint 0.4 V, vmid and 1.3 V for the bands nearest 800 and 500 MHz; `SAMPLES=8` adds the row's mismatch draws | build/signoff/hold-CORNERTEMP | 8 min (ff, 125 C) |
| `make rnm` | model bench: block figures, then the model from reset at N = 10 to 16, and the jitter estimate at tt | build/signoff/rnm-CORNERTEMP | 1.8 min at tt |
| `make budget` | budget bench: power by block from two short runs of the whole top at the 800 MHz band, then phase noise by source and the jitter estimate | build/signoff/budget-CORNERTEMP | 19 to 21 min at tt |
| `make datasheet` | `doc/datasheet.py` on `RUN_FOLDER` (default build/signoff), named `RUN_NAME` | doc/datasheet.md | seconds |

`CORNER` must be a corner of signoff/catwalk.limits.toml (tt, ss, ff), `TEMP` a number from −40 to
125 and `N` an integer from 10 to 16. A bad value stops make with one line before anything is built.
hold, rnm and budget print their tables even where a row is missed, and exit non-zero as signoff sim
does. The times were taken on a shared machine.

`make test` is what CI runs (`.ci/run` installs the Python packages first and checks for ngspice,
xschem, Magic, Icarus, Verilator, OpenROAD, Yosys, the stock flow and signoff). `make test` runs the
two configurations side by side and prints each log when both are done. `signoff run` runs the
benches that a row uses: loop, model, noise, logic, flow, temperature, holdover, range, spine,
bias_start, pfd_step and vtoi_int_settle, and for the ring's own configuration ring_tune. The other block benches are run while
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
| bias_en, bias_fast, pfd_en, guard_en, guard_clr, preset, hold | controls from catwalk_ctrl |
| band3..band0, ip4..ip0, ii4..ii0, n4..n0 | codes from catwalk_ctrl and N |
| guard | PFD guard tripped |
| slip | PFD pulse longer than about 5 ns, armed or not |
| div | divided clock |
| tap0..tap3 | spine taps |

Block figures on the schematics, each from its block bench under `signoff sim` (tt unless named):

| Block | Bench | Figures |
|---|---|---|
| bias | bias_op | 10.00 µA on each output (10.50 at ss, 10.06 at ff), 199 µW |
| pfd | pfd_step | reset pulse 212 ps; armed guard cuts a stuck UP and DN at 5.26 and 5.27 ns (5.47 at ss, 5.08 and 5.10 at ff); unarmed guard at 29.3 and 30.0 ns; slip pulses on a 6 ns error and not on 4 ns; 139 µW |
| cp_prop | pump_prop | 2.02 µA a code (model bench's block figures) |
| cp_int | pump_int | code 10 gives 20.1 to 21.6 µA; hold leakage at most 0.08 nA at ss and 0.10 nA at ff at 125 C, against 0.38 and 1.22 nA for a plainly gated pump; hold kick at most 0.14 mV |
| vtoi_prop | vtoi_prop_dc | g_mp 226.1 µA/V, 74.6 µA at vp = vref, g_mp·R_P 2.27 |
| vtoi_int | vtoi_int_dc, vtoi_int_settle | g_mi 116.8 µA/V at band 0 and 366.1 µA/V at band 15; g_mi·0.45 V over I_sum 0.294 and 0.267; force loops with at least 47° of phase margin over tt, ss and ff at both temperature ends; swing after a 10 mV step under 0.01 mV |
| band_dac | band_dac_dc | step 13.81 µA, band 15 at 177.7 µA and band 0 at −29.5 µA net of the PTAT sink (isum held at 0.8 V) |
| ring | ring_tune | extracted: 734 MHz at 360 µA, K_I 1.603 MHz/µA (schematic 906 MHz, 1.897 MHz/µA) |
| divider | divider_count | exact ratios at N = 10, 13 and 16 |

The chain's bands on the extracted ring (MHz), from the range bench under `signoff sim` at each corner
(the tree of the drawn ring, PTAT sink at 47.5 µm):

| Corner | vint | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | 0.4 V | 180 | 247 | 313 | 373 | 426 | 475 | 521 | 564 | 604 | 643 | 680 | 716 | 751 | 785 | 817 | 849 |
|  | vmid | 340 | 414 | 481 | 541 | 597 | 649 | 699 | 746 | 791 | 835 | 876 | 917 | 956 | 993 | 1029 | 1064 |
|  | 1.3 V | 472 | 549 | 618 | 683 | 743 | 800 | 854 | 906 | 956 | 1003 | 1048 | 1092 | 1134 | 1174 | 1213 | 1250 |
| ss (1.71 V, 125 C) | 0.4 V | 101 | 283 | 344 | 393 | 435 | 474 | 509 | 543 | 576 | 607 | 638 | 667 | 695 | 722 | 749 | 774 |
|  | vmid | 365 | 425 | 477 | 524 | 569 | 611 | 651 | 689 | 726 | 762 | 795 | 828 | 859 | 889 | 918 | 946 |
|  | 1.3 V | 497 | 558 | 615 | 668 | 718 | 766 | 810 | 853 | 894 | 932 | 969 | 1003 | 1037 | 1068 | 1099 | 1128 |
| ff (1.89 V, −40 C) | 0.4 V | 260 | 326 | 389 | 449 | 505 | 559 | 610 | 658 | 705 | 750 | 793 | 835 | 876 | 916 | 954 | 992 |
|  | vmid | 422 | 500 | 573 | 641 | 705 | 766 | 824 | 880 | 933 | 985 | 1035 | 1084 | 1130 | 1176 | 1220 | 1264 |
|  | 1.3 V | 543 | 628 | 707 | 781 | 851 | 918 | 982 | 1043 | 1102 | 1159 | 1214 | 1266 | 1317 | 1367 | 1415 | 1461 |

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
| tt | 651 / 811 MHz | 0.78 to 0.82 | 1.560 / 1.908 MHz/µA (0.82) | RING_TT |
| ss | 773 / 966 MHz | 0.74 to 0.83 | 1.422 / 1.664 MHz/µA (0.85) | RING_SS |
| ff | 582 / 721 MHz | 0.80 to 0.83 | 1.611 / 1.988 MHz/µA (0.81) | RING_FF |

The ring_reach column is from RING_RUN (`signoff run signoff/ring.toml`, ring_tune's 60 ns
transient), against the row's 880 MHz.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematics and symbols, one block each (sub-schematics for repeated stages) |
| layout/ | the ring's drawing script, Magic Tcl |
| flow/ | the stock OpenROAD flow's script, configuration, constraints and power script for catwalk_ctrl |
| top/ | the hand-written SPICE tuning chain and top level |
| benches/ | block decks, command benches, the measurement modules, the crossings configuration and the behavioural stand-ins |
| rtl/ | catwalk_ctrl, its generated register table and the table's generator |
| model/ | the real-number model, its parameter format and the noise script |
| signoff/ | the two configurations (catwalk, ring), the locked limits copies and the pending list |
| tests/ | pytest tests, parameter sets and inputs in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | the datasheet and its generator, design review table, crossings table, design notes and plots |

`benches/` also holds `measure.py`, `tuning.py`, `blocks.py`, `noise_blocks.py`, `pump_codes.py`,
`fitted.py` (the loop's fitted oscillator), `flow_report.py` (the flow bench), `targets.py` (the make
targets' checks and tables), `crossings.py`, `crossings.toml` and `behavioural.spice`, which the plan's
folder list does not name, because they serve the benches alone. The crossings configuration lives there and not in `signoff/`
because CI must not run it.

## Python packages

The scripts use numpy, scipy, control, pytest and matplotlib, all from PyPI as named.
