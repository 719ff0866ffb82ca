# Budget bench (make budget)

The budget bench (`benches/budget.py`, `make budget`) gives the two budgets of the architecture at one
corner, tt by default. It measures the block figures as the model bench does, picks the band for
800 MHz by the search rule (f, or f + 1 where that lies closer) and takes the pump codes from the
register block. Then it runs two short transients of the whole top for power, and the noise decks
of `benches/noise_blocks.py` with `model/noise.py` for phase noise by source. The noise part is the
same code with the same band, vint and codes as the model bench's jitter line, so the two give the
same estimate at the same corner. Random jitter is an estimate from simulated sensitivities and
device noise.

## Power by block

The top is rebuilt as catwalk_top_metered, with the chain opened in place and every block on its own
0 V meter from vdd, so each block's figure is the power at its own vdd pin. The reference currents
that bias sources are booked to bias, and the tail current, which enters at the isum diode, to the
ring. The meters must add up to the top's supply current within 1%, or the bench fails.

The first version enabled the PFD 20 ns into the run with the reference at whatever phase the
divider had. Within three reference cycles the pulses pulled the ring from 800 to between 870 and
906 MHz, and the ring, d2c, divider and spine read about 10% high (10.62 mW in all). The bench now
does what the loop bench does. A 60 ns pass with the PFD off finds the divider's phase, and the
second run places the reference edge on the divider edge, so the PFD gives only its reset pulses
and the ring stays at its preset. Power is averaged over five whole reference cycles after enable.

`make budget` at tt, extracted ring, band 8, ip_code 23, ii_code 7, ring at 800.1 MHz:

| Block | mW | Allocation (mW) |
|---|---|---|
| bias | 0.180 | 0.2 |
| band DAC and converters | 1.987 | 0.9 |
| ring | 1.426 | 4.5 |
| d2c | 0.476 | 0.6 |
| pumps | 0.295 | 0.5 |
| PFD | 0.133 | 0.2 |
| divider | 0.209 | 0.8 |
| spine with its tap loads | 4.844 | 6.5 |
| logic | no figure | 0.3 |
| whole top | 9.550 | 14.5 |

The whole top agrees with the loop bench's power_mw at tt (9.548 mW, CI run of 42dc4ce), which is
taken over the last ten reference cycles of the locked run. The band DAC and both converters take
more than twice their allocation. catwalk_ctrl has no transistor netlist, so the logic had no figure
in that run. The bench now takes the logic's power from the stock flow stopped after the clock tree
(`flow/run.sh OUT cts`, typical library, vectorless activity, clk_div at 50 MHz), as the loop bench
does, and adds a line for the whole IP with the logic. The flow gave 1.15 mW there (logic notes), so
the logic takes almost four times its allocation. `make budget` has not been run again since.

## Phase noise by source

Each source's phase noise is L(f) = S_φ/2 at the ring output, from its density shaped by the loop
equations, and its jitter is that density integrated from 10 kHz to 25 MHz. `make budget` at tt on
the extracted ring, band 8, vint 0.873 V, ip_code 23, ii_code 7 (K_P/2π 1.56 MHz, ζ 1.21), is an
estimate from simulated sensitivities and device noise:

| Source | L at 0.1 MHz (dBc/Hz) | L at 1 MHz | L at 10 MHz | Jitter (ps rms) |
|---|---|---|---|---|
| vtoi_int | −92.8 | −91.0 | −103.4 | 16.09 |
| isum diode | −96.1 | −95.1 | −115.7 | 8.14 |
| vtoi_prop | −97.1 | −96.7 | −114.1 | 7.27 |
| band DAC | −92.3 | −101.2 | −120.1 | 5.24 |
| tail mirror | −102.6 | −99.6 | −116.9 | 5.12 |
| bias | −92.4 | −107.0 | −129.7 | 3.81 |
| ring stages | −112.1 | −108.6 | −125.0 | 1.86 |
| R_P and idle cp_prop | −123.2 | −114.4 | −133.2 | 0.93 |
| cp_prop pumping | −126.8 | −118.0 | −136.9 | 0.62 |
| cp_int pumping | −111.2 | −121.8 | −148.3 | 0.54 |
| PFD and divider edges | −147.9 | −147.3 | −166.5 | 0.02 |
| idle cp_int | −162.4 | −155.0 | −164.6 | 0.01 |
| total (rss), estimate | −86.6 | −88.1 | −102.5 | 21.24 |

The total equals the model bench's jitter_ps at tt (21.242 ps, CI run of 42dc4ce and `make rnm` at
tt). The bench took 19 to 21 minutes of wall time on this machine while it was shared: about 4.5
for the block figures, 9 for the two power runs and 7 for the noise decks.

## On the rebuilt tail path

`make budget` on a clean clone of 7101a08 with the stock ngspice build (FARM_NGSPICE=0), tt,
extracted ring, band 8, ip_code 24, ii_code 8, ring at 800.2 MHz, took 10.8 minutes of wall time
and 10.5 CPU minutes, beside two `make loop` runs:

| Block | mW | Allocation (mW) |
|---|---|---|
| bias | 0.218 | 0.2 |
| band DAC and converters | 2.189 | 0.9 |
| ring | 1.632 | 4.5 |
| d2c | 0.486 | 0.6 |
| pumps | 0.313 | 0.5 |
| PFD | 0.133 | 0.2 |
| divider | 0.209 | 0.8 |
| spine with its tap loads | 4.846 | 6.5 |
| logic | 1.167 | 0.3 |
| whole top from its supply | 10.024 | 14.5 |
| whole IP with the logic | 11.191 | |

The whole IP agrees with the loop bench's power_mw at tt (11.188 mW, CI run of 7101a08). The band
DAC now carries the ring's operating current, and a block's figure is the power at its own vdd pin,
so the tail current is booked to the band DAC and no longer to the ring: the two together take
3.82 mW against 5.4 mW allocated. The architecture's power budget now holds the total at 13 mW or
less at tt, which 11.19 mW meets; the logic's 1.167 mW against its 0.3 mW stays in
`signoff/pending` (logic_power).

The phase noise by source repeats the model bench's to the last digit (5.16 ps in all; noise notes,
Results): loop at band 8 with K_P/2π 1.59 MHz, ζ 1.18, bandwidth 2.65 MHz and peaking 1.17 dB on the
loop equations, and at 1 MHz L(f) of −106.1 dBc/Hz for vtoi_int, −106.2 for the isum diode, −107.7
for the tail mirror, −108.1 for the ring stages and −99.5 dBc/Hz in all. It is an estimate from
simulated sensitivities and device noise.
