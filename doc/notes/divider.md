# divider design notes

The divider counts the ring's clock (from d2c) down by N = 10 to 16. The clock passes a clkbuf_4 (clkb) into a divide-by-2/3 prescaler, two TSPC flops (x3, x4) and an a21oi, which divides by 3 while mc is high and by 2 otherwise. The prescaler's output, through a clkbuf_2 (pclk), clocks a three-bit down counter of three more TSPC flops (x17 to x19). Its terminal count reloads the counter from n and, when n[0] is set, raises mc to swallow one extra input cycle. A sixth TSPC flop (x21) on clkb retimes the terminal count, since the decoded count can glitch, and a buf_2 drives out. Each TSPC flop (divider_tspc) is a p-latch and an n-latch of two stages each, neither precharged, followed by two inverters.

## Drawn divider

The divider is drawn by `layout/divider.tcl` in Magic's Tcl (`make build/gds/divider.gds`), in the way of the ring. The script paints the six flops itself and places the sixteen kit cells as instances of the kit's own layouts (sky130_fd_sc_hd, read from the kit's mag folder), and every wire between them is drawn by hand.

The block has three rows. The bottom row holds the prescaler flops x3 and x4 and the retiming flop x21, the three flops on clkb. The middle row holds the kit cells, from the left x1 (clkbuf_4), x2 (a21oi), x20, x5 (clkbuf_2), then the counter's logic and x6 to x8, and x22 (buf_2) at the right, with kit tap cells at both ends and in the middle. The counter flops x17 to x19 sit in the top row.

A flop is six stages in a line, 8.4 µm in all and 5.1 µm high. Each stage is a p strip over an n strip with vertical poly at a 0.48 µm pitch, in the order of the chain: two p-latch stages (clock on the p stack), two n-latch stages (clock on the n stack) and the two inverters. The input gate crosses both strips and has its contact in the 0.7 µm gap between them, over the stage's supply column. Each stage's output crosses the gap on li and runs on li straight to the next stage's input contact, so every node inside a flop is li and poly only, and stages of one kind are drawn alike. The clock gates have their contacts outside the strips, above the p-latch and below the n-latch. A metal1 track joins each pair, and a metal1 spine between the latches joins the two tracks. The supplies leave each stage on li to the tap strips along the row's edges.

Between the cells, each pin has a contact and a via1 on the pin itself and a metal2 stub to its net's metal3 track, which runs along the block only between the stubs that it meets. The four tracks of the prescaler lie 1.2 µm apart, and clkb runs level with the flops' clock vias, so its stubs there have no length (see the failure below). The rows' rails run on to two metal2 straps at the right edge, one for vdd and one for vss.

The clock input clk enters on metal3 at the left edge, 3.9 µm above the bottom, next to the clkbuf_4. The divider must therefore be placed with its left side facing d2c.

| Port | Layer | Place |
|---|---|---|
| clk | metal3 | left edge, y = 3.885 µm |
| out | metal3 | over x22, y = 3.885 µm |
| n[0], n[1], n[2], n[4] | metal3 | on their tracks over the kit row |
| n[3] | metal3 | a short piece at the top right, since the schematic leaves n[3] unconnected |
| vdd, vss | metal2 | the straps at the right edge |

The schematic had two estimated wire loads, C1 on clkb and C2 on pclk (4 fF each). signoff's LVS refuses such ideal elements, and the extraction takes their place, so the divider's own configuration holds the layout to a netlist without them (build/cells/drawn/divider.spice), which `make netlists` writes from the schematic's own by dropping the instances that ESTIMATED_LOADS_divider names in the Makefile. The main configuration still simulates the schematic with both estimates (Integration, below).

![Drawn divider](../plots/divider_layout.png)

### Figures

The sign-off run is `signoff run signoff/divider.toml` at commit 96c24ae (SIGNOFF PASS, 9 min 28 s with the three corners side by side). The same command at commit 0a99eb4 gave SIGNOFF PASS with the same figures in 11 min 47 s on a busier machine. The schematic runs are `signoff sim signoff/divider.toml divider_count --corner C --schematic` at the same commit, on the schematic less C1 and C2. Later commits changed only comments, the notes, and the condition under which the Makefile writes the netlist for LVS.

| Drawn divider (commit 96c24ae) | |
|---|---|
| Size | 36.1 µm × 15.0 µm, 542.4 µm² by signoff's bounding box |
| Devices | 193 (96 in the six flops, the rest in the sixteen kit cells), LVS unique match |
| Wiring capacitance (signoff pex) | 146.8 fF; the nets below include their coupling to other nets |
| clkb, pclk | 10.6 fF, 12.5 fF (the schematic estimated 4 fF each) |
| pre_d, pre, pre_late | 2.5 fF, 4.1 fF, 4.1 fF |
| terminal, mc | 7.8 fF, 3.5 fF |
| Flop nodes (x, y, z, qd, qb) | 0.65 to 0.81 fF each; the nodes inside a stack 0.02 to 0.05 fF |

divider_count, extracted against schematic:

| Corner | divider_reach (at least 1600 MHz) | delay_ps | idd_ua | high_cycles | Analysis time |
|---|---|---|---|---|---|
| tt, extracted / schematic | 1600 / 1600 MHz | 451.5 / 335.0 | 168.7 / 107.9 | 0.98 / 1.98 | 537 / 425 s |
| ss, extracted / schematic | 1600 / 1600 MHz | 625.1 / 461.5 | 163.0 / 105.1 | 0.98 / 1.97 | 517 / 403 s |
| ff, extracted / schematic | 1600 / 1600 MHz | 350.0 / 262.5 | 175.2 / 111.6 | 1.97 / 1.97 | 561 / 429 s |

The bench tries no frequency above 1600 MHz, so its figure can't show the margin. Our own short deck (the bench's 1.6 GHz divider with its PFD load at other input frequencies, 48 ns, on the netlists of the runs above) found the following highest frequencies at which the divider still divides by 16:

