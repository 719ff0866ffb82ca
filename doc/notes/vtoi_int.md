# vtoi_int design notes

## Design

vtoi_int turns the integral node into tail current with a gain that follows the band. Two amplifiers hold force at vint and forcemid at vmid, and R1 (res_high_po, W = 0.69 µm, L = 130 µm, about 62 kΩ) sits between them. Each side also sinks iq, 9/8 of a band unit copied from band_dac, so the reference device M14 carries

    I_unit = iq + (vint − vmid) / R1

M14's gate drives 7 base units and 1, 2, 4 and 8 switched units, each a copy of M14, steered to isum or dumped to vss by the band bits exactly as in the DAC. So

    ii = (7 + band) · I_unit,   g_mi = (7 + band) / R1

and g_mi grows with the band code in the same proportion as the band current. At vint = vmid the converter adds (7 + band) · iq, which carries the DAC's temperature slope, so the quiescent part of the tail current slopes with everything else and only the (vint − vmid)/R1 part is flat in temperature.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| vint | in | integral node, gate only |
| vmid | in | centre of the vint range from bias, gate only |
| band[3:0] | in | band code, same as band_dac |
| iref | in | 10 µA from bias for the two amplifier tails |
| iq | in | 9/8 of a band unit from band_dac (iq_vti), sourced into M16 |
| ii | out | current into isum |

The reference unit must stay on at vint = 0.4 V and 125 C, where iq is smallest. With iq at about 13 µA hot (tt) and 0.45 V / R1 at about 7.3 µA, M14 keeps about 6 µA. M14 and the units are regular pfet_01v8 at L = 2 µm so that their gate stays below the amplifier tail at the low end of vint, where the tail sits only about 0.4 V above vint.

## Compensation

Each amplifier closes a loop through its reference unit: gate drives M14, M14 drives force, and force is the amplifier's own input (M6). The force node is slow, because R1 and the drains of M14 and M17 leave it at about 60 kΩ with M6's gate on it. With a capacitor from gate to vdd alone, even 20 pF (a 100 × 100 µm MIM) left only 16° at tt 125 C. So C1 (cap_mim_m3_1, 20 × 20 µm, about 0.8 pF) goes from force back to gate as a Miller capacitor, through R2 (res_high_po, W = 0.69 µm, L = 40 µm, about 19 kΩ). C2 and R3 do the same for forcemid. R2 must stay above 1/gm of M14. The unit runs at a lower gm than the amplifier, so without R2 the Miller zero lies in the right half plane below the crossover, and the loop keeps only about 25° at tt 27 C.

Note that M14 also supplies C1's current, and every output unit copies M14. The integral path therefore carries (7 + band) · C1 · d(vint)/dt on top of g_mi · (vint − vmid), which puts a zero near 1/(2π · R1 · C1), about 3 MHz, in the converter's own response. In the loop this means that, while the integral pump runs, a share (7 + band) · C1/C_I of its current reaches the ring tail at once (0.28 at band 0 and 0.88 at band 15 with C_I = 20 pF).

## Figures

From `signoff sim signoff/catwalk.toml vtoi_int_dc --corner C` (schematic, bias, band_dac, vtoi_prop and vtoi_int as the chain wires them, ring diode as load). The bench takes the middle at vint = 0.85 V, which is 43 mV above vmid at ss (1.71 V) and 42 mV below it at ff (1.89 V).

| Figure | tt, 27 C | ss, 125 C | ff, −40 C |
|---|---|---|---|
| I_sum at band 0 | 183.9 µA | 116.3 µA | 253.2 µA |
| I_sum at band 15 | 624.7 µA | 464.7 µA | 794.0 µA |
| g_mi at band 0 | 120.2 µA/V | 100.4 µA/V | 143.8 µA/V |
| g_mi at band 15 | 376.8 µA/V | 314.9 µA/V | 451.0 µA/V |
| g_mi · 0.45 V / I_sum, band 0 | 0.294 | 0.388 | 0.256 |
| g_mi · 0.45 V / I_sum, band 15 | 0.271 | 0.305 | 0.256 |
| span over the band step, band 0 | 3.75 steps | 4.16 steps | 3.62 steps |
| span over the band step, band 15 | 11.8 steps | 13.0 steps | 11.4 steps |
| error against the end-point line, band 15 | 1.1% | 4.4% | 0.5% |

