# vtoi_prop design notes

## Design

vtoi_prop turns the proportional node into a current that both sources into isum and sinks from it. Two force amplifiers hold force1 at vp and force2 at vref, and R_G (two res_high_po strips in parallel, about 4.2 kΩ) sits between them, so it carries Δ = (vp − vref)/R_G of either sign. Each amplifier drives force1 (or force2) through a class AB pair, MPU from vdd and MPD to vss, and the output devices MPOUT and MNOUT are 1:1 copies of MPU1 and MPD1, gate, size and source resistor alike. The output current is therefore

    ip = I(MPU1) − I(MPD1) = (vp − vref) / R_G,   g_mp = 1 / R_G

and g_mp·R_P = R_P / R_G, a ratio of two res_high_po resistors of the same width. At vp = vref both output devices carry the class AB current of about 3 µA, which flows from MPOUT to MNOUT and not into the ring.

Each force amplifier is an NMOS pair (MIN, MFB) with cascodes and a PMOS mirror. Its output enters a tap on a resistive battery between the gates: MABP feeds gp, RTOP and RBOT carry that current down to gn, and MABN takes it out. The battery voltage is copied from the replica stack MRP, RRB and MRN, which runs at whatever current fits vdd, so MPU and MPD idle at half the replica current at every corner. The gates move together, CTOP and CBOT tie them above about 1 MHz, and as one side of the pair turns off the other carries the signal. The tap sits 40% down the battery, about 0.3 V below gp at tt, which gives the mirror output MLO that much more room and keeps the loop gain at 125 C.

The cascode gates (vcas) come from a PMOS follower on vref, so the input pairs keep at least 0.3 V across them over vref ± 0.1 V at tt, ss and ff (0.2 V at the worst crossing). The force2 node carries a series RC to vss (RSN, CSN), whose current is not copied to ip (see the failures below).

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| vp | in | proportional node, gate of MIN1 only |
| vref | in | its reference, gates of MIN2 and MCFL only |
| iref | in | iq_vtp from band_dac (about 11 µA at tt) into the diode MREF, which sets the tails and the cascode bias |
| ip | out | current into isum, positive when sourcing |

## Sizing

| Devices | Size | Reason |
|---|---|---|
| RG1, RG2 | res_high_po W = 0.69 µm, L = 16.8 µm, in parallel | g_mp = 230 µA/V at tt. The width of R_P keeps the ratio over the resistor corners. |
| MPU, MPD, MPOUT, MNOUT | W = 8 µm, L = 0.5 µm, 2 µm fingers, with 4.3 and 8 kΩ in their sources | Short channels keep the force loop near 100 MHz, and at about 3 µA their noise is small. The source resistors keep the stage's transconductance nearly constant as one side turns off. |
| MRP, MRN | twice MPU and MPD, source resistors halved | class AB reference, MPU and MPD run at half its current |
| MABP, MABN | a quarter of MRP and MRN, resistors times four | battery current, with RTOP + RBOT = 4 × RRB for the replica's voltage |
| MIN, MFB | nfet_01v8_lvt W = 20 µm, L = 0.5 µm | weak inversion at 15 µA, small gate on the force node |
| MCIN, MCFB | as MIN | raise the output resistance at the tap |
| MLD, MLO | pfet_01v8_lvt W = 32 µm, L = 2 µm, 2.9 kΩ in the source | low saturation voltage at 15 µA, long for output resistance |
| MT | W = 24 µm, L = 2 µm | three times iref |
| RSN, CSN | about 2 kΩ and 8 pF (63 × 63 µm MIM) | damp force2, see below |

Every ratioed pair that sets ip (MPU1 to MPOUT, MPD1 to MNOUT) is 1:1 with 2 µm fingers and at least 8 µm of total width. The quarter-size battery devices are 4 µm wide, and their ratio to the replica reads within 2% of a quarter at tt, which moves only the class AB current.

## Figures

From `signoff sim signoff/catwalk.toml vtoi_prop_dc --corner C` (schematic of vtoi_prop, commit 0d4f6f3, iref 10 µA, tail node at 0.8 V, vref 0.85 V unless named). The gain ratios are the mean slope from vref to vref ± 0.1 V over g_mp.

