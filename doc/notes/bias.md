# bias design notes

The bias block holds a beta multiplier (M1 to M4 and R1, 10 µA a branch at tt) with its start-up and power-down, which sources iref_vtp, iref_vti and iref_dac, and a separate V/R reference for the two pumps (iref_cpp and iref_cpi). Two res_high_po dividers give vref and vmid at 0.472 vdd, each filtered by 10 pF of MIM. en powers everything down, and `fast` is taken for the fast start but has nothing on it yet.

| Output | Source | At tt (bias_op) |
|---|---|---|
| iref_cpp, iref_cpi | V_GS of M21 across R6, copied by M25 and M26 | 10.00 µA |
| iref_vtp, iref_vti, iref_dac | beta multiplier, M13 to M15 | 10.00 µA |
| vref, vmid | resistor dividers | 0.849 V |

## Slow start through nbias

The start-up device first pushed its current from pbias into nbias, as in the textbook circuit. Nbias then sat on the M3 diode at about 0.64 V and left the start-up device only about 20 uA to discharge pbias, which carries about 5 pF of mirror gate (seven PMOS at W = 40 µm, L = 2 µm). After en was asserted, the outputs took over 300 ns to reach 1 uA and about 600 ns to come within 5%. M9 now pulls pbias straight to vss, and M8 turns it off as soon as the core current lifts nbias. The restart now overshoots to about 2.3 times the final current at tt (3.2 times at ff) for a few tens of ns, and the outputs settle within 330 ns of en at tt, ss and ff.

## Core current 8% low in the signoff run

R1 was first trimmed to 10 uA with ngspice in its default mode and gave 9.2 uA in the bias_op bench. The signoff runs use ngspice's HSPICE compatibility mode (`ngbehavior=hsa`), in which a device with nf = 4 carries exactly four times one finger. In the default mode the same device carries about 6% more, so the K = 4 ratio of M4 to M3 came out larger and the current higher. R1 is now trimmed under the signoff run (L = 25.45 µm). Any local check of a block with multi-finger devices should set `ngbehavior=hsa` in its .spiceinit to match.

## Trap ringing in the settling monitor

The bench measures start-up from the slope of the iref current. With plain trap integration the currents rang from one time step to the next after every en edge (about 60 nA peak while powered down), and the slope never fell below 1 uA/µs. The bench sets `xmu=0.45`, which damps trap integration slightly and removes the ringing.

## iref_vtp no longer used

vtoi_prop now takes its reference from the band DAC (iq_vtp), so that its quiescent current carries the DAC's temperature slope. The chain leaves bias's iref_vtp output open, which costs nothing since an open PMOS mirror output carries no current. The port stays so that the bias block and its benches keep their pin list. vref and vmid are unchanged.

## Pump references

The pumps used to copy the beta multiplier, whose current goes as 1/(μR²). At the sign-off corners μ and R move together, so it stayed within 10.0 to 10.5 µA, but the crossings pair them the other way and bias_op read 6.45 µA at ff_passives_high and 17.35 µA at ss_passives_low. The pumps' code steps followed (1.31 to 3.49 µA a code against 2.02 µA at tt), and the model's bandwidth left 1.2 to 4 MHz at ss_cold, ff_hot_low and ss_passives_low.

iref_cpp and iref_cpi now come from a V/R reference of their own. M21 (nfet_01v8_lvt, W/L = 2/2) sinks the current that M24 copies from the output, M22 forces its V_GS onto R6 (res_high_po, 1 µm by 236.4 µm, about 75 kΩ), and the current in R6 runs through the diode M23, which M25 and M26 copy 1:1 into the pumps. So the current is V_GS/R6 with M21 running at the output current itself, and the beta multiplier only feeds M20, a start-up current of a tenth into pump_sense that keeps the loop away from zero. At W/L = 1 M21 has about 0.3 V of overdrive, where the rise of the overdrive with temperature nearly cancels the fall of the threshold, and V_GS stays within 1% over the corners and both temperature ends at tt. What is left is mostly R6 itself, 370 or 277 Ω/sq at the high and low resistor corners against 325, with a temperature coefficient of +0.05%/K. The devices that carry the reference are low-threshold, because standard ones leave M22 no headroom (see below). M27 and M28 hold pump_gate at vdd and pump_sense at vss while en is low.