The reach in percent is smallest cold, as expected with a resistor that does not slope.

The force loops were measured with a Tian probe (voltage and current injection) in series with M6's or M10's gate, on a copy of the schematic netlist with that gate brought out, with the other loop closed, bands 0 and 15 and the ring diode as load, at the supply and resistor corner of each process corner. The loop is the same at every band because the switched units always conduct, either to isum or to vss. These probe decks are not kept as benches.

| Loop | tt, −40 C | tt, 125 C | ss, −40 C | ss, 125 C | ff, −40 C | ff, 125 C |
|---|---|---|---|---|---|---|
| force, phase margin | 68° | 53° | 74° | 60° | 62° | 47° |
| force, crossover | 7.5 MHz | 6.9 MHz | 6.0 MHz | 5.8 MHz | 9.3 MHz | 8.3 MHz |
| forcemid, phase margin | 107° | 87° | 109° | 93° | 102° | 79° |
| forcemid, crossover | 13 MHz | 13 MHz | 9.6 MHz | 10 MHz | 18 MHz | 18 MHz |

The small-signal transfer from vint to the tail current (same load and corners) is g_mi at low frequency and 1.2 to 3.3 dB above it at 2 MHz, with 16° to 25° of lead. It peaks 8 to 12 dB above g_mi at 7.5 to 12 MHz from the C1 current and falls 3 dB below g_mi at 39 to 56 MHz.

`signoff sim signoff/catwalk.toml vtoi_int_settle --corner C` steps vint by 10 mV through 1 kΩ onto a 20 pF C_I node and gives the largest peak-to-peak swing of force or forcemid from 800 ns to 1 µs (row vtoi_int_quiet, at most 1 mV). It reads 2.4 µV at tt, 2.2 µV at ss and 2.2 µV at ff (schematic).

## Failures met

**Force above vint when hot.** At 125 C and vint = 0.4 V, the amplifier tail sits only about 0.37 V above vint, and the reference unit must carry as little as iq − 0.45 V/R1, which needs a gate above the tail. The amplifier output then runs into its tail and force stays above vint. With the first unit (W = 8 µm, R1 at L = 125 µm) the error was 88 mV at tt. We narrowed the unit to W = 6 µm and lengthened R1 to 150 µm, which leaves more current at the low end, and the error fell to 56 mV at tt 125 C (5 mV at ss 125 C at 1.71 V). It only shortens the downward reach at the hot end, where the reach in percent is largest because the tail current is smallest. A wider amplifier tail or a level shift would remove it. R1 later went back to 130 µm for more reach, with iq raised to 9/8 of a unit to keep the low-end current.

## Quiescent sinks multiplied into isum

The unit M14 carries the quiescent sink current of M17 plus (vint − vmid)/R1, and the output devices copy it 7 times at band 0 and up to 22 times at band 15. Every bit of noise on M17's current therefore reaches isum multiplied by that ratio. At tt (band 6, schematic) M16 and M17 each put 42 pA/√Hz into isum at 1 MHz, and vtoi_int was the largest source of the estimate at 29.0 ps.

We placed an RC filter between the diode M16 and the gates of M17 and M18 (R4, res_high_po of about 270 kΩ, and C4, 7.2 pF MIM, corner near 80 kHz). This keeps M16 and the band DAC's iq_vti noise off the sinks. We also made M16 to M18 longer (W = 6 µm, L = 4 µm from W = 8 µm, L = 2 µm), which lowers their g_m/I and their flicker. M17 at vint = 0.4 V still has its drain above its saturation voltage (vtoi_int_dc at tt holds its linearity). vtoi_int then fell to 17.7 ps in the same estimate (run 2 of the noise notes).

