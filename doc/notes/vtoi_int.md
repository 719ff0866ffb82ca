# vtoi_int design notes

## Design

vtoi_int turns the integral node into tail current that pushes into isum or pulls from it, with a gain that follows the band. An amplifier holds force at vint and a buffer holds forcemid at vmid. R1 sits between the two nodes, so the core devices at force carry

    Δ = (vint − vmid) / R1

of either sign. The core is a class-AB pair, M26 sourcing into force and M27 sinking from it, and both carry about 9 µA at Δ = 0. Beyond that one of them carries |Δ| and the other drops to a small minimum. The push units copy M26's gate and the pull units copy M27's gate, each weighted 7 + band against the core's 10 (steered by the band bits as in the band DAC), so

    ii = (7 + band)/10 · (I(M26) − I(M27)) = (7 + band)/10 · Δ,   g_mi = (7 + band) / (10 · R1)

whatever the class-AB law. At vint = vmid the push and pull units carry the same standing current and nothing net reaches isum, so the band DAC carries the ring's operating current. R1 is ten copies of one res_high_po (W = 0.69 µm, L = 123 µm), so g_mi follows the corners exactly like a single resistor of that length and the core is ten output units wide. The largest copy ratio, at band 15, is 2.2.

The force amplifier compares vint with force on a PMOS pair and an NMOS pair in parallel. Their currents are summed in degenerated mirrors (a symmetrical OTA) that drive pgate from the top and ngate from the bottom. The floating pair M24 and M25 sits between the two gates, biased from the stack M4 to M9, so that M26 and M27 and the stack form a translinear loop that sets the standing current. The loop is compensated on the gates and not on force, because every capacitor on force would pass its current to the outputs. C2 and C3 set the dominant pole, and C1 ties the two gates together at high frequency.

The buffer on forcemid is an NMOS-input OTA driving two complementary source followers, M38 and M39, whose gates sit a diode pair apart (M34 and M35, biased by M33 and M36). Its output impedance is a few hundred ohms up to tens of megahertz, and C7 through R20 holds forcemid above that. Forcemid has no copies, so none of this reaches the outputs except through R1.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| vint | in | integral node, gates of M11 and M14 only |
| vmid | in | centre of the vint range from bias, gate of M29 only |
| band[3:0] | in | band code, same as band_dac |
| iref | in | 10 µA from bias, for the amplifier tails, the class-AB stack and the buffer |
| iq | in | not used (the class-AB bias comes from iref) |
| ii | out | current into isum, of either sign |

## Sizing

| Devices | Size | Reason |
|---|---|---|
| R1 | 10 × (W = 0.69 µm, L = 123 µm), 5.85 kΩ | g_mi of the cell alone within about 1% of the class-A cell at tt, ss and ff (figures below) |
| M26, M27 | pfet_01v8_lvt and nfet_01v8_lvt, 10 × (W = 4 µm, L = 1 µm) | W/L 40 keeps M26 saturated with the 0.3 V it has at vint = 1.3 V, 1.71 V, ss and 125 C (saturation voltage 0.30 V at 76 µA), and M27 at vint = 0.4 V |
| R12, R13 | 10 × 11.8 kΩ, 1.2 kΩ in all | R1/5, so they drop 0.1 V at the largest core current at every corner, and they cap the core's gm near the ends of vint |
| output units | the same finger with the same resistor | copies exact at every current |
| M4 to M9 | M5 and M8 at a quarter of M24 and M25, 2.5 µA down each side | the core rests at about 9 µA |
| M11, M12 | pfet_01v8_lvt W = 40 µm, L = 0.5 µm, 5 µA each, bodies on vdd | gm near weak inversion. The body effect raises V_SG at low vint, which keeps the loads below the tail at vint = 0.4 V and 125 C |
| M14, M15 | nfet_01v8_lvt W = 20 µm, L = 0.5 µm, 5 µA each | take over toward 1.3 V, where the PMOS tail runs out of room at 1.71 V and −40 C |
| M16 to M23 | 5 µA units with 20 kΩ (0.1 V) each | a unit's noise is about that of its resistor |
| M21 | W = 24 µm, L = 0.5 µm | pgate sits only 0.3 V below vdd at ff and 125 C |
| C1 | 25 × 25 µm, about 1.3 pF, pgate to ngate | near the ends of vint the gate of the side that is off lags through the floating pair without it |
| C2, C3 | 12 × 12 µm each | dominant pole |
| M29, M30 | nfet_01v8_lvt W = 80 µm, L = 0.5 µm, 12.5 µA each | the buffer's input noise reaches isum like the amplifier's |
| M38, M39 | W = 20 µm and 40 µm, L = 0.5 µm | source up to 100 µA into forcemid and sink up to 85 µA from it (ff, −40 C) |
| C6, C7, R20 | 0.3 pF, 10 pF, 1 kΩ | buffer's dominant pole, and forcemid's hold above the buffer's bandwidth |

