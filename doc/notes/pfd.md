# pfd design notes

## Reset pulse with kit flip-flops

The first cut used two sky130_fd_sc_hd__dfrtp flops with the reset through a nand2, two inverters and a nand3. In pfd_step at tt the minimum UP/DN pulse came out at 380 ps, and 305 ps with a single a211oi and no added delay, against 150 to 250 ps. The flop alone takes about 230 ps from CLK to Q and 155 to 190 ps from RESET_B to Q, so no gate choice around it gets under 250 ps.

We replaced the kit flops with our own edge flop (pfd_flop). It precharges on clk low, sets q on the rising edge and has an NMOS on q driven directly by rst. The reset is a21oi_2 (up_q and dn_q, or hold) into inv_4, which gives 197 ps at tt and 264 ps at ss. A keeper on q holds it while clk is low or stuck.

## Guard trip time across corners (open)

The guard times an UP or DN pulse with res_high_po (W 0.35, L 12) charging a 5 x 5 um cap_mim_m3_1, sensed by an NMOS-skewed inverter near Vtn. At tt a 0.52 ns pulse does not trip it and a stuck UP is cut at 0.93 ns. At ss the stuck UP lasts 1.24 ns, which misses the 1.0 ns limit. At ff a 0.48 ns pulse already trips it. In that run guard_pulse_ns reads 0.16 ns, because the guard was already latched and the figure caught a normal pulse after the release.

The cause is the spread of the RC itself. Between the ss and ff corners res_high_po moves by 14% each way and adds its +514 ppm/K, and MIM moves by 11%, so the RC alone changes by about 1.8:1. The Vt-based threshold does not help because ss is paired with 125 C and ff with -40 C, so Vtn ends up nearly the same at both. The reaction from the detector to the output (about 0.3 ns at tt) adds to this. A smaller cap that meets 1.0 ns at ss trips on 0.5 ns pulses at tt.

Not yet tried: a sharper detector (Schmitt or a second skewed stage) to shorten the reaction, and a timer whose capacitance is a MOS gate rather than MIM, to take the MIM corner out.
