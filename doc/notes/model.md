# Real-number model notes

The model (`model/catwalk_rnm.sv`) is the loop of the architecture's loop equations, written as an event-driven real-number model. `catwalk_rnm_loop` holds the analog loop and `catwalk_rnm` closes it with `catwalk_ctrl`, as the chip runs from reset. Every figure it uses is measured at the corner by `benches/blocks.py` on the schematics and kept in a flat JSON file, which `model/params.py` checks and turns into the text file that the model reads with `+params=FILE`.

## How the model runs

Between two events every pump current is constant, so each node has a closed-form answer. We integrate from event to event instead of stepping time, and a 38 µs run from reset takes about 0.05 s of CPU in Verilator.

| Node | Between events |
|---|---|
| vp − vref | relaxes to I_pump·R_P with τ = R_P·C_P |
| vint | ramps at I_int/C_I (hold and guard: hold leakage only; preset: held at vmid) |
| vtoi_prop current | quiescent + g_mp·(vp − vref), through one real pole |
| vtoi_int current | quiescent(band) + g_mi(band)·(vint − vmid), through a zero and a resonant pair |
| I_sum | band DAC(band) + both converters |
| ring | f = ring_scale · F(I_sum), F a measured table, linear between points |

The ring curve is linearised at each event, so the phase integral is exact for a locally linear ring and the next divider count is found by Newton steps on that closed form. Events come every few nanoseconds (reference edges, divider edges, the PFD reset), which keeps the curvature error far below a femtosecond. Edges are placed to the simulators' 1 fs precision. A test drives one 3 ns UP pulse through a straight ring curve and compares the next two divider edges with scipy's integration of the same equations, and they agree within 3 fs.

One scheduler process sleeps until the next internal event (divider count, divider edge, PFD reset, guard or slip check) or until an input changes. Any change of an input first integrates the interval that ended with the old controls, then applies the new ones. A change of `ring_scale` by the bench takes effect at once.

The PFD is tri-state. UP and DN both stay on for the reset delay after the later edge, and pfd_en low clears both. A pulse longer than guard_armed_s (with guard_en high) or guard_s (always) trips the guard, which clears the PFD, holds it off and opens the hold switch until guard_clr. slip rises on every pulse longer than slip_s and falls when the pulse ends, but stays up for at least 1 ns so that a flop clocked by it can catch it.

The model logs the phase error of every reference edge against the divider edge within half a period (`+phase_log=FILE`, reference edge time and divider edge less reference edge, in s) and, once a reference period, vint, vp, frequency_hz, guard and preset (`+trace_log=FILE`). vint, vp, frequency_hz, isum_a, phase_error_s and ring_scale are real variables of `catwalk_rnm_loop`, reachable hierarchically (`dut.loop.vint` inside `catwalk_rnm`). `+vint_start=V` sets the integral node's start.

## Parameters

All values are in SI units. blocks.py measures every one of them at the corner. The converter dynamics (vtoi_prop_pole_hz, vtoi_int_zero_hz, vtoi_int_resonance_hz with vtoi_int_q) may be left out of a set that is typed in. Without its pole vtoi_prop is taken as instantaneous, and without its resonance vtoi_int follows vint through its zero alone. A typed-in set may instead give vtoi_int one real pole, vtoi_int_pole_hz, which the model runs as a pair with a second pole at 10 THz (params.FAR_POLE_HZ).

| Key | Unit | Measured as |
|---|---|---|
| vdd_v | V | supply of the corner |
| vref_v, vmid_v | V | bias outputs at the operating point of the tuning chain |
| band_dac_a[16] | A | tail current with vint at 0 V and vp 0.8 V below vref (both converters at their floor, which is booked here) |
| vtoi_int_quiescent_a[16] | A | tail current at vmid and vref, less the above and vtoi_prop's share |
| vtoi_int_gm_a_per_v[16] | A/V | tail current slope over vmid ± 40 mV |
| vtoi_prop_quiescent_a | A | tail current drop from vp = vref to vp = vref − 0.8 V, band 5 |
| vtoi_prop_gm_a_per_v | A/V | tail current slope over vref ± 40 mV, band 5 |
| vtoi_prop_pole_hz | Hz | one real pole with vtoi_prop's AC phase lag at 3 MHz |
| vtoi_int_zero_hz, vtoi_int_resonance_hz, vtoi_int_q | Hz, Hz, 1 | ω_z/2π, ω_n/2π and Q of g0 (1 + s/ω_z)/(1 + s/(Q ω_n) + s²/ω_n²) fitted to vtoi_int's AC transfer from 100 kHz to 10 MHz, within 15 % at every point |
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