| Corner | Extracted | Schematic |
|---|---|---|
| tt | 2000 MHz (17.6 at 2200) | 2600 MHz or more |
| ss | 1600 MHz (24 at 1650 and 1700) | 2200 MHz (24 at 2400) |
| ff | 2600 MHz or more | 2600 MHz or more |

The frequencies tried were 1650 (extracted only), 1700, 1800, 2000, 2200, 2400 and 2600 MHz, and the figure in brackets is the mean ratio over two output periods at the first one missed. Each deck ran one or seven dividers and took 15 s to 4 min. The extracted divider reaches about three quarters of the bare schematic's top frequency at ss, so its margin over the row at ss is under 3%, and the ring that it follows reaches only 1039 MHz there (ring notes).

The extracted divider draws about 55% more supply current than the bare schematic, which is the wiring it charges. Out stays high for one input cycle on the extracted divider at tt and ss, and for two on the schematic and on the extracted divider at ff (high_cycles, N = 16 at 800 MHz). We have not traced where the retiming flop first sees the terminal count in each case. The ratios are exact either way, and the PFD takes the rising edge only.

The schematic with its estimated loads (C1 and C2 in place) divided at 1600 MHz at ss as well, with delay_ps 476.6, idd_ua 113.4 and 496 s of analysis (`signoff sim ... --corner ss --schematic` at commit ba3241a with this configuration, before the Makefile rule).

## Coupling between the prescaler's tracks

On the first drawing the extracted divider divided correctly only up to 1300 MHz at ss (ratio 23.0 instead of 16 at 1600 MHz, from the ss run of `signoff run signoff/divider.toml` at commit 6a7d8dd, 684 s of analysis). The prescaler's tracks then lay 0.7 µm apart in the order pre_d (with terminal), clkb, pre_late, pre and mc, and pex gave clkb 11.6 fF, pre 4.7 fF, pre_late 4.8 fF and pre_d 2.6 fF of wiring. A good part of each was coupling to the neighbouring tracks, for example 1.55 fF between clkb and terminal, 1.38 fF between clkb and pre_late and 0.64 fF between pre and mc.

