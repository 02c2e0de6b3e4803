# Readout

The readout carries the selected structure's output to `out`, where a tester counts its edges. Every structure's output enters the readout through its own first readout gate, a cm_nand2_1 (mux_ring_pn_inv for the pn_inv ring) whose other input is the structure's read line. The decoder makes read line C as a NOR2 of `read_en`'s inverse and the active-low select line of code C, so it is high only while `read_en` is high and `sel` holds C. While `read_en` is low, every first readout gate holds its output high whatever its structure does, and nothing in the readout switches. We measure frequency with `read_en` high, and the running and stopped ring currents with it low, so that the readout's own switching is not counted as ring energy.

Above the first gates, a tree of alternating NAND2 and NOR2 levels merges the structures. After each NAND2 and NOR2 pair every net is active low again. The banks and chains are merged first, so a ring's output passes fewer levels than a chain's or a bank's. The tree's last net is active low, and a taper of three inverters turns it onto `out`. `out` must drive a chip-level wire and a level shifter, which we take as 100 fF. A cm_inv_1 alone cannot swing that load at the fast rings' frequency, so the taper steps up by four at each stage.

The rings' part of the tree is placed with them. The chains and banks take the bottom rows of the macro, and the rings take the rows above them in the tree's order, with each ring's first readout gate on the left beside the tap's stage. Each gate that merges rings sits at the left end of a ring row between its two inputs' rows, and the taper's row lies among the ring rows, just above the gate that merges every ring. Every net of a ring's path thus runs at most three rows (8.2 um) from its driver, and the long net is the one from the taper to the `out` pin on the left edge, beside the 100 fF that it drives anyway. The placer puts the rest of the tree and the decoder in the logic rows at the top.

| stage | instance | cell | routed wire on its output |
|---|---|---|---|
| first readout gate | mux_ring_cm_inv | mustick_cm_nand2_1 | 0.93 fF |
| tree | mux_l3_5 | mustick_cm_nand2_1 | 0.38 fF |
| tree | mux_l4_2 | mustick_cm_nor2_1 | 0.68 fF |
| tree | mux_l5_1 | mustick_cm_nand2_1 | 0.43 fF |
| tree | mux_l6_0 | mustick_cm_nor2_1 | 0.22 fF |
| taper | taper_1 | mustick_cm_inv_1 | 0.13 fF |
| taper | taper_4 | mustick_cm_inv_4 | 0.28 fF |
| taper | taper_16 | mustick_cm_inv_16 | 1.80 fF and 100 fF at `out` |

The table gives the cm_inv ring's path as an example, with the wire of each net from the routed block's SPEF (`make block` in `.ci/run` on a clean clone of source commit b345504). Every ring's path has the same eight stages, and the last five are shared by all of them.

## The swing rule

While the selected ring runs, every readout node must reach within 10% of both rails, with its routed load and 100 fF on `out`. The readout nodes are the nets of the ring's path from its first readout gate's output to `out`, the taper's nets and `out` included. The ring's own tap is not one of them. The figure is readout_swing_pct, the largest distance of a node's extreme from its rail over the counting window, max(v_min / VDD, 1 - v_max / VDD) x 100, worst over the path's nodes. A node that overshoots a rail counts as having reached it. The specification row readout_swing holds it to at most 10% of VDD at every corner, beside readout_frequency, which holds the frequency at `out` to within 1% of the ring's own.

The rule replaced an earlier rule of the design review on stage delay, which asked every readout stage's slow edge to take at most a tenth of the shortest half-period of any ring. A later finding of the same review showed that it could not be met. The cm_inv ring's half-period was 1.85 us at tt and 192 us at ss, so a tenth is 185 ns and 19.2 us, while the first readout gate (cm_nand2_1 at 9.2 fF routed) took 0.96 us and 166 us. Meeting it would have needed a cm_inv ring of about 113 stages. A tenth is far stricter than the readout needs. What the tester needs is that each node swings fully in every cycle, so that the next gate switches fully and `out` toggles once per ring period. A stage can take a fifth or a third of the half-period and still do that, and in sub-threshold logic it is the slow tail of an edge, not its mid-supply delay, that decides whether a node reaches its rail. Uneven rise and fall delays narrow a pulse as it passes a chain of like stages. The NAND2 and NOR2 levels alternate, so nominally most of that narrowing cancels, but not under mismatch (section Mismatch). The stage delays are still printed as report lines, beside the ring's half-period at its tap, because they show where the readout is slowest.