| Figure (vtoi_int_dc, tt, schematic, R1 at L = 130 µm) | Before, 27 C | After, 27 C | Before, 125 C | After, 125 C |
|---|---|---|---|---|
| g_mi at band 0, band 15 (µA/V) | 120.2, 376.8 | 116.8, 366.1 | 111.6, 350.5 | 109.1, 342.9 |
| I_sum at vmid, band 0 and band 15 (µA) | 183.9, 624.7 | 179.0, 617.4 | 114.0, 482.0 | 108.0, 473.5 |
| reach at band 0, band 15 | 0.294, 0.271 | 0.294, 0.267 | 0.440, 0.327 | 0.455, 0.326 |
| linearity (%) | 1.09 | 1.06 | 2.12 | 1.98 |

I_sum here includes vtoi_prop's quiescent current, which fell by 3.6 µA with its own change. g_mi is 2 to 3% lower because the longer sinks have less channel-length modulation.

What remains is M17's own noise (31 pA/√Hz at isum at 1 MHz, 70% of it thermal) and M14 (16 pA/√Hz). Both are multiplied by the output ratio, so the next gain lies in a smaller ratio with more current in the unit, or in source degeneration of the sinks where vint = 0.4 V leaves room.

## Four units of current in the reference (tried, reverted)

This change halved M17's and M14's noise at isum and kept every DC figure, but the temperature bench could not finish with it (see the end of this section), so the cell is back at one unit. The figures below let the change be put back once that bench is fixed.

M17's drain current noise reaches isum multiplied by the output ratio (7 + band), and so does M14's. In the noise bench at tt (band 6, vint 0.835 V, schematic) M17 put 30.6 pA/√Hz into isum at 1 MHz and 37.1 pA/√Hz at 10 MHz, and M14 15.4 and 20.9 pA/√Hz. About two thirds of M17's part at 1 MHz is channel noise and one third flicker.

We first looked at source degeneration of M16 to M18 and found no room for it. At vint = 0.4 V the drain of M17 sits at 0.4 V, and its saturation voltage is 0.25 V at tt 27 C, 0.29 V at ss 125 C (1.71 V) and 0.22 V at ff −40 C (1.89 V), so it keeps only 0.11 to 0.18 V. At ss 125 C a source resistor could drop about 0.08 V, which is about 6 kΩ at 12 µA and a g_m · R_S of about 0.45. That cuts M17's channel noise by only about 30% in power once the resistor's own 4kT/R_S is counted. A sink that carries a given current with a given headroom cannot be much quieter than a resistor across that headroom, so degeneration cannot give a factor of 2 here. Degeneration of M14 and its output copies has the same problem at the other end. At vint = 1.3 V the amplifier pulls M14's gate down to 0.29 V at tt 27 C and to 0.13 V at ss −40 C (1.71 V), so a source resistor has almost no room there. The figures of this paragraph are from an operating-point deck of one band 6 path, wired as in vtoi_int_dc and kept outside the repository.

What is left is a smaller output ratio. We made M14 and M15 four units wide (W = 24 µm, nf = 4), M17 and M18 four copies of M16 (W = 24 µm, L = 4 µm, nf = 4), and R1 a quarter of its old value (L = 31.65 µm, about 15.5 kΩ). The output units stayed as they are, so each carries a quarter of M14, and g_mi and the quiescent tail current do not change. M14 then carries 4 · iq + (vint − vmid)/R1 and g_mi = (7 + band)/(4 · R1). M17 and M14 run at four times the current and the same overdrive, so their noise currents double while the ratio falls by four, and their part at isum halves. Their saturation and gate voltages stay where they were, so the low end at vint = 0.4 V is unchanged. At vint = 0.4 V and 125 C, force follows vint within 1 mV at ss (1.71 V) and stands 19 mV above it at tt and 103 mV above it at ff (1.89 V), with the old cell and the new alike. M16 stays at one unit, because it takes iq from band_dac.