The tail figures come from the shared tuning chain, so a change of the tail wiring reaches them without a change here. Every block's ports are read from the netlist and connected by name. A threshold that the PFD does not have is written as 1 µs, longer than any pulse the loop makes, and the bench says so. The first-cut PFD has neither the 30 ns guard nor slip, so both print that note today.

## The model bench

`python3 benches/loop.py model` (the `model` bench) measures the blocks, then runs `catwalk_rnm` from reset at every N from 10 to 16 in Verilator. A reset pulse from 1 to 5 ns comes ahead of the first reference edge at 10 ns. The lock time is the time from the first reference edge until every reference edge pairs with a divider edge within 100 ps, up to 25 µs. Since each search window can read a count one apart with another phase of the ring, we repeat the run with the reference started at 15, 20 and 25 ns and print the worst of the four. From 25 µs on the reference edges move by 34 tones of 4 ps each (0.1 to 10 MHz, on a 100 kHz grid, Schroeder phases). After 3 µs of settling the divider's edges are compared with the reference's tone by tone over 10 µs, which gives the closed-loop phase transfer, its peaking and its −3 dB bandwidth. So peaking and bandwidth are measured on the model, with the band and codes that catwalk_ctrl chose. For comparison the bench also prints, as comment lines, the same figures from noise.py's linear loop (loop equations with the PFD delay, the C_P pole and both converters' transfers).

Where a run does not lock by 25 µs, the bench prints lock_time_us as 25. Where the first run does not lock, it measures no tones at that N and exits non-zero, so that the peaking and bandwidth rows can't pass on the other N alone. At tt jitter_ps comes from noise.py with the noise figures that noise_blocks measures at the band and codes of the N = 16 run.

`step_response()` in benches/model_bench.py serves the loop bench's agreement row. It runs `catwalk_rnm_loop` in Icarus with static codes, scales the ring so that it runs at the transistor run's free-running frequency at that band and vint, places the first reference edge early_s ahead of a divider edge, and returns the phase error of every reference edge from there on.

```
times, errors = step_response("model_params.json", "work", n_div=16, band=5, vint=0.69,
                              ip_code=14, ii_code=10, f_free_hz=799.76e6, early_s=3e-9, length_s=1.4e-6)
```

## Results

Figures of `signoff sim signoff/catwalk.toml model --corner X` on the first-cut schematics, from the model. Lock time is the worst of four runs with the reference started at 10, 15, 20 and 25 ns. "none" means that the phase error did not stay within 100 ps by 25 µs, and the bench then prints 25.

