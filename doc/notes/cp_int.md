# cp_int design notes

The integral pump steps I_I in 2 µA per code (I_I = 2 µA × ii_code). The code DAC sets 1 µA per code into the PMOS diode, and the UP source and the lvt sink mirror it by two. The design point with the wider vtoi_int is about 20 µA (code 10), so ζ holds with a fixed I_I once g_mi follows the band current.

The hold path is unchanged. In hold the CMOS switch to vint opens, both sources stay on, and the OTA holds the sources' node at vint, so the open switch sees only the OTA's follower error. The preset path is a T-switch whose middle node is driven from the OTA output outside preset. Mode changes kick vint by far less than the 2 mV (40 fC on C_I) allowed.

## From 4 µA to 2 µA per code

The first cut mirrored the DAC current by four (code 10 gave about 40 µA). The UP source went from W = 192 µm (32 fingers) to 96 µm (16 fingers) and the sink from 48 µm (16 fingers) to 24 µm (8 fingers), both at L = 2 µm. The finger widths stay at 6 µm and 3 µm, so each output device sits in the same model bin as its diode and the ratio is exactly two. The DAC, the steering and hold switches, the OTA and C_I were left alone. The steering switches now carry half the current they were sized for, which only adds headroom at vint = 1.3 V.

| Figure (pump_int, schematic) | tt, 1.8 V, 27 C | ss, 1.71 V, 125 C | ff, 1.89 V, 125 C |
|---|---|---|---|
| code 1, UP over vint 0.4 to 1.3 V | 1.91 to 1.94 µA | 1.89 to 1.93 µA | 2.09 to 2.13 µA |
| code 1, DN | 1.93 to 2.24 µA | 1.94 to 2.16 µA | 2.14 to 2.45 µA |
| code 10, UP | 20.20 to 20.47 µA | 20.17 to 20.52 µA | 20.90 to 21.19 µA |
| code 10, DN | 20.09 to 21.56 µA | 20.18 to 21.28 µA | 18.84 to 21.31 µA |
| code 31, UP | 61.65 to 62.54 µA | 61.07 to 62.73 µA | 63.80 to 64.75 µA |
| code 31, DN | 61.02 to 64.10 µA | 60.92 to 63.70 µA | 58.99 to 64.34 µA |
| hold leakage, largest of 0.4 V, vmid and 1.3 V (code 31) | 0.004 nA | 0.080 nA | 0.100 nA |
| plainly gated pump, same points | 0.006 nA | 0.380 nA | 1.217 nA |
| kick when hold rises (vint at vmid) | −0.083 mV | −0.072 mV | −0.095 mV |

The figures come from `signoff sim signoff/catwalk.toml pump_int --corner tt`, `--corner ss` and `--corner ff --at temp=125`, with an ideal 10 µA reference and an nfet gate standing in for vtoi_int on vint. The holdover bench repeats the hold with the bias block's own reference and vmid and the tuning chain on vint, over 8 mismatch samples, and reads at most 81 pA at ss and 101 pA at ff (doc/notes/holdover.md).

## Failures met while designing

**pfet_01v8_lvt at L = 0.15 um.** The first netlist stopped with "could not find a valid modelname" on the steering switches. The kit bins pfet_01v8_lvt from L = 0.35 um only, so every lvt PMOS in the pump uses 0.35 um.

**Tracking measures missing.** With a `.dc` and a `.tran` in the same deck, ngspice ran both but printed only the transient measures. The bench now steps the forced vint level (0.4, 0.85, 1.3 V) inside the transient and measures the currents late in each step.

**OTA follower error at the ends of the vint range.** The first bias put the folding sources and the bottom mirror in triode (cascode gate diodes too weak or too strong), and the follower missed vint by up to 47 mV at 0.4 V. The cascode bias diodes were resized and the folding and mirror devices widened. What remains (about 10 to 25 mV) is the pump's own UP/DN mismatch, which the OTA must absorb in hold and which needs a differential input of I_mismatch/gm. The hold switch still sees a strongly negative Vgs at that Vds, so the leakage stays at the junction level.

**Code 31 at vint = 1.3 V on the slow corner.** UP fell to 100 uA (21% low) because the 4 um lvt steering switch ate the source's headroom at 1.71 V. The steering switches were doubled (UP 8 um, DN 4 um), which brings it to 115 uA (9% low).

## Drawn cp_int

The pump is drawn by `layout/cp_int.tcl` in Magic's Tcl (`make build/gds/cp_int.gds`), in the same way as the ring: the script paints the device layers itself, so every coordinate is in the script. It draws every device of the schematic, the OTA's included, with C_I and the dump capacitor as sky130_fd_pr__cap_mim_m3_1, and the three logic gates as instances of the kit's own sky130_fd_sc_hd layouts (nor3_1, inv_2 and inv_1, with a tapvpwrvgnd_1 beside them).

