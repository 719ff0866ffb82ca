# bias design notes

## Slow start through nbias

The start-up device first pushed its current from pbias into nbias, as in the textbook circuit. Nbias then sat on the M3 diode at about 0.64 V and left the start-up device only about 20 uA to discharge pbias, which carries about 5 pF of mirror gate (seven PMOS at W = 40 µm, L = 2 µm). After en was asserted, the outputs took over 300 ns to reach 1 uA and about 600 ns to come within 5%. M9 now pulls pbias straight to vss, and M8 turns it off as soon as the core current lifts nbias. The restart now overshoots to about 2.3 times the final current at tt (3.2 times at ff) for a few tens of ns, and the outputs settle within 330 ns of en at tt, ss and ff.

## Core current 8% low in the signoff run

R1 was first trimmed to 10 uA with ngspice in its default mode and gave 9.2 uA in the bias_op bench. The signoff runs use ngspice's HSPICE compatibility mode (`ngbehavior=hsa`), in which a device with nf = 4 carries exactly four times one finger. In the default mode the same device carries about 6% more, so the K = 4 ratio of M4 to M3 came out larger and the current higher. R1 is now trimmed under the signoff run (L = 25.45 µm). Any local check of a block with multi-finger devices should set `ngbehavior=hsa` in its .spiceinit to match.

## Trap ringing in the settling monitor

The bench measures start-up from the slope of the iref current. With plain trap integration the currents rang from one time step to the next after every en edge (about 60 nA peak while powered down), and the slope never fell below 1 uA/µs. The bench sets `xmu=0.45`, which damps trap integration slightly and removes the ringing.

## iref_vtp no longer used

vtoi_prop now takes its reference from the band DAC (iq_vtp), so that its quiescent current carries the DAC's temperature slope. The chain leaves bias's iref_vtp output open, which costs nothing since an open PMOS mirror output carries no current. The port stays so that the bias block and its benches keep their pin list. The pumps' references iref_cpp and iref_cpi are unchanged, and so are vref and vmid.

## Pump currents and loop bandwidth at the crossings

The pumps take iref_cpp and iref_cpi from the beta multiplier, whose current goes as 1/(μR²). At the sign-off corners μ and R move together (low μ with high R at ss, high μ with low R at ff), so the reference stays within 10.0 to 10.5 µA. The crossings pair them the other way, and bias_op reads 6.45 µA at ff_passives_high and 17.35 µA at ss_passives_low (see "Crossings of the ranges"). The pumps' code steps follow it: the model bench's block figures give 1.31 to 1.36 µA a code at ss_cold and ff_passives_high and 3.15 to 3.49 µA at ff_hot_low and ss_passives_low, against 2.02 µA at tt.

The rest of the proportional gain does not make up for it. R_P and vtoi_prop's degeneration are both res_high_po, so g_mp·R_P stays within 2.11 to 2.32, and the controller's codes come from the tt design point. The model's bandwidth therefore falls to 0.89 to 1.03 MHz at ss_cold, below the 1.2 MHz floor at every N, and rises to 4.60 to 5.37 MHz at ff_hot_low and 3.56 to 4.42 MHz at ss_passives_low, above 4 MHz at every N and at N = 11 and 13 to 16 (`signoff sim benches/crossings.toml model --corner C`, block figures from the schematics). Only ff_passives_high stays inside, at 1.24 to 1.41 MHz. Peaking stays at or below 1.24 dB and lock time at or below 14.5 µs.

This is left open, because no small change mends it. The pump reference needs a current that does not follow μ, for example a V/R unit like the band DAC's, which would leave only the resistor's spread of about 15 to 19% in the proportional gain. The alternative is a code table that the controller scales by a measured pump current. Either one changes the bias block or the control logic and needs the loop rerun at every corner. The bandwidth, peaking and lock-time rows are kept in the crossings configuration, where ss_cold, ff_hot_low and ss_passives_low stand as misses.

## Fast start

The band DAC filters its unit gate (R2 with C1) and its PTAT sink gate (R3 with C4) at about 270 kΩ and 7.2 pF, a corner near 80 kHz and a time constant near 2 µs. The controller waits only 1 µs for the bias, so both resistors are bypassed while the bias starts. Each has a transmission gate across it (nfet_01v8 and pfet_01v8, W = 1 µm at minimum length, from a minimum inverter on `fast`), closed while `fast` is high. On, a switch is about 1 kΩ, far below the 1/g_m of the diode it connects to the capacitor (12.6 kΩ for the unit's M7 and 10.2 kΩ for the iref diode M1, operating point of the whole top at tt), so with the switches closed the gates settle with time constants near 90 and 75 ns. The unit gate sits near 0.97 V, where the pfet carries most of the switch current, and the sink gate near 0.76 V, where the nfet does. Equal widths make the two channel charges cancel for the most part when the switch opens. In normal operation `fast` is low, the switches are open and the filters are as before. The bias_op, band_dac_dc, vtoi_int_dc and range benches gave the same figures as before at tt with `fast` tied low.

`fast` runs from catwalk_ctrl's bias_fast through catwalk_top (bias_fast) and catwalk_chain (fast) to the band DAC and to the bias block. The bias block takes the pin but has no filter on it yet. Every bench that runs in normal operation ties `fast` to vss.