| Corner | N | band, ip_code, ii_code | lock_time_us | peaking_db | bandwidth_mhz | loop equations |
|---|---|---|---|---|---|---|
| tt | 10 | 0, 8, 3 | none | | | |
| tt | 11 | 0, 9, 3 | none in one run of four (14.0 to 14.3 in the others) | 0.61 | 1.57 | 0.66 dB, 1.74 MHz |
| tt | 12 | 0, 9, 3 | 14.52 | 0.60 | 1.63 | 0.64 dB, 1.82 MHz |
| tt | 13 | 1, 10, 3 | 13.34 | 0.54 | 1.58 | 0.59 dB, 1.76 MHz |
| tt | 14 | 2, 11, 3 | 13.94 | 0.50 | 1.52 | 0.56 dB, 1.69 MHz |
| tt | 15 | 3, 12, 3 | 14.68 | 0.47 | 1.47 | 0.52 dB, 1.62 MHz |
| tt | 16 | 4, 13, 3 | 15.14 | 0.43 | 1.42 | 0.50 dB, 1.57 MHz |
| ss | 10 to 13 | 0, 8 to 10, 3 | none | | | |
| ss | 14 | 0, 11, 3 | 15.78 | 0.51 | 1.39 | 0.49 dB, 1.53 MHz |
| ss | 15 | 1, 12, 3 | 12.80 | 0.38 | 1.57 | 0.41 dB, 1.75 MHz |
| ss | 16 | 2, 13, 3 | 16.04 | 0.26 | 1.53 | 0.39 dB, 1.70 MHz |
| ff | 10 | 0, 8, 3 | none (cal_fail) | | | |
| ff | 11 | 0, 9, 3 | 12.08 | 0.76 | 1.63 | 0.80 dB, 1.80 MHz |
| ff | 12 | 1, 9, 3 | 12.56 | 0.75 | 1.64 | 0.79 dB, 1.81 MHz |
| ff | 13 | 1, 10, 3 | 12.18 | 0.70 | 1.58 | 0.74 dB, 1.74 MHz |
| ff | 14 | 2, 11, 3 | 12.34 | 0.64 | 1.53 | 0.69 dB, 1.69 MHz |
| ff | 15 | 3, 12, 3 | 12.52 | 0.60 | 1.48 | 0.65 dB, 1.62 MHz |
| ff | 16 | 4, 13, 3 | 12.74 | 0.55 | 1.44 | 0.61 dB, 1.57 MHz |

At tt the bench also printed jitter_ps = 36.5, noise.py's estimate from simulated sensitivities and device noise at band 4, ip_code 13 and ii_code 3 (see the noise notes). The model's bandwidth lies 8 to 10% below the loop equations', because the equations leave out the converter poles. The bench took 6.4 CPU minutes at tt (2.7 of them for the noise figures), 2.2 at ss and 2.9 at ff.

Block figures of the same runs:

| Figure | tt | ss | ff |
|---|---|---|---|
| R_P | 10.04 kΩ | 11.91 kΩ | 8.47 kΩ |
| C_P | 1.628 pF | 1.824 pF | 1.441 pF |
| C_I | 20.16 pF | 22.52 pF | 17.92 pF |
| g_mp, pole | 229.7 µA/V, 23 MHz | 191.1 µA/V, 20 MHz | 275.5 µA/V, 27 MHz |
| g_mi (every band), pole | 50.1 to 50.3 µA/V, 60 MHz | 42.1 to 42.3 µA/V, 48 MHz | 59.7 to 59.8 µA/V, 81 MHz |
| cp_prop per step, UP and DN | 2.028, 2.016 µA | 2.120, 2.109 µA | 2.062, 2.040 µA |
| cp_int per step, UP and DN | 4.030, 4.091 µA | 4.233, 4.271 µA | 4.066, 4.153 µA |
| reset delay | 237 ps | 300 ps | 194 ps |
| divider delay | 343 ps | 471 ps | 268 ps |
| armed guard | 0.75 ns | 0.92 ns | 0.62 ns |
| hold leakage at the corner's temperature | 0.4 pA | −86 pA | 0.4 pA |
| vmid | 0.849 V | 0.807 V | 0.891 V |
| ring table | 537 to 1216 MHz | 685 to 1194 MHz | 498 to 1346 MHz |

The C_P fault (`tests/faults/model_cp_decade.patch`, MF=10 on C_P) was run by hand on a patched copy at tt. blocks.py measured C_P at 16.04 pF, and the model printed peaking of 2.83 to 3.85 dB at N = 11 to 16 against 0.43 to 0.61 dB unpatched, so the peaking row catches it. The bench exits non-zero at tt with or without the patch while N = 10 can't lock.

## Design failures met

### Low N does not lock

