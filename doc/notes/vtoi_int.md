# vtoi_int design notes

## Quiescent sinks multiplied into isum

The unit M14 carries the quiescent sink current of M17 plus (vint − vmid)/R1, and the output devices copy it 7 times at band 0 and up to 22 times at band 15. Every bit of noise on M17's current therefore reaches isum multiplied by that ratio. At tt (band 6, schematic) M16 and M17 each put 42 pA/√Hz into isum at 1 MHz, and vtoi_int was the largest source of the estimate at 29.0 ps.

We placed an RC filter between the diode M16 and the gates of M17 and M18 (R2, res_high_po of about 270 kΩ, and C4, 7.2 pF MIM, corner near 80 kHz). This keeps M16 and the band DAC's iq_vti noise off the sinks. We also made M16 to M18 longer (W = 6 µm, L = 4 µm from W = 8 µm, L = 2 µm), which lowers their g_m/I and their flicker. M17 at vint = 0.4 V still has its drain above its saturation voltage (vtoi_int_dc at tt holds its linearity). vtoi_int then fell to 17.7 ps in the same estimate (run 3 in the noise notes).

| Figure (vtoi_int_dc, tt, schematic) | Before | After |
|---|---|---|
| g_mi at band 0, band 15 (µA/V) | 104.7, 328.4 | 101.5, 318.4 |
| ii at vmid, band 0 and band 15 (µA) | 98.2, 307.9 | 97.1, 304.5 |
| reach at band 0, band 15 | 0.274, 0.252 | 0.275, 0.248 |
| linearity (%) | 0.91 | 0.89 |

What remains is M17's own noise (31 pA/√Hz at isum at 1 MHz, 70% of it thermal) and M14 (16 pA/√Hz). Both are multiplied by the output ratio, so the next gain lies in a smaller ratio with more current in the unit, or in source degeneration of the sinks where vint = 0.4 V leaves room.
