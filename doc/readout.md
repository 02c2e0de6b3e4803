# Readout

The readout carries the selected structure's output to `out`, where a tester counts its edges. Every structure's output enters the readout through its own first readout gate, a cm_nand2_1 (mux_ring_pn_inv for the pn_inv ring) whose other input is the structure's read line. The decoder makes read line C as a NOR2 of `read_en`'s inverse and the active-low select line of code C, so it is high only while `read_en` is high and `sel` holds C. While `read_en` is low, every first readout gate holds its output high whatever its structure does, and nothing in the readout switches. We measure frequency with `read_en` high, and the running and stopped ring currents with it low, so that the readout's own switching is not counted as ring energy.

Above the first gates, a tree of alternating NAND2 and NOR2 levels merges the structures. After each NAND2 and NOR2 pair every net is active low again. The banks and chains are merged first, so a ring's output passes fewer levels than a chain's or a bank's. The tree's last net is active low, and a taper of three inverters turns it onto `out`. `out` must drive a chip-level wire and a level shifter, which we take as 100 fF. A cm_inv_1 alone cannot swing that load at the fast rings' frequency, so the taper steps up by four at each stage.

| stage | instance | cell | routed wire on its output |
|---|---|---|---|
| first readout gate | mux_ring_cm_inv | mustick_cm_nand2_1 | 5.45 fF |
| tree | mux_l3_5 | mustick_cm_nand2_1 | 4.62 fF |
| tree | mux_l4_2 | mustick_cm_nor2_1 | 4.30 fF |
| tree | mux_l5_1 | mustick_cm_nand2_1 | 0.20 fF |
| tree | mux_l6_0 | mustick_cm_nor2_1 | 0.33 fF |
| taper | taper_1 | mustick_cm_inv_1 | 0.54 fF |
| taper | taper_4 | mustick_cm_inv_4 | 1.77 fF |
| taper | taper_16 | mustick_cm_inv_16 | 0.76 fF and 100 fF at `out` |

The table gives the cm_inv ring's path as an example, with the wire of each net from the routed block's SPEF (`make block` in `.ci/run` on a clean clone of source commit 0d0c8fb). Every ring's path has the same eight stages, and the last five are shared by all of them.

## The swing rule

While the selected ring runs, every readout node must reach within 10% of both rails, with its routed load and 100 fF on `out`. The readout nodes are the nets of the ring's path from its first readout gate's output to `out`, the taper's nets and `out` included. The ring's own tap is not one of them. The figure is readout_swing_pct, the largest distance of a node's extreme from its rail over the counting window, max(v_min / VDD, 1 - v_max / VDD) x 100, worst over the path's nodes. A node that overshoots a rail counts as having reached it. The specification row readout_swing holds it to at most 10% of VDD at every corner, beside readout_frequency, which holds the frequency at `out` to within 1% of the ring's own.

The rule replaced an earlier rule of the design review on stage delay, which asked every readout stage's slow edge to take at most a tenth of the shortest half-period of any ring. A later finding of the same review showed that it could not be met. The cm_inv ring's half-period was 1.85 us at tt and 192 us at ss, so a tenth is 185 ns and 19.2 us, while the first readout gate (cm_nand2_1 at 9.2 fF routed) took 0.96 us and 166 us. Meeting it would have needed a cm_inv ring of about 113 stages. A tenth is far stricter than the readout needs. What the tester needs is that each node swings fully in every cycle, so that the next gate switches fully and `out` toggles once per ring period. A stage can take a fifth or a third of the half-period and still do that, and in sub-threshold logic it is the slow tail of an edge, not its mid-supply delay, that decides whether a node reaches its rail. Uneven rise and fall delays narrow a pulse as it passes a chain of like stages, but the NAND2 and NOR2 levels alternate, so most of that narrowing cancels. The stage delays are still printed as report lines, beside the ring's half-period at its tap, because they show where the readout is slowest.

## The bench