bias_op (schematic, `signoff sim signoff/catwalk.toml bias_op --corner C`, crossings from `benches/crossings.toml`, the tree that brought these references):

| Condition | iref_cpp, iref_cpi | beta multiplier (iref_dac) | t_enable_ns | i_cpp_off_na | p_bias_uw |
|---|---|---|---|---|---|
| tt | 10.00 µA | 10.00 µA | 194 | 0.11 | 235.4 |
| ss | 8.29 µA | 10.50 µA | 242 | 2.4 | 202.2 |
| ff | 12.02 µA | 10.06 µA | 157 | 0.06 | 282.5 |
| tt, −40 C | 10.27 µA | 8.05 µA | 180 | 0.06 | 221.5 |
| tt, 125 C | 9.43 µA | 12.61 µA | 210 | 13.3 | 251.3 |
| ss_cold | 9.07 µA | 6.78 µA | 211 | 0.07 | 179.9 |
| ff_hot_low | 11.03 µA | 15.78 µA | 198 | 64.2 | 283.8 |
| ss_passives_low | 12.06 µA | 17.35 µA | 221 | 2.4 | 305.0 |
| ff_passives_high | 8.55 µA | 6.45 µA | 176 | 0.06 | 198.5 |

The pump references thus span 8.29 to 12.06 µA (0.83 to 1.21 of tt) where the beta multiplier spans 6.45 to 17.35 µA. They add 21 µA (37 µW at tt), the core, its copy into pump_sense and the start-up current. Their output moves 3.6% for a pin from 0.5 to 1.0 V (10.21 to 9.84 µA at tt), against 1% for the old L = 2 standard outputs, so the pumps, whose pins sit near 0.63 V, get about 1% more than bias_op's 0.78 V pin. The model bench's jitter estimate at tt is 21.185 ps, against 21.269 ps with the beta multiplier's references on the same tree.

The pump benches (pump_prop, pump_int) drive the pumps from ideal 10 µA sources, so they show the pumps alone: code 14 of cp_prop gives 28.62 and 28.42 µA (UP and DN) at tt, 28.55 and 28.31 at ss, 28.91 and 28.54 at ff, and 27.56 to 29.24 µA at the crossings and temperature ends, and code 10 of cp_int at vmid gives 20.4 to 21.2 µA at tt, ss and ff. The code step with these references comes from the model bench's block figures, which measure the pumps on the bias block in the chain (`signoff sim signoff/catwalk.toml model --corner C`, crossings from `benches/crossings.toml`, temperature ends with `--at temp=T`, the same tree):

| Condition | ip a code | ii a code | g_mp·R_P | α/I_sum at 500, 800 MHz (per mA) | K_P at 500, 800 MHz (of tt) | bandwidth, N = 10 to 16 |
|---|---|---|---|---|---|---|
| tt | 2.041 µA | 2.054 µA | 2.256 | 4.13, 1.87 | 1, 1 | 2.51 to 2.65 MHz |
| ss | 1.693 | 1.709 | 2.211 | 4.23, 1.81 | 0.83, 0.79 | 2.10 to 2.28 |
| ff | 2.461 | 2.469 | 2.283 | 4.27, 1.99 | 1.26, 1.29 | 3.21 to 3.44 |
| tt, −40 C | 2.081 | 2.072 | 2.251 | 3.63, 1.74 | 0.90, 0.94 | 2.17 to 2.42 |
| tt, 125 C | 1.942 | 1.962 | 2.205 | 6.25, 2.14 | 1.41, 1.06 | 2.89 to 3.96 |
| ss_cold | 1.814 | 1.791 | 2.203 | 3.15, 1.45 | 0.66, 0.67 | 1.61 to 1.68 |
| ff_hot_low | 2.266 | 2.245 | 2.126 | 6.45, 2.38 | 1.64, 1.33 | 3.46 to 4.68 |
| ss_passives_low | 2.444 | 2.465 | 2.159 | 4.35, 1.78 | 1.21, 1.09 | 2.99 to 3.21 |
| ff_passives_high | 1.765 | 1.773 | 2.314 | 4.05, 1.98 | 0.87, 0.94 | 2.18 to 2.48 |