The first-cut bands reach down to about 540 MHz at tt even with vint at 0 V, so 500 MHz is out of reach and the loop rails. At ff band 0 reads 562 MHz at vmid, so both searches at N = 10 are rejected and cal_fail rises. At ss (125 C) the ring runs fast and band 0 reads 685 MHz at vmid, so N = 10 to 13 can't lock. This is the band range and temperature drift that the ring and band DAC still carry, and the model bench shows it as failed locks.

### A slipping phase read as lock

At ss two runs that never locked gave lock times of 24.94 µs, because the slipping phase passed through zero in the last few edges before 25 µs. The lock time now counts only when the error then stays within 100 ps for at least the last 2 µs of the run.

### N = 11 on band 0 at tt is marginal

At tt band 0 runs at 579 MHz at vmid, 3.4 counts above the 64 that N = 11 asks for, and its step to band 1 is about 6 counts. The acceptance rule allows 6/2 + 1 = 4 counts, so whether band 0 is accepted depends on the one-count error of each window. With the reference started at 20 ns both searches were rejected, cal_fail rose and the loop stayed in preset. The bands must reach lower, which is the band range item.

### Ring table ends

The first ring run used 9 ns windows. band 0 of the new band DAC near 410 MHz then gave only two edges, and the end point with vp 0.3 V below vref had not settled in vtoi_prop, which flattened the low end of the curve. At N = 11 on band 0 this showed as a bandwidth of 1.13 MHz. The windows are now 15 ns long, and the same point gives 1.57 MHz.

### $realtime rounded in Verilator

In Verilator 5.046, `$realtime * 1.0e-9` inside a function returned whole nanoseconds, and every event fell on a nanosecond grid. The model now copies $realtime into a real variable before scaling it.

### Icarus and automatic tasks

Icarus 13 crashed when an automatic task passed an element of a module array as an output argument, and a fork inside an automatic task saw the arguments of a later call. The parameter reader is now a function that returns each value, and the scheduler waits on `fork #delay; @(replan); join_any` in one process instead of forking a timer for every event.

### Count rounding

Delays round to 1 fs, so the divider count can fire a hair early. Clearing the ring's cycle count to zero at each count lost that remainder and made the divider about 1e-7 fast. The small negative remainder is now kept.

### Converters are not instantaneous

Stepping vp by 0.3 V in the ring run showed the tail current settling over several nanoseconds, and the AC transfer of vtoi_prop lags 6.6 degrees at 3.2 MHz (one pole near 28 MHz). vtoi_int's input filter slews for tens of nanoseconds on a 0.5 V step of vint, so the ring table's ends are taken through vp and not through vint. Both converters now carry a measured pole in the model.

### Operating points in signoff's runs

The block decks first swept vint over 15 points for each band, and in signoff's runs each point started dynamic gmin stepping, so the DC deck took over two minutes. It now takes three points around vmid and one floor point for each band.

### A converter with a lead

After vtoi_int was given Miller compensation with a nulling resistor (see the vtoi_int notes), the model bench stopped in the block measurement with "a converter leads by 22.49 degrees at 3e+06 Hz". The Miller capacitors give vint a direct path to the ring's tail, so the AC transfer from vint to the tail current (model bench run at tt, schematic) rises from 200 µA/V at 100 kHz to 378 µA/V at 4 MHz with up to 22 degrees of lead. One lagging pole can't describe that.

We first fitted vtoi_int as g0 (1 + s/ω_z)/(1 + s/ω_p), and the model ran it as g_mi [a v + (1 − a) lowpass(v)] with a = ω_p/ω_z. The direct path is taken as a zero of the vint transfer and not as a share of the pump current, because the model's converter input is vint.

Above 4 MHz the block has a resonant peak (605 µA/V and 29 degrees of lag at 10 MHz, 53 µA/V at 100 MHz), which no first-order fit follows. The first fit was therefore taken only up to 4 MHz and left the peak out. At tt it gave ω_p/2π = 4.51 MHz, ω_z/2π = 1.97 MHz and g0 = 201 µA/V within 10.4 %. At ss the peak moves down to about 7.9 MHz, and the first-order fit missed by 18.0 %, so the model bench stopped there (model bench run at ss, schematic).

