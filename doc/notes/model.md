# Real-number model notes

The model (`model/catwalk_rnm.sv`) is the loop of the architecture's loop equations, written as an event-driven real-number model. `catwalk_rnm_loop` holds the analog loop and `catwalk_rnm` closes it with `catwalk_ctrl`, as the chip runs from reset. Every figure it uses is measured at the corner by `benches/blocks.py` and kept in a flat JSON file, which `model/params.py` checks and turns into the text file that the model reads with `+params=FILE`.

## How the model runs

Between two events every pump current is constant, so each node has a closed-form answer. We integrate from event to event instead of stepping time, and a 38 µs run from reset takes about 0.05 s of CPU in Verilator.

| Node | Between events |
|---|---|
| vp − vref | relaxes to I_pump·R_P with τ = R_P·C_P |
| vint | ramps at I_int/C_I (hold and guard: hold leakage only; preset: held at vmid) |
| vtoi_prop current | its current at vref, plus its measured curve of g_mp·(vp − vref) after one real pole |
| vtoi_int current | its current at vmid(band), plus g_mi(band)·(vint − vmid) through the fitted transfer |
| I_sum | band DAC(band) + both converters, each of either sign |
| ring | f = ring_scale · F(I_sum), F a measured table, linear between points |

The ring curve and vtoi_prop's curve are linearised at each event, so the phase integral is exact while both are locally linear, and the next divider count is found by Newton steps on that closed form. Events come every few nanoseconds (reference edges, divider edges, the PFD reset), which keeps the ring's curvature error far below a femtosecond. vtoi_prop's curve bends within a pump pulse, so while vp is pumped or lies more than 20 mV from vref the model adds events 0.25 ns apart. A test drives a 15 ns UP pulse at full code through a curve that limits at 45 µA and compares the next two divider edges with scipy's integration of the same equations. They agree within 0.1 ps, and a straight curve puts the second edge nanoseconds away. Edges are placed to the simulators' 1 fs precision, and with a straight curve the same kind of test agrees within 3 fs.