The code step now spans 1.69 to 2.46 µA, against 1.31 to 3.49 µA on the beta multiplier. K_P is I_P × α/I_sum × g_mp·R_P. With the architecture's α/I_sum at the three corners (4.25, 4.22 and 4.10 per mA at 500 MHz, 1.84, 1.89 and 1.98 at 800 MHz for ss, tt and ff), the spread is 0.82 to 1.19 of tt at 500 MHz and 0.79 to 1.28 at 800 MHz. The α/I_sum column above is the slope of the model bench's own ring table at each condition (linear between its points), which agrees with the architecture's figures at the corners to within 5%. It also shows that α/I_sum at a fixed frequency is not fixed away from the corners. Cold it falls by up to a quarter and hot it rises by about half at 500 MHz, because the corners pair slow with hot and fast with cold and the crossings and temperature ends do not. With it, K_P spans 0.66 to 1.64 of tt at 500 MHz and 0.67 to 1.33 at 800 MHz, most of it from the ring and not from the pump reference. On the same tables α × g_mp·R_P, which is what K_P follows if I_P is a fixed share of I_sum, spans 0.64 to 1.24 at 500 MHz and 0.72 to 1.19 at 800 MHz. That share is only a proxy for way (1), since I_P would copy the band current and not I_sum.

The model's bandwidth now stays inside 1.2 to 4 MHz at every condition but ff_hot_low, where N = 10 and 11 read 4.68 and 4.17 MHz (500 and 550 MHz, where α/I_sum is highest), and peaking stays at or below 1.22 dB. Lock time is 11.3 to 13.8 µs with the 2.4 µs bias wait.

### Failures met

**No headroom on standard devices.** The first version used nfet_01v8 for M21 and pfet_01v8 for the diode and outputs. At 10 µA the pfet diode needed 1.13 V of V_SG, so pump_gate sat at 0.67 V, a few millivolts above pump_force, M22 went into triode and pump_sense ran to the rail (1.78 V at tt). Low-threshold devices put pump_gate near 1.2 V and leave M22 at least 0.17 V of V_DS, the least at ss_cold.

**Sense current from the beta multiplier.** With pump_sense fed from pbias, as the band DAC's unit is, V_GS of M21 followed the beta multiplier, and the reference spread over 0.84 to 1.25 of tt, with ss_passives_low at the top because the beta multiplier runs at 17.4 µA there. Feeding pump_sense from the output itself (M24), with a tenth from pbias only for start-up, gave 0.81 to 1.22 with M21 at W/L = 2, and 0.83 to 1.21 at W/L = 1, which also holds the reference within 1.03 and 0.94 of tt at −40 and 125 C.

**Long outputs slowed the start.** Outputs of W = 80 µm and L = 4 µm put about 10 pF on pump_gate. At W = 40 µm and L = 2 µm the references settle 157 to 242 ns after en, within the bias wait.

**Leakage when powered down.** The low-threshold outputs leak with their gates at vdd, up to 64 nA at ff_hot_low and 13 nA at tt and 125 C, against 0.1 nA for the old standard outputs. It flows only while en is low.

## Fast start

The band DAC filters each of its two gate lines with 2 MΩ of res_high_po (R5 for the step gate, R6 for the base gate) and 7.2 pF of MIM, a corner near 6 kHz, so on its own a line would settle over tens of microseconds. While `fast` is high, the DAC's own switches short R5 and R6 (an lvt nfet of 4/0.15 µm and a pfet of 8/0.15 µm across each), and each line is driven straight from its reference's four units. `fast` comes from catwalk_ctrl's bias_fast through catwalk_top (bias_fast) and catwalk_chain (fast). In normal operation it is low and the filters are whole. The switches that the old DAC had across R2 and R3 (its 270 kΩ unit and sink gate filters) went with that DAC. The bias block takes the pin but has nothing on it, because its only slow nodes (vref and vmid, about 220 ns) settle well inside the wait, and the rebuilt converters have no slow filters.

bias_fast is high in reset and through the bias wait, and it falls on the wait's last cycle, ten reference cycles before the first window starts its count. catwalk_ctrl waits 50 reference cycles (1 µs), which is what the lock-time budget books for bias and reset. With its switches opened at 0.8 µs, the DAC's band current is within 0.1% of its final value 1 µs after bias enable at tt, ss and ff and at the two crossings of temperature (band_dac notes, Fast start), so the wait has margin.

### Start-up bench