The change costs three more iq on each side of R1. That is 93 µA at tt (0.17 mW at 1.8 V), 75 µA at ss 125 C and 113 µA at ff −40 C (0.21 mW at 1.89 V), on top of a tail path that is already above its budget. The larger sink gates also lower the sink gate filter's corner from about 80 kHz to about 70 kHz.

| Noise at isum, tt, band 6 (pA/√Hz, noise bench, schematic) | Before, 1 MHz | After, 1 MHz | Before, 10 MHz | After, 10 MHz |
|---|---|---|---|---|
| M17 | 30.6 | 15.0 | 37.1 | 12.6 |
| M14 | 15.4 | 7.6 | 20.9 | 7.1 |
| R1 | 6.7 | 3.3 | 8.9 | 3.0 |
| vtoi_int, whole block | 37.2 | 21.0 | 50.1 | 17.4 |
| tail path, all blocks | 51.7 | 41.7 | 55.1 | 28.8 |

At 10 MHz the gain is larger than a factor of 2, because the C1 current that M14 passes on to the outputs is divided by four as well, and most of the peaking that it gave near 10 MHz goes with it. The amplifiers' mirror devices M8 and M9 fall from 12.7 to 4.0 pA/√Hz at 10 MHz for the same reason.

| vtoi_int_dc (schematic) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| I_sum at band 0, band 15 (µA) | 179.0, 617.4 | 179.0, 617.4 | 111.9, 458.0 | 112.0, 458.5 | 247.5, 785.5 | 247.2, 784.6 |
| g_mi at band 0, band 15 (µA/V) | 116.8, 366.1 | 116.8, 366.2 | 98.1, 307.7 | 98.2, 308.0 | 139.0, 435.9 | 139.0, 435.9 |
| g_mi · 0.45 V / I_sum, band 0, band 15 | 0.294, 0.267 | 0.294, 0.267 | 0.395, 0.302 | 0.395, 0.302 | 0.253, 0.250 | 0.253, 0.250 |
| span over the band step, band 0, band 15 | 3.67, 11.52 | 3.67, 11.53 | 4.09, 12.85 | 4.10, 12.86 | 3.52, 11.05 | 3.52, 11.06 |
| linearity, band 15 (%) | 1.06 | 1.06 | 4.17 | 4.20 | 0.47 | 0.47 |

The C1 current that M14 passes on to the outputs is divided by four too, so the zero that C1 puts into the converter's response moves from about 3 MHz to about 13 MHz, and the share of the integral pump's current that reaches the tail at once falls to 0.07 at band 0 and 0.22 at band 15. vtoi_int_settle (row vtoi_int_quiet, schematic) reads 1.7 × 10⁻⁵ mV at tt, 1.5 × 10⁻⁵ mV at ss and 1.8 × 10⁻⁵ mV at ff, against 4.9 × 10⁻⁶, 2.7 × 10⁻⁶ and 5.5 × 10⁻⁶ mV before (last CI run). The larger part comes from forcemid, as before. The Tian probe margins in the table above are from the one-unit cell and were not rerun. In the one-path deck, a 5 mV step on vint with a 1 ns edge overshoots force by 1% to 21% with the old cell (tt, ss and ff at −40 C and 125 C) and not at all with the new one, and the tail current settles to 2% in 14 to 82 ns instead of 100 to 181 ns, because the C1 spike on it is a quarter as large.