From the bottom up there are four transistor rows, the logic row, and the two capacitors.

| Row | Devices |
|---|---|
| 1, n | hold switch with its dummy and the switch to dump (M23, M21, M25), steering (M19, M20), preset (M27, M29, M31), sink M16, its diode M14, the code DAC (M1 to M11) |
| 2, p | hold switch with its dummy and the switch to dump (M24, M22, M26), steering (M17, M18), preset (M28, M30, M32), source M15, the DAC's diode M12 and its mirror M13 |
| 3, n | the OTA's n input pair (x4.M8, x4.M9), tail and bias devices, cascodes, bottom mirror |
| 4, p | the OTA's p input pair (x4.M11, x4.M12), tail and bias devices, folding sources, cascodes |
| 5 | tap, nor3_1, inv_2, inv_1 |
| top | C_I (100 × 100 µm) and the dump capacitor (30 × 30 µm) side by side |

Each device has its gates joined in a poly bar above the diffusion, and every source or drain column and every gate bar rises in metal2 to a channel of metal3 tracks above its row, one track a net. A net that reaches more than one channel joins on a metal4 spine at the left edge. Short-channel devices are drawn at a column pitch of 0.5 µm, wider than the minimum, so that each column can take its own riser. Every row has its tap strip under it (substrate taps under the n rows, n-well taps under the p rows), and the logic row is tied by the kit's tap cell. Each capacitor drops a metal4 strap from its top plate to its track in the channel above the logic, and its bottom plate (metal3) reaches its vss track through a via on a tab. Ports are labelled on their metal3 tracks.

In hold the OTA holds common at vint, and the switch leaks only as far as its two sides differ, so the drawing gives both sides the same surroundings where it can. In both switch rows the switch's vint column faces its dummy and its common column faces the switch to dump, and the OTA's input pairs sit side by side at the start of their rows. vint has the top track of every channel with vss under it, so no riser crosses it, and common runs between vss and vdd. The spines are ordered vint, vss, common and vdd from the edge. In the extraction vint couples 34.7 fF to nets other than vss and common 34.1 fF in all, and the two gate lines of the switch (isolate and isolateb, which swing in opposite directions) put 1.98 and 1.76 fF on vint. C_I's bottom plate is on vss, the quiet side, as in the schematic, so vint carries only the top plate.

signoff's DRC (the kit's KLayout deck and Magic's full rules) passed on the first drawing, and LVS after the bottom plates were connected (see below).

