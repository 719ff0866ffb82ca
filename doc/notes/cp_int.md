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
