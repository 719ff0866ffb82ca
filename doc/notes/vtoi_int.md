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

## Figures

From `signoff sim signoff/catwalk.toml vtoi_int_dc --corner tt` (schematic, bias, band_dac, vtoi_prop and vtoi_int as the chain wires them, ring diode as load, 27 C):

| Figure | Band 0 | Band 15 |
|---|---|---|
| I_sum at vmid | 171.7 µA | 586.6 µA |
| g_mi at vmid | 104.7 µA/V | 328.4 µA/V |
| g_mi · 0.45 V / I_sum | 0.274 | 0.252 |
| I_sum fall from vmid to 0.4 V | 27.5% | 25.2% |
| I_sum rise from vmid to 1.3 V | 28.3% | 26.0% |
| span over the band step | 3.46 steps | 10.9 steps |

## Failures met

**Force above vint when hot.** At 125 C and vint = 0.4 V, the amplifier tail sits only about 0.37 V above vint, and the reference unit must carry as little as iq − 0.45 V/R1, which needs a gate above the tail. The amplifier output then runs into its tail and force stays above vint. With the first unit (W = 8 µm, R1 at L = 125 µm) the error was 88 mV at tt. We narrowed the unit to W = 6 µm and lengthened R1 to 150 µm, which leaves more current at the low end, and the error fell to 56 mV at tt 125 C (5 mV at ss 125 C at 1.71 V). R1 later went back to 130 µm for more reach, with iq raised to 9/8 of a unit to keep the low-end current. It only shortens the downward reach at the hot end, where the reach in percent is largest because the tail current is smallest. A wider amplifier tail or a level shift would remove it.