The peak comes from C1's current, which passes through the reference unit M14 and is copied by every output unit, so it belongs to the converter and not to the pump. We now fit vtoi_int as a zero and a resonant pair,

    g0 (1 + s/ω_z) / (1 + s/(Q ω_n) + s²/ω_n²)

from 100 kHz to 10 MHz (`resonant()` in benches/blocks.py). A linear least-squares fit of H (1 + s/(Q ω_n) + s²/ω_n²) = g0 + g0 s/ω_z, each point weighted by 1/|H|, gives the start, and scipy's least_squares refines the relative error. A fit that misses any point in the band by more than 15 %, or has a non-positive g0, ω_z, ω_n or Q, is refused. Above the peak the force amplifiers add lag that a second-order transfer can't follow, so the top is set at 10 MHz. A fit up to 12.6 MHz misses by 17.2 % at ss, and one up to 20 MHz by 23.7 % at tt and 32.8 % at ss.

The model keeps g_mi(band) from the DC sweep and takes the shape from the fit. With z the pair's state,

    z''/ω_n² + z'/(Q ω_n) + z = g_mi (vint − vmid),   I_vtoi_int excess = z + z'/ω_z

Between events vint is a ramp, so z has a closed form: a particular solution that follows the ramp with a lag of 1/(Q ω_n), plus a ring-down at σ = ω_n/(2Q). An overdamped pair is written as two real decays, so that a far pole can't overflow. The ring's phase needs the area of the output, which comes from integrating the pair's own equation once (area of z = area of the drive − Δz'/ω_n² − Δz/(Q ω_n)), so no numerical integration is needed. noise.py's Loop.converter("int") has the same transfer, so the loop equations that the bench prints carry the peak too. A pytest test runs the model with the ss fit for a vint ramp (hold leakage) and a vint step (preset) and compares every divider edge with scipy's integration of the same equations, within 3 fs.

Fit of each corner (`signoff sim signoff/catwalk.toml model --corner C --out /tmp/resonant/model-C`, schematic, band 5, vint at vmid):

| Corner | g0 | ω_z/2π | ω_n/2π | Q | worst miss up to 10 MHz | measured peak | fit at the measured peak |
|---|---|---|---|---|---|---|---|
| tt | 201.2 µA/V | 2.71 MHz | 8.67 MHz | 0.88 | 6.2 % | 605 µA/V at 10.0 MHz | 6.2 % off |
| ss | 169.6 µA/V | 2.05 MHz | 7.00 MHz | 0.96 | 11.3 % | 582 µA/V at 7.9 MHz | 3.9 % off |
| ff | 239.2 µA/V | 3.60 MHz | 11.07 MHz | 0.85 | 3.0 % | 692 µA/V at 12.6 MHz | 8.2 % off (above the band) |

With the tt parameters at N = 16 (band 6, ip_code 17, ii_code 5), noise.py's loop now gives the integral path 0.10 of the proportional path's gain at 10 MHz, against 0.07 with the first-order fit and 0.11 with the measured transfer.

The model bench now runs through every N at every corner (same runs, model on schematic block figures). The loop equations are noise.py's linear loop with the same converter transfers.