The readout bench (mustick/benches/readout, run by signoff once per corner) builds a reduced deck for each ring: the ring, its readout path to `out` and every gate on those nets, with each other input held by a source at the level that the ring's code gives (`read_en` high). Every net carries its routed capacitance from the block's SPEF, and `out` carries 100 fF more. The deck runs for 13 periods that the corner's Liberty predicts, and the bench counts the last 5. Over those it measures the frequency at `out` against the tap's (readout_error_pct), each readout node's extremes (readout_swing_pct), the tap's half-period, and each readout stage's delay from its input's mid-supply crossing to its output's next opposite crossing, for both edges, the longest over the counting window. A stage whose output misses an edge of its input counts as the slowest.

The NOR2 rings need the long settling time. Their enable releases every stage at once, so several waves run round the ring until they merge, and in one routed block that took 3.3 predicted periods at ss and 4.2 at tt. A counted tap period that lies more than 2% from their mean therefore fails the deck, because the ring has not settled to one wave. The whole-macro run selects the fastest ring (so far always an inverter ring, whose enable stage launches a single wave) through the real decoder, counts its periods after the first, and probes its readout path as well, so it gives one more readout_error_pct and readout_swing_pct beside readout_deselected_pct. The bench writes a table of the rings into its run folder (readout/readout.md).

When a ring fails the swing rule, `python -m mustick.benches.readout.lengths` finds the smallest odd ring length that meets it with a stated margin. It rebuilds the macro with that many stages in the named ring and runs that ring's reduced deck alone, as the bench does. The readout path keeps its routed loads, the new tap takes the routed tap's load, and every other ring net takes the least routed load among that ring's nets, so a longer ring is never estimated slower than it would be routed. At the routed length its deck is the bench's own.

## Results

The figures below are from `signoff run signoff/mustick.toml` in `.ci/run` on a clean clone of source commit 0d0c8fb, held to 2 cores, and from the table that the bench wrote into its run folder. The limits are 10% of VDD for the swing and 1% for the error at `out`. A worst swing distance of 0% means that every readout node reached or overshot both rails, and the node named in the bench's table is then the one that overshot least. At tt_025C_0v40 each ring's reduced deck gives these figures.

| ring | stages | half-period at its tap | slowest readout stage | its delay | worst swing distance | error at out |
|---|---|---|---|---|---|---|
| ring_pn_inv | 11 | 7.942 us | mux_ring_pn_inv | 1.218 us (rising input) | 0% | 0.00000047% |
| ring_pn_nand2 | 11 | 33.55 us | mux_ring_pn_nand2 | 3.934 us (rising input) | 0% | 0.0025% |
| ring_pn_nor2 | 11 | 17.88 us | mux_ring_pn_nor2 | 2.300 us (rising input) | 0% | 0.00038% |
| ring_cm_inv | 21 | 3.518 us | mux_l3_5 | 896 ns (rising input) | 0% | 0.0039% |
| ring_cm_nand2 | 11 | 5.040 us | mux_ring_cm_nand2 | 694.9 ns (falling input) | 0% | 0.00010% |
| ring_cm_nor2 | 11 | 3.356 us | mux_ring_cm_nor2 | 586 ns (falling input) | 0% | 0.0012% |
| ring_cm_inv_4 | 23 | 3.276 us | mux_l3_7 | 489.7 ns (rising input) | 0% | 0.000061% |
| ring_cm_inv_16 | 21 | 3.428 us | mux_l3_7 | 466.2 ns (falling input) | 0% | 0.00043% |

At ss_n40C_0v40 they give these.

| ring | stages | half-period at its tap | slowest readout stage | its delay | worst swing distance | error at out |
|---|---|---|---|---|---|---|
| ring_pn_inv | 11 | 1.319 ms | mux_ring_pn_inv | 180 us (rising input) | 0% | 0.00074% |
| ring_pn_nand2 | 11 | 10.40 ms | mux_ring_pn_nand2 | 993.3 us (rising input) | 0% | 0.061% |
| ring_pn_nor2 | 11 | 3.526 ms | mux_ring_pn_nor2 | 421.1 us (rising input) | 0% | 0.0068% |
| ring_cm_inv | 21 | 441.9 us | mux_l3_5 | 133 us (falling input) | 0% | 0.0026% |
| ring_cm_nand2 | 11 | 747.2 us | mux_ring_cm_nand2 | 110.4 us (falling input) | 0% | 0.00000028% |
| ring_cm_nor2 | 11 | 494.4 us | mux_ring_cm_nor2 | 95.66 us (falling input) | 0% | 0.00015% |
| ring_cm_inv_4 | 23 | 419.8 us | mux_ring_cm_inv_4 | 81.53 us (falling input) | 0% | 0.0028% |
| ring_cm_inv_16 | 21 | 443.4 us | mux_l3_7 | 67.72 us (falling input) | 0% | 0.000011% |

