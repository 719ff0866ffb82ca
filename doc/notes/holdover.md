# Holdover bench

When the reference goes away the integral pump holds vint on C_I, and the ring's frequency walks off only as fast as vint leaks. The holdover bench (`benches/holdover.py`, command bench `holdover`) turns that leak into the drift that the specification limits:

drift = (dvint/dt) × (df/dvint) / f

We take it at vint 0.4 V, vmid and 1.3 V, in the band nearest 800 MHz and in the band nearest 500 MHz, and print the largest magnitude as `drift_ppm_per_us`. The plainly gated pump gets the same treatment and prints `plain_drift_ppm_per_us`. Every mismatch sample is one run of the bench.

## What one run does

1. **Band choice.** The tuning chain (bias, band DAC, both converters, ring and d2c, on transistors) runs every band at vint = vmid for 25 ns, in one ngspice process. The bands whose frequency at vmid lies nearest 800 MHz and 500 MHz are kept.
2. **Oscillator gain.** For each of those bands the chain runs at vint 0.4 and 0.45 V, vmid − 25 mV, vmid, vmid + 25 mV, 1.25 and 1.3 V, 40 ns each. The gain at a hold voltage is the frequency step over the 50 mV pair beside it, and f is the frequency at the hold voltage itself.
3. **Hold.** For each band and hold voltage a deck holds cp_int at ii_code = 31, with its own C_I, on a chain at that band. The pump's reference and vmid come from that chain's bias block, so the preset T-switch sees the real vmid on its far side. The node starts at the hold voltage with the PFD idle, and hold rises at 1 µs through a kit clock buffer from a 50 Ω source with 100 ps edges. Beside it sits the plainly gated pump: the same UP source and lvt sink with their gates tied off, a 100 µm × 100 µm cap_mim_m3_1 and its own chain as load.
4. **Slope.** A straight line is fitted to vint from 3 µs to 13 µs.

Code 31 is used because the sources' mismatch flows into the OTA in hold, and the larger it is, the larger the follower's offset across the open switch. Any code the register block sets leaks no more than that.

## Choices that are not obvious

**The rings are clamped in the hold decks.** Each chain in a hold deck has outp tied to vss and outn to vdd, so its ring stands still while bias, band DAC, converters and the ring's isum diode keep their operating point. A running ring forces 20 ps steps, and 13 µs of it would cost about 20 minutes a deck. vint only sees the vtoi_int gate, and the kit's models carry no gate tunnelling current (igcmod = igbmod = 0), so the running ring cannot change the DC current into vint. The gain runs use free-running chains.

**The window.** With the first-cut cells at ss and 125 C, the slope read from 1 to 3 µs after the hold edge already agrees with the slope from 3 to 13 µs within 0.01 µV/µs, so the OTA has taken over the sources' node long before the window opens. Over 10 µs a 0.1 nA hold current on 20 pF moves vint by 50 µV. That is five hundred times the simulator's voltage tolerance (0.1 µV), and the fit reads it to about 0.2%.

**Mismatch.** Every deck of a run uses the sample's seed, but the decks hold different circuits, so the chains of the gain runs and those of the hold decks draw their own mismatch. The gain moves little with mismatch. The hold slope is the figure that mismatch moves, and both hold decks of one voltage draw the same sample (the two bands give the same slope to the last digit, which also shows that the load's band does not change the leak).

**The 500 MHz band on the first-cut ring.** At ss and 125 C the first-cut ring runs at about 700 MHz in band 0, so the "500 MHz band" there is band 0 well above 500 MHz. The bench reports what the chain gives and will follow the temperature redesign of bias, band DAC and converters without edits.

## Results

RESULTS_TABLE
