# catwalk_ctrl design notes

catwalk_ctrl (`rtl/catwalk_ctrl.sv`) runs the loop from reset to lock and keeps it there. Most of it runs on the 50 MHz reference. The divided clock drives only the window counter and the reference watchdog, because those two must keep working when the other clock is too fast to sample or missing altogether.

## Normal operation

After reset we hold preset for 50 reference cycles (1 µs) while the bias settles. guard_clr is high in reset and for the first four cycles after it, since the PFD's guard latch has no power-up state.

The band search then decides the four bits of the band code, most significant first, with vint preset to vmid. Each probe sets the band, waits 8 reference cycles for the ring to settle and counts clk_div over the next 64 reference cycles. The target count is 64 at every N, because clk_div runs at f_ring/N. A probe that reads 64 or less keeps its bit and one that reads more clears it. The search ends on f, the highest code that read at or below 64. On the way down, f + 1 has always been probed unless f is 15, and band 0 has never been probed, so when all four probes read high a fifth window measures band 0.

Of f and f + 1, the one whose count is closer to 64 wins. The winner is accepted when the two counts bracket 64 and the winner lies within half their difference plus one count. At code 0 or 15 there is no bracket, so the measured step to the neighbour (c1 − c0 or c15 − c14) stands in for the difference. For example, with band 15 reading 61 and band 14 reading 59, the step is 2 counts and the winner is 3 counts off, more than 2/2 + 1, so the search is rejected.

A rejected search is run again. A second miss in a row sets cal_fail and leaves the loop in preset with the ring running on the winner's band, so the fabric stays clocked. An accepted search releases preset and enables the PFD in the same cycle.

Each probe takes 78 reference cycles (1.56 µs), which includes three cycles after the window closes to catch an outage that ended just before it (see below). A search with a fifth window takes about 7.8 µs.

| Mode | preset | pfd_en | hold | guard_en |
|---|---|---|---|---|
| reset and bias wait | 1 | 0 | 0 | 0 |
| band search, cal_fail | 1 | 0 | 0 | 0 |
| tracking | 0 | 1 | 0 | 0 |
| locked | 0 | 1 | 0 | 1 |
| recovery after an outage or a guard trip | 0 | 0 | 1 | 0 |
| reference missing (ref_lost) | unchanged | 0 | 1 | unchanged |

## Lock detection

While tracking, the same 64-cycle windows run back to back. A window is good when its count is within one of 64 and slip never pulsed in it. Lock is declared after four good windows in a row, and guard_en goes high with it, so the 5 ns guard threshold is armed only once the loop is locked. Lock is lost after two windows in a row that miss by three counts or more, or after any window with a slip pulse. Losing lock restarts nothing. Tracking goes on from the band and vint the loop holds, and only when lock has not come within 16 windows of enabling the PFD, or of resuming after a loss, do we return to preset and search again. The third search in a row that ends without lock sets cal_fail.

slip pulses are only a few nanoseconds wide, so each one toggles a flop clocked by slip itself, and the reference domain watches the synchronised toggle. Note that this makes slip a clock pin for the flow.

## Count and clock crossing

The divided clock runs a 10-bit binary counter with a registered Gray copy, which the reference domain samples through two flops and decodes. The window count is the difference of two samples, so each end can read one early and a count is exact to within one. At 200 MHz a window counts 256, well inside the 10 bits.

## Reference watchdog

The reference domain runs a 3-bit Gray heartbeat. The divided-clock domain samples it through two flops and counts its own cycles since the heartbeat last moved. A 3-bit code only looks frozen when clk_div is a submultiple of 6.25 MHz, far below the slowest band at N = 16. After 28 quiet cycles plus the synchroniser, ref_lost rises, within 32 divided cycles of the first missing reference edge. ref_lost holds the integral pump and gates pfd_en directly, because the reference domain has no clock at that point. lock is gated with it as well. ref_lost falls after the heartbeat has moved eight times, so the reference domain has always seen it through its own synchroniser by then.

The armed guard in the PFD has already stopped both pumps within 5 ns of the missing edge, so vint moves by I_I × 5 ns / C_I before hold.

## Recovery

A guard trip while edges keep coming, or a ref_lost seen in the reference domain, moves the sequencer to recovery. In the first cycle lock, guard_en and the controller's own pfd_en drop and hold rises. When ref_lost has cleared, guard_clr is pulsed for four cycles. Tracking resumes once the synchronised guard is low, from the held band and vint, and the 16-window count starts again. The 30 ns threshold covers the loop until four good windows declare lock and arm the 5 ns threshold again.

