# Readout

The readout carries the selected structure's output to `out`, where a tester counts its edges. Every structure's output enters the readout through its own first readout gate, a cm_nand2_1 (mux_ring_pn_inv for the pn_inv ring) whose other input is the structure's read line. The decoder makes read line C as a NOR2 of `read_en`'s inverse and the active-low select line of code C, so it is high only while `read_en` is high and `sel` holds C. While `read_en` is low, every first readout gate holds its output high whatever its structure does, and nothing in the readout switches. We measure frequency with `read_en` high, and the running and stopped ring currents with it low, so that the readout's own switching is not counted as ring energy.

Above the first gates, a tree of alternating NAND2 and NOR2 levels merges the structures. After each NAND2 and NOR2 pair every net is active low again. The banks and chains are merged first, so a ring's output passes fewer levels than a chain's or a bank's. The tree's last net is active low, and a taper of three inverters turns it onto `out`. `out` must drive a chip-level wire and a level shifter, which we take as 100 fF. A cm_inv_1 alone cannot swing that load at the fast rings' frequency, so the taper steps up by four at each stage.

| stage | instance | cell | routed wire on its output |
|---|---|---|---|
| first readout gate | mux_ring_cm_inv | mustick_cm_nand2_1 | 3.0 fF |
| tree | mux_l3_5 | mustick_cm_nand2_1 | 2.1 fF |
| tree | mux_l4_2 | mustick_cm_nor2_1 | 4.9 fF |
| tree | mux_l5_1 | mustick_cm_nand2_1 | 1.0 fF |
| tree | mux_l6_0 | mustick_cm_nor2_1 | 0.6 fF |
| taper | taper_1 | mustick_cm_inv_1 | 0.6 fF |
| taper | taper_4 | mustick_cm_inv_4 | 1.8 fF |
| taper | taper_16 | mustick_cm_inv_16 | 1.7 fF and 100 fF at `out` |

The table gives the cm_inv ring's path as an example, with the wire of each net from the routed block's SPEF (`make JOBS=2 block` on the sources of 3f0146b). Every ring's path has the same eight stages, and the last five are shared by all of them.

## The swing rule

While the selected ring runs, every readout node must reach within 10% of both rails, with its routed load and 100 fF on `out`. The readout nodes are the nets of the ring's path from its first readout gate's output to `out`, the taper's nets and `out` included. The ring's own tap is not one of them. The figure is readout_swing_pct, the largest distance of a node's extreme from its rail over the counting window, max(v_min / VDD, 1 - v_max / VDD) x 100, worst over the path's nodes. A node that overshoots a rail counts as having reached it. The specification row readout_swing holds it to at most 10% of VDD at every corner, beside readout_frequency, which holds the frequency at `out` to within 1% of the ring's own.

The rule replaced a rule on stage delay (DR-12), which asked every readout stage's slow edge to take at most a tenth of the shortest half-period of any ring. That rule could not be met (DR-16). The cm_inv ring's half-period was 1.85 us at tt and 192 us at ss, so a tenth is 185 ns and 19.2 us, while the first readout gate (cm_nand2_1 at 9.2 fF routed) took 0.96 us and 166 us. Meeting it would have needed a cm_inv ring of about 113 stages. A tenth is far stricter than the readout needs. What the tester needs is that each node swings fully in every cycle, so that the next gate switches fully and `out` toggles once per ring period. A stage can take a fifth or a third of the half-period and still do that, and in sub-threshold logic it is the slow tail of an edge, not its mid-supply delay, that decides whether a node reaches its rail. Uneven rise and fall delays narrow a pulse as it passes a chain of like stages, but the NAND2 and NOR2 levels alternate, so most of that narrowing cancels. The stage delays are still printed as report lines, beside the ring's half-period at its tap, because they show where the readout is slowest.

## The bench

