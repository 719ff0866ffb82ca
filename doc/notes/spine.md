# Spine bench

The spine bench (`benches/spine.py`, command bench `spine`) drives the four-tap spine from the tuning chain's ring and d2c, so the duty cycle at the far tap includes the d2c's own error and its edges. Each run is one mismatch sample.

1. The chain runs every band at vint = vmid for 20 ns, and the bands nearest 800 MHz and 500 MHz are kept.
2. One deck holds two chains at those bands, with vint at vmid, each driving its own spine. Each tap carries 150 fF, the spine input carries another 10 fF for the divider's clock input, and each spine has its own supply so that its power can be read.
3. After 15 ns, the duty cycle at tap3 and at the spine input is averaged over the whole cycles up to 40 ns.

Both far-tap duty cycles are printed as `duty_pct`, so the duty row judges each of them. `power_mw` is the spine's power with its four loads at the band near 800 MHz, from its own supply over whole cycles.

| Figure | Meaning |
|---|---|
| duty_pct | far-tap duty cycle, printed once for each band |
| duty_800_pct, duty_500_pct | the same, by band |
| duty_in_800_pct, duty_in_500_pct | duty cycle at the spine input (d2c output) |
| f_800_mhz, f_500_mhz | far-tap frequency |
| power_mw | spine and its tap loads at the band near 800 MHz |

The chains of the band choice and of the spine deck draw their own mismatch, since they are separate decks. So the ring in the spine deck can sit a few percent off the frequency that the band choice saw, which is still a band near the target.

## Results

RESULTS_TABLE