## The bench

The readout bench (mustick/benches/readout, run by signoff once per corner) builds a reduced deck for each ring: the ring, its readout path to `out` and every gate on those nets, with each other input held by a source at the level that the ring's code gives (`read_en` high). Every net carries its routed capacitance from the block's SPEF, and `out` carries 100 fF more. The deck runs for 13 periods that the corner's Liberty predicts, and the bench counts the last 5. Over those it measures the frequency at `out` against the tap's (readout_error_pct), each readout node's extremes (readout_swing_pct), the tap's half-period, and each readout stage's delay from its input's mid-supply crossing to its output's next opposite crossing, for both edges, the longest over the counting window. A stage whose output misses an edge of its input counts as the slowest.

The NOR2 rings need the long settling time. Their enable releases every stage at once, so several waves run round the ring until they merge, and in one routed block that took 3.3 predicted periods at ss and 4.2 at tt. A counted tap period that lies more than 2% from their mean therefore fails the deck, because the ring has not settled to one wave. The whole-macro run selects the fastest ring through the real decoder, counts its periods after the first, and probes its readout path as well, so it gives one more readout_error_pct and readout_swing_pct beside readout_deselected_pct. The bench writes a table of the rings into its run folder (readout/readout.md).

With `--ring RING`, the bench runs only the named rings' reduced decks and no whole-macro run. Signoff runs it that way for the cm_inv ring in 30 mismatch samples at ss_n40C_0v40 (seeds 1 to 30), where the rows readout_frequency_mismatch and readout_swing_mismatch hold every sample to the same limits as readout_frequency and readout_swing.

When a ring fails the swing rule, `python -m mustick.benches.readout.lengths` finds the smallest odd ring length that meets it with a stated margin. It rebuilds the macro with that many stages in the named ring and runs that ring's reduced deck alone, as the bench does. The readout path keeps its routed loads, the new tap takes the routed tap's load, and every other ring net takes the least routed load among that ring's nets, so a longer ring is never estimated slower than it would be routed. At the routed length its deck is the bench's own.

## Results

The figures below are from `signoff run signoff/mustick.toml` in `.ci/run` on a clean clone of source commit b345504, held to 2 cores, and from the table that the bench wrote into its run folder. The limits are 10% of VDD for the swing and 1% for the error at `out`. A worst swing distance of 0% means that every readout node reached or overshot both rails, and the node named in the bench's table is then the one that overshot least. At tt_025C_0v40 each ring's reduced deck gives these figures.

| ring | stages | half-period at its tap | slowest readout stage | its delay | worst swing distance | error at out |
|---|---|---|---|---|---|---|
| ring_pn_inv | 11 | 8.06 us | mux_ring_pn_inv | 891.5 ns (rising input) | 0% | 0.00000034% |
| ring_pn_nand2 | 11 | 35.03 us | mux_ring_pn_nand2 | 2.834 us (rising input) | 0% | 0.0029% |
| ring_pn_nor2 | 11 | 17.85 us | mux_ring_pn_nor2 | 1.713 us (rising input) | 0% | 0.000041% |
| ring_cm_inv | 35 | 5.519 us | mux_l3_5 | 453.7 ns (falling input) | 0% | 0.0000051% |
| ring_cm_nand2 | 11 | 5.255 us | mux_ring_cm_nand2 | 515.3 ns (rising input) | 0% | 0.000092% |
| ring_cm_nor2 | 11 | 3.353 us | mux_l3_6 | 493.9 ns (falling input) | 0% | 0.0000027% |
| ring_cm_inv_4 | 41 | 5.239 us | mux_l5_1 | 438.8 ns (falling input) | 0% | 0.000017% |
| ring_cm_inv_16 | 45 | 5.455 us | mux_l3_7 | 443.7 ns (falling input) | 0% | 0.000013% |

