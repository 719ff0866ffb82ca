# cp_prop design notes

## Binary array gave 40% too much current

With the reference diode at W=5 nf=5 and the bits at W=2^k nf=2^k, code 14 gave 39.6 uA instead of 28 uA. The kit models bin on total width, so the diode and the larger bits sat in different bins. Every device of the reference and both arrays now uses 2 um fingers with a total width of 8 um or more (unit W=8 nf=4, diode W=40 nf=20, all at L=4), and code 14 gives 28.2 to 28.6 uA.

## UP current high at code 1

At code 1 the PMOS mirror (MPD, MPU) runs at 2 uA in weak inversion and its drain-induced barrier lowering made UP 17% larger than DN with L=1. Going to L=2 cut that to about 6% at code 1 and under 2% at codes 14 and 31. The PMOS steering switches were widened to W=8 at the same time so that the UP source keeps its headroom at vp = vref + 0.3 V with a 1.71 V supply.

## Code 1 at the fast, hot crossing

At ff, 1.71 V and 125 C with res and cap low (ff_hot_low), UP exceeds DN by 11.4% at code 1 and by 15.1% with vp 0.3 V below vref, against 6.1% (8.5%) at tt and 7.1% (9.9%) at ff (pump_prop, schematic, ideal 10 µA reference). We take the cause to be the one above, since at 2 µA the PMOS mirror is in weak inversion and its drain-induced barrier lowering grows when fast and hot, but no further run separated it. Codes 14 and 31 stay within 5.2% there. We left it, because the pump table gives ip_code 7 to 17 at every N and band (10 to 23 since the loop was designed again on the extracted ring), so code 1 never drives the locked loop.

A 25 ps UP lead at code 14 also leaves almost no charge at ss, 1.71 V and −40 C (0.01 fC against 0.80 to 1.05 fC at tt, ss and ff, and about 0.7 fC expected). A rerun of that crossing with vp written out shows vp back at vref within 1 ns of the pulse, so UP's switching runs about 25 ps behind DN's when slow and cold. In lock this is a static phase offset of that size, which the 100 ps lock row allows. It is left as it is.