| Figure | tt (1.8 V, 27 C) | ss (1.71 V, 125 C) | ff (1.89 V, −40 C) |
|---|---|---|---|
| g_mp (µA/V) | 230.0 | 191.7 | 273.1 |
| g_mp·R_P | 2.309 | 2.283 | 2.312 |
| ip at vp = vref (µA) | 0.07 | 0.06 | 0.08 |
| output pair current at vp = vref (µA) | 2.78 | 2.68 | 3.00 |
| gain ratio, vref to vref + 0.1 V | 0.997 | 0.980 | 1.006 |
| gain ratio, vref − 0.1 V to vref | 0.983 | 0.967 | 0.991 |
| all six ratios at vref 0.80, 0.85, 0.90 V | 0.976 to 1.001 | 0.960 to 0.983 | 0.983 to 1.008 |
| ip at vp − vref = −0.3 V, +0.3 V (µA) | −50.2, +44.7 | −36.5, +32.7 | −64.9, +59.8 |
| g_mp with the tail node at 0.6 V, 1.15 V (µA/V) | 233.7, 222.7 | 194.3, 186.2 | 277.6, 263.9 |
| ip shift, tail node 0.6 to 1.0 V, to 1.15 V (µA) | −0.56, −0.77 | −0.48, −0.67 | −0.65, −0.90 |

The transfer is linear to about ±0.15 V and limits softly beyond ±0.2 V, and it stays monotonic over ±0.35 V at all three corners. lin_err_pct, the tangent-line error over ±0.3 V, now reads 35%, 43% and 27% at tt, ss and ff, which is that limiting and not a fault. A 5% supply step needs about 75 mV on vp, inside the linear range.

At the crossings of the ranges (`signoff sim benches/crossings.toml vtoi_prop_dc --corner C`, same commit, schematic):

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| g_mp (µA/V) | 208.5 | 230.6 | 253.2 | 206.3 |
| g_mp·R_P | 2.280 | 2.125 | 2.261 | 2.329 |
| all six gain ratios | 0.981 to 1.008 | 0.949 to 0.967 | 0.958 to 0.982 | 0.984 to 1.008 |
| ip at ∓0.3 V (µA) | −51.7, +39.8 | −39.3, +36.6 | −47.8, +41.5 | −49.2, +46.4 |
| output pair current at vp = vref (µA) | 1.63 | 4.01 | 3.39 | 2.33 |

The cell's own supply current, without ip, is 78 µA at tt with iref at 10 µA and 86 µA with iq_vtp's 11.26 µA (69 µA at ss with 8.69 µA, 106 µA at ff with 14.26 µA). The two tails take about three quarters of it.

## Speed

The transfer from vp to ip, with isum held at 0.8 V by a source, has a phase lag at 3 MHz that one real pole would give at 78.6 MHz at tt, 58.0 MHz at ss and 99.5 MHz at ff (58.8 to 85.8 MHz at the other temperature ends), which is how blocks.py reads vtoi_prop_pole_hz. In the tuning chain the isum node adds its own lag. blocks.py's static deck, run alone with the noise bench's netlists at each corner (band 5, vint at vmid, extracted ring, same commit), gives 46.9, 32.8 and 61.1 MHz at tt, ss and ff, and 25.8, 19.5 and 32.9 MHz with the old cell's netlist in its place.

## Noise

From `signoff sim signoff/catwalk.toml noise --corner C` (same commit, extracted ring, band and vint picked by the bench), vtoi_prop's current noise at isum:

| pA/√Hz | 0.1 MHz | 1 MHz | 10 MHz |
|---|---|---|---|
| tt (band 11) | 6.66 | 5.24 | 5.18 |
| ss (band 13) | 7.24 | 6.11 | 6.26 |
| ff (band 8) | 6.67 | 4.76 | 4.53 |

noise_vtoi_prop_a2_per_hz reads 2.74 × 10⁻²³ A²/Hz at tt. A `.noise` deck of the cell alone (isum held at 0.8 V, ideal iref) gives 5.45 pA/√Hz at 1 MHz at tt, of which each of the four input devices gives 2.1, each R_G strip 1.35, MPD1 and MNOUT 1.2 each (mostly flicker), and each mirror device about 0.7. Noise in the battery moves both gates of a pair together, and the loop takes it out of ip. The force2 side's output devices are inside their own loop and do not reach ip at all.

## Phase margin

The force loops were measured with a Tian probe (voltage and current injection) in series with MFB1's or MFB2's gate, on a copy of the schematic netlist with that gate brought out, the other loop closed, isum held at 0.8 V and iref at 10 µA. These probe decks are not kept as benches. Driving vp through R_P ∥ C_P in place of a source changes the margins by under 0.5°.

| Loop, vp = vref | tt 27 C | tt −40 C | tt 125 C | ss −40 C | ss 125 C | ff −40 C | ff 125 C |
|---|---|---|---|---|---|---|---|
| force1 margin, crossover | 50°, 102 MHz | 48°, 113 MHz | 53°, 86 MHz | 51°, 89 MHz | 50°, 78 MHz | 51°, 124 MHz | 58°, 93 MHz |
| force2 margin, crossover | 66°, 43 MHz | 66°, 47 MHz | 69°, 37 MHz | 68°, 35 MHz | 68°, 33 MHz | 65°, 53 MHz | 74°, 41 MHz |
| force1 at vp − vref = −0.1, +0.1 V | 49°, 63° | 43°, 62° | 66°, 56° | 40°, 66° | 58°, 59° | 48°, 65° | 73°, 56° |
| force2, least of ±0.1 V | 71° | 72° | 63° | 70° | 70° | 70° | 61° |