The unit currents come from iref, which follows the beta multiplier. The amplifiers' gm then stays nearly constant over temperature, since their inputs sit near weak inversion. The bias noise on iref only moves the class-AB standing current, which the push and pull units share, and the common mode of the input pairs. M37 and M40 copy M33 and M36 at half size, so the follower diodes' bias source and sink are exact copies and their noise cancels at forcemid.

## History

The class-A cell carried (7 + band) copies of iq plus (vint − vmid)/R1 in one PMOS unit, about 205 µA of standing current at band 8, and copied that unit 7 to 22 times into isum. In the model bench of the CI run of 47267c7 (extracted ring, band 8) it put 43 pA/√Hz into isum at 1 MHz, 16.1 ps of the 21.24 ps estimate. Its Miller capacitors sat on force, so their current reached the outputs and the transfer from vint to the tail peaked 8 to 12 dB above g_mi at 7 to 12 MHz. The cell was rebuilt as the push-pull converter above.

## Figures

From `signoff sim signoff/catwalk.toml vtoi_int_dc --corner C --schematic` on 344669b (schematic). The bench's chain still has the old band DAC, which leaves isum much lower at vmid than before, because vtoi_int no longer adds (7 + band)·iq. The reach and span figures the bench prints are divided by that low isum and read high. The table therefore gives the current swings in µA and the reach against the isum of the class-A cell at the same corner (run 312c583 of the same bench), which the rebuilt band DAC will restore.

| Figure | tt, 27 C | ss, 125 C | ff, −40 C |
|---|---|---|---|
| g_mi at band 0, band 15 (µA/V) | 115.3, 364.1 | 91.9, 301.1 | 138.8, 438.4 |
| class-A cell, same bench (µA/V) | 116.7, 366.0 | 97.9, 307.6 | 139.0, 435.9 |
| g_mi at vmid − 0.1 V and + 0.1 V, band 15 (µA/V) | 365.9, 372.0 | 298.0, 306.3 | 442.5, 446.7 |
| swing from vmid to 0.4 V and to 1.3 V, band 15 (µA) | 166.7, 172.5 | 135.3, 150.5 | 203.0, 203.5 |
| class-A cell (µA) | 165.5, 170.7 | 139.4, 156.1 | 196.8, 199.8 |
| g_mi · 0.45 V / I_sum of the class-A cell, band 0, band 15 | 0.317, 0.272 | 0.428, 0.306 | 0.269, 0.256 |
| error against the end-point line, band 15 | 0.99% | 2.93% | 0.42% |
| standing current of push, pull at vmid, band 15 (µA) | 21.9, 16.1 | 23.7, 17.0 | 22.6, 16.6 |
| ii at vint = vmid, band 0, band 15 (µA) | 2.1, 5.9 | 2.5, 6.7 | 2.1, 5.9 |
| own supply at vmid, band 15, band 0 (µA) | 94.5, 122.1 | 99.4, 128.6 | 95.5, 124.3 |