During the search, a window that ref_lost touched is thrown away and the same probe is repeated once the reference is back. An outage too short for the watchdog (25 edges at band 8 is 500 ns, against 32 divided cycles of about 700 ns) corrupts the window without a trace. The search then ends on a wrong band, lock does not come within 16 windows, and the second search finds the right band.

A change of n_div (synchronised and compared each cycle) clears cal_fail and the counters and starts a new search.

## Pump codes

The register block (`rtl/catwalk_pump_table.sv`) is a table of ip_code and ii_code against N and band, written by `rtl/pump_table.py` from a typed-in design point and registered in catwalk_ctrl. N outside 10 to 16 takes the nearest row. Python benches read the codes back from the RTL with `benches/pump_codes.py`, which runs the table in Icarus.

The expected I_sum at lock is the band's I_sum at vmid scaled by N·f_ref over the band's frequency at vmid (its ring gain at tt). Then I_P = K_P·I_sum/(f_ref·g_mp·R_P) and I_I = K_P·C_I·I_P·g_mp·R_P/(4·ζ²·g_mi) with g_mi = 0.356·I_sum per volt, the least that gives 16% of reach over 0.45 V.

| Design point | Value | Source |
|---|---|---|
| K_P/2π, ζ | 1.4 MHz, 1.3 | plan |
| g_mp·R_P | 2.32 | vtoi_prop_dc at tt |
| C_I | 20 pF | cp_int in the plan |
| g_mi/I_sum | 0.356 /V | plan (g_mi·0.45 V ≥ 0.16·I_sum) |
| I_sum at vmid | 240.6 µA + 23.78 µA a band | band_dac_dc, vtoi_prop_dc and vtoi_int_dc at tt |
| f at vmid | 579 to 1176 MHz | ring_tune band table at tt |
| current a code step | 2.04 µA (ip), 4.11 µA (ii) | pump_prop at code 14, pump_int at code 10 |

The plan's nominal step is 2 µA for both pumps. The first-cut cp_int gives 4.11 µA, and we use the measured step so that the table sets the currents the pumps actually give. When a block moves, edit the design point and rerun the script. A pytest test fails when the committed table differs from what the script writes.

With this design point I_I comes out at 12.7 µA, not the 20 µA the plan quotes, and ii_code is 3 for every N and band. ip_code:

| N | band 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 10 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 |
| 11 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 10 | 10 | 10 | 10 | 10 | 10 | 10 |
| 12 | 9 | 9 | 9 | 10 | 10 | 10 | 10 | 10 | 10 | 10 | 11 | 11 | 11 | 11 | 11 | 11 |
| 13 | 10 | 10 | 10 | 10 | 11 | 11 | 11 | 11 | 11 | 11 | 11 | 12 | 12 | 12 | 12 | 12 |
| 14 | 11 | 11 | 11 | 11 | 11 | 11 | 12 | 12 | 12 | 12 | 12 | 13 | 13 | 13 | 13 | 13 |
| 15 | 12 | 12 | 12 | 12 | 12 | 12 | 13 | 13 | 13 | 13 | 13 | 13 | 14 | 14 | 14 | 14 |
| 16 | 12 | 12 | 13 | 13 | 13 | 13 | 13 | 14 | 14 | 14 | 14 | 14 | 15 | 15 | 15 | 15 |

## Logic bench

`benches/logic.py` is the command bench `logic`. It builds `benches/logic_tb.sv` with the real-number model (`model/catwalk_rnm.sv`) and catwalk_ctrl in Verilator, runs every case as its own simulation (two at a time), and prints one pass or fail line per case, then `failures` and `unknown_outputs`. The reset test (`benches/logic_reset_tb.sv`) runs catwalk_ctrl alone in Icarus, moves every input while reset is held, and counts the outputs still x or z 400 ns after release. `python3 benches/logic.py --out DIR --only NAME` runs some cases by hand, and `+trace` on the Verilator binary prints every window.

The parameter sets in `tests/cases/` are typed in from the README's block tables (first-cut schematics at tt). The fast and slow sets scale the ring's frequencies by 1.336 and 0.827, the ratios of band 5 at 125 C and 1.89 V, and at −40 C and 1.71 V, to 800 MHz in the ring_tune runs of the plan's section on temperature and supply. Each file's source field says the same. Targets between bands are set with ring_scale from each set's band curve at vmid.

