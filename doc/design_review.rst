Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who had only the
requirements and the plan. They worked concrete cases through it and reported faults they could show
(R1 to R9). A second reading of the plan added cases C1 to C5, found by reading. The first transistor
loop was then read as a designer reads it, with three checks simulated on it, which gave T1 to T7.
Each case is listed with the test or run that covers it. Where that test belongs to a part that is not
built yet, or does not pass yet, the case stands in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Reference lost while locked at 800 MHz. The next divided edge sets DN and nothing resets it, so
       C_I loses about 25 pC before the watchdog acts after 32 divided cycles, and holdover starts 5 to
       9% slow.
     - high
     - Pulse guard in the PFD. An UP or DN pulse longer than about 5 ns with guard_en high, or about
       30 ns whenever the PFD is enabled, resets and disables the PFD and opens the hold switch at
       once. The watchdog then confirms ref_lost. The first cut's 1 ns threshold was replaced (T6).
     - ``pfd_step`` rows ``pfd_guard_armed_up`` and ``pfd_guard_armed_down`` (4.5 to 6 ns) at tt, ss
       and ff. Logic bench case ``reference_lost_locked`` (vint step at most 5 mV, hold within 32
       divided cycles). Holdover row.
   * - R2
     - A four-probe binary band search never probes band 0, so a corner that needs band 0 picks band 1,
       vint rails and cal_fail stays low.
     - high
     - Four decided bits and a fifth window that measures band 0 when the search ends there. The
       winner is judged by measured counts (T5).
     - Logic bench cases ``band0_only``, ``band15_only`` and ``beyond_band15`` on each parameter set.
   * - R3
     - With I_I fixed, ζ falls as the square root of I_sum. At ff, N = 10 and 500 MHz, peaking reaches
       1.7 to 2.6 dB against 2 dB.
     - high
     - vtoi_int is biased from a copy of the band current, so g_mi follows I_sum and ζ holds with a
       nearly fixed I_I. The register block sets ip_code from N and band. Design point
       K_P/2π = 1.4 MHz, ζ = 1.3.
     - Peaking and bandwidth rows of the model bench at every corner and N. The logic bench's
       ``register`` case checks that both codes stay within 1 to 31 for every N and band.
   * - R4
     - Band span over band step goes as μR when the DAC unit follows the beta multiplier. At ss and
       125 C the span falls to 1.1 steps and the band overlap to 6 to 14%.
     - high
     - The DAC unit is a V/R current in res_high_po, so that it tracks g_mi. Every band spans at least
       two steps, and vmid sits at the centre of the vint range.
     - ``range`` bench (``overlap_pct`` and ``span_over_step``) at tt, ss and ff, the ``band_dac_dc``
       bench, and the crossings run (``doc/crossings.md``). The range rows stay pending until the ring
       is drawn.
   * - R5
     - With a count error of one at each window end the search can pick a band 0.76 step low, and with
       1.5 steps of span vint needs 1.36 V against 1.3 V.
     - high
     - Span of at least two steps at every corner and vmid at the centre. Of f and f + 1, the one whose
       count lies closer to 64 wins.
     - Logic bench case ``midway_unlucky``, and the temperature bench, which picks the band with the
       count error in the unlucky direction.
   * - R6
     - Starting the loop and the model from the fitted vint, a 0.1% fit error in the ring adds a
       frequency-step response of about 100 ps, 20% of a 0.5 ns step, so the agreement row fails on fit
       error.
     - high
     - The loop bench runs the ring free with the PFD off, measures its frequency, then steps the
       reference 3 ns early. The model starts from that frequency and phase error.
     - ``loop`` bench, agreement row at every corner.
   * - R7
     - An extracted ring needs about 780 µA at 800 MHz, and a 4-bit ip_code tops out at 30 µA, so
       K_P/2π falls to 0.7 MHz and peaking reaches 2.3 dB.
     - high
     - 5-bit pump codes (I_P up to 62 µA), DAC full scale with room for twice the schematic current, and
       the power budget booked at the extracted ring current.
     - Power row of the loop bench. Bandwidth and peaking rows again once the ring is drawn: on the
       extracted ring 800 MHz takes 403 µA at tt, ip_code reaches 23 (46 µA) at N = 16, and the model
       bench gives peaking of at most 1.20 dB and bandwidth of 2.49 to 3.00 MHz over tt, ss and ff
       (CI run of 42dc4ce).
   * - R8
     - The tail path (DAC outputs, isum diode, 1:4 mirror) and R_P with vtoi_prop add 3.7 and 3 ps, so
       the jitter total is 6.5 to 8.5 ps rather than 5 ps.
     - medium
     - Tail devices budgeted from their g_m/I at high overdrive, ring booked at −155 dBc/Hz, about
       6 ps rss.
     - Jitter row and its stretch row, with phase noise by source from ``model/noise.py``. The estimate
       is still above the row (``doc/notes/noise.md``), and the row stands in ``signoff/pending``.
   * - R9
     - The reference drops for 2 µs inside a search window at ss, N = 16. The window reads about 138
       counts and band 11 wins where 15 was needed. Lock and ref_lost can be high together.
     - medium
     - ref_lost is synchronised into the reference domain, the interrupted window is discarded and
       repeated, and lock is gated with ref_lost.
     - Logic bench case ``outage_2us_in_search``.
   * - C1
     - A band chosen at −40 C has about ±50 MHz of vint range left. Heating to 125 C moves a starved
       ring by more than the span allows, so vint reaches its limit and the clock leaves 800 MHz.
     - high
     - Measured and fixed as T1 and T3.
     - Temperature bench and its row ``temperature_hold``.
   * - C2
     - After a short outage the guard trips. The logic clears it after one window but nothing disarms
       it, so the first long PFD pulse trips it again and the loop gets about 1 ns of pumping every
       64 cycles.
     - high
     - The logic drops lock and guard_en before clearing the guard after either kind of trip, and arms
       the guard again only when lock is declared again, after four windows free of slip.
     - Logic bench case ``outage_15_edges_shifted``.
   * - C3
     - A window corrupted by a 25-edge outage (below the watchdog's reach) rejects the right band, and
       the search ends three steps low. cal_fail is checked only at codes 0 and 15, so the loop rails
       and only a reset recovers.
     - high
     - The winner is accepted only when the measured counts bracket 64. A rejected winner repeats the
       search, and a second miss sets cal_fail. A search runs again when lock has not come within 16
       windows.
     - Logic bench case ``outage_25_edges_band8``.
   * - C4
     - A ring that can only reach 784 MHz at N = 16 reads 62 or 63 counts, so lock stays high while
       phase slips a cycle every microsecond.
     - medium
     - The PFD's slip output pulses on every pump pulse over about 5 ns, armed or not. Lock needs four
       windows free of slip and is dropped on any window with a slip pulse.
     - ``pfd_step`` rows ``pfd_slip_pulses``, ``pfd_slip_quiet`` and ``pfd_slip_keeps_running``.
       Logic bench case ``ring_2pct_short``.
   * - C5
     - The holdover bench can pass at vmid, where the open preset switch sees no voltage and leaks
       nothing. A locked part may sit anywhere from 0.4 to 1.3 V.
     - medium
     - Measure hold at 0.4 V, vmid and 1.3 V in both bands with the preset path connected to vmid, and
       print the largest drift.
     - ``holdover`` bench at ss and ff, 125 C, over 8 mismatch samples (rows holdover,
       holdover_stretch and holdover_plain).
   * - T1
     - On the first-cut chain at tt, band 5 and vint 0.687 V, the ring ran at 682, 800 and 1042 MHz at
       −40, 27 and 125 C. The vint span covered ±6%, so a band picked cold lost lock once the die had
       warmed by about 20 C.
     - high
     - The ring's current follows its threshold. The band DAC's step is V_GS/R in res_high_po, and its
       base is a second V_GS/R less a share of the beta multiplier's PTAT current, which gives the
       fixed part of the slope. Since the converters push and pull around zero (U6), the band DAC
       carries the whole slope.
     - Temperature bench and its row ``temperature_hold`` at tt, ss and ff. ``ring_tune`` runs the
       chain at fixed bands at both temperature ends (``--at temp=-40`` and ``--at temp=125``).
   * - T2
     - The loop bench used the two-run procedure on an estimate of 55 s for every 40 ns, while the whole
       transistor netlist runs at 0.8 to 1.2 s a nanosecond. The fitted run was no cheaper, and CI
       failed when the loop bench at ff passed its 45-minute limit.
     - high
     - The loop bench ran the whole transistor loop (100 ns free, 3 ns step) at every corner, and the
       fitted run was dropped. On the extracted ring the whole run took 44 to 73 CPU minutes a corner
       and CI passed its 120 minutes, so the bench now runs the fitted two-run procedure at every
       corner, with the fitted oscillator at the divided rate so that its settling run costs about a
       fifth of the whole run. ``make loop`` keeps the whole run.
     - ``loop`` bench: lock_typical, lock, power, spur and the divider count from ten transistor cycles
       started in lock, the correction sign and agreement from ten transistor cycles after the 3 ns
       step, settling from the fitted run. ``cpu_minutes`` is printed at every corner.
   * - T3
     - The drift allocation counted half the drift. A die calibrated at −40 C and 1.71 V and run at
       125 C and 1.89 V needs the whole drift from one band, about 24% against ±14%.
     - high
     - vtoi_int's outputs are weighted by the band code like the band DAC's units, so that g_mi
       follows the band current, and vint reaches the rest of the drift (the reach was raised to
       g_mi·0.45 V ≥ 0.27·I_sum by U2).
     - Temperature bench (band picked at each corner of the box of −40 and 125 C by 1.71 and 1.89 V,
       with the count error in the unlucky direction, vint found at the opposite corner) for N = 10, 13
       and 16. ``vtoi_int_dc`` prints g_mi against I_sum at bands 0, 1, 14 and 15.
   * - T4
     - The search ended on the slow side f, and when f was odd it never compared f + 1, so a target
       0.8 step above band 7 failed the acceptance and a repeat set cal_fail on a good ring.
     - high
     - Compare f with f + 1, whose count was always measured on the way.
     - Logic bench case ``odd_band_0p8_step``. The fault ``logic_search_keeps_f`` plants exactly this
       slip and must fail the logic bench.
   * - T5
     - The acceptance window used a band step computed from N alone, so a fast corner's real step
       rejected a good band, and a window sized for the fast corner let a target three counts beyond
       band 15 pass at ss.
     - medium
     - Judge with measured counts: f and f + 1 bracket 64 and the winner lies within half their
       difference plus one count. At codes 0 and 15 the measured step to the neighbour stands in.
     - Logic bench cases ``fast_0p45_step`` and ``beyond_band15`` with the fast and slow parameter
       sets.
   * - T6
     - A 1 ns guard opened the loop on an in-range supply droop: a 90 mV droop moves the ring 3% and
       the phase error peaks near 2.7 ns.
     - high
     - The armed guard and slip cut at about 5 ns. Losing lock resumes tracking from the held band and
       vint, and a search runs again only when lock has not returned within 16 windows.
     - ``pfd_step`` rows ``pfd_guard_armed_*`` (4.5 to 6 ns) and ``pfd_guard_armed_quiet_*`` (no trip
       on a 4 ns error). Logic bench case ``supply_step_3pct``.
   * - T7
     - The guard was disarmed after every outage until four clean windows passed, so a second outage
       3 µs after the first left DN stuck for 640 ns and moved vint by 0.64 V.
     - high
     - A 30 ns threshold is armed whenever the PFD is enabled, longer than any pulse that acquisition
       makes (24 ns at most).
     - ``pfd_step`` rows ``pfd_guard_unarmed_up`` and ``pfd_guard_unarmed_down`` (25 to 35 ns). Logic
       bench case ``two_outages_3us_apart`` (vint step at most 30 mV).

The 1 ns guard rows of the first loop (``pfd_guard_up``, ``pfd_guard_down``, ``pfd_guard_quiet_up``
and ``pfd_guard_quiet_down``) were replaced by the rows above, because a 1 ns threshold opens the loop
on an in-range supply droop (T6). The limits of the new rows come from the architecture's guard
thresholds.

Found in the crossings run
--------------------------

The block benches and the model bench were run once at the four crossings of process, supply,
temperature and passives (``doc/crossings.md``). Two cases came out of it, and the rebuilt tail path
mends both (U1, U4 and U9 below). The crossings run on the present design meets every row of
``benches/crossings.toml`` at all four crossings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The pumps mirror the bias block's beta-multiplier reference, which goes as 1/(μR²) and spreads
       from 6.45 to 17.35 µA over the crossings. The pump step follows it (1.31 to 3.49 µA a code
       against 2.02 µA at tt) while g_mp·R_P stays within 2.11 to 2.32, so the model's bandwidth reads
       0.89 MHz at ss_cold and 5.37 MHz at ff_hot_low.
     - high
     - Mended (U1, U9). The pumps take V_GS/R references in res_high_po, and the codes follow N and
       band.
     - ``bandwidth`` and ``peaking`` rows of the model bench in ``benches/crossings.toml`` (``make
       crossings``), met at all four crossings.
   * - X2
     - vtoi_prop's tangent-line error over ±0.3 V reaches 12.7% at ff_hot_low, 8.2% at ss_passives_low
       and 16.6% at ss_cold with vref at 0.80 V, against the 3 to 6% aim. Hot with low resistors MCP2
       leaves saturation at the low end of vp, and slow and cold the vp follower cuts off near 0.5 V.
     - medium
     - Mended (U4). The push-pull vtoi_prop is linear within 10% over vref ± 0.1 V and limits softly
       beyond, by design, so the error over ±0.3 V no longer measures a fault.
     - ``vtoi_prop_dc`` prints the gain at ±0.1 V against the gain at vref, at the corners and the
       crossings (no row covers the figure).

Review of the closed specification
----------------------------------

With every part built and 34 of its 35 rows met, the design was read again as a designer reads it,
with runs to check each finding, and the changed plan was read once more. Each finding is mended in
the design. U3, U5, U7 and U10 came with the spine's clock gate and the retune mode.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - With pump currents copied from the band current and codes free of N, K_P/2π reached 2.45 MHz at
       tt and N = 10 and the bandwidth passed 4 MHz, because α, the ring's d ln f / d ln I, moves from
       0.59 to 1.12 over frequency and corner.
     - high
     - The pumps take V_GS/R references in res_high_po (bias block), so K_P follows K_I = α·f/I_sum,
       and the register block's codes follow N and band for K_P/2π = 1.6 MHz, designed from the
       band that the search picks. The copy of the band current was weighed on the loop equations and
       gave up to 2.51 dB of peaking at the crossings (model notes).
     - Model bench rows ``peaking`` and ``bandwidth`` at tt, ss and ff for every N, and the same rows
       at the four crossings (``make crossings``). ``tests/test_pump_codes.py`` holds the codes to 1
       to 31.
   * - U2
     - A vint reach written in current (g_mi·0.45 V ≥ 0.16·I_sum) moves the ring by only 9 to 12%
       of its frequency, since α falls to 0.59 at ss.
     - high
     - vtoi_int keeps its reach of g_mi·0.45 V ≥ (0.16/α_min)·I_sum, about 0.27·I_sum, through the
       push-pull rebuild (g_mi within 1% of the class-A cell).
     - Temperature bench row ``temperature_hold`` at tt, ss and ff for N = 10, 13 and 16. The range
       bench prints ``reach_down_pct`` and ``reach_up_pct``, the least reach of vint from vmid over
       the bands that reach into 500 to 800 MHz, in percent of frequency (at least 16.85% each way
       at tt, ss and ff in the CI run of 7101a08).
   * - U3
     - Retune with the clock gate open: locked at N = 16, n_div becomes 15 or 10. The ring is 6.7 to
       37.5% above the new target from the moment the divider takes it, the armed guard trips, and
       the fabric runs fast for a microsecond, or for 20 µs at a change to 10.
     - high
     - Only an increase of one keeps the gate open. catwalk_ctrl drops lock and guard_en on every
       retune; any other change closes the gate and hands the divider the new N (divider_n) only
       8 reference cycles later, tracks from the held band and vint, and opens the gate at lock. A
       search follows only when lock has not come within 16 windows.
     - Logic bench cases ``retune_16_to_15``, ``retune_11_to_10``, ``retune_16_to_10`` and
       ``retune_13_to_16`` (the gate open only while the ring is at most 2% above divider_n ×
       50 MHz), ``retune_15_to_16`` and ``retune_10_to_11`` (overshoot over each divider cycle at
       most 2%, clk_en never low), ``retune_10_to_16`` on the slow set (gate closed, search, lock,
       gate open). Model bench row ``retune_overshoot`` (N to N + 1 for N = 10 to 15 at tt, ss and
       ff, at most 2%) and the loop bench's transistor run from 15 to 16 beside the model.
   * - U4
     - A vtoi_prop that limits just above the lock's ripple leaves the loop undamped on a 5% supply
       step, so the armed 5 ns guard trips on an in-range disturbance.
     - high
     - vtoi_prop is linear within 10% over vref ± 0.1 V at every corner and crossing and limits only
       beyond, and the model carries its measured large-signal curve.
     - ``vtoi_prop_dc`` prints the gain at ±0.1 V. Logic bench case ``supply_step_3pct`` runs the
       model with the measured curve. The model bench reads the curve at each corner.
   * - U5
     - clk_en changes in the reference domain, asynchronously to the ring, so about a third of its
       changes could land in the gate latch's setup and hold window at ss and leave a runt that some
       taps pass and others swallow.
     - medium
     - catwalk_top retimes clk_en through a kit flop on the divided clock and a kit flop on the ring
       clock before the gate's GATE pin (sky130_fd_sc_hd__dlclkp_4), so GATE moves 10 to 21% of a
       ring period after a rising edge, while the latch is closed.
     - Gate bench rows ``gate_pulse`` (shortest tap3 pulse at least 40% of a period) and
       ``gate_count`` (equal pulse counts at the four taps) at tt, ss and ff, with clk_en stepped at
       20 phases of a ring period, both edges. The same deck at ss with the ring-domain flop replaced
       by a wire gave a shortest pulse of 38.5% at tap3 (spine notes, Gate bench).
   * - U6
     - Random jitter of 21.24 ps at tt against 12 ps. Seven tenths of isum was the converters'
       standing current, and each reference of a few µA was copied 7 to 22 times, so isum carried
       57 pA/√Hz at 1 MHz.
     - high
     - Both converters push and pull around zero with a class-AB standing current of a few µA, the band
       DAC carries the operating current from degenerated units whose references carry at least a
       quarter of their output, and the isum diode and the ring's tails are degenerated lvt devices.
       isum now carries 13.1 pA/√Hz at 1 MHz.
     - Noise bench rows ``noise_vtoi_int``, ``noise_vtoi_prop``, ``noise_isum_diode``,
       ``noise_band_dac`` and ``noise_bias`` at tt (budget lines at 1 MHz), and the model bench's
       ``jitter`` and ``jitter_stretch`` rows, which print the jitter by group and source.
   * - U7
     - During the search the ring steps through bands up to 15, 1.1 to 1.5 GHz, with the spine live,
       and cal_fail leaves it running at a band nobody has measured.
     - high
     - The clock gate on the spine's input (U5), closed in reset, the bias wait, every search and
       cal_fail. It opens at lock, since a search accepts a band whose count lies up to half a band
       step from 64 and the ring pulls in from up to 4.3% above its target (logic notes, Failures
       met). Holdover, a guard trip and a lost lock keep it open.
     - Logic bench: every case fails when clk_en is high in reset or with preset high, when the band
       moves or preset rises while the gate may be open, and when the ring stands more than 2% above
       divider_n × 50 MHz while the gate may be open. The spine bench and the ``duty`` and ``power``
       rows run through the gate.
   * - U8
     - The bias gates' RC filters settle with 2 µs time constants, longer than the controller's 1 µs
       bias wait, so the first band decisions read currents that are still moving.
     - medium
     - catwalk_ctrl drives bias_fast, which closes a switch across each of the band DAC's gate filter
       resistors through the bias wait and opens them before the first window. The converters have
       no slow filters. The wait stays at 1 µs.
     - ``bias_start`` bench and row (band current within 0.5% of its final value at the end of the
       wait) at tt, ss and ff and at the four crossings. Logic bench checks bias_fast in every case.
       Model bench row ``lock_time``.
   * - U9
     - The model's bandwidth left 1.2 to 4 MHz at three crossings (1.19 MHz at ss_cold, 7.01 MHz at
       ff_hot_low and 4.94 MHz at ss_passives_low), because the pump currents followed the beta
       multiplier's 1/(μR²).
     - high
     - U1's pump references and codes.
     - Model bench at the four crossings (``make crossings``, ``doc/crossings.md``).
   * - U10
     - A frequency step while locked (N 16 to 15 at ss and 125 C, transistors beside the model from
       the same start): the model took the new N earlier than the divider did, so the two phase-error
       records parted by up to 22% of the peak in the first cycles.
     - medium
     - The model takes a new N half a ring cycle after its divider edge, inside the window where the
       transistor divider's terminal state takes the whole change (model notes, The divider's
       reload).
     - Loop bench row ``retune_agreement``: the transistor loop locked at N = 15 on the band picked
       for 800 MHz steps to 16 beside the model from the same state, and the largest difference of
       the two phase-error records, edge by edge, is at most 20% of the transistors' largest error
       at tt, ss and ff. The bench also prints the transistors' overshoot. The N − 1 step on
       transistors is not built yet (``signoff/pending``, ``model_frequency_step``).
   * - U11
     - CI's time is counted on the stock ngspice build, about 3.7 times slower than the design
       machine's default build, so a whole transistor loop at every corner passed CI's 120 minutes.
     - medium
     - CI keeps the two-run procedure, with its three transistor runs side by side, and ``make loop``
       runs the whole loop, recorded at every corner, temperature and N (``make loop-sweep``).
     - ``.ci/run`` timed on a clean clone with the stock build (49.5 minutes for the CI run of
       7101a08, README). The whole runs are tabled in ``doc/notes/loop.md``.
   * - U12
     - The documents read as a 2% bound on every fabric period, lock_time as the gate's opening, and
       bias_en as catwalk_ctrl's output.
     - low
     - Each figure says what it counts, and bias_en's timing is stated.
     - Datasheet and README text.
