Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who had only the
requirements and the plan. They worked concrete cases through it and reported faults they could show.
A second reading of the plan later added cases C1 to C5, found by reading and not yet simulated when
they were raised. Each case is listed with the test or run that covers it. Where that test belongs to a
part that is not built yet, the part is named and the case stands in ``signoff/pending``.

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
     - Pulse guard in the PFD, armed once locked. An UP or DN pulse longer than 1 ns resets and
       disables the PFD and opens the hold switch at once. The watchdog then confirms ref_lost.
     - ``pfd_step`` bench, project rows ``pfd_guard_up`` and ``pfd_guard_down`` (whole pulse at most
       1 ns) and ``pfd_guard_quiet_up`` and ``pfd_guard_quiet_down`` (no trip on a 0.1 ns error), at
       tt, ss and ff. The logic bench case "reference lost while locked" and the holdover row are
       pending with the logic and the holdover bench.
   * - R2
     - A four-probe binary band search never probes band 0, so a corner that needs band 0 picks band 1,
       vint rails and cal_fail stays low.
     - high
     - Four decided bits and a fifth window that measures the final code. cal_fail uses the band's reach
       in counts, computed from N.
     - Logic bench cases (band 0 only, band 15 only, three counts beyond band 15). Pending with the logic.
   * - R3
     - With I_I fixed, ζ falls as the square root of I_sum. At ff, N = 10 and 500 MHz, peaking reaches
       1.7 to 2.6 dB against 2 dB.
     - high
     - The register block scales ii_code with the expected I_sum, as it does ip_code. Design point
       K_P/2π = 1.4 MHz, ζ = 1.3.
     - Peaking and bandwidth rows of the model bench at every corner and N, and a register test that
       both codes stay within 1 to 31. Pending with the model and the logic.
   * - R4
     - Band span over band step goes as μR when the DAC unit follows the beta multiplier. At ss and
       125 C the span falls to 1.1 steps and the band overlap to 6 to 14%.
     - high
     - The DAC unit is a V/R current in res_high_po, so that it tracks g_mi. Every band spans at least
       two steps, and vmid sits at the centre of the vint range.
     - ``band_dac_dc`` bench (step over g_mi at tt, ss and ff). The band_overlap row of the range bench
       and the crossings run are pending.
   * - R5
     - With a count error of one at each window end the search can pick a band 0.76 step low, and with
       1.5 steps of span vint needs 1.36 V against 1.3 V.
     - high
     - Span of at least two steps at every corner and vmid at the centre. The closer of the final code
       and its rejected neighbour wins.
     - Logic bench case with the target between two bands and the count error in the unlucky
       direction. Pending with the logic.
   * - R6
     - Starting the loop and the model from the fitted vint, a 0.1% fit error in the ring adds a
       frequency-step response of about 100 ps, 20% of a 0.5 ns step, so the agreement row fails on fit
       error.
     - high
     - The loop bench runs the ring free for 200 ns with the PFD off, measures its frequency, then steps
       the reference 3 ns early. The model starts from that frequency and phase error.
     - ``loop`` bench (``f_free_mhz``, ``initial_error_ps``). The agreement row is pending with the model.
   * - R7
     - An extracted ring needs about 780 µA at 800 MHz, and a 4-bit ip_code tops out at 30 µA, so
       K_P/2π falls to 0.7 MHz and peaking reaches 2.3 dB.
     - high
     - 5-bit pump codes (I_P up to 62 µA), DAC full scale with room for twice the schematic current, and
       the power budget booked at the extracted ring current.
     - Power row of the loop bench. Bandwidth and peaking rows after the ring is drawn, pending.
   * - R8
     - The tail path (DAC outputs, isum diode, 1:4 mirror) and R_P with vtoi_prop add 3.7 and 3 ps, so
       the jitter total is 6.5 to 8.5 ps rather than 5 ps.
     - medium
     - Tail devices budgeted from their g_m/I at high overdrive, ring booked at −155 dBc/Hz, about
       6 ps rss.
     - Jitter row and its stretch row, with phase noise by source from the noise script. Pending with
       the model.
   * - R9
     - The reference drops for 2 µs inside a search window at ss, N = 16. The window reads about 138
       counts and band 11 wins where 15 was needed. Lock and ref_lost can be high together.
     - medium
     - ref_lost is synchronised into the reference domain, the interrupted window is discarded and
       repeated, and lock is gated with ref_lost.
     - Logic bench case with a 2 µs outage inside a search window. Pending with the logic.
   * - C1
     - A band chosen at −40 C has about ±50 MHz of vint range left. Heating to 125 C moves a starved
       ring by more than the span allows, so vint reaches its limit and the clock leaves 800 MHz.
     - high
     - Size the vint span for the whole temperature and supply drift after a search, and add a bench
       that picks the band at one temperature end and must hold lock at the other.
     - Still open. The ``ring_tune`` bench at tt shows the schematic ring moving from 713 to
       1041 MHz between −40 and 125 C at a fixed 360 µA, far beyond the ±50 MHz that the vint span
       gives. The temperature-crossing lock bench and the fix are pending.
   * - C2
     - After a short outage the guard trips. The logic clears it after one window but nothing disarms
       it, so the first long PFD pulse trips it again and the loop gets about 1 ns of pumping every
       64 cycles.
     - high
     - The logic drops lock and guard_en before clearing the guard after either kind of trip, and arms
       the guard again only when the phase error has settled well below 1 ns.
     - Logic bench case with a 15-edge outage and a 5 ns phase shift on return. Pending with the logic.
   * - C3
     - A window corrupted by a 25-edge outage (below the watchdog's reach) rejects the right band, and
       the search ends three steps low. cal_fail is checked only at codes 0 and 15, so the loop rails
       and only a reset recovers.
     - high
     - Check the final count against the band's reach for every code, restart the search when lock is
       not reached in time or is lost with the reference present, and set cal_fail after repeated
       failures.
     - Logic bench case with a 25-edge outage during the band 8 window. Pending with the logic.
   * - C4
     - A ring that can only reach 784 MHz at N = 16 reads 62 or 63 counts, so lock stays high while
       phase slips a cycle every microsecond.
     - medium
     - A PFD flag for pulses over 1 ns that works without the guard armed. Lock needs windows free of
       it, and is dropped when it recurs or the guard trips.
     - Logic bench case with the ring 2% short of the target. Pending with the logic and a PFD port.
   * - C5
     - The holdover bench can pass at vmid, where the open preset switch sees no voltage and leaks
       nothing. A locked part may sit anywhere from 0.4 to 1.3 V.
     - medium
     - Measure hold at 0.4 V, vmid and 1.3 V in both bands with the preset path connected to vmid, and
       print the largest drift.
     - The ``pump_int`` bench measures hold at 0.4 V, vmid and 1.3 V with the preset T-switch on vmid.
       At 125 C the largest leakage is 0.08 nA on ss and 0.10 nA on ff. The holdover bench is pending
       and must take the same three points in both bands.