The whole-macro run selects the cm_inv_4 ring, the fastest that Liberty predicts at both corners.

| whole-macro run | tt_025C_0v40 | ss_n40C_0v40 |
|---|---|---|
| window | 37.9 us, 6.01 of its periods | 5.617 ms, 7 of its periods |
| slowest single edge | 5.567 us | 1.867 ms |
| largest step | 31.53 ns | 4.014 us |
| error at out | 0.0012% | 0.0014% |
| worst swing distance on its path | 0% | 0% |
| farthest deselected ring net from its stopped level | 0.30% of VDD (ring_pn_inv_n01) | 0.050% of VDD (ring_pn_inv_n01) |
| run time on 2 cores | 188.0 s | 326.6 s |

The slowest edge at both corners is the falling input of ring_pn_nand2_s10, the NAND2 ring's tap stage with the readout's first gate on it, so at ss the window holds three of those edges rather than the selected ring's periods. The slowest readout stage takes at most 30% of its ring's half-period (mux_l3_5 behind the cm_inv ring at ss, 133 us of 441.9 us), and every readout node still swings fully. A stage-delay rule of a tenth would have failed every CMOS ring.

## Ring lengths

Every ring has at least 11 stages, and only the three fast CMOS inverter rings need more. We took each count as the least that left every readout node of that ring at 0% at both corners on the block routed with it, and the search below shows why a margin of a few stages was kept. The reduced decks were run on routed blocks of the tree of source commit 9a32a64 and its successors, by `signoff sim signoff/mustick.toml readout --corner CORNER --out ...` and by `python -m mustick.benches.readout.lengths --ring RING --least N --most N` with the header and extracted cells that `signoff sim` wrote for each corner.

| block routed with the counts (cm_inv, cm_inv_4, cm_inv_16) | worst swing distance at ss, cm_inv ring | cm_inv_4 ring | cm_inv_16 ring |
|---|---|---|---|
| 11, 11, 11 (source commit 3f0146b, before the cm_inv_16 ring took its cm_inv_4) | 16.0% (mux_l4_2) | 0% | not run |
| 17, 11, 11 (source commit 9a32a64) | 0.55% (mux_l6_0) | 100% (`out` stuck) | 100% (`out` stuck) |
| 17, 23, 21 (a tree between 9a32a64 and 0d0c8fb) | 23.3% (mux_l4_2) | 0% | 0% |
| 21, 23, 21 (source commit 0d0c8fb) | 0% | 0% | 0% |

At tt every ring passed at 0% in the last two blocks, while on the block of 9a32a64 the cm_inv_4 ring read 100% and the cm_inv_16 ring 10.7%. The driver rings fail at their least length because their enable stage, a cm_nand2_1 driving a driver's input, falls slowly, so the tap spends much less than half the period high (165 us of 504 us for the cm_inv_4 ring at ss on the block of 9a32a64) and the narrow pulse dies in the tree. The length search on that block (`--least 13 --most 25` at ss) gave 23 stages for the cm_inv_4 ring (15.2% at 19 and 9.39% at 21) and 19 for the cm_inv_16 ring (10.1%, so we took 21).

The counts depend on the route. The swing at ss is decided more by the wire on a ring's first two readout nets than by the ring's length, and those nets moved from 3.0 and 2.1 fF to 8.72 and 6.81 fF between routes of the cm_inv ring's readout when other rows changed. That is how 17 stages passed on one block and failed on the next, and why the bench's earlier routes of the cm_inv ring alone at 13 and 15 stages read 100% and at 19 stages 13.5%. The counts must therefore be rechecked with the readout bench whenever the macro's rows change, as they will when the XOR2 and TH22 structures join. Placing the readout tree next to the first readout gates, so that those nets stay short, would make the counts far less sensitive.