At ss_n40C_0v40 they give these.

| ring | stages | half-period at its tap | slowest readout stage | its delay | worst swing distance | error at out |
|---|---|---|---|---|---|---|
| ring_pn_inv | 11 | 1.34 ms | mux_ring_pn_inv | 137.9 us (rising input) | 0% | 0.011% |
| ring_pn_nand2 | 11 | 10.87 ms | mux_ring_pn_nand2 | 696 us (rising input) | 0% | 0.064% |
| ring_pn_nor2 | 11 | 3.519 ms | mux_ring_pn_nor2 | 321 us (rising input) | 0% | 0.035% |
| ring_cm_inv | 35 | 686.3 us | mux_l3_5 | 66.99 us (falling input) | 0% | 0.0000011% |
| ring_cm_nand2 | 11 | 780.4 us | mux_ring_cm_nand2 | 73.63 us (rising input) | 0% | 0.010% |
| ring_cm_nor2 | 11 | 493.8 us | mux_l3_6 | 75.24 us (falling input) | 0% | 0.000017% |
| ring_cm_inv_4 | 41 | 668.6 us | mux_l5_1 | 69.26 us (falling input) | 0% | 0.0000072% |
| ring_cm_inv_16 | 45 | 682.6 us | mux_l5_1 | 69.46 us (falling input) | 0% | 0.00024% |

The whole-macro run selects the ring that Liberty predicts fastest, the cm_nor2 ring at both corners.

| whole-macro run | tt_025C_0v40 | ss_n40C_0v40 |
|---|---|---|
| selected ring | ring_cm_nor2 | ring_cm_nor2 |
| window | 39.03 us, 6.01 of its periods | 5.891 ms, 6.01 of its periods |
| slowest single edge | 5.684 us | 1.908 ms |
| largest step | 32.47 ns | 4.901 us |
| error at out | 0.000092% | 0.0019% |
| worst swing distance on its path | 0% | 0% |
| farthest deselected ring net from its stopped level | 0.30% of VDD (ring_pn_inv_n01) | 0.066% of VDD (ring_cm_nand2_n10) |
| run time on 2 cores, with the readout sweep on the other six | 131.3 s | 328.0 s |

The slowest edge at both corners is the falling input of ring_pn_nand2_s10, the NAND2 ring's tap stage with the readout's first gate on it, and at both the selected ring's six periods hold more than three of those edges. The slowest readout stage of a static CMOS ring takes at most 15.2% of its ring's half-period at ss (mux_l3_6 behind the cm_nor2 ring, 75.24 us of 493.8 us), and every readout node swings fully.

In the same run, the rows readout_frequency_mismatch and readout_swing_mismatch read the cm_inv ring in 30 mismatch samples at ss_n40C_0v40. Every readout node of every sample reached both rails (0%), and the largest error at `out` was 0.12% (sample 28).

## Mismatch

The readout must carry every edge on every die. Under mismatch the rising and falling edges of each NAND2 and NOR2 level no longer match, so a pulse can narrow along the path until one node no longer crosses the next gate's threshold, and every node after it stops. An inverter ring's enable stage adds to this. Its cm_nand2_1 pulls up slowly, and the stage after it answers that slow rise with a slow fall, so the two skew every node of the ring the same way, away from half the period, and the readout's levels narrow the short phase further. The cm_inv_4 and cm_inv_16 rings therefore put a cm_inv_1 beside the enable stage (Test macro, section Structures). The readout is also judged in mismatch samples. In signoff, the rows readout_frequency_mismatch and readout_swing_mismatch run the cm_inv ring's reduced deck in 30 samples at ss_n40C_0v40 (section The bench).

The readout sweep (mustick/benches/readout/sweep.py, run by `make readout-sweep` outside `make test`) runs each ring's reduced deck at conditions where no Liberty exists, in 30 samples each (at ff, 0.40 V and -40 C, 600 for the cm_inv and cm_inv_4 rings and 300 for the cm_inv_16 ring), with mismatch seeds from 1 of the kit's combined models as signoff's rows take them. It finds each ring's nominal period at each condition by measurement. Starting from the Liberty prediction of the same process, it reruns the nominal deck until the tap's period lies within 1% of the period that set the window, and the samples then take that window. A tap that rests between the rails without a period means a step too coarse for the ring, and the next deck takes a sixteenth of the period. A sample loses the ring when the error at `out` is above 1%, a readout node stays farther than 10% of VDD from a rail, or the tap or `out` stops. A sample whose wave cannot be read, or whose tap has not settled to one wave by the counting window, is not judged, and the sweep then fails.