The readout bench (mustick/benches/readout, run by signoff once per corner) builds a reduced deck for each ring: the ring, its readout path to `out` and every gate on those nets, with each other input held by a source at the level that the ring's code gives (`read_en` high). Every net carries its routed capacitance from the block's SPEF, and `out` carries 100 fF more. The deck runs for 13 periods that the corner's Liberty predicts, and the bench counts the last 5. Over those it measures the frequency at `out` against the tap's (readout_error_pct), each readout node's extremes (readout_swing_pct), the tap's half-period, and each readout stage's delay from its input's mid-supply crossing to its output's next opposite crossing, for both edges, the longest over the counting window. A stage whose output misses an edge of its input counts as the slowest.

The NOR2 rings need the long settling time. Their enable releases every stage at once, so several waves run round the ring until they merge, and in one routed block that took 3.3 predicted periods at ss and 4.2 at tt. A counted tap period that lies more than 2% from their mean therefore fails the deck, because the ring has not settled to one wave. The whole-macro run selects the fastest ring (so far always an inverter ring, whose enable stage launches a single wave) through the real decoder, counts its periods after the first, and probes its readout path as well, so it gives one more readout_error_pct and readout_swing_pct beside readout_deselected_pct. The bench writes a table of the rings into its run folder (readout/readout.md).

When a ring fails the swing rule, `python -m mustick.benches.readout.lengths` finds the smallest odd ring length that meets it with a stated margin. It rebuilds the macro with that many stages in the named ring and runs that ring's reduced deck alone, as the bench does. The readout path keeps its routed loads, the new tap takes the routed tap's load, and every other ring net takes the least routed load among that ring's nets, so a longer ring is never estimated slower than it would be routed. At the routed length its deck is the bench's own.

## Results

The bench itself does not run on the current macro. The cm_inv_16 ring takes its enable through a cm_nand2_1 stage, which drives the first cm_inv_16 stage's input, 33.1 fF at tt and 30.7 fF at ss with its wire. cm_nand2_1's Liberty tables stop at 20 fF, so that ring's prediction fails, and the bench stops with an error at both corners before any figure is printed (`signoff sim signoff/mustick.toml readout --corner tt_025C_0v40` and the same at ss_n40C_0v40, at source commit 6f611ba). The whole-macro run needs every ring's prediction for its window, so it did not run either, and readout_deselected_pct has no figure on this macro.

The figures below are each ring's reduced deck, run by the length search at the routed length of 11 stages, where its deck is the bench's own. The cm_inv_16 ring is missing for the same reason. They come from `python -m mustick.benches.readout.lengths --most 11` with every ring named, at source commit 7c6b38a, on the block that `make JOBS=2 block` routed from the sources of 3f0146b. The SIGNOFF_* variables were set as signoff sets them, with the header and extracted cells that `signoff sim` wrote for each corner. The limits are 10% of VDD for the swing and 1% for the error at `out`. A worst swing distance of 0% means that every node reached or overshot both rails. At tt_025C_0v40 the reduced decks give these figures.

| ring | half-period at its tap | slowest readout stage | its delay | worst swing distance | error at out |
|---|---|---|---|---|---|
| ring_pn_inv | 7.912 us | mux_ring_pn_inv | 1.193 us (rising input) | 0% | 0.00049% |
| ring_pn_nand2 | 33.94 us | mux_ring_pn_nand2 | 3.620 us (rising input) | 0% | 0.0053% |
| ring_pn_nor2 | 18.12 us | mux_ring_pn_nor2 | 2.069 us (rising input) | 0% | 0.0024% |
| ring_cm_inv | 1.948 us | mux_l3_5 | 635.8 ns (rising input) | 0% | 0.0010% |
| ring_cm_nand2 | 5.071 us | mux_ring_cm_nand2 | 752.9 ns (falling input) | 0% | 0.000019% |
| ring_cm_nor2 | 3.281 us | mux_ring_cm_nor2 | 614.0 ns (falling input) | 0% | 0.000085% |
| ring_cm_inv_4 | 2.058 us | mux_l3_7 | 492.3 ns (rising input) | 0% | 0.000094% |

At ss_n40C_0v40 they give these.