At ss the bench's band 0 path has only 16 µA in isum at vmid, so the ring diode sits at 0.55 V and takes a share of every change of ii, and the swing toward 0.4 V is cut off at zero tail current. The cell alone with isum held at 0.55, 0.75 and 1.0 V gives 97.4, 97.0 and 96.4 µA/V at band 0 and 305, 304 and 302 µA/V at band 15 at ss and 125 C, and 117 and 368 µA/V at tt (a deck kept outside the repository, the bias block and the cell of 344669b). The own supply excludes the push current that reaches isum. At band 0 it includes the standing current of the fifteen switched units, which are dumped inside the cell. At band 15 and vint = 1.3 V the push units lose 1.9% of their current from V(isum) = 0.8 V to 1.05 V at tt, 1.6% to 1.0 V at ss and 2.8% to 1.15 V at ff. At vint = 0.4 V the pull units lose at most 1.7% from 0.8 V down to 0.6 V (same deck).

The converter puts 2.1 µA (band 0) to 6.7 µA (band 15) into isum at vint = vmid. That is an offset of about 16 mV, mostly the buffer's own offset (forcemid sits 9 to 18 mV below vmid over the corners). M30's drain sits 0.55 V above M29's because the followers need xm near 1.45 V, and M32 has little room left.

### Force loops