The sweep's samples are signoff's own draws. On the block routed at 8633aca, the sweep at ss, 0.40 V and -40 C (`--ring ring_cm_inv --process ss --vdd 0.40 --temp -40`) lost the cm_inv ring in seeds 7, 14, 17, 20 and 27, and signoff's rows at ss_n40C_0v40 (`signoff sim signoff/mustick.toml readout_mismatch --corner ss_n40C_0v40 --samples 30` at source commit 5d33e17) lost it in seeds 7, 14, 17, 20, 23 and 27, with seed 17 at 27.5% in both. Seed 23 read 9.72% of VDD in the sweep against 10.27% in signoff's run, because the sweep's window follows the measured period (886.5 us) and signoff's the Liberty prediction (850.4 us).

Each cell gives the samples of 30 in which `out` lost the ring, or of the count that it names, then the worst swing distance over them, on the block that `make block` routes at source commit b345504. The figures come from `make readout-sweep`'s five commands at that commit, each run with the same options but its own worker count (2 to 6), run folder and report, two or three of them side by side on the machine's 8 cores. The cm_inv_16 ring runs at -40 C only, and a dash marks a condition that it does not run at.

| condition | pn_inv | pn_nand2 | pn_nor2 | cm_inv | cm_nand2 | cm_nor2 | cm_inv_4 | cm_inv_16 |
|---|---|---|---|---|---|---|---|---|
| tt, 0.40 V, -40 C | 0, 0% | 0, 0% | 0, 0% | 0, 0% | 0, 0% | 0, 4.3% | 0, 0% | 0, 0% |
| tt, 0.40 V, 100 C | 0, 0% | 0, 0.161% | 0, 0%, 1 not judged | 0, 0% | 0, 0% | 0, 0% | 0, 0% | - |
| tt, 0.50 V, -40 C | 0, 0% | 0, 0% | 0, 0% | 0, 0% | 0, 0% | 0, 0% | 0, 0% | - |
| tt, 0.50 V, 100 C | 0, 0% | 0, 0% | 0, 0%, 1 not judged | 0, 0% | 0, 0% | 0, 0% | 0, 0% | - |
| ss, 0.40 V, -40 C | 0, 0% | 0, 0% | 0, 0% | 0, 0% | 0, 0% | 0, 2.81% | 0, 0% | 0, 0% |
| ss, 0.40 V, 100 C | 0, 0% | 0, 0.0655% | 0, 0% | 0, 0% | 0, 0% | 0, 0% | 0, 0% | - |
| ss, 0.50 V, -40 C | 0, 0% | 0, 0% | 0, 0% | 0, 0% | 0, 0% | 0, 0% | 0, 0% | - |
| ss, 0.50 V, 100 C | 0, 0% | 0, 0% | 0, 0%, 1 not judged | 0, 0% | 0, 0% | 0, 0% | 0, 0% | - |
| ff, 0.40 V, -40 C | 0, 0% | 0, 0% | 0, 0% | 0 of 600, 0% | 0, 0% | 0, 9.61% | 0 of 600, 0.0235% | 0 of 300, 0% |
| ff, 0.40 V, 100 C | 0, 0% | 0, 0.314% | 0, 0.128% | 0, 0% | 0, 0% | 0, 0% | 0, 0% | - |
| ff, 0.50 V, -40 C | 0, 0% | 0, 0% | 0, 0% | 0, 0% | 0, 0% | 0, 4.99% | 0, 0% | 0, 0% |
| ff, 0.50 V, 100 C | 0, 0% | 0, 0% | 0, 0% | 0, 0% | 0, 0% | 0, 0% | 0, 0% | - |