| Drawn cp_int (`signoff run signoff/cp_int.toml --out build/signoff/cp_int-run`, commit 24862ef) | |
|---|---|
| Size | 152.6 µm × 197.4 µm by signoff's bounding box, 30119 µm² (area row) |
| Devices | 66 after merging (with the kit cells' transistors and both capacitors), 163 extracted fingers |
| Wiring capacitance (signoff pex) | 1954 fF, of which about 0.9 pF is C_I's top plate over its own metal3 plate (vint to vss) and 0.1 pF the dump capacitor's |
| Wiring on common | 34.1 fF |
| Wiring on dump, less its 99.8 fF to vss (mostly the dump capacitor's plate) | 67.9 fF |
| Verdict | SIGNOFF PASS: drc, lvs, pex, spec (pump_hold_leak at ss and ff, 125 C), faults. The same run from a clean clone at commit 5e5c94f (after `make netlists gds`) passed with the same figures. |

The schematic's estimated wire loads (C3 on common and C4 on dump, 5 fF each, and the OTA's C1 of 2 fF on its output) are ideal capacitors, which signoff's LVS refuses. The block's own configuration is therefore held to `build/cells/drawn/cp_int.spice`, the schematic's netlist without those three, which `make netlists` writes from the list of estimated loads in the Makefile. The extraction replaces those loads with 34.1 fF on common and 67.9 fF on dump. The main configuration still simulates the schematic with its estimates, until the drawn divider can join it (divider notes, Integration into the main configuration).

### Extracted against schematic

pump_int at 125 C, at the supply of each of the configuration's corners (tt 1.8 V, ss 1.71 V, ff 1.89 V). The row is judged at ss and ff only. tt was run by hand at commit e4f5d70, on the same drawing, with `signoff sim signoff/cp_int.toml pump_int --corner tt` and again with `--schematic`, both at the row's 125 C. The extracted figures at ss and ff come from the sign-off run above, and the schematic figures from `signoff sim signoff/cp_int.toml pump_int --corner C --at temp=125 --schematic` at the same commit (the schematic without its estimated loads).

| Figure | tt, extracted | tt, schematic | ss, extracted | ss, schematic | ff, extracted | ff, schematic |
|---|---|---|---|---|---|---|
| leak_max_na (row: at most 1.7, stretch 0.57) | 0.176 nA | 0.089 nA | 0.159 nA | 0.080 nA | 0.197 nA | 0.100 nA |
| hold leakage at 0.4 V, vmid, 1.3 V (nA) | −0.170, −0.173, −0.176 | −0.082, −0.085, −0.089 | −0.153, −0.156, −0.159 | −0.074, −0.077, −0.080 | −0.189, −0.193, −0.197 | −0.091, −0.095, −0.100 |
| common less vint in hold (vmid) | −12.03 mV | −11.96 mV | −10.05 mV | −10.59 mV | −13.65 mV | −12.95 mV |
| kick when hold rises | −0.149 mV | −0.082 mV | −0.141 mV | −0.074 mV | −0.167 mV | −0.095 mV |
| code 10, UP over vint 0.4 to 1.3 V (µA) | 20.55 to 20.86 | 20.54 to 20.86 | 20.18 to 20.52 | 20.17 to 20.52 | 20.90 to 21.19 | 20.90 to 21.19 |
| code 10, DN (µA) | 20.16 to 21.69 | 20.16 to 21.69 | 20.17 to 21.26 | 20.18 to 21.28 | 18.83 to 21.32 | 18.84 to 21.31 |
| code 31, UP (µA) | 62.65 to 63.77 | 62.62 to 63.76 | 61.06 to 62.65 | 61.07 to 62.73 | 63.91 to 64.86 | 63.80 to 64.75 |
| code 31, DN (µA) | 61.29 to 64.81 | 61.24 to 64.79 | 60.85 to 63.58 | 60.92 to 63.70 | 59.09 to 64.46 | 58.99 to 64.34 |

The currents move by 0.2% at most. The extracted leakage is twice the schematic's, and almost all of that is how the extraction books the diffusion of the two dummies, whose source and drain are both vint. Magic gives each dummy's source the diffusion of the whole vint node (3.2 µm² of n diffusion and 5.7 µm² of p diffusion), while the switches and the preset devices on vint keep their own as well, so the junctions on vint are counted about 1.8 times. With only the dummies' source areas set to their own diffusion (0.64 and 1.14 µm²) in a copy of the sign-off run's deck, run again by hand with signoff's start-up file, the extracted pump leaks 0.083 nA at ss against 0.080 nA on the schematic. The row is judged on the extraction as signoff writes it, so the figures above stand, and they are pessimistic by about a factor of two.

The kick is about 0.07 mV larger on the extraction, from the remaining wiring between the gate lines and vint. It is far inside the 2 mV (40 fC on C_I) that mode changes are allowed.

### Run times

The whole sign-off run took 4 min 1 s on a shared machine, of which spec took 237 s, as ngspice ran ss and ff side by side for 208 and 230 s of analysis with the default build. The extraction, with its 335 capacitors, runs four to six times as long as the schematic, which took 45, 37 and 41 s of analysis at ss, ff and tt against 208, 230 and 171 s. Alone, with FARM_NGSPICE=0 set for the stock build, ff took 186 s of analysis. DRC took 9 s, LVS, pex and the fault 2 to 3 s each. The run from a clean clone took 4 min 32 s, with 262 and 242 s of analysis at ss and ff while the machine was busier.

### Layout fault

`tests/faults/layout_hold_switch_width.patch` draws the p-side hold switch (M22) 4 µm wide, the width of its dummy beside it, in place of 8 µm. LVS catches it ("XM22 is pfet_01v8_lvt W=8 L=0.35 in the schematic and W=4 L=0.35 in the layout"). A wrong width on a dummy would not be caught, since LVS drops devices whose source and drain are shorted.

### Capacitor bottom plates open

In the first drawing each capacitor's bottom-plate tab had no via to the metal4 strap that runs down to the vss track, and LVS reported both bottom plates as nets of their own. The tab now carries a via3 under the strap.

### Gate line beside vint kicked C_I

In the first drawing the tracks of a channel were in the order in which the row met its nets, so the isolate track lay next to vint (the dummy's two nets come first). The extraction put 16.5 fF between isolate and vint and 1.6 fF between isolateb and vint, and the kick when hold rises was +0.605 mV at ss and +0.898 mV at ff, against −0.074 and −0.095 mV on the schematic (sign-off run of signoff/cp_int.toml on that drawing, commit 1110657). The leakage was the same as now. vint now takes the top track with vss under it and common runs between vss and vdd, the two gate lines put 1.98 and 1.76 fF on vint, and the kick is −0.141 and −0.167 mV.

![Drawn cp_int](../plots/cp_int_layout.png)

The plot comes from `$PYTHON_EXE doc/plots/ring_layout.py --cell cp_int`.
