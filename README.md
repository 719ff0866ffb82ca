# catwalk-spine

catwalk-spine is the fabric clock of a switch die's network-on-chip. It is an integer-N ring PLL in
SKY130 at 1.8 V that multiplies a 50 MHz reference by N = 10 to 16 (500 to 800 MHz) and carries the
clock across the fabric on a four-tap spine. The loop has separate proportional and integral paths,
each with its own charge pump and V-to-I converter, and the two currents are summed with a 4-bit band
current into the tail of a three-stage pseudo-differential ring. The integral pump uses the
low-off-leakage technique (Yamagishi, Ugajin and Tsukahara, "A 1-V 2.4-GHz PLL Synthesizer with a
Fully Differential Prescaler and a Low-Off-Leakage Charge Pump", Section II), so that the integral
node can hold the frequency while the reference is missing.

```
 ref ──►┌─────┐ up/dn ┌─────────┐ vp  ┌──────────┐ ip ┐
        │ PFD │──────►│ cp_prop │────►│vtoi_prop │────┤
 div ┌─►└─────┘       │ R_P C_P │     └──────────┘    │ isum  ┌──────┐ ┌─────┐  ┌───────┐
     │     │          └─────────┘                     ├──────►│ ring │►│ d2c │─►│ spine │─► tap0..tap3
     │     └─────────►┌─────────┐ vint┌──────────┐ ii │       └──────┘ └─────┘  └───────┘
     │                │ cp_int  │────►│ vtoi_int │────┤                   │
     │   hold, preset►│ OTA, C_I│     └──────────┘    │                   │
     │                └─────────┘     ┌──────────┐ ib │                   │
     │               band[3:0] ──────►│ band_dac │────┘                   │
     │                                └──────────┘                        │
     └────────────────────────── divider (÷N, TSPC) ◄────────────────────┘
 bias (beta multiplier) feeds every block
```

## Status

This is the first transistor loop. Every analog block exists as a first-cut schematic, and the
loop locks at the typical, slow and fast corners. The control logic, the real-number model,
the noise script, the OpenROAD flow, the ring's layout and the planted faults are not built yet.
Everything that is not met or not built stands in `signoff/pending`, which CI prints.

## Results

Each figure names its run and says whether it comes from the schematic, the model or an extracted
layout. Nothing is extracted yet, and the model is not built, so every figure here is from schematics
(with junction areas and estimated wire loads). Loop figures come from `make loop CORNER=tt`
(`signoff sim signoff/catwalk.toml loop --corner tt`), block figures from each block bench under
`signoff sim` at tt.

| Row | Limit | Figure at tt | Source and run |
|---|---|---|---|
| lock_typical, lock | at most 100 ps | 15.7 ps | schematic, settling run of the loop bench (ring, d2c and divider fitted) |
| power | at most 18 mW | 8.95 mW (logic not included) | schematic, ten-cycle transistor run of the loop bench |
| lock, ss and ff | at most 100 ps | 7.1 ps at ss, 20.4 ps at ff | schematic, settling runs of `make loop CORNER=ss` and `CORNER=ff` |
| power, ss and ff (not a row) | | 8.01 mW at ss, 10.16 mW at ff | schematic, ten-cycle transistor runs |
| duty | 43 to 57% | 52.1 to 54.3% over 8 samples (ss 51.6 to 54.0, ff 51.8 to 53.2) | schematic spine driven by a kit buffer chain, `spine` bench with mismatch; not yet the extracted ring and d2c |
| every other row | | not measured | pending |

![Lock transient at tt](doc/plots/lock_transient.png)

The plot is written by `doc/plots/lock_transient.py` from the phase errors of the tt loop run
(`python3 doc/plots/lock_transient.py build/signoff/loop-tt-n16/spec/loop/tt`).

The loop's own figures at tt:

| Figure | Value | Run |
|---|---|---|
| band, vint preset | 5, 0.687 V | tuning runs |
| free-running frequency after presets | 799.76 MHz | settling run, 200 ns with the PFD off |
| settling to within 100 ps | 1.12 µs | settling run, 3 ns step |
| divider count, ten transistor cycles | 16 every cycle | ten-cycle transistor run |
| phase error over the ten transistor cycles | 251 ps falling to −50 ps | ten-cycle transistor run, reference 300 ps early |
| CPU time of the loop bench | 20.6 min at tt, 20.4 min at ss, 24.0 min at ff | all runs of the bench |

Block figures at tt, from their first benches on the schematics:

| Block | Bench | Figures |
|---|---|---|
| bias | bias_op | 10.00 µA on each output (10.50 at ss, 10.06 at ff), vref and vmid 0.849 V, 199 µW |
| pfd | pfd_step | minimum UP and DN pulse 219 ps, armed guard cuts a stuck UP after 0.76 ns and a stuck DN after 0.75 ns (0.94 and 0.93 ns at ss) |
| cp_prop | pump_prop | code 14: UP 28.62 µA, DN 28.42 µA, 0.7% mismatch at vp = vref |
| cp_int | pump_int | code 10: UP 40.4 to 40.9 µA, DN 40.1 to 43.0 µA over vint 0.4 to 1.3 V. Hold leakage at most 0.10 nA at 125 C on ss and ff, against 0.67 and 2.3 nA for a plainly gated pump. Hold kick 0.08 mV |
| vtoi_prop | vtoi_prop_dc | g_mp 230.8 µA/V, 78.2 µA at vp = vref, g_mp·R_P 2.32 |
| vtoi_int | vtoi_int_dc | g_mi 50.5 µA/V, 20.0 to 65.7 µA over vint 0.4 to 1.3 V |
| band_dac | band_dac_dc | 119.6 µA at band 0, step 23.78 µA, step over g_mi 0.471 V (0.469 at ss, 0.470 at ff) |
| ring | ring_tune | 816 MHz at 360 µA, K_I 1.78 MHz/µA, +46% from −40 to 125 C at fixed isum |
| d2c | d2c_duty | duty 49.9% at 816 MHz |
| divider | divider_count | exact ratios at N = 10, 13 and 16; divides at 1.6 GHz (the highest tried) at tt, ss and ff; 117 µA at 800 MHz |
| spine | spine | 641 ps from input to tap3, 4.84 mW at 800 MHz with four 150 fF taps |

The ring's bands at tt, from tuning runs with vint at 0.4 V, vmid and 1.3 V (MHz):

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.4 V | 526 | 582 | 633 | 682 | 729 | 774 | 817 | 858 | 898 | 937 | 974 | 1011 | 1046 | 1080 | 1113 | 1146 |
| vmid | 579 | 631 | 680 | 727 | 771 | 815 | 856 | 896 | 935 | 972 | 1009 | 1044 | 1078 | 1112 | 1144 | 1176 |
| 1.3 V | 629 | 679 | 725 | 770 | 813 | 855 | 895 | 934 | 971 | 1008 | 1043 | 1078 | 1111 | 1143 | 1175 | 1206 |

The schematic bands span 526 to 1206 MHz, which misses 500 MHz at tt and will not reach 800 MHz once
the drawn ring runs at 0.45 to 0.8 of the schematic. The band DAC's range must grow before the ring
is drawn, and the range rows stay pending until then.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine (`signoff help`).
It runs the benches at the typical, slow and fast corners and holds each figure to the locked limits
in `signoff/catwalk.limits.toml`, an exact copy of the specification's locked limits. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the
pending list. The configuration is `signoff/catwalk.toml`, of kind models, since the IP's rows judge
transistor benches and a real-number model rather than a Liberty view.

## Getting started

```
make loop CORNER=tt N=16        # the transistor loop at one corner (TEMP=125 overrides the temperature)
make test                       # netlists, pytest, signoff run on every configuration, pending list
```

`make test` is what CI runs (`.ci/run` installs the Python packages first). `signoff run` runs only
the benches that a row uses (loop, spine and pfd_step). The other block benches are run while
designing, one corner at a time, with `signoff sim signoff/catwalk.toml BENCH --corner tt`. The other targets that
the specification names (`make hold`, `make rnm`, `make budget`, `make ring-gds`, `make datasheet`)
stop with a message and a non-zero exit until they are built.

## The loop bench

`benches/loop.py` is the command bench `loop`. It reads the corner's model header and the netlisted
cells from signoff. The whole loop on transistors runs about 55 s for every 40 ns at tt, so one
3.2 µs run would take over an hour a corner. The bench therefore uses the specification's two-run
procedure for a loop that would pass 30 minutes a corner (doc/notes/loop.md), and each figure
names its run.

1. Presets. vmid is read from the bias block, the band is found by successive approximation with
   50 ns tuning runs (bias, band DAC, both converters, ring and d2c on transistors, vint held), and
   the vint that puts the ring on N × 50 MHz comes from the measured slope.
2. Transistor run. Every block on transistors, spine and its four 150 fF taps included. The PFD is
   held off for 100 ns with the integral pump in hold, the free-running frequency is measured, and
   the same start is run again with the reference placed 300 ps ahead of a divider edge, the PFD
   enabled and hold released for ten reference cycles. It prints the divider's count in every cycle
   (`transistor_count_min`, `transistor_count_max`), the integral node's rise
   (`transistor_vint_change_mv`, positive is the correcting sign), the phase errors and `power_mw`
   (mean supply power of the whole IP over the last nine cycles).
3. Settling run. Bias, PFD, both pumps, both converters and the band DAC stay on transistors. The
   ring is replaced by a current-controlled oscillator fitted to the tuning runs at that corner
   (frequency and isum voltage against isum), the divider by an exact ÷N with the transistor
   divider's measured delay, the d2c by a buffer, and the spine by its 25 fF input load. The PFD is
   held off for 200 ns to measure the free-running frequency (`f_free_mhz`), then the run is repeated
   with the reference 3 ns early and continues for 3 µs. It prints `lock_error_ps` (largest phase
   error over the last ten reference cycles) and `settle_us`.

The reference, the PFD enable, the hold release and the guard clear each pass through a kit clock
buffer fed from a 50 Ω source with 100 ps edges. The controller is not built yet, so its outputs are
static levels in these runs: band from step 1, ip_code = 14, ii_code = 10, guard_en = preset = 0,
N on n[4:0], and guard_clr high for the first 5 ns, which the controller must also do in reset
because the guard latch has no power-up state. The power figure leaves the logic out (budget
0.3 mW), and the pending list holds that. The decks set `rshunt=1e12` so that the TSPC divider's
floating nodes have an operating point at ff and −40 C.

`CATWALK_BEHAVIOURAL=pfd,ring make loop` swaps named blocks for the behavioural stand-ins in
`benches/behavioural.spice`. They were used to close the loop before the transistor blocks existed,
one block at a time, and are never part of the product.

## Blocks

Each block is one xschem schematic in `cells/`, netlisted to `build/cells/NAME.spice` at build time.
The top level `top/catwalk_top.spice` wires them. The block ports are those of the plan.

| Block | Ports |
|---|---|
| bias | vdd vss en iref_cpp iref_cpi iref_vtp iref_vti iref_dac vref vmid |
| pfd | vdd vss ref div en guard_en guard_clr up upb dn dnb guard |
| cp_prop | vdd vss up upb dn dnb ip_code[4:0] iref vref vp |
| cp_int | vdd vss up upb dn dnb ii_code[4:0] hold guard preset iref vmid vint |
| vtoi_prop | vdd vss vp vref iref ip |
| vtoi_int | vdd vss vint iref ii |
| band_dac | vdd vss band[3:0] iref ib |
| ring | vdd vss isum outp outn |
| d2c | vdd vss inp inn out |
| divider | vdd vss clk n[4:0] out |
| spine | vdd vss in tap0 tap1 tap2 tap3 |

The bias block names one 10 µA output for each receiver (`iref_cpp`, `iref_cpi`, `iref_vtp`,
`iref_vti`, `iref_dac`). Each is sourced into an NMOS diode in the receiving block. The converters
and the band DAC source their currents into `isum`, the ring's diode.

| catwalk_top port | Function |
|---|---|
| vdd, vss | supply |
| ref | reference clock |
| bias_en, pfd_en, guard_en, guard_clr, preset, hold | controls from catwalk_ctrl |
| band3..band0, ip4..ip0, ii4..ii0, n4..n0 | codes from catwalk_ctrl and N |
| guard | PFD pulse guard status |
| div | divided clock |
| tap0..tap3 | spine taps |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematics and symbols, one block each (sub-schematics for repeated stages) |
| top/ | the hand-written SPICE top level |
| benches/ | ngspice block benches, the loop bench, the measurement module and the behavioural stand-ins |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | pytest tests of the measurement code |
| doc/ | design review table, design notes and plots |

`benches/` also holds `measure.py` and `behavioural.spice`, which the plan's folder list does not
name, because both serve the benches alone.

## Python packages

The scripts use numpy, scipy, control, pytest and matplotlib, all from PyPI as named.
