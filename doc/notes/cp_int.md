# cp_int design notes

## Failures met while designing

**pfet_01v8_lvt at L = 0.15 um.** The first netlist stopped with "could not find a valid modelname" on the steering switches. The kit bins pfet_01v8_lvt from L = 0.35 um only, so every lvt PMOS in the pump uses 0.35 um.

**Tracking measures missing.** With a `.dc` and a `.tran` in the same deck, ngspice ran both but printed only the transient measures. The bench now steps the forced vint level (0.4, 0.85, 1.3 V) inside the transient and measures the currents late in each step.

**OTA follower error at the ends of the vint range.** The first bias put the folding sources and the bottom mirror in triode (cascode gate diodes too weak or too strong), and the follower missed vint by up to 47 mV at 0.4 V. The cascode bias diodes were resized and the folding and mirror devices widened. What remains (about 10 to 25 mV) is the pump's own UP/DN mismatch, which the OTA must absorb in hold and which needs a differential input of I_mismatch/gm. The hold switch still sees a strongly negative Vgs at that Vds, so the leakage stays at the junction level.

**Code 31 at vint = 1.3 V on the slow corner.** UP fell to 100 uA (21% low) because the 4 um lvt steering switch ate the source's headroom at 1.71 V. The steering switches were doubled (UP 8 um, DN 4 um), which brings it to 115 uA (9% low).