The bias_start bench (`benches/bias_start.py`) runs catwalk_chain's tail path (bias, band DAC and both converters) from bias enable, with the ring's isum diode and its twelve tail units as the load, vint on vmid and vp on vref as in preset, and band 8, which is the search's first probe. The load is built from the ring's own unit, an nfet_01v8_lvt of 20/1 µm over 600 Ω, three for the diode and two for each half stage. bias_en rises at 10 ns and `fast` falls BIAS_CYCLES + 1 reference cycles later, the shortest time that catwalk_ctrl gives from the release of reset to the end of its wait, so bias_en must rise no later than reset is released. The bench reads BIAS_CYCLES, SETTLE_CYCLES and WINDOW_CYCLES from the RTL. The final values come from an operating point with `fast` low. The bench prints the band current's error at the end of the wait (error_pct, held to at most 0.5% by the row bias_start), at the opening of the first window and the largest over that window, and the same three figures for the whole tail current (isum_error_pct and the window figures, without a row).

`signoff sim signoff/catwalk.toml bias_start --corner C` (schematics, tree of b8ecc56, 50 cycles), errors in percent:

| Corner | ib final | error_pct | first window, worst | isum final | isum_error_pct | isum over the first window |
|---|---|---|---|---|---|---|
| tt | 455.99 µA | 0.0001 | 0.029 | 459.78 µA | 0.034 | 0.028 |
| ss | 308.40 µA | 0.012 | 0.019 | 312.89 µA | 0.183 | 0.087 |
| ff | 614.29 µA | 0.0001 | 0.043 | 618.07 µA | 0.005 | 0.041 |
| ss, −40 C | 500.82 µA | 0.074 | 0.033 | 503.83 µA | 0.127 | 0.059 |
| ff, 125 C | 363.52 µA | 0.011 | 0.037 | 369.84 µA | 0.013 | 0.044 |
| tt, −40 C | 547.95 µA | 0.0002 | 0.042 | 551.20 µA | 0.019 | 0.039 |
| tt, 125 C | 330.06 µA | 0.012 | 0.003 | 335.03 µA | 0.070 | 0.039 |

The last four rows add `--at temp=T`. What is left of isum's error at the end of the wait is vtoi_int's small standing current still settling: at ss, 0.60 µA of its 4.4 µA, against 0.04 µA for the band current. With 40 cycles (0.82 µs) the band current still read 0.022% at ss, but isum read 0.37% at the end of the wait and 0.21% over the first window (e4a5c97, with BIAS_CYCLES set to 40 for the run), so we kept the 1 µs that the budget books. At 120 cycles the bench read 0.0001% at tt on the same tree.

### Failures met

These were met on the old DAC, whose unit and sink gates sat behind 270 kΩ filters (R2 with C1, R3 with C4), and they led to the DAC's own fast start.

**Switches too weak near 0.97 V.** The first switches were standard nfet_01v8 and pfet_01v8 at W = 1 µm. Near 0.97 V the nfet's body effect and the pfet's threshold left both barely on, and the unit gate still lay about 18 mV above its diode at the end of a 1 µs wait, so band 8 read 24.9% low (bias_start at tt, schematic, 50-cycle wait). Low-threshold devices 4 µm wide kept the gate within 0.1 mV of the diode.

**Converters' filters not bypassed.** With only the DAC's filters bypassed, bias_start read 0.92% at tt and 7.68% at ss, because vtoi_int's sink gate filter and vtoi_prop's reference gate filter still took several microseconds, and the band DAC's output followed isum's voltage through its cells' output resistance. The push-pull converters have no such filters.

**Start slewed by the filter capacitors.** With the switches closed, 7.2 pF hung on nodes that only the references drove. The old DAC's iref node was charged by the 10 µA of iref_dac alone, about 0.75 V in 550 ns, and the unit gate then moved by up to 0.6 V on its capacitor and settled with C/g_m of its diode, about 190 ns at ss. Band 8 came within 0.5% about 1.2 µs after enable at tt, 0.8 µs at ff and 2.4 µs at ss, so the wait went to 120 cycles (2.4 µs). The new DAC drives each line from four units of its reference, and the wait is back to 50 cycles.

**Charge from the opening switches.** At ss the old band 8 (27.3 µA) was the difference of 160 µA of unit current and 132 µA of PTAT sink, so a small step on either gate was a large share of it. Opening 4/0.15 nfets and 8/0.35 pfets moved band 8 by −0.48% at ss. Smaller switches left steps under 0.07 mV. In the new DAC no output is a difference of that kind, and opening its switches moves band 8 by under 0.1% (band_dac notes).