**Forcemid rings with the wider M15.** A 1 µA step into forcemid (a copy of the cell with force and forcemid brought out, in the one-path deck, vint = 0.85 V) rings near 120 MHz, and the first swing back reaches 19% to 25% of the first peak at tt, ss and ff (−40 C and 125 C). The one-unit cell gives none on forcemid but 1% to 23% on force for the same step into force, where the four-unit cell gives none. The likely cause is M15's gate, which is four times larger and loads gatemid through R3, so the pole that the two form sits four times lower. vtoi_int_settle does not see it, because the ringing dies within about 30 ns.

R3 at L = 16 µm (about 8 kΩ, still above M15's 1/gm of 6.7 kΩ at ss, 125 C, vint = 1.3 V) removes the ringing at every corner and at vint = 0.4, 0.85 and 1.3 V, and vtoi_int_settle then reads 1.6 × 10⁻⁵, 1.4 × 10⁻⁵ and 1.7 × 10⁻⁵ mV at tt, ss and ff. R3 at L = 20 µm still left a small second swing. But with R3 at L = 16 µm the temperature bench stopped at ss ("the ring does not speed up with vint"). Its search probed vint = 0.8385 and 0.8392 V at −40 C, 1.89 V, band 7, and the second gave a period 0.39 ps longer instead of the 0.27 ps shorter that the slope asks for. Each tuning run measures the period over four cycles of clk (rising edges 2 to 6, from 12 ns on) after a start from the DC point, and the two halves of one run differ by up to 2.9 ps with either R3, so the search's steps of under 1 mV sit below the run's resolution. R3 carries no DC current, and the run with R3 at 19 kΩ gave margins of 0.1819, 0.0654 and 0.1172 V at ss (0.1796, 0.0635 and 0.1152 V with the one-unit cell in the last CI run) and 0.2548, 0.2972 and 0.3454 V at tt (0.2546, 0.2972 and 0.3452 V). At ff, however, the same stop came with R3 at 19 kΩ. The search probed vint = 0.8399 and 0.8401 V (−40 C, 1.89 V, band 2 at ff), only 0.2 mV apart, and read 650.079 and 650.068 MHz. Over all tuning runs of a corner, the two halves of a run differ by a median of 36 to 40 ppm and a 90th percentile of 197 to 300 ppm with the four-unit cell, against 33 to 39 ppm and 200 to 229 ppm with the one-unit cell in the last CI run, so the cell does not make the runs noticeably noisier. In the last CI run the one-unit cell's refinements at the same ff case were 0.8 mV apart (0.8379 and 0.8387 V) and happened to read in order. The holdover bench at ss, 125 C, ran through with the four-unit cell (R3 at 19 kΩ): holdover_stretch 4.32 ppm/µs, holdover_plain 18.93 ppm/µs and at most 6.19 ppm/µs over the eight mismatch samples, against 4.32, 18.95 and 6.17 ppm/µs in the last CI run. Since the temperature row would stay unmeasured at ff, we reverted the cell. The change can go back with R3 at about 8 kΩ once the temperature bench's vint search stops refining below its resolution or measures the period over more cycles.

The temperature bench now skips a refinement within 5 mV of a point already run. With it, the four-unit
cell with R3 at about 8 kΩ (the schematic of that attempt, on the present main) gives temperature_hold
margins of 0.2548 to 0.3453 V at tt, 0.0654 to 0.1819 V at ss and 0.1115 to 0.2695 V at ff, and
vtoi_int_settle reads 1.6 × 10⁻⁵, 1.4 × 10⁻⁵ and 1.7 × 10⁻⁵ mV (`signoff sim` at each corner,
schematic). What stops it now is the model. The model bench at tt refuses the converter's fit
("a converter does not fit a zero and a resonant pair"), because with a quarter of the C1 current at
the outputs the transfer up to 10 MHz no longer rises to a peak, and the linear start of the fit comes
out with a zero in the right half plane. The fit must let the zero and the pair move beyond the fitted
band before the cell can go in, and the loop bench has not been run with it. The cell therefore stays
at one unit.

The first cut had R1 at exactly a quarter of the old length (L = 32.5 µm). It gave 2.4% less span from vint = 0.4 to 1.3 V at tt in the one-path deck, because the resistor's heads do not shrink with its body. L = 31.65 µm brings the span back within 0.1% (vtoi_int_dc at tt, bands 0 and 15).

## Amplifier oscillation with the long sinks

Before the Miller compensation, the kick run of the noise bench showed the amplifiers oscillating at about 39 MHz (tt, band 6 and 7, R1 at L = 150 µm). The cycle mean of force grew from 0.044 to 0.99 mV peak to peak over 330 ns with the first sinks, and from 0.096 to 6.84 mV with the long, filtered sinks, which take away some damping of force. With the compensation the block is quiet with either. vtoi_int_settle gives a force swing of 4.9 × 10⁻⁶ mV at tt with the long, filtered sinks against 2.4 × 10⁻⁶ mV without them, and 2.7 × 10⁻⁶ mV at ss and 5.5 × 10⁻⁶ mV at ff.

**Force loops oscillate.** In the whole transistor loop the force and forcemid nodes oscillated at 30 to 35 MHz and grew to about 0.8 V peak to peak within 1 µs, even with the PFD off, and the ring period swung by about ±7%. The amplifiers then had only C1 and C2 from their outputs to vdd. The force node pole sits at a few megahertz, while the amplifier and M14 together cross unity near 30 to 45 MHz, so the force loop had −37° to −51° of phase margin and the forcemid loop −8° to −11° at tt and ss (Tian probe as above). At ff the force loop alone had margin but forcemid did not. The DC benches and the 50 ns tuning runs could not see it because the swing grows from a seed of tens of microvolts. With the old cell the vtoi_int_settle bench reads 846 mV at tt, 775 mV at ss and 684 mV at ff. A 1 µs run of the tuning chain with the ring running (vp tied to vref, vint stepped 5 mV through 1 kΩ onto 20 pF, clk loaded with 30 fF, a deck kept outside the repository) shows the same thing at tt and band 6: force swings 772 mV peak to peak from 800 ns to 1 µs with the old cell and 8.7 µV with the new one. The new cell also gives 6.0 µV at tt, band 0, and 8.6 µV at ss, 1.71 V, 27 C, band 6. We moved C1 and C2 to a Miller connection with R2 and R3 in series, which needs no extra area, and the DC figures above and the temperature bench at tt (margins 0.258, 0.324 and 0.223 V) are unchanged. A plain Miller capacitor without R2 gave only about 25° at tt and still grew in a 1 µs block transient at ss 125 C. The holdover bench, whose hold slope at vint = vmid wandered with the old cell, was not rerun.

## Circuit fault

The fault vtoi_int_comp_to_vdd (`tests/faults/vtoi_int_comp_to_vdd.patch`) puts the first compensation back into a copy of the cell: C1 from gate to vdd and C2 from gatemid to vdd, with R2 and R3 taken out. Row vtoi_int_quiet catches it at every corner. On patched copies of the schematic, vtoi_int_settle reads 980.0 mV at tt, 953.2 mV at ss and 999.5 mV at ff, where the cell reads 4.9 × 10⁻⁶, 2.7 × 10⁻⁶ and 5.5 × 10⁻⁶ mV (`signoff sim` at each corner, schematic). The force and forcemid swings both reach about 1 V.

The row only sees a loop that oscillates, not one that has merely lost margin. We tried smaller slips on copies in the same way, and each left the swing below 1 mV at tt, ss and ff: C1 at a tenth (W = 2 µm), C1 left out, only one of C1 and C2 moved to vdd, the upper plate of C1, or of both capacitors, on vdd in place of force (so R2 and the capacitor go in series from gate to vdd), and C1, or both capacitors, wired straight to the gate without R2 and R3. The last of these came closest, with 0.19 mV at ss for C1 alone and 0.56 mV at ss for both.
