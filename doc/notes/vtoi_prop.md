# vtoi_prop design notes

## Input pair ran out of headroom at low vp

The first cut was a source-degenerated NMOS pair (nfet_01v8_lvt, tails and degeneration in res_high_po). With vp at vref - 0.3 V (0.55 V, or 0.5 V with vref at 0.8 V) the lvt device needs about 0.45 to 0.55 V of Vgs including body effect, so its source sits near vss and that side cuts off. The tangent-line error over +-0.3 V was 9% with the pseudo-differential form and 20 to 40% with a resistor between the sources or with current-source tails.

The pair was replaced by two flipped voltage followers. MIN1 runs at a constant 3 uA, so its Vgs is fixed and the follower loop (MFB1, MIN1, MLP1) forces deg1 to vp minus that Vgs. RD1 then carries (vp - Vgs)/RD1 and MLP1 supplies it. The vref replica does the same, and the difference of the two MLP currents plus a fixed 37.5 uA from iref is mirrored 1:2 to ip. The tangent-line error is now 3 to 6% over +-0.3 V at every corner, and the output stays positive down to vp - vref = -0.3 V.

## Mirror ratios depended on the finger count

The kit models bin on total width, so two devices with the same finger width but a different total W can run at different current densities (a W=4 nf=4 NMOS carries about 30% less per micron than W=2 nf=2 at L=2). Every ratioed mirror in this cell and in cp_prop therefore uses a 2 um finger and a total width of at least 8 um, where the density is the same for any finger count.