Results of `signoff sim signoff/catwalk.toml logic --out /tmp/logic/run` (real-number model at commit d29636a with these sets, 40 s in all):

| Case | Covers | Result |
|---|---|---|
| register | R3, codes inside 1 to 31 for every N and band | pass (ip 8 to 15, ii 3) |
| guard_clear_in_reset | guard_clr high out of reset | pass |
| lock_typical_n10 | lock from reset, 500 MHz | **miss** (cal_fail, see below) |
| lock_typical_n13, lock_typical_n16 | lock from reset | pass (first lock 12.6 µs at N = 16) |
| lock_fast_n10, lock_fast_n13 | lock from reset, 500 and 650 MHz | **miss** (cal_fail, see below) |
| lock_fast_n16 | lock from reset | pass |
| lock_slow_n10, lock_slow_n13, lock_slow_n16 | lock from reset | pass |
| band0_only, band15_only | R2, target 0.4 step outside band 0 or 15 | pass (band 0 and 15) |
| beyond_band15_typical, _fast, _slow | R2, T5, band 15 reads 61 | pass (cal_fail, preset held, clk_div running) |
| odd_band_0p8_step | T4, 0.8 step above band 7 | pass (band 8) |
| fast_0p45_step | T5, 0.45 step above band 4, fast set | pass (band 4) |
| midway_unlucky | R5, 0.3 count past the midpoint of bands 5 and 6, ten reference phases | pass (band 5 picked five times, vint inside 0.4 to 1.3 V) |
| outage_2us_in_search | R9, 2 µs outage in the band 12 window, slow set | pass (window repeated, band 9) |
| outage_25_edges_band8 | C3, 25 edges missing in the band 8 window | pass (band 7 accepted, no lock in 16 windows, second search picks 11, lock at 40 µs) |
| reference_lost_locked | R1 | pass (vint step 3.12 mV, hold after 31 divided cycles) |
| two_outages_3us_apart | T7 | pass (3.12 mV, then 18.70 mV with only the 30 ns guard) |
| outage_15_edges_shifted | C2, 15 edges missing, return 5 ns late | pass (lock and guard_en fall 20 ns before guard_clr, no search, guard armed again with lock) |
| supply_step_3pct | T6, ring_scale 1 to 0.97 while locked | pass (lock kept) |
| ring_2pct_short | C4 from reset | pass (never locks, cal_fail) |
| ring_2pct_short_after_lock | C4 on a held band | pass (lock lost, never regained on that band, new search at 36.7 µs) |
| n_change_13_to_16 | new N while locked | pass |

## Misses and failures met

**Lock from reset at 500 and 650 MHz.** Three lock cases fail, and the controller does what it must in each. At N = 10 the typical set's band 0 reads 74 at vmid with a step of 7 counts, so the search rejects it twice and sets cal_fail. The first-cut bands reach 529 MHz at vint 0.4 V and no lower (band_range). The fast set's band 0 reads 99 and 76 at N = 10 and 13, for the same reason and because the first-cut ring runs 34% faster at 125 C and 1.89 V (temperature_drift). These cases will pass once the band DAC reaches below 500 MHz at every corner and the sets are typed in again from the new block tables. Until then the logic_bench row misses by three.

**A ring 2% short that still locked.** The first version of the short-ring case set the ring 2% short with vint at the rail and vp at vref. The loop then held lock, because the proportional path adds current for as long as the UP pulses stay under the 5 ns slip threshold (we estimate a static phase error of about 3 ns). The case now sets the ring 2% short of the highest frequency that the loop can hold without slip (vint at the rail, and vp raised by the proportional pump at a 25% duty). The same case after lock first failed because a new search found band 8, which reaches the target. That is correct behaviour, and the case now checks that the short band itself never holds lock.

**Watchdog on the limit.** With a threshold of 29 quiet cycles, hold came exactly 32 divided cycles after the first missing edge, which left no room for the synchroniser's phase. The threshold is now 28, and hold comes after 31 cycles.

**Repeated search near the end-code limit.** A target 3.4 counts beyond band 0 with a 6-count step sits at the acceptance limit, so the count error decides. In a sweep of reference phases at N = 11 (typical set, not a bench case) two of seven runs rejected the first search and locked after the second at 23 µs. This is how the rule is meant to behave, and it costs one search.