The margin falls below 45° only with vp 0.1 V below vref when cold, where MPD1 carries the signal. A 10 mV step of vp with a 1 ns edge, at vp − vref = 0 and ±0.1 V at all seven points of the table, overshoots by at most 6.0% (ff −40 C) with one undershoot under 1% and settles within 2% in 6 to 38 ns. Steps of ±0.3 V settle within 2% in 31 to 103 ns, with up to 14% overshoot after the +0.3 V step at ss as the stage comes out of limiting. A 1 µs ramp of the supply from zero ends at the same operating point at tt, ss and ff.

## Why the old cell was replaced

The flipped-follower cell put 74.6 µA of standing current into isum at vp = vref (vtoi_prop_dc at tt), which carried noise and no signal: 22 pA/√Hz at isum at 1 MHz, 7.3 ps of the 21.24 ps jitter estimate, where the architecture's noise budget allows 8 pA/√Hz. The new cell leaves the operating current to the band DAC, so isum carries about 75 µA less at a given band and vint until the band DAC is rebuilt to carry it.

## Failures met

**The two force loops oscillated together.** With the first working version each loop was stable when R_G went to a fixed source, but the cell oscillated near 150 to 200 MHz as soon as R_G joined the two force nodes. When both nodes move together R_G carries no current, so each amplifier then drives an almost unloaded node and that common mode has far more loop gain than either loop alone. We first tried Miller capacitors (0.4 pF) from the force nodes to the gates. The force1 loop then crossed at only 15 MHz, and the Miller current flows out of force1, where MPOUT and MNOUT copy it. With the input pair's g_m·R_G above one, that current puts a zero below the loop's own pole into ip, so by our estimate ip would lead at 3 MHz, and blocks.py refuses a converter that leads. The fix is RSN with CSN on force2 only. It loads the common mode and leaves force1's current alone. With 5 pF the step of vp overshot by up to 7% through a slow mode of the force2 loop, and 8 pF brings that to 6% (commit 0d4f6f3).

**The floating class AB pair switched the loop.** The first class AB stages used the usual pair of transistors between the gates. With the amplifier driving gp only, the pair's NMOS turns off as MPD takes the signal, gn is then driven through a common-gate stage, and the loop gain rose from 26 to 44 dB at vp − vref = −0.1 V with no margin left. The resistive battery with its capacitors makes the two gates one node for the loop, and the source resistors keep the transconductance nearly flat.

**Loop gain fell when hot.** With the amplifier output on gp, the lvt MPU's low source-gate voltage at 125 C left the mirror output MLO in triode, the loop gain fell to 18 dB at ff 125 C and g_mp ended 5% below 1/R_G at ss. Moving the output to the tap at 40% of the battery gives MLO the room, and g_mp·R_P now reads 2.283 to 2.312 over tt, ss and ff. The cascode gates first came from two diodes, and at ff 125 C the input pair then had under 0.1 V across it. They now follow vref.

**A PMOS flipped-follower variant was noisy.** Built as two PMOS followers with the same class AB stage, the cell reached 11.5 pA/√Hz at 1 MHz. Noise in the follower's bias current changes both its gate-source voltage and the current that force1 must supply, and in the PMOS form the two add at ip, so the bias sinks reached ip about five times over. That variant was dropped.

**ff_hot_low keeps less loop gain.** At the ff_hot_low crossing (1.71 V, 125 C, low resistors) MPU needs only about 0.15 V of source-gate voltage, so MABP1 feeding gp runs at the edge of saturation and g_mp·R_P reads 2.125 against 2.309 at tt. The transfer stays linear (ratios 0.949 to 0.967). MPU and its copies at L = 0.75 µm bring that crossing to about 2.18 but drop the pole to 43 MHz at ss (cell alone), so it was not changed. The old cell read 2.11 to 2.32 over the same crossings.

## In the model

blocks.py first measured vtoi_prop_quiescent_a as ip at vp = vref less ip at vp − vref = −0.8 V, which assumed a converter that falls to zero there, while the new cell sinks about 62 µA at that point (tt). blocks.py now reads each converter's own current through a sense source on its output in its copy of the chain (0.15 µA at vp = vref at tt, model bench on commit 1434769), and the model carries the cell's measured curve over vref ± 0.3 V, so the soft limit near ±45 µA at tt (±34 µA at ss) is in the model too (model notes). In the same run blocks.py reads vtoi_prop's pole in the chain at 74.0 MHz at tt, against the 46.9 MHz of the stand-alone static deck below, which had the noise bench's netlists.
