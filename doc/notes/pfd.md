# pfd design notes

## Reset pulse with kit flip-flops

The first cut used two sky130_fd_sc_hd__dfrtp flops with the reset through a nand2, two inverters and a nand3. In pfd_step at tt the minimum UP/DN pulse came out at 380 ps, and 305 ps with a single a211oi and no added delay, against 150 to 250 ps. The flop alone takes about 230 ps from CLK to Q and 155 to 190 ps from RESET_B to Q, so no gate choice around it gets under 250 ps.

We replaced the kit flops with our own edge flop (pfd_flop). It precharges on clk low, sets q on the rising edge and has an NMOS on q driven directly by rst. The reset is a21oi_2 (up_q and dn_q, or hold) into inv_4, which gives 197 ps at tt and 264 ps at ss. A keeper on q holds it while clk is low or stuck.

## Guard trip time across corners

The first guard timed the pulse with res_high_po (W 0.35, L 12) charging a 5 x 5 um cap_mim_m3_1, read by an NMOS-skewed inverter whose output went through the latch and run before it reached the output gates. In pfd_step a stuck UP was cut after 0.93 ns at tt but after 1.24 ns at ss, against 1.0 ns, and at ff a 0.48 ns pulse already tripped it.

Two things were wrong. The RC spreads about 1.8:1 between ss and ff, because res_high_po moves by 14% each way plus 514 ppm/K and MIM moves by 11% the same way. The Vt-based threshold did not help, since ss comes with 125 C and ff with -40 C, so Vtn is nearly the same at both. Also the reaction was slow. The skewed inverter fed about 10 fF of gates and fell only when the timer was near 1 V, and then set, run and the output NAND added three more stages, about 0.3 ns at tt.

We changed three things:
- The timer capacitor is now the gate of a pfet_01v8 (W 3, L 2.5) with source, drain and body on vdd. The timer stays below about 1.3 V, so the channel is inverted and the capacitance is close to Cox. Thin oxide is thicker at ss and thinner at ff, so the gate capacitance moves against res_high_po. From the corner values of the models we expect the RC to spread by about 1.35:1 instead of 1.8:1.
- The detector has two more inverters after the skewed stage, so the slow ramp only drives a small node. The final inverter drives det_b.
- det_b goes straight to each pfd_out as a third input of the sb NAND, with a W 3 PMOS, so up and dn are blanked without waiting for the latch. The latch still drops run, which resets both flops and holds them until guard_clr.

The timer now only runs while guard_en is high (o21ai instead of nor2), so det_b needs no further gating before the outputs. The sb pull-down is a stack of three with W 1.5, which keeps the reset pulse close to its old value.

In pfd_step the ordinary cases are a 0.1 ns phase error in each direction, which is the lock criterion. A sweep of the reference lead from 0.15 to 0.55 ns in 50 ps steps, with guard_clr after each cycle, gives the longest pulse that does not trip (guard_pass_ns).

| Figure | tt | ss | ff |
|---|---|---|---|
| reset_pulse_ps | 219 | 293 | 175 |
| ordinary_pulse_ns (UP), ordinary_tripped | 0.335, 0 | 0.404, 0 | 0.290, 0 |
| ordinary_dn_pulse_ns, ordinary_dn_tripped | 0.335, 0 | 0.407, 0 | 0.288, 0 |
| guard_pass_ns | 0.538 | 0.662 | 0.441 |
| guard_pulse_ns (stuck UP) | 0.762 | 0.943 | 0.619 |
| guard_dn_pulse_ns (stuck DN) | 0.753 | 0.929 | 0.612 |

The guard_pass_ns figure is only as fine as the 50 ps sweep step. The tightest margins are the stuck pulse at ss and the distance between the ordinary pulse and guard_pass_ns at ff. The reset pulse at ss is 293 ps (264 ps before the change), and it depends on how fast sb falls through the three devices in series. It is only specified at tt.