We looked for the net that mattered with our own deck (the bench's 1.6 GHz divider with its PFD load alone, 48 ns, ss), on copies of the extraction with some capacitors scaled. Each run took about 13 s.

| Change to the extraction | Ratio at 1600 MHz | at 1800 MHz |
|---|---|---|
| none | 23.0 | |
| pre's wiring removed | 16 | 16 |
| pre_d's wiring removed | 16 | miscounts |
| clkb's wiring removed | 16 | 24 |
| clkb's wiring halved | 16 | 24 |
| wiring of the flop nodes of x3 and x4 removed | 16 | 24 |
| pre_d's wiring × 1.5 | miscounts | 24 |
| coupling among the prescaler's nets × 0.4 | 16 (and 16 at 1700 MHz) | |

The divider has little room at ss, and the a21oi's output pre_d is the most sensitive node, since a kit cell of drive 1 drives it. We moved mc and the two kill nets off the prescaler's tracks (mc and kill0 now run above the counter row, kill1 above them), put x20 beside the a21oi so that mc stays short, and spread the remaining four tracks to 1.2 µm with clkb level with the flops' clock vias. The short deck then gave 16 at 1600 MHz and 24 at 1700 MHz at ss, and 16 at 1600 and 2000 MHz at tt and ff.

A shorter loop would need flops whose d and q sit at the same end. In a flop drawn in a line, q is 7.8 µm from d, so the three nets of the prescaler's loop (pre_d, pre and pre_late) must together span about twice the flop's length. A folded flop would need a metal2 crossing of the tap strip on one of its inner nodes, and we did not try it.

## Drawing slips found by the checks

- The first drawing failed DRC in four ways. Two stubs of one net closer than 0.6 µm (clkb at x1 and x3, count2 at x16 and x19) broke metal2 and via2 spacing, so such stubs now share one via2 and are joined on metal2. Metal2 stubs of 0.26 µm under 0.28 µm via2 cuts broke the via2 enclosure, so each via2 has its own 0.28 µm pad. Tracks of one stub broke the metal3 area rule, so every track is at least 0.75 µm long. The counter row stood 0.58 µm above the kit row and broke psdm spacing, so it moved up 0.4 µm.
- The flop rows' tap strips and rails were first drawn three times too long, since the script took the row's length from its list of nets (three a flop) as if it held one entry a flop. DRC and LVS passed, and the area read 1106.8 µm² until it was found on the layout plot.
- LVS refused the schematic's two estimated wire loads as ideal elements (see above).

## With the main configuration

The main configuration still simulates the schematic with its two estimates. Once it names this layout, the loop bench's hold on the flops' q outputs (`.ic` at the operating point, see the loop notes) finds no flops, because the bench looks for subcircuits with clk, d and q ports inside the divider and the extraction is flat. The q nets are then top nets of the divider (pre, pre_late, count0, count1, count2 and out_q), so the hold has to name them there, or the loop decks lose the hold and the operating point can fall back as it did before.

## Run times

The divider_count deck holds seven dividers in one 100 ns transient at a 10 ps step. On the extracted divider it took 537, 517 and 561 s of analysis at tt, ss and ff (the three side by side in the sign-off run), and on the bare schematic 425, 403 and 429 s, with the default ngspice build. The first drawing took 684 s at ss. The block's own checks (DRC with both decks, LVS, pex) take about 6 s, and `signoff run signoff/divider.toml --only drc,lvs` served for every drawing step.

## Integration into the main configuration

With C1 and C2 taken out of the schematic and the main configuration naming the drawn divider and cp_int, the CI run of commit 4bcfd83 (branch work, not on main) did not pass. The loop bench's retune run at tt stopped with "divider counts around the change of N to 16: 15 16 16 17 16", a cycle of 17 that the bench refuses, while the locked, step and settling runs at tt met their rows (lock_error 33.91 ps, agreement 1.83%) and ss gave step_difference_pct 6.39% against 4.41% with the schematic divider. The extraction is flat, so `divider_state_nodes` in `benches/runner.py`, which finds the flops by their clk, d and q ports, found none and the operating point no longer held the flops' outputs low. We have not traced whether that or the extracted divider's longer delay (451.5 against 335.0 ps at tt) put the change of N in the window where the divider mixes the old and the new N. In the same run, divider_count did not finish within its 30 minutes at tt on the stock build beside the main configuration, and now has 90. The main configuration keeps the schematic divider until the retune run is mended (signoff/pending, drawn_blocks_in_loop).