Tian probe (voltage and current injection) at the gates of M12 and M15 for the force loop and of M30 for the buffer, with the other loop closed, on a copy of the netlist of 344669b with those gates brought out. The cell runs alone with 10 µA into iref, isum held at 0.8 V and vmid at 0.849, 0.807 and 0.891 V at tt, ss and ff (the bias block's values at 27, 125 and −40 C), also at the other temperature. The loops are the same at every band, because the switched units always conduct (band 0, 8 and 15 give 68.6°, 68.5° and 68.5° at tt). The probe decks are not kept as benches. Phase margin and crossover:

| Corner | force, 0.4 V | force, vmid | force, 1.3 V | buffer, 0.4 V | buffer, vmid | buffer, 1.3 V |
|---|---|---|---|---|---|---|
| tt, 27 C | 66° at 24 MHz | 69° at 24 MHz | 58° at 32 MHz | 88° at 34 MHz | 70° at 23 MHz | 52° at 33 MHz |
| tt, −40 C | 67° at 24 MHz | 65° at 28 MHz | 55° at 35 MHz | 88° at 41 MHz | 72° at 26 MHz | 57° at 34 MHz |
| tt, 125 C | 65° at 23 MHz | 71° at 20 MHz | 62° at 25 MHz | 89° at 26 MHz | 69° at 20 MHz | 51° at 27 MHz |
| ss, −40 C | 67° at 21 MHz | 60° at 26 MHz | 57° at 27 MHz | 105° at 23 MHz | 89° at 15 MHz | 71° at 15 MHz |
| ss, 125 C | 64° at 21 MHz | 67° at 19 MHz | 65° at 19 MHz | 101° at 17 MHz | 79° at 15 MHz | 54° at 22 MHz |
| ff, −40 C | 67° at 27 MHz | 71° at 28 MHz | 57° at 40 MHz | 75° at 60 MHz | 64° at 34 MHz | 48° at 47 MHz |
| ff, 125 C | 69° at 24 MHz | 78° at 19 MHz | 64° at 26 MHz | 78° at 36 MHz | 61° at 25 MHz | 48° at 30 MHz |

`signoff sim signoff/catwalk.toml vtoi_int_settle --corner C --schematic` steps vint by 10 mV through 1 kΩ onto a 20 pF node near 0.4, 0.85 and 1.3 V, bands 0 and 15, and gives the largest peak-to-peak swing of force or forcemid from 800 ns to 1 µs (row vtoi_int_quiet, at most 1 mV). On 344669b it reads 6.0 × 10⁻⁵ mV at tt, 1.7 × 10⁻⁴ mV at ss and 1.5 × 10⁻⁵ mV at ff, and 4.0 × 10⁻⁵, 1.1 × 10⁻⁴, 8.4 × 10⁻⁵ and 5.3 × 10⁻⁵ mV at tt −40 C, tt 125 C, ss −40 C and ff 125 C (`--at temp=`). What is left is the bias block's vmid settling after the step, which M29's gate capacitance kicks by a few microvolts.

### Transfer from vint to the tail current

AC deck with the bias block and the cell of 344669b, band 5, vint at vmid, isum held at 0.8 V. The transfer has no zero below 100 MHz and no peaking. A second-order low-pass fits it up to 50 MHz within 12.5% (tt), 9.9% (ss) and 9.1% (ff).

| Corner | 1 MHz | 3 MHz | 10 MHz | 25 MHz | low-pass fit | single pole with the lag at 3 MHz |
|---|---|---|---|---|---|---|
| tt, 27 C | −0.01 dB, −2.4° | −0.06 dB, −8.1° | −0.52 dB, −25° | −1.75 dB, −56° | f_n = 42 MHz, Q = 0.59 | 21.3 MHz |
| ss, 125 C | −0.01 dB, −2.7° | −0.08 dB, −9.1° | −0.61 dB, −27° | −1.36 dB, −64° | f_n = 35 MHz, Q = 0.68 | 19.1 MHz |
| ff, −40 C | 0.00 dB, −2.0° | −0.04 dB, −6.9° | −0.35 dB, −22° | −1.70 dB, −49° | f_n = 52 MHz, Q = 0.53 | 25.2 MHz |

At vint = vmid ± 0.4 V the transfer stays within −0.6 dB and +0.9 dB of its own low-frequency value up to 25 MHz at tt, ss and ff (same deck with vmid and iref ideal).

### Noise

.noise deck of the cell of 344669b alone, tt and 27 C, with iref and vmid ideal and isum held at 0.8 V, current into isum (kept outside the repository). The noise of iref and vmid belongs to the bias block.

| Current noise at isum (pA/√Hz) | 0.1 MHz | 1 MHz | 10 MHz |
|---|---|---|---|
| band 8, vmid − 0.1 V | 8.6 | 8.0 | 8.1 |
| band 8, vmid | 8.2 | 7.6 | 7.3 |
| band 8, vmid + 0.1 V | 8.7 | 7.9 | 8.4 |
| band 15, vmid − 0.1 V | 12.4 | 11.5 | 11.6 |
| band 15, vmid | 11.9 | 10.9 | 10.5 |
| band 15, vmid + 0.1 V | 12.5 | 11.4 | 12.1 |

At band 8 and vmid the largest parts at 1 MHz are R1 (2.4), M27 (2.3), the NMOS pair M14 and M15 (2.1 and 2.0), the buffer's pair M29 and M30 (1.8 and 1.9) and M26 (1.6). Flicker is at most a tenth of any part at 1 MHz. `signoff sim signoff/catwalk.toml noise --corner tt` on 344669b (extracted ring) picks band 15 at vint = 1.197 V for 800 MHz, because the old band DAC no longer reaches it near vmid. It gives noise_vtoi_int_a2_per_hz = 1.53 × 10⁻²² (12.4 pA/√Hz at 1 MHz, 13.9 and 13.7 at 0.1 and 10 MHz), and the deck above gives the same at that point.

### Ends of the vint range

Force against vint at the ends of the range, band 8, the cell alone as above (mV, force − vint):

| Corner | 0.4 V | 1.3 V | class-A cell, 0.4 V | class-A cell, 1.3 V |
|---|---|---|---|---|
| tt, 27 C | 8.4 | −3.1 | −2.4 | −6.1 |
| tt, −40 C, 125 C | 5.6, 12.3 | −3.8, −2.6 | −4.6, 8.4 | −8.0, −3.6 |
| ss, −40 C, 125 C | 5.8, 10.3 | −5.1, −4.1 | −8.1, −3.3 | −6.9, −6.1 |
| ff, −40 C, 125 C | 5.9, 17.4 | −2.2, −2.3 | −0.8, 107.9 | −5.3, −0.9 |

## Failures met

**Core with regular PMOS.** With pfet_01v8 in the push core, pgate sits about 1.15 V below vdd at ss and −40 C, which leaves nothing between pgate and ngate for the floating pair at 1.71 V. The core is pfet_01v8_lvt. Its V_SG falls to 0.3 V at ff and 125 C, and the first turnaround mirror then ran in triode there, so the loop gain fell to 14 dB. M21 is now wide and short with 0.1 V of degeneration.

**PMOS input pair alone.** At vint = 1.3 V, ss, −40 C and 1.71 V, the tail of a PMOS-only pair collapsed to 0.24 µA and force stood 25 mV below vint. The NMOS pair M14 and M15 carries the loop there. At vint = 0.4 V, ff and 125 C, the pair's loads sat above its tail and force stood 76 mV off. With the pair's bodies on vdd it is 17 mV.

**Loop gain rising toward the ends of vint.** The class-AB core's gm grows with |Δ|, and near the ends the gate of the side that is on is reached by half of the amplifier's current only through the floating pair. With an undegenerated core at 3 µA the margins near 0.45 and 1.25 V fell to 30 to 40°. With degeneration and about 9 µA they were above 50°, but at 0.45 V the transfer still peaked 3.7 dB at 16 MHz, because the phase dipped between 10 and 16 MHz. C1 between the gates removes the dip, and every margin is now at least 48°.

**Forcemid held by a second class-AB loop.** Two loops that see each other through R1 leave their common mode loaded by nothing, and the forcemid loop had −53°. With a lead-lag and a hold capacitor it was stable, but forcemid's impedance of 1.2 to 4.8 kΩ around 3 MHz put a dip of 1.6 dB into the transfer, right in the loop's band. An input stage that sensed force − forcemid removed the dip at vmid, but near the ends of vint, where one of its pairs runs out of headroom, the transfer peaked 4 to 7 dB, and with the second pair's tails made to follow the first the cell latched. The follower buffer replaced both.

**vtoi_int_quiet not measured at ss.** The first run at ss read 1.7 × 10⁻⁴ mV, which signoff takes for a figure printed without its prefix. The bench now lists swing_mv under as_printed in the configuration.

## Circuit fault

The fault vtoi_int_comp_to_vdd (`tests/faults/vtoi_int_comp_to_vdd.patch`) wires the hold capacitor C7 to force, the other end of R1, in place of holdmid. Force then carries 10 pF and both force loops keep ringing near the ends of vint. On patched copies of 344669b vtoi_int_settle reads 28.9 mV at tt, 6.9 mV at ss and 85.1 mV at ff (`signoff sim` at each corner, schematic).

Every single slip of the compensation that we tried left the loops decaying at 0.85 V, which is why the bench also steps vint near 0.4 and 1.3 V. Moving either end of C1, C2, C3, C6, C7 or R20 to a supply, to force or to another internal node keeps a positive margin at 0.85 V in the Tian probe at tt, and the versions run through vtoi_int_settle at 0.85 V only (C1 on force, C2 and C3 on force, C1 to C3 left out, C6 on forcemid, R20 bypassed, C7 on xm, C6 and C7 swapped) stay below 1 mV at tt, ss and ff. C7 on force alone rings 0.08 mV at tt and 0.78 mV at ss at 0.85 V.

## In the model

blocks.py fitted vtoi_int's AC transfer with a zero and a resonant pair up to 10 MHz. The new transfer has neither, and the linear start of the fit came out with a negative zero term, so `signoff sim signoff/catwalk.toml model --corner tt` on 344669b stopped with "a converter does not fit a zero and a resonant pair". The fit now tries a zero with a pair, a pair alone and one pole, and keeps the first that fits (model notes). At tt it fits a pair at 44.6 MHz with Q 0.46. blocks.py also booked vtoi_int's share of the tail current as the drop to vint = 0 V, which for the push-pull cell is its full pull current. It now reads the cell's own current through a sense source on ii in its copy of the chain, 2.2 to 5.0 µA at vmid over the bands at tt.
