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