At ff, 0.40 V and -40 C every readout node of the cm_inv ring's 600 samples reached both rails (0%), and the cm_inv_4 ring's came within 0.0235% of VDD of them (seed 233, mux_l5_1). Every readout node of the cm_inv_16 ring's 300 samples there reached both rails as well. That ring is counted in 300 samples, not 600, because its sample deck takes about two minutes on one core (125.5 s there, against 17.2 s for the cm_inv_4 ring's), and the count that is short stands in signoff/pending (planned:rule:readout_ff_cold_inv_16_count). The cm_nor2 ring comes within 0.39% of VDD of the limit at ff, 0.40 V and -40 C (seed 20, mux_l5_1). The largest error at `out` was 0.508% (the cm_inv_16 ring, ff, 0.50 V, -40 C, seed 28).

The misses here are the pn_nor2 ring's own, not the readout's, and they stand in signoff/pending. That ring's enable releases every stage at once, and in seed 6 at tt, 0.40 V and 100 C, at tt, 0.50 V and 100 C and at ss, 0.50 V and 100 C it had not settled to one wave by the counting window (tap periods 65.4%, 66.3% and 86.5% from their mean), which the sweep does not judge (planned:rule:nor2_ring_one_wave). `make readout-sweep` therefore exits with a failure.

## Ring lengths

Every ring has at least 11 stages, and three static CMOS inverter rings have more: 35 for the cm_inv ring, 41 for the cm_inv_4 ring and 45 for the cm_inv_16 ring. A ring's half-period is the time that each readout node has to reach its rail, so a longer ring gives the readout more margin against mismatch, at the cost of the row's length. The counts were set with the tree placed as above. The condition that sets them is ff at -40 C, where the tree's cm_nand2_1 gates rise far more slowly than they fall. At ff, 0.40 V and -40 C the sweep on the block of source commit 41ea75d (`--process ff --vdd 0.40 --temp -40 --samples 600`, at source commit 1d39525 for the cm_inv_4 ring and aababcb for the cm_inv ring) lost the cm_inv ring at 25 stages in 2 of 600 samples (seeds 52 and 125, mux_l3_5 peaking at 85.9% and 86.8% of VDD in the waves that the sweep kept) and the cm_inv_4 ring at 29 stages in 3 of 600 (seeds 209, 278 and 418, mux_l5_1 peaking at 68.5 to 78.9% of VDD, and `out` stopped in the last two). In each of them one tree node's phase had narrowed until the next gate's rise no longer reached its rail. The narrowing is a time of the tree's own, so a longer half-period leaves it a smaller share, and at 35 and 41 stages neither ring lost a sample of 600 (section Mismatch). At ff and -40 C the tree's cm_nand2_1 gates on the cm_inv_16 ring's path rise in 1.6 to 1.8 us at 0.50 V (20 to 80%), against falls of 0.05 to 0.23 us (its nominal reduced deck at 27 stages, run by hand on the block of source commit 797fac4), and at 27 stages the sweep on the block of source commit da08d7a lost that ring in 1 of 30 samples at ff, 0.50 V and -40 C. It has 45 stages. The cm_inv and cm_inv_4 rings fit in one row each, but in one row the cm_inv_16 ring's 45 stages made the die 620.54 um wide (`make block` on the sources of 797fac4 with the count raised to 45, not committed), so that ring runs out along its row and back along the row above, and its upper row sets the die's width of 325.68 um (Test macro, section Placement and routing).

The cm_nor2 ring keeps 11 stages, although it leaves a node 9.61% of VDD from a rail at ff, 0.40 V and -40 C (seed 20, section Mismatch). Its enable releases every stage at once, and at 15 stages (the sweep on the block of source commit 58264eb) the waves that this starts did not merge within the deck's settling time in up to 5 of 30 samples (tt and ss at 100 C), with tap periods up to 163% from their mean, so a tester could have counted a multiple of the ring's frequency.

The counts do not depend on where the placer puts the tree, because the plan places every gate of a ring's path. They do depend on the tree's shape, which decides which gates lie on a ring's path. When the XOR2 and TH22 structures join, the readout bench, its mismatch rows and the readout sweep must be run again, and a ring that fails is lengthened with the length search above.