One scheduler process sleeps until the next internal event (divider count, divider edge, PFD reset, guard or slip check, or the curve's step) or until an input changes. Any change of an input first integrates the interval that ended with the old controls, then applies the new ones. A change of `ring_scale` by the bench takes effect at once.

The PFD is tri-state. UP and DN both stay on for the reset delay after the later edge, and pfd_en low clears both. A pulse longer than guard_armed_s (with guard_en high) or guard_s (always) trips the guard, which clears the PFD, holds it off and opens the hold switch until guard_clr. slip rises on every pulse longer than slip_s and falls when the pulse ends, but stays up for at least 1 ns so that a flop clocked by it can catch it.

The model logs the phase error of every reference edge against the divider edge within half a period (`+phase_log=FILE`, reference edge time and divider edge less reference edge, in s) and, once a reference period, vint, vp, frequency_hz, guard and preset (`+trace_log=FILE`). vint, vp, frequency_hz, isum_a, phase_error_s and ring_scale are real variables of `catwalk_rnm_loop`, reachable hierarchically (`dut.loop.vint` inside `catwalk_rnm`). `+vint_start=V` sets the integral node's start. The loop testbench (benches/model_loop_tb.sv) also changes n_div and both pump codes together at `+retune_ns` (to `+n_after`, `+ip_after` and `+ii_after`) and logs every divider edge with `+divider_log=FILE`.

## Parameters

All values are in SI units. blocks.py measures every one of them at the corner. A typed-in set may leave out the converter dynamics and vtoi_prop's curve. Without its pole vtoi_prop is instantaneous, without its curve it is linear at g_mp, and without its resonance vtoi_int follows vint through its zero alone. A typed-in set may also give vtoi_int one real pole, vtoi_int_pole_hz, which the model runs as a pair with a second pole at 10 THz (params.FAR_POLE_HZ).

blocks.py runs its decks on a copy of the tuning chain with a 0 V source between each converter's output and isum (`sensed_chain()`), so each converter's own current is read directly. The copy is made for blocks.py alone, and `top/catwalk_chain.spice` stays as it is, because the bias start bench rewires the converters' isum connections itself.

| Key | Unit | Measured as |
|---|---|---|
| vdd_v | V | supply of the corner |
| vref_v, vmid_v | V | bias outputs at the operating point of the tuning chain |
| vtoi_int_quiescent_a[16] | A | vtoi_int's own output current at vmid, vp at vref |
| band_dac_a[16] | A | tail current at vmid and vref, less both converters' own currents, so the three add up to the tail |
| vtoi_int_gm_a_per_v[16] | A/V | tail current slope over vmid ± 40 mV |
| vtoi_prop_quiescent_a | A | vtoi_prop's own output current at vp = vref, band 5, vint at vmid |
| vtoi_prop_gm_a_per_v | A/V | tail current slope over vref ± 40 mV, band 5 |
| vtoi_prop_curve_v[], vtoi_prop_curve_a[] | V, A | tail current's change from vp = vref over vref ± 0.3 V in 20 mV steps, band 5 |
| vtoi_prop_pole_hz | Hz | one real pole with vtoi_prop's AC phase lag at 3 MHz |
| vtoi_int dynamics | Hz, 1 | vtoi_int's AC transfer from 100 kHz to 10 MHz, fitted as described below |
| cp_prop_up_a_per_lsb, cp_prop_dn_a_per_lsb | A | pump current per code step, least squares over codes 4, 14 and 31, vp held at vref |
| cp_int_up_a_per_lsb, cp_int_dn_a_per_lsb | A | the same for cp_int, vint held at vmid |
| r_p_ohm | Ω | 1/Re(Y) of the vp node at 100 kHz, with vtoi_prop attached |
| c_p_f | F | Im(Y)/ω of the vp node at 10 MHz |
| c_i_f | F | Im(Y)/ω of the integral node at 1 MHz (vtoi_int's gate is not included) |
| hold_leakage_a | A | DC current into vint in hold at vmid, code 31 |
| pfd_reset_delay_s | s | mean UP and DN width with ref and div together, pumps as loads |
| guard_armed_s, guard_s | s | UP width on a stuck pulse with guard_en high and low |
| slip_s | s | UP rise to slip rise on a stuck pulse |
| divider_delay_s | s | clock edge to output edge at N = 16 and 800 MHz |
| ring_isum_a[], ring_frequency_hz[] | A, Hz | every band at vmid, then band 0 with vp 0.3 V below vref and band 15 with vp 0.3 V above, isum averaged over whole cycles |

vtoi_prop's curve is the tail's change and not the converter's own output, so that its slope at vref is g_mp as the ring sees it. The two differ by under 0.5% over the sweep at tt. params.py checks that the curve passes through 0 A at vref and rises, and that its slope either side of vref lies within 20% of g_mp. The model runs the curve on vtoi_prop's lagged input, so the pole comes before the limit, which is where the cell's class-AB output limits.

vtoi_int is fitted in the richest of three forms that fits:

    g0 (1 + s/ω_z) / (1 + s/(Q ω_n) + s²/ω_n²),   g0 / (1 + s/(Q ω_n) + s²/ω_n²),   g0 / (1 + s/ω_p)

A form fits when its linear start and its refined values are positive and inside the ranges that params.py takes, and it meets every point up to 10 MHz within 15% (`converter_fit()`). A zero or a pair may lie beyond the fitted band. A sweep that no form fits is refused, for example a wrong sign, a zero in the right half plane within the band, or a garbled table. The model keeps g_mi(band) from the DC sweep and takes only the shape from the fit.

The tail figures come from the shared tuning chain, so a change of the tail wiring reaches them without a change here. Every block's ports are read from the netlist and connected by name. A threshold that the PFD does not have is written as 1 µs, longer than any pulse the loop makes, and the bench says so.

## The model bench

`python3 benches/loop.py model` (the `model` bench) measures the blocks, then runs `catwalk_rnm` from reset at every N from 10 to 16 in Verilator. A reset pulse from 1 to 5 ns comes ahead of the first reference edge at 10 ns. The lock time is the time from the first reference edge until every reference edge pairs with a divider edge within 100 ps, up to 25 µs. Since each search window can read a count one apart with another phase of the ring, we repeat the run with the reference started at 15, 20 and 25 ns and print the worst of the four. From 25 µs on the reference edges move by 34 tones of 4 ps each (0.1 to 10 MHz, on a 100 kHz grid, Schroeder phases). After 3 µs of settling the divider's edges are compared with the reference's tone by tone over 10 µs, which gives the closed-loop phase transfer, its peaking and its −3 dB bandwidth. So peaking and bandwidth are measured on the model, with the band and codes that catwalk_ctrl chose. For comparison the bench also prints, as comment lines, the same figures from noise.py's linear loop (loop equations with the PFD delay, the C_P pole and both converters' transfers).

Where a run does not lock by 25 µs, the bench prints lock_time_us as 25. Where the first run does not lock, it measures no tones at that N and exits non-zero, so that the peaking and bandwidth rows can't pass on the other N alone. At tt jitter_ps comes from noise.py with the noise figures that noise_blocks measures at the band and codes of the N = 16 run.

`step_response()` in benches/model_bench.py serves the loop bench's agreement row. It runs `catwalk_rnm_loop` in Icarus with static codes, scales the ring so that it runs at the transistor run's free-running frequency at that band and vint, places the first reference edge early_s ahead of a divider edge, and returns the phase error of every reference edge from there on.

```
times, errors = step_response("model_params.json", "work", n_div=16, band=5, vint=0.69,
                              ip_code=14, ii_code=10, f_free_hz=799.76e6, early_s=3e-9, length_s=1.4e-6)
```

## Pump reference and codes

Both pumps take V/R references in res_high_po (bias notes), and we keep that for the proportional pump. The alternative, a copy of the band current, was run on the model's loop equations first, since it would need a new reference in cp_prop. We scaled the pump's code step at each corner by that corner's band DAC current over tt's at the band the search picks, as a copy of the band current would, and kept the V/R integral pump. ζ² goes as I_P²/I_I, so a proportional current that follows the band DAC's temperature slope while the integral current does not moves ζ at the hot crossings. The loop equations then gave peaking of up to 2.51 dB at ff_hot_low and 2.36 dB at ss_passives_low with codes by N alone (2.76 and 2.50 dB with the codes below), over the 2 dB row. With the V/R reference and those codes the same equations give at most 1.54 dB. The figures below are from the model bench's block figures on the extracted ring (commit 495684c at tt, ss and ff, the crossings' runs of `benches/crossings.toml` on the same tree), with both bands around N·f_ref taken for each N.

| Corner | α at 800 MHz | α/I_sum at 500 MHz, 800 MHz (per mA) | V/R pump step over tt | band near 800 MHz |
|---|---|---|---|---|
| tt | 0.81 | 3.45, 1.76 | 1 | 10, 11 |
| ss | 0.64 | 3.72, 1.68 | 0.83 | 12, 13 |
| ff | 0.93 | 3.42, 1.86 | 1.21 | 6, 7 |
| ss_cold | 0.64 | 2.63, 1.03 | 0.88 | 13, 14 |
| ff_hot_low | 0.73 | 4.48, 2.19 | 1.12 | 8, 9 |
| ss_passives_low | 0.63 | 3.37, 1.54 | 1.19 | 9, 10 |
| ff_passives_high | 0.97 | 3.75, 2.09 | 0.87 | 10, 11 |

K_P goes as α/I_sum times the pump current, so with codes by N alone K_P spreads from 0.51 (ss_cold) to 1.32 (ff_hot_low) of tt. ss_cold is the slow end because its ring needs about 620 µA for 800 MHz, against 460 µA at tt, with an α as low as ss's. The codes by N that the table held before gave 1.11 to 1.31 MHz of bandwidth there (model bench), under the 1.2 MHz row at N = 15 and 16.

The register block now sets ip_code by N and band. At lock the ring runs at N·f_ref, and a band that reads that frequency only with more current belongs to a ring whose gain is lower by about that ratio, since K_I = α·f/I_sum. So I_P takes the tt design value at N times the band's tail current at vmid over the current that the tt ring needs at N·f_ref. A slow, cold ring picks a higher band and gets more pump current, and a fast one a lower band and less. ii_code then holds ζ with that band's g_mi. The band is only a proxy for the current, because the band DAC carries the ring's temperature slope. At ss (125 C) the ring needs only about 380 µA at 800 MHz and still picks band 12 or 13, so there the extra pump current makes up for the low α and the small pump step rather than for the current. The design point and the table are in the logic notes. With K_P/2π = 1.6 MHz and ζ = 1.2 the loop equations give 1.51 to 3.72 MHz over every corner and crossing with both candidate bands, against 1.24 to 3.72 MHz for codes by N alone at the same design point.

## Results

`signoff sim signoff/catwalk.toml model --corner C` on the pump table of commit 52575e6 (extracted ring, push-pull converters, the band DAC before its trim to the new ring), from the model. Lock time is the worst of four runs with the reference started at 10, 15, 20 and 25 ns. The loop equations are noise.py's linear loop with the same transfers. The crossings' figures are in the crossings table.

| Corner | N = 10 to 16: band, ip_code, ii_code | peaking_db | bandwidth_mhz | lock_time_us | K_P/2π, ζ (loop equations) |
|---|---|---|---|---|---|
| tt | 3/12/6, 4/13/6, 5/15/6, 7/18/6, 8/20/7, 9/22/7, 10/24/7 | 0.97 to 1.12 | 2.17 to 2.44 | 12.02 to 12.64 | 1.48 to 1.64 MHz, 1.13 to 1.24 |
| ss | 5/14/6, 6/16/6, 7/18/6, 8/20/7, 10/23/7, 11/25/7, 13/29/7 | 0.84 to 0.93 | 2.21 to 2.45 | 11.86 to 13.10 | 1.46 to 1.61 MHz, 1.30 to 1.39 |
| ff | 2/10/5, 3/12/6, 3/12/6, 4/14/6, 5/16/6, 6/17/6, 7/20/7 | 1.20 to 1.40 | 2.15 to 2.50 | 11.52 to 12.02 | 1.46 to 1.69 MHz, 0.97 to 1.08 |

At tt the bench printed jitter_ps = 5.34, noise.py's estimate from simulated sensitivities and device noise at band 10, ip_code 24 and ii_code 7 (noise notes). The bench took 1.7 CPU minutes at tt and about 1 at ss and ff. With the earlier table (ip_code by N alone, 10 to 23) the same blocks gave 1.89 to 2.20 MHz at tt, 1.66 to 1.81 MHz at ss and 2.26 to 2.89 MHz at ff (commit 495684c).

The C_P fault (`tests/faults/model_cp_decade.patch`) was run by hand on a patched copy of commit 52575e6 at tt. blocks.py measured C_P at 16.04 pF, and the model printed peaking of 6.54 to 7.14 dB at every N, so the peaking row catches it.

Block figures of the same runs:

| Figure | tt | ss | ff |
|---|---|---|---|
| R_P, C_P, C_I | 10.04 kΩ, 1.626 pF, 20.16 pF | 11.91 kΩ, 1.823 pF, 22.52 pF | 8.47 kΩ, 1.440 pF, 17.92 pF |
| g_mp, pole | 230.5 µA/V, 74 MHz | 190.7 µA/V, 43 MHz | 275.3 µA/V, 113 MHz |
| vtoi_prop's curve at ∓0.3 V | −49.9, +44.6 µA | −36.4, +33.9 µA | −64.1, +57.3 µA |
| g_mi, band 0 to 15 | 116.7 to 363.4 µA/V | 95.8 to 298.6 µA/V | 140.4 to 437.8 µA/V |
| vtoi_int fit | pair, 44.6 MHz, Q 0.46 | pair, 40.9 MHz, Q 0.45 | pair, 49.5 MHz, Q 0.49 |
| own current at vref, at vmid (band 0 to 15) | 0.15 µA, 2.2 to 5.0 µA | 0.16 µA, 2.4 to 6.0 µA | 0.19 µA, 2.2 to 4.9 µA |
| band DAC, band 0 to 15 | 162.6 to 601.0 µA | 88.5 to 419.2 µA | 239.1 to 798.3 µA |
| cp_prop and cp_int a step, UP and DN | 2.047, 2.036; 2.037, 2.071 µA | 1.702, 1.685; 1.699, 1.720 µA | 2.470, 2.452; 2.444, 2.494 µA |
| reset delay, divider delay | 239 ps, 343 ps | 302 ps, 471 ps | 196 ps, 268 ps |
| armed guard, guard, slip | 5.55, 29.4, 4.92 ns | 7.09, 31.3, 5.37 ns | 4.13, 27.9, 4.58 ns |
| hold leakage at the corner's temperature | 0.4 pA | −86 pA | 0.4 pA |
| vmid | 0.849 V | 0.807 V | 0.891 V |
| ring table | 217 to 1030 MHz | 226 to 864 MHz | 276 to 1265 MHz |

## Supply step

A 5% supply step moves the ring by about 3%, which the logic bench's supply_step_3pct case applies as a step of ring_scale while locked. Its typed-in sets carry vtoi_prop's curve from the model bench at commit 495684c, whose blocks are those above (logic notes). We also ran the case's binary by hand on the table of commit 52575e6, with sets typed in whole from those runs and with a 5% ring step as well. The 3% step peaked at 2.3 to 2.8 ns of phase error and the 5% step at 3.9 to 4.9 ns, each under its set's slip threshold (4.58 to 5.37 ns), with vp at most 99 mV from vref. Lock was kept and the armed guard never tripped. The 5% ring step is not a bench case.

## The divider's reload

The divider (cells/divider.sch) reads n only while its counter sits in the terminal state. There mc picks the prescaler's divide-by-3 for odd N and the load gates set the counter's next start, so a change of n takes effect at a reload and never in the middle of a count. To find which reload, we ran the divider alone at tt (its schematic and kit cells as the model bench's netlist holds them, an ideal clock through a clkbuf_4, a PFD flop and 10 fF as its load, every flop's output held low for the operating point so that all copies start alike). Copies side by side had n stepped in 50 ps at phases a quarter of a clock cycle apart around one output edge. This deck is not one of the project's benches.

| Change | Clock | Change after the output edge (clock cycles) | Cycle that began at that edge | Cycle after it |
|---|---|---|---|---|
| 15 to 16 | 800 MHz | −3.48 to +0.52 | 16 | 16 |
| 15 to 16 | 800 MHz | +0.77 to +1.77 | 17 | 16 |
| 15 to 16 | 800 MHz | +2.02 to +3.02 | 15 | 16 |
| 10 to 11 | 500 MHz | −0.99 to +0.76 | 11 | 11 |
| 10 to 11 | 500 MHz | +1.01 to +3.01 | 10 | 11 |

So the cycle that begins at an output edge still takes a change that comes a little after that edge, up to 0.52 to 0.77 clock cycles at 800 MHz and 0.76 to 1.01 at 500 MHz. A change later in the cycle counts from the next edge. Where several bits change, as from 15 (01111) to 16 (10000), a change 0.8 to 1.8 clock cycles after the edge gives one cycle of 17, because mc has already taken the old n[0] while the load gates take the new bits. A change from 16 to 15 would give one cycle of 14 the same way.

`catwalk_rnm_loop` therefore takes n_div half a ring cycle after each of its divider edges (RELOAD_CYCLES), which lies in the window where the whole change takes effect at both frequencies. The model has no mixed cycle. Note that in lock the divider edge falls on the reference edge, and catwalk_ctrl's flops change n one clock-to-output delay after it, about 0.3 to 0.6 ring cycles at 800 MHz, which is close to the end of that window. A change of n half a reference period away from the edge would stay clear of the mixed cycle.

## Retune to N + 1

The model bench runs a retune to N + 1 for every N from 10 to 15, on each band that catwalk_ctrl's search picked at N in the four lock runs. `catwalk_rnm_loop` starts at the vint that puts the model's ring on N × 50 MHz, with the register block's codes for N and that band, the PFD on and the guard unarmed (as catwalk_ctrl runs a retune). The reference starts on a divider edge. 70 ns later, mid divider cycle, n_div and the pump codes change to those of N + 1, and the run goes on for 4 µs, by which time the phase error must be back within 100 ps. The overshoot is the ring frequency averaged over each divider cycle from the first cycle at N + 1 on (N + 1 ring cycles from divider edge to divider edge), its largest value over (N + 1) × 50 MHz, less 1. The bench prints it for each N (retune_overshoot_n10_pct and so on, worst over the bands) and retune_overshoot_pct as the worst of all, which the retune_overshoot row holds to 2%.

`retune_response()` in benches/model_bench.py returns the reference and divider edges of such a run, and the loop bench uses it beside its retune run on transistors (loop notes).

`signoff sim signoff/catwalk.toml model --corner C --out build/signoff/model-C` at commit 8b41b7f, from the model on the extracted ring and the other blocks' schematics:

| N to N + 1 | tt: band, overshoot, peak phase error | ss | ff |
|---|---|---|---|
| 10 to 11 | 1, 1.126%, 7.76 ns | 2, 1.107%, 8.74 ns | 0, 1.376%, 7.40 ns |
| 11 to 12 | 2, 1.109%, 7.41 ns | 3 and 4, 1.002%, 7.99 ns | 0, 1.192%, 6.92 ns |
| 12 to 13 | 3, 0.995%, 6.76 ns | 5, 0.949%, 7.21 ns | 1, 1.160%, 6.44 ns |
| 13 to 14 | 4, 0.979%, 6.47 ns | 6, 0.886%, 7.28 ns | 2, 1.037%, 5.81 ns |
| 14 to 15 | 5 and 6, 0.894%, 6.01 ns | 8, 0.884%, 6.40 ns | 3, 1.007%, 5.46 ns |
| 15 to 16 | 7, 0.780%, 5.25 ns | 9, 0.866%, 6.23 ns | 4, 0.911%, 5.01 ns |
| retune_overshoot_pct | 1.126 | 1.107 | 1.376 |

Where two bands were picked, the figures are the worse band's. The overshoot peaks 0.37 to 0.50 µs after the change and the phase error 0.2 to 0.25 µs after it. Every corner meets the 2% row, and the figures sit at or a little above the 0.7 to 1.05% that the design review estimated from the loop equations, highest at N = 10, where the step is largest (10%).

The phase error peaks at 5.0 to 8.7 ns, which is above slip_s at every N and corner (4.92, 5.37 and 4.58 ns at tt, ss and ff) and above the armed guard (5.55, 7.09 and 4.13 ns) at most of them. So a retune to N + 1 must run with the guard unarmed, and it raises slip in every case. In catwalk_ctrl as it stands, a slip while locked drops lock and guard_en, so the retune's logic has to expect the slip.

## Design failures met

### A flat converter that did not fit

The push-pull vtoi_int has a flat transfer with a low-pass pair near 42 MHz and no zero (vtoi_int notes). The fit of a zero and a resonant pair then started from a negative zero term, and the model bench stopped with "a converter does not fit a zero and a resonant pair" (model bench at tt on the tree that merged the push-pull vtoi_int, extracted ring). The fit now falls back to the pair alone or one pole. At tt the pair fits at 44.6 MHz with Q 0.46 and misses the sweep by 0.34%, and one pole would miss by 4%.

### Converter currents booked from a floor

blocks.py used to book the band DAC as the tail current with vint at 0 V and vp 0.8 V below vref, where a class-A converter gives nothing. A push-pull converter pulls there, and the ring stopped, so the band DAC read under 1 µA at every band and vtoi_int carried the whole tail (the tables of the same run). Each converter's own current is now read through its sense source, and the band DAC is booked the rest. The model and params.isum also clipped each converter at zero, which would have kept vint from pulling the ring below its band at vmid, so both converters now run with either sign.

### A slipping phase read as lock

At ss two runs that never locked gave lock times of 24.94 µs, because the slipping phase passed through zero in the last few edges before 25 µs. The lock time now counts only when the error then stays within 100 ps for at least the last 2 µs of the run.

### Ring table ends

The first ring run used 9 ns windows. band 0 near 410 MHz then gave only two edges, and the end point with vp 0.3 V below vref had not settled in vtoi_prop, which flattened the low end of the curve. The windows are now 15 ns long, and a point slower than that allows is measured again in a 100 ns window.

### $realtime rounded in Verilator

In Verilator 5.046, `$realtime * 1.0e-9` inside a function returned whole nanoseconds, and every event fell on a nanosecond grid. The model now copies $realtime into a real variable before scaling it. Verilator also has no `$abs`, which Icarus takes, so the model has its own.

### Icarus and automatic tasks

Icarus 13 crashed when an automatic task passed an element of a module array as an output argument, and a fork inside an automatic task saw the arguments of a later call. The parameter reader is now a function that returns each value, and the scheduler waits on `fork #delay; @(replan); join_any` in one process instead of forking a timer for every event.

### Count rounding

Delays round to 1 fs, so the divider count can fire a hair early. Clearing the ring's cycle count to zero at each count lost that remainder and made the divider about 1e-7 fast. The small negative remainder is now kept.

### Converters are not instantaneous

Stepping vp by 0.3 V in the ring run showed the tail current settling over several nanoseconds, and vtoi_int's input filter slews for tens of nanoseconds on a large step of vint, so the ring table's ends are taken through vp and not through vint. Both converters carry their measured dynamics in the model.

### Operating points in signoff's runs

The block decks first swept vint over 15 points for each band, and in signoff's runs each point started dynamic gmin stepping, so the DC deck took over two minutes. It now takes three points around vmid for each band and one sweep of vp, 14 s at tt.

### The class-A vtoi_int's lead

The class-A vtoi_int had Miller capacitors on its force node, whose current every output unit copied, so its transfer rose from 200 µA/V at 100 kHz to 378 µA/V at 4 MHz with up to 22 degrees of lead and peaked near 10 MHz. One lagging pole, and then a first-order zero and pole, could not follow it (the first-order fit missed by 18% at ss). That is why the fit has a zero and a resonant pair, why the model integrates the pair in closed form, and why the fit stops at 10 MHz, above which the force amplifiers added lag that no second-order form follows. The push-pull cell has neither that phase lead nor the peak.

### A far pole that moved an edge

A typed-in set with one real vtoi_int pole is run as a pair with a second, far pole. With that pole at 100 GHz (params.NO_POLE_HZ), the pumped-pulse test's first divider edge moved by 2 fs, because the far pole delays the zero's direct path by 1.6 ps. The far pole now sits at 10 THz (params.FAR_POLE_HZ).

### The model took a new N too early

The first model counted each divider cycle to the live n_div, so a change of N stretched or shortened the cycle in progress. The transistor divider reads n only in its terminal state, so it takes the change one reload later. On a frequency step from 16 to 15 at ss and 125 C the two records parted by up to 22% of the peak in the first cycles (design review, U10). The model now takes n_div at its own reload (The divider's reload, above), and on the loop bench's retune from 15 to 16 the first cycle at 16 began at the same divider edge on transistors and in the model.

