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

The band DAC filters its unit gate (R2 with C1) and its PTAT sink gate (R3 with C4) at about 270 kΩ and 7.2 pF, a corner near 80 kHz and a time constant near 2 µs. Both resistors are bypassed while the bias starts, by a transmission gate across each, closed while `fast` is high. `fast` comes from catwalk_ctrl's bias_fast through catwalk_top (bias_fast) and catwalk_chain (fast), and a minimum inverter in the band DAC makes its complement. In normal operation `fast` is low and the filters are as before. The bias block takes the pin but has nothing on it yet, because its only slow nodes (vref and vmid, about 220 ns) are settled long before the end of the wait.

| Switch | nfet | pfet | Node |
|---|---|---|---|
| across R2 (unit gate) | nfet_01v8_lvt 4/0.15 | pfet_01v8_lvt 4/0.35 | about 0.97 V |
| across R3 (sink gate) | nfet_01v8_lvt 0.5/0.15 | pfet_01v8_lvt 1/0.35 | about 0.76 V |

With a switch closed, each filter capacitor hangs on its diode, so the gate settles with C/g_m of that diode (12.6 kΩ for the unit's M7 and 10.2 kΩ for the iref diode M1 at tt, about 90 and 75 ns). The R2 switch is low-threshold and 4 µm wide, so that it stays well below 12.6 kΩ near 0.97 V at every corner (1.0, 2.2 and 0.43 kΩ at tt, ss and ff, operating point of the switch alone). The R3 switch is near minimum (4.1, 8.5 and 2.3 kΩ), because a small switch injects little charge when it opens, and the iref node is slewed by iref itself in any case (see below).

Open, the switches change little. band_dac_dc reads the same currents as before at tt and ff, and at ss (125 C) their leakage through R2 and R3 moves band 8 from 35.167 to 35.182 µA (+0.04%). The model bench at tt gives a jitter estimate of 21.269 ps against 21.242 ps before the switches, and the same peaking and bandwidth to within 0.2%.

catwalk_ctrl now waits 120 reference cycles (2.4 µs) for the bias. bias_fast falls on the last cycle of the wait, and the first window starts counting ten cycles later. The wait is set by the band DAC at ss, where the start takes longest (see below). It costs 1.4 µs of lock time: the model bench at tt gives 12.24 to 12.74 µs over N = 10 to 16, against 10.82 to 11.44 µs with the 50-cycle wait.

### Start-up bench

The bias_start bench (`benches/bias_start.py`) runs catwalk_chain's tail path (bias, band DAC and both converters) from bias enable, with the ring's isum diode and its twelve tail units as the load, vint on vmid and vp on vref as in preset, and band 8, which is the search's first probe. bias_en rises at 10 ns and `fast` falls 121 reference cycles later, the shortest time that catwalk_ctrl gives from the release of reset to the end of its wait, so bias_en must rise no later than reset is released. The final values come from an operating point with `fast` low. The bench prints the band current's error at the end of the wait (error_pct, held to at most 0.5% by the row bias_start), at the opening of the first window and the largest over that window, and the same three figures for the whole tail current (isum_error_pct and the window figures, without a row).

`signoff sim signoff/catwalk.toml bias_start --corner C`, schematics, on the tree that set the wait to 120 cycles:

| Corner | ib final | error_pct | first window, worst | isum final | isum_error_pct | isum over the first window |
|---|---|---|---|---|---|---|
| tt | 80.52 µA | 0.92% | 0.93% | 397.0 µA | 35.9% | 33.4% |
| ss | 27.33 µA | 7.66% | 8.18% | 271.8 µA | 85.0% | 85.4% |
| ff | 132.6 µA | 0.29% | 0.34% | 530.5 µA | 17.1% | 15.3% |

The row fails at tt and ss, and the cause is outside the band DAC. vtoi_int filters its sink gate (R4 with C4) and vtoi_prop its reference gate (RG with CG) in the same way, and neither has a bypass, so their currents still take several microseconds. Their share of isum then moves isum's voltage, and the band DAC's output current follows it through the output resistance of its cells. In a copy of the tree with low-threshold switches (4/0.15 and 8/0.35) placed across R4 and RG and driven by `fast`, the bench gave these figures (same command, otherwise the same tree):

| Corner | error_pct | first window, worst | isum_error_pct | isum over the first window |
|---|---|---|---|---|
| tt | 0.0001% | 0.085% | 0.0002% | 0.044% |
| ss | 0.30% | 0.35% | 0.11% | 0.14% |
| ff | 0.0001% | 0.085% | 0.0000% | 0.054% |

So the band DAC meets the row at every corner once the converters' filters are bypassed as well, and vtoi_int and vtoi_prop each need a `fast` pin and a switch like the band DAC's. Until then the row stands in the pending list.

### Failures met

**Switches too weak near 0.97 V.** The first switches were standard nfet_01v8 and pfet_01v8 at W = 1 µm. Near 0.97 V the nfet's body effect and the pfet's threshold leave both barely on, and the unit gate still lay about 18 mV above its diode at the end of a 1 µs wait, and band 8 read 24.9% low (bias_start at tt, schematic, 50-cycle wait). Low-threshold devices 4 µm wide keep the gate within 0.1 mV of the diode.

**Start slewed by the filter capacitors.** With the switches closed, 7.2 pF hang on nodes that only the references drive. The iref node of the band DAC is charged by the 10 µA of iref_dac alone, about 0.75 V in 550 ns, and the unit loop (M2, M4, M5) only starts once that node is up. The unit gate then moves by up to 0.6 V on C1 with the unit current, and settles with C1/g_m of M7, about 190 ns at ss. How far it must move depends on where the powered-down DAC left it (1.19 V at tt and 1.565 V at ss, since its sense node floats while bias_en is low). With isum held at its final voltage, band 8 came within 0.5% about 1.2 µs after enable at tt, 0.8 µs at ff and 2.4 µs at ss (runs with a 3.2 µs wait). Bigger switches did not help, because the diodes and not the switches set the time. With all four filters bypassed, a wait of 112 cycles gave 0.61% at ss, 120 cycles 0.30% and 128 cycles 0.16%, so we took 120.

**Charge from the opening switches.** At ss, band 8 (27.3 µA) is the difference of 160 µA of unit current and 132 µA of PTAT sink, so a small step on either gate is a large share of it. With 4/0.15 nfets and 8/0.35 pfets in both switches, opening them moved the unit gate by +0.24 mV and the sink gate by −0.08 mV, and band 8 by −0.48% at ss. A 4/0.35 pfet across R2 and a 0.5/0.15 and 1/0.35 pair across R3 leave steps under 0.07 mV and move band 8 by +0.09%, −0.08% and +0.09% at tt, ss and ff (3.2 µs wait, converter filters bypassed in a copy). These steps decay only with the filters' own 2 µs, so they show in the window figures above.

The runs of this section were made with copies of the tree in which BIAS_CYCLES, the switch sizes and, where named, the converter switches were changed, and all are schematic runs of bias_start at 27 C for tt, 125 C for ss and −40 C for ff.
