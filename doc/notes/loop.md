# Loop bench notes

## The whole loop on transistors is too slow for one run

The first loop bench ran the whole top level on transistors for 3.2 µs. At tt the free-running
part alone took 55 s for every 40 ns of simulated time (3590 time points, about 15 ms a point),
so the full run would take over an hour a corner. Swapping blocks for their stand-ins one at a time
showed where the time goes: with a behavioural divider the same 40 ns took 22 s, with a behavioural
ring and d2c 64 s, and without the spine 57 s. The divider's kit cells (clock buffer, decode and
counter logic around the TSPC flops) cost more per time point than every other block together.
KLU instead of the default sparse solver saved only about 10%.

We now follow the specification's fallback for a run that would pass 30 minutes a corner. The
settling run keeps bias, PFD, both pumps, both converters and the band DAC on transistors and uses a
ring fitted to the tuning runs at that corner (frequency and isum voltage against isum), a divider
with the transistor divider's measured clock-to-output delay, and a buffer for the d2c. The spine is
left out of it as a 25 fF load because it does not act on the loop. A second run puts every block on
transistors for ten reference cycles, started in lock with the reference 300 ps early, and shows the
divider's count and the sign of the correction. The power figure comes from that run. A leaner
divider would bring the whole run back within reach.

## Repeated time points broke the edge search

ngspice writes two rows at one time at some breakpoints, so the crossing search saw time that did
not increase and stopped. `measure.distinct_times` now keeps the later row of each such pair and
still refuses time that runs backwards.

## .ic beside XSPICE stand-ins

With the first all-behavioural loop, `.ic` on the integral node made ngspice 45 crash with a
segmentation fault. Small decks with the same XSPICE models and an `.ic` ran, so the cause was not
narrowed further. The behavioural integral pump forces its start voltage for the first nanosecond
instead (`vint_start`).

## No operating point at ff

At ff (1.89 V, −40 C) the transistor loop's operating point failed: gmin and source stepping both
gave up, and the transient operating point ran for 40 minutes without an answer. With a behavioural
divider, or with a behavioural ring and d2c, it converged in seconds. The TSPC flops hold dynamic
nodes that have no DC path while the d2c output sits in mid-rail at the ring's balanced operating
point, and at −40 C the junction leakage is too small to define them. The loop decks now set
`rshunt=1e12`, which converged the same deck in 26 s. A shunt of 1 TΩ puts under 2 pA on any
node, which is small against the integral node's hold budget of 4.4 nA.

## Guard latch at power-up

The first ten-cycle transistor run at tt showed no integral correction at all (vint moved by
−0.001 mV) while the settling run locked. The PFD's guard latch has no defined power-up state, and
in that run it came up set, which held both pumps off. The controller must pulse guard_clr in reset,
and the loop bench now does so for the first 5 ns. The bench prints `guard_high_v`, the highest
guard voltage after the clear in both runs.