| Corner | N | band, ip_code, ii_code | peaking_db | bandwidth_mhz | lock_time_us | loop equations |
|---|---|---|---|---|---|---|
| tt | 10 | 1, 7, 3 | 0.858 | 2.038 | 13.02 | 0.91 dB, 2.32 MHz |
| tt | 11 | 2, 9, 3 | 0.731 | 2.147 | 12.16 | 0.78 dB, 2.47 MHz |
| tt | 12 | 3, 10, 3 | 0.760 | 2.005 | 12.54 | 0.81 dB, 2.28 MHz |
| tt | 13 | 3, 12, 4 | 0.814 | 2.122 | 12.08 | 0.87 dB, 2.43 MHz |
| tt | 14 | 4, 13, 4 | 0.855 | 2.008 | 11.46 | 0.91 dB, 2.28 MHz |
| tt | 15 | 5, 15, 4 | 0.774 | 2.163 | 11.08 | 0.83 dB, 2.49 MHz |
| tt | 16 | 6, 17, 5 | 0.882 | 2.255 | 11.10 | 0.95 dB, 2.60 MHz |
| ss | 10 | 1, 7, 3 | 0.662 | 2.352 | 13.94 | 0.72 dB, 2.71 MHz |
| ss | 11 | 2, 9, 3 | 0.560 | 2.534 | 13.02 | 0.61 dB, 2.93 MHz |
| ss | 12 | 3, 10, 3 | 0.584 | 2.352 | 13.12 | 0.63 dB, 2.71 MHz |
| ss | 13 | 4, 12, 4 | 0.678 | 2.535 | 12.22 | 0.74 dB, 2.93 MHz |
| ss | 14 | 5, 13, 4 | 0.702 | 2.408 | 13.22 | 0.76 dB, 2.77 MHz |
| ss | 15 | 6, 15, 4 | 0.656 | 2.446 | 11.66 | 0.71 dB, 2.82 MHz |
| ss | 16 | 7, 17, 4 | 0.623 | 2.456 | 11.68 | 0.68 dB, 2.83 MHz |
| ff | 10 | 0, 7, 3 | 1.104 | 1.587 | 10.94 | 1.16 dB, 1.74 MHz |
| ff | 11 | 0, 9, 4 | 0.966 | 2.013 | 13.48 | 1.03 dB, 2.27 MHz |
| ff | 12 | 1, 10, 4 | 1.019 | 1.930 | 11.32 | 1.08 dB, 2.16 MHz |
| ff | 13 | 2, 12, 5 | 1.026 | 2.220 | 10.54 | 1.15 dB, 2.53 MHz |
| ff | 14 | 2, 13, 5 | 1.030 | 2.063 | 11.42 | 1.12 dB, 2.33 MHz |
| ff | 15 | 3, 15, 5 | 0.989 | 2.094 | 11.24 | 1.07 dB, 2.37 MHz |
| ff | 16 | 4, 17, 5 | 0.923 | 2.224 | 10.62 | 1.00 dB, 2.55 MHz |

At tt the bench printed jitter_ps = 25.06, noise.py's estimate from simulated sensitivities and device noise at band 6, ip_code 17 and ii_code 5 (see the noise notes), which misses the 12 ps limit. The bench took 8.9 CPU minutes at tt, 3.6 at ss and 4.4 at ff. The model's bandwidth lies 9 to 14 % below the loop equations'. That gap was there with the first-order fit as well (2.27 against 2.60 MHz at tt, N = 16), so it does not come from the converter. The PFD's sampling, which the loop equations take as half a period of delay, is the likely cause, but we have not checked it. Against the CI run's model bench with the first-order fit, peaking rose by 0.008 to 0.012 dB, bandwidth fell by 0.009 to 0.014 MHz and lock time fell by at most 0.04 µs at tt and ff, since the peak lies well above the loop bandwidth.

The loop bench at ss (`signoff sim signoff/catwalk.toml loop --corner ss --out /tmp/resonant/loop-ss`) now runs its model beside the transistor loop and prints agreement_pct = 3.89 % (at most 20 %), with the model's lock error at 101.05 ps against 52.37 ps on transistors.

The C_P fault (`tests/faults/model_cp_decade.patch`) was run by hand at ss on a patched copy (`/tmp/resonant/fault-ss`). blocks.py measured C_P at 18.0 pF against 1.82 pF, and the model printed peaking of 5.99 to 6.45 dB at N = 10 to 16 against 0.56 to 0.70 dB unpatched, so the peaking row catches it at ss as well.

### A far pole that moved an edge

A typed-in set with one real vtoi_int pole is run as a pair with a second, far pole. With that pole at 100 GHz (params.NO_POLE_HZ), the pumped-pulse test's first divider edge moved by 2 fs, because the far pole delays the zero's direct path by 1.6 ps, and the test's 3 fs limit was exceeded. The far pole now sits at 10 THz (params.FAR_POLE_HZ), and the edge agrees again.
