# pfd design notes

The PFD is a tri-state detector built from two of our own edge flops (pfd_flop), a reset path and two output drivers (pfd_out). A pulse timer (pfd_timer) watches every UP or DN pulse. It has two thresholds, about 5 ns (short) and about 30 ns (long). The long one trips the guard whenever the PFD is enabled, the short one only with guard_en high, and the short one also drives slip whether or not the guard is armed.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | | supply |
| ref, div | in | reference and divided clock |
| en | in | low holds both flops in reset |
| guard_en | in | arms the 5 ns threshold |
| guard_clr | in | clears the guard latch (high for the first cycles after power-up, since the latch has no power-up state) |
| up, upb, dn, dnb | out | pump switch drives |
| guard | out | latched trip, held until guard_clr |
| slip | out | high from the short threshold until the pulse ends |

## Reset pulse

The first cut used two sky130_fd_sc_hd__dfrtp flops with a delayed reset. In pfd_step at tt the minimum UP/DN pulse came out at 380 ps, and 305 ps with a single a211oi and no added delay, against 150 to 250 ps. The flop alone takes about 230 ps from CLK to Q and 155 to 190 ps from RESET_B to Q, so no gate choice around it gets under 250 ps.

pfd_flop precharges on clk low, sets q on the rising edge and has an NMOS on q driven directly by rst. A keeper holds q while clk is low or stuck. The reset is a21oi_2 (up_q and dn_q, or hold) into inv_4. hold is en and run through a nand2, so en low or a latched guard keeps both flops in reset.

## Guard and slip

When the timer fires, trip_b (a21oi of short with guard_en, or long) blanks up and dn at the output NANDs straight away. The same edge sets the guard latch, whose run output then holds both flops in reset until guard_clr. While guard_clr is held high a trip still cuts the pulse, but nothing is latched and the PFD runs again as soon as the timer has reset. slip is a buffered copy of short. On a 6 ns error it is high for 1.6 to 2.0 ns, and the controller clocks a toggle flop with it.

A divided edge that arrives during a long UP pulse ends it in the ordinary way, the timer resets on idle and nothing is latched. Once the guard has tripped, edges on either input are ignored until guard_clr. In the stuck cases the other input keeps toggling (a reference edge 20 ns into a stuck UP, a divided edge 20 ns into a stuck DN), and the flop that is already set ignores it, so the unarmed trip still comes at 30 ns.

## Timer

We time the pulse against the reference period rather than against an RC. pfd_timer has three ramps, each a cap_mim_m3_1 bank charged from the same PMOS source (about 4.5 µA from a res_high_po and NMOS diode). All the capacitors are the same 3.5 x 3.5 µm unit.

- The period ramp (10 units) is cleared just after each rising ref edge and sampled onto hold (2 units) at the next one, so hold sits at the ramp's value after one reference period.
- The short ramp (2 units) and the long ramp (15 units) are held at zero while idle (neither flop set) and rise once a pulse starts.
- Two PMOS-input comparators fire when a ramp passes hold, which is after 2/10 and 15/10 of a reference period (about 3.9 and 29 ns), plus the comparator and gate delays.

The source current, R1 and the capacitor corner cancel in those ratios. What remains is the comparator delay and the PFD's own gate delays, which add about 1.4 ns to the short threshold at tt. Each ramp carries one comparator input or an equal dummy gate for every two units, to keep its parasitic load in step with its capacitance. The sample takes about 0.35 ns and the clear about 0.7 ns (both from clkdlybuf4s50 delays), so the period ramp integrates for about 19.3 ns.

Because the sample shares charge 10:2, hold settles within about four reference cycles. At power-up en must stay low for those cycles. After a reference outage the first sample reads a ramp that ran for two or more periods, so the thresholds are too long for about three cycles. That errs on the safe side, and the 30 ns threshold still trips a stuck pulse later. The thresholds scale with the reference period, so they hold only for the 50 MHz reference.

## Design failure: RC timers spread too far

The first cut timed the pulse with res_high_po charging a MOS gate capacitor, read by an inverter. Its 1 ns threshold came out between 0.62 and 0.94 ns over the corners in pfd_step, a spread of 1.5:1, and a 4.5 to 6 ns window allows only 1.33:1.

