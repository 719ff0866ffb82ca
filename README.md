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
whole loop locks on transistors at the typical corner. The control logic, the real-number model,
the noise script, the OpenROAD flow, the ring's layout and the planted faults are not built yet.
Everything that is not met or not built stands in `signoff/pending`, which CI prints.

## Results

RESULTS_TABLE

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

`make test` is what CI runs (`.ci/run` installs the Python packages first). The other targets that
the specification names (`make hold`, `make rnm`, `make budget`, `make ring-gds`, `make datasheet`)
stop with a message and a non-zero exit until they are built.

## The loop bench

`benches/loop.py` is the command bench `loop`. It reads the corner's model header and the netlisted
cells from signoff, and at that corner:

1. measures vmid from the bias block, then finds the band by successive approximation with short
   tuning runs (bias, band DAC, both converters, ring, d2c and divider, with vint fixed), and the vint
   that puts the ring on N × 50 MHz from the measured slope;
2. runs the whole top level for 200 ns with the PFD off and the integral pump in hold, starting
   from that vint, and measures the free-running frequency (`f_free_mhz`);
3. repeats the run with the reference edge placed 3 ns ahead of the divider edge that follows the
   free-running time, enables the PFD and releases hold, and runs 3 µs;
4. prints `lock_error_ps` (largest phase error over the last ten reference cycles), `power_mw`
   (mean supply power of the whole IP, spine and its four 150 fF tap loads included, over the last
   ten reference cycles), `settle_us` and the presets.

The reference, the PFD enable and the hold release each pass through a kit clock buffer fed from a
50 Ω source with 100 ps edges. The controller is not built yet, so its outputs are static levels in
this run: band from step 1, ip_code = 14, ii_code = 10, guard_en = guard_clr = preset = 0, and N on
n[4:0]. The power figure leaves the logic out for the same reason (budget 0.3 mW); the pending list
holds that.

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