| ring | half-period at its tap | slowest readout stage | its delay | worst swing distance | error at out |
|---|---|---|---|---|---|
| ring_pn_inv | 1.314 ms | mux_ring_pn_inv | 177.2 us (rising input) | 0% | 0.0024% |
| ring_pn_nand2 | 10.52 ms | mux_ring_pn_nand2 | 913.0 us (rising input) | 0% | 0.00079% |
| ring_pn_nor2 | 3.575 ms | mux_ring_pn_nor2 | 383.8 us (rising input) | 0% | 0.00018% |
| ring_cm_inv | 247.6 us | mux_l4_2 | 96.84 us (falling input) | 16.0% (mux_l4_2) | 0.000016% |
| ring_cm_nand2 | 752.1 us | mux_ring_cm_nand2 | 119.9 us (falling input) | 0% | 0.00000037% |
| ring_cm_nor2 | 482.9 us | mux_ring_cm_nor2 | 100.3 us (falling input) | 0% | 0.00000078% |
| ring_cm_inv_4 | 260.0 us | mux_ring_cm_inv_4 | 82.35 us (falling input) | 0% | 0.0012% |

Every ring reads at `out` within 0.006% at both corners, so the frequency rule alone would pass them all. The swing rule fails only the cm_inv ring at ss. Its worst node is mux_l4_2, a NOR2 whose output rises through two series pull-ups into 4.9 fF of wire, the most on the path. With a half-period of 247.6 us it stops 16.0% of VDD short of the high rail, although its mid-supply delay is only 39% of the half-period. The pseudo-NMOS rings are slow enough that every readout node settles well within a half-period.

## Ring lengths

We ask for a margin of at least 2% of VDD (8 mV at 0.40 V) under the 10% limit at both corners. Every ring meets the rule at the least length of 11 stages except the cm_inv ring. On the routed block, the length search estimates 13 stages for it, with the readout path's routed loads kept and the added ring nets at the least routed load of its other nets (`python -m mustick.benches.readout.lengths --ring ring_cm_inv --most 19 --margin 10` at ss, same commit and setting). That estimate did not hold once the ring was routed at its new length. We routed the macro with the cm_inv ring at 13, 15, 17 and 19 stages and ran the length search on each block at its own length. Each block's views came from `mustick.macro.views` called from Python after setting `block.RING_STAGES = {"mustick_cm_inv_1": N}`, flow/macro.tcl routed it as the Makefile runs it, and the length search ran with the same setting (`--least N --most N`). The first two readout nets of the ring took 6.4 to 8.7 fF and 5.3 to 6.6 fF of wire in those blocks, against 3.0 and 2.1 fF in the routed 11-stage block.

| ring_cm_inv | loads estimated from the 11-stage block, ss | routed at this length, ss | routed at this length, tt |
|---|---|---|---|
| 11 stages | 16.0% (mux_l4_2) | 16.0% (mux_l4_2) | 0% |
| 13 stages | 4.39% (mux_l4_2) | 100% (`out` stuck, mux_l6_0 misses its edges) | 1.19% (mux_l3_5) |
| 15 stages | 0% | 100% (`out` stuck, mux_l5_1 misses its edges) | 0% |
| 17 stages | not run | 5.75% (mux_l4_2) | 0% |
| 19 stages | not run | 13.5% (mux_l4_2) | 0% |

Worst swing distance of the cm_inv ring's readout nodes.

The smallest count that meets the rule with the margin on its own route is 17 stages, 4.25% of VDD inside the limit at ss. In the block routed with 17 stages, every other ring still meets the rule at both corners with 0%, and reads within 0.024%. We still do not consider 17 a safe setting on its own, because 19 stages on its own route fails. The swing at ss is decided by the wire on the ring's first readout nets more than by the ring's length, so keeping those nets short in placement would be the firmer fix, and the search should be rerun on the block that is finally routed. The count goes into `RING_STAGES` in mustick/macro/block.py. At 17 stages the cm_inv ring is no longer the fastest ring that Liberty predicts (5.376 us at tt and 686.0 us at ss against the cm_inv_4 ring's 4.076 us and 515.9 us), so the whole-macro run would select the cm_inv_4 ring, unless the cm_inv_16 ring turns out faster. The cm_inv_16 ring cannot be checked until its enable stage's load fits cm_nand2_1's tables.