We first tried a timer whose threshold follows its own charging current. A resistor sets a current through an NMOS diode, a mirror discharges a precharged capacitor, and an NMOS equal to the diode, loaded with a copy of the same current, fires when the capacitor reaches the diode voltage. The drop then equals I·R, so the time is R·C and the supply and the threshold voltage cancel. In a timer-only deck with the kit devices (not kept) it still fired after 4.32 ns at tt, 5.76 ns at ss and 3.23 ns at ff with MIM, and 4.14, 4.79 and 3.57 ns with an NMOS gate capacitor. In these models every resistor and capacitor moves with the corner, because ss comes with res and cap high and ff with both low. res_high_po reads +19% at ss and -16% at ff, and MIM moves about 11% the same way. The gate oxide moves only 3.7% the other way. res_xhigh_po looked better on paper because of its negative temperature coefficient, but in these ngspice runs the coefficient had no effect (its body resistance is written as an expression of the terminal voltages), so it moved only with its sheet value (+15% and -15%).

Timing against the reference removes R and C from the result. A first version of the timer fired late (6.9 ns where about 5 ns was intended) for two reasons. The clear pulse, built from inverters, lasted only 160 ps and left charge on the period ramp, which raised hold. The comparator's input gate also loaded the short ramp far more, in proportion, than the period ramp. The clear now comes from two clkdlybuf4s50 cells and a 4 µm switch, and the ramps carry dummy gates. A third problem was a comparator that took 1.5 ns at ff, where hold was at 0.72 V and the PMOS tail had little headroom. A longer R1 lowers the ramp swing by a quarter, and the tail carries three times the source current.

## Results

Figures are from pfd_step on the schematic (`signoff sim signoff/catwalk.toml pfd_step --corner CORNER`). Each case runs inside one 505 ns transient with the reference at 50 MHz and the phase error set by the divided clock. The transient uses a 20 ps maximum step. At tt a 2 ps step gives a reset pulse of 210 ps instead of 212 ps.

| Figure | tt | ss | ff |
|---|---|---|---|
| reset_pulse_ps, dn_reset_pulse_ps | 212, 236 | 281, 310 | 169, 187 |
| ordinary_pulse_ns, ordinary_dn_pulse_ns (0.1 ns error, armed) | 0.324, 0.350 | 0.389, 0.428 | 0.280, 0.300 |
| ordinary_tripped, ordinary_dn_tripped | 0, 0 | 0, 0 | 0, 0 |
| quiet_pulse_ns, quiet_dn_pulse_ns (4 ns error, armed) | 4.23, 4.25 | 4.30, 4.33 | 4.18, 4.20 |
| quiet_tripped, quiet_dn_tripped, slip_on_4ns | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| guard_pulse_ns (armed, stuck UP) | 5.26 | 5.47 | 5.08 |
| guard_dn_pulse_ns (armed, stuck DN) | 5.27 | 5.47 | 5.10 |
| slip_case_pulse_ns (6 ns error, unarmed) | 6.23 | 6.30 | 6.18 |
| slip_on_6ns, slip_width_ns, slip_case_tripped | 1, 1.71, 0 | 1, 2.00, 0 | 1, 1.57, 0 |
| guard_unarmed_pulse_ns (stuck UP) | 29.3 | 28.9 | 29.4 |
| guard_unarmed_dn_pulse_ns (stuck DN) | 30.0 | 29.6 | 30.3 |
| released_pulse_ps (in phase after guard_clr) | 212 | 281 | 169 |
| power_uw (in phase, 105 to 125 ns) | 139 | 116 | 163 |

After each trip up and dn stay below 11 µV until guard_clr, and with en low a 2 ns error gives no UP pulse. The reset pulse is specified at tt only. The timer's bias and comparators raise the PFD from 39 µW (first cut, tt) to 139 µW, inside its 0.2 mW budget. The bench takes 1.5 to 2 minutes a corner on this machine (ngspice analysis time 96 s at tt, 90 s at ss, 110 s at ff).

We also ran the bench once at two crossings of the temperature range, outside CI: the ss corner at -40 C (`--at temp=-40`) and the ff corner at 125 C. Every row held there too.

| Figure | ss, -40 C | ff, 125 C |
|---|---|---|
| guard_pulse_ns, guard_dn_pulse_ns | 5.74, 5.74 | 4.97, 4.99 |
| guard_unarmed_pulse_ns, guard_unarmed_dn_pulse_ns | 29.9, 30.6 | 29.0, 29.8 |
| quiet_tripped, quiet_dn_tripped, slip_on_4ns | 0, 0, 0 | 0, 0, 0 |
| slip_on_6ns, slip_width_ns, slip_case_tripped | 1, 1.58, 0 | 1, 1.82, 0 |
| reset_pulse_ps | 299 | 171 |

The ff corner at 1.71 V, a mismatch run and the loop bench with this PFD have not been run. The slow corner at -40 C sits closest to a limit (5.74 ns against 6 ns).
