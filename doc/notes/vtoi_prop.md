# vtoi_prop design notes

## Input pair ran out of headroom at low vp

The first cut was a source-degenerated NMOS pair (nfet_01v8_lvt, tails and degeneration in res_high_po). With vp at vref - 0.3 V (0.55 V, or 0.5 V with vref at 0.8 V) the lvt device needs about 0.45 to 0.55 V of Vgs including body effect, so its source sits near vss and that side cuts off. The tangent-line error over +-0.3 V was 9% with the pseudo-differential form and 20 to 40% with a resistor between the sources or with current-source tails.

The pair was replaced by two flipped voltage followers. MIN1 runs at a constant 3 uA, so its Vgs is fixed and the follower loop (MFB1, MIN1, MLP1) forces deg1 to vp minus that Vgs. RD1 then carries (vp - Vgs)/RD1 and MLP1 supplies it. The vref replica does the same, and the difference of the two MLP currents plus a fixed 37.5 uA from iref is mirrored 1:2 to ip. The tangent-line error is now 3 to 6% over +-0.3 V at every corner, and the output stays positive down to vp - vref = -0.3 V.

## Mirror ratios depended on the finger count

The kit models bin on total width, so two devices with the same finger width but a different total W can run at different current densities (a W=4 nf=4 NMOS carries about 30% less per micron than W=2 nf=2 at L=2). Every ratioed mirror in this cell and in cp_prop therefore uses a 2 um finger and a total width of at least 8 um, where the density is the same for any finger count.

## Reference and copy mirror noise

At tt (band 6, schematic) vtoi_prop gave 18.0 ps of the estimate. The reference diode MREF (26 pA/√Hz at isum at 1 MHz) drove the offset sink MOFS and the follower bias MNB directly, and MOFS reaches ip doubled. The copy pair MCN1 and MCS1 added 16 pA/√Hz each, mostly flicker. We placed an RC filter between MREF and the gates of MNB and MOFS (RG, about 270 kΩ, and CG, 7.2 pF MIM, corner near 80 kHz) and moved MREF, MNB and MOFS to L = 2 µm at the same total widths, which keeps the 2 µm finger rule above. MCN1 and MCS1 went to W = 8 µm, L = 2 µm. The filter is on bias gates only, so the proportional path from vp to ip keeps its speed, and the copy node's pole moves down by about half (it was far above 28 MHz). vtoi_prop fell to 10.1 ps in the same estimate (run 2 of the noise notes).

| Figure (vtoi_prop_dc, tt, schematic) | Before | After |
|---|---|---|
| ip at vp = vref (µA) | 78.2 | 74.6 |
| g_mp (µA/V) | 230.8 | 226.1 |
| g_mp·R_P | 2.32 | 2.27 |
| tangent-line error over ±0.3 V (%) | 3.55 | 3.90 |

The longer copy pair has less channel-length modulation, so MCS1 no longer runs about 2% above MCN1. That lowers g_mp by 2% and the quiescent ip by 5%, which the loop's code choice absorbs.

## Tangent-line error at the crossings

The crossings run (see "Crossings of the ranges") puts the tangent-line error over ±0.3 V well above the 3 to 6% of the sign-off corners at three crossings, for two reasons. Both act at the ends of the vp range, so the gain near vp = vref, which sets the loop's bandwidth, is unaffected (g_mp 204 to 241 µA/V, g_mp·R_P 2.11 to 2.32).

| Crossing | Error at vref 0.80, 0.85, 0.90 V | Cause |
|---|---|---|
| ff_hot_low (ff, 1.71 V, 125 C, res low) | 12.3, 12.7, 13.0% | MCP2 out of saturation at the low end |
| ss_passives_low (ss, 1.71 V, 125 C, res low) | 7.7, 8.2, 8.7% | the same |
| ss_cold (ss, 1.71 V, −40 C, res high) | 16.6, 4.4, 3.5% | vp follower cut off at vp = 0.5 V |

**Hot with low resistors.** MCP2 copies the vref side's current into the sum node, and its drain sits at vdd less the Vsg of MSUM. At vp = vref − 0.3 V the sum node carries only 7 to 10 µA, so MSUM is in weak inversion with a Vsg of about 0.34 V when hot (sum node at 1.37 V at ff_hot_low with vref at 0.80 V). With low resistors the vref side carries the most current, so MCP2 needs the most overdrive and leaves saturation. Its current falls and ip stays above the line (19.3 µA against 10.6 µA on the tangent at ff_hot_low). A DC sweep of the cell at ff_hot_low shows deg1 still tracking vp in even steps of 84 mV, so the follower itself is linear there. The sign-off ss corner has high resistors, which keeps MCP2's overdrive small.

**Slow and cold at vref 0.80 V.** At 1.71 V the bias gives vref near 0.806 V, so the low end of the range is vp = 0.5 V. At ss and −40 C, MIN1 needs about 0.49 V of Vgs at its 3 µA, so deg1 falls to 11 mV, fold1 rises to 1.64 V and MLP1 turns off. This is the headroom fault of the first pair in a milder form, reached only by the slow transistors when cold.

Neither is mended. Both need changes to the follower and its copies (a wider MCP2 with MLP2 and MLP1 to match, or a level shift on vp and vref), which move g_mp and the cell's noise, and that is more than a small change at this stage. The loop sees these ends only while vp is far from vref, during acquisition or a large phase step, where the proportional path then gives less current than the line on the low side. No row judges the tangent-line error, so none was added to the crossings configuration.
