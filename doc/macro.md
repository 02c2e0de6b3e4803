# Test macro

mustick_macro puts every cell of the library on silicon in structures that a tester can measure through one output. Each cell gets a ring oscillator and a 16-stage delay chain, and every pseudo-NMOS cell also gets a 16-cell static-current bank. A decoder on `sel` picks one structure, gates that ring's enable, passes `chain_in` to that chain or bank alone, and opens that structure's first readout gate while `read_en` is high. A mux tree carries its output to a tapered driver onto `out`. The decoder and mux are built from our static CMOS cells, because the kit's cells do not hold their levels at 0.40 V. The macro is described once, in mustick/macro/block.py, and mustick/macro/views.py makes its views from that description. `python -m mustick.macro.views` writes the structural Verilog and the flow's placement plan, and the readout bench takes the macro's SPICE subcircuit from the same module. mustick/macro/rings.py gives the benches the same rings.

| port | direction | function |
|---|---|---|
| sel[5:0] | input | selects one structure by its code |
| en | input | high starts the selected ring, low stops every ring |
| read_en | input | high passes the selected structure to `out`, low holds every first readout gate and `out` low |
| chain_in | input | drives the selected chain or bank |
| out | output | the selected structure's output, through the cm_inv_1, cm_inv_4 and cm_inv_16 taper, for at most 100 fF |
| VPWR, VGND | supply | one test supply, 0.40 V; met4 straps |

The SPICE subcircuit takes its pins in this order, with the bus bit by bit (sel0 to sel5), then vpwr and vgnd.

## Structures

| code | structure | cells | stopped state |
|---|---|---|---|
| 0 | ring_pn_inv | 10 mustick_pn_inv_1 and a cm_nand2 enable stage | alternate levels, enable stage high, 5 pn stages low |
| 1 | chain_pn_inv | 16 mustick_pn_inv_1 | |
| 2 | bank_pn_inv | 16 mustick_pn_inv_1, inputs and outputs joined | |
| 3 | ring_pn_nand2 | 11 mustick_pn_nand2_1, enable on every B | every output high |
| 4 | chain_pn_nand2 | 16 mustick_pn_nand2_1, B on the select line | |
| 5 | bank_pn_nand2 | 16 mustick_pn_nand2_1, A and B of every copy on the drive, outputs joined | |
| 6 | ring_pn_nor2 | 11 mustick_pn_nor2_1, inverted enable on every B | every output low |
| 7 | chain_pn_nor2 | 16 mustick_pn_nor2_1, B on the inverted select line | |
| 8 | bank_pn_nor2 | 16 mustick_pn_nor2_1, A and B of every copy on the drive, outputs joined | |
| 9 | ring_cm_inv | 10 mustick_cm_inv_1 and a cm_nand2 enable stage | alternate levels, enable stage high |
| 10 | chain_cm_inv | 16 mustick_cm_inv_1 | |
| 11 | ring_cm_nand2 | 11 mustick_cm_nand2_1, enable on every B | every output high |
| 12 | chain_cm_nand2 | 16 mustick_cm_nand2_1, B on the select line | |
| 13 | ring_cm_nor2 | 11 mustick_cm_nor2_1, inverted enable on every B | every output low |
| 14 | chain_cm_nor2 | 16 mustick_cm_nor2_1, B on the inverted select line | |
| 15 | ring_cm_inv_4 | 10 mustick_cm_inv_4 and a cm_nand2 enable stage | alternate levels, enable stage high |
| 16 | chain_cm_inv_4 | 16 mustick_cm_inv_4 | |
| 17 | ring_cm_inv_16 | 10 mustick_cm_inv_16 and a cm_nand2 enable stage | alternate levels, enable stage high |
| 18 | chain_cm_inv_16 | 16 mustick_cm_inv_16 | |

Codes 19 to 63 select nothing and hold `out` low. Later cells join in the Makefile's order, so their codes follow. A structure's name carries the cell's drive when it is above 1 (ring_cm_inv_4). The 19 structures hold 264 cells, and the decoder, enable gating, read gating, mux and taper another 135, all of them ours.

Every ring has an odd number of inverting stages, at least 11, the enable stage included. `RING_STAGES` in mustick/macro/block.py gives a cell more stages where the readout's swing rule needs them, and every ring now has 11, because the table holds no entry yet. The stopped-state table, the folded placement order, `conducting_loads` and the ro bench's rings all follow the count. A cell with a spare input takes the enable on it in every stage, in the sense that holds its output still (high for a NAND2, low for a NOR2), so a stopped ring sits in one state that does not depend on when `en` fell. An inverter ring takes its enable through one cm_nand2 stage and so has 10 stages of the cell. A NOR2 ring takes the inverted enable, so it runs only while it is selected and `en` is high. The enable of ring C is `en` AND code C, made by a NOR2 of `en`'s inverse and the active-low select line. A NOR2 ring takes the inverse of that, made by a NAND2 of `en` and the active-high select line.

The decoder predecodes sel[1:0] and sel[3:2] into four active-low lines each (NAND2) and sel[5:4] into four active-high lines (a NOR2 of the opposite literals, so one gate as well). A NOR2 joins the first two, and a NAND2 of that and the third gives the active-low select line of each used code and, through an inverter where a structure needs it, the active-high one. `chain_in` reaches a chain or bank through a NOR2 with its active-low select line, so a deselected chain's input stays low and toggling `chain_in` changes no other structure. A bank joins every input of each copy to that drive, so its joined output is low while `chain_in` is high and the bank is selected.

## Readout path

Each structure's output enters the readout through its first readout gate, a NAND2 (mux_ring_pn_inv, for example) whose other input is the structure's read line. The read line of code C is a NOR2 of `read_en`'s inverse and the active-low select line, so it is high only while C is selected and `read_en` is high, in the same way as the ring enables are made from `en`. With `read_en` low every first readout gate sits high whatever its structure does, so the rest of the readout does not switch and `out` stays low. We measure frequency with `read_en` high, and running and stopped supply currents with it low, so that the readout's own switching is not counted as ring energy. `en` and `chain_in` do exactly the same at both levels of `read_en`.

The first readout gates give their structures' outputs active low. The tree above them works in pairs of levels, a NAND2 level and then a NOR2 level, which together OR up to four active-low nets into one active-low net. Where a pair has fewer nets to merge than it could take, the other nets wait for the next pair, and the banks and chains merge first, so the rings take the shortest path. An odd one out within a pair goes through an inverter. With 19 structures the three banks and chain_pn_inv pass six levels (mux_l1 to mux_l6) and the other 15 structures four (mux_l3 to mux_l6). The tree's last net (mux_l6_0) is active low, and the taper's three inverters turn it onto `out` in the selected structure's own sense. The taper is taper_1 (mustick_cm_inv_1), taper_4 (mustick_cm_inv_4) and taper_16 (mustick_cm_inv_16), because a drive-1 gate cannot swing 100 fF at the fast rings' frequency.

## Logic check

The decoder's logic is checked on the structural Verilog that the flow routes, build/block/mustick_macro.v, not on the description it was written from. `make logic` (mustick/macro/logic.py) reads that netlist, evaluates each cell from its cell.toml with the ring nets given as free levels, and drives all 64 codes with `en`, `chain_in` and `read_en` at both levels. With `read_en` high, `out` must follow the selected structure alone and only its first readout gate may pass its input. With `read_en` low, every first readout gate must be held and `out` must stay low whatever the ring nets do. At both levels of `read_en`, every enable pin of every ring stage must run the selected ring only while `en` is high and hold every other ring stopped, and only the selected chain or bank may see `chain_in`. This matters because the readout bench drives the decoder's outputs from ideal sources in its reduced decks and simulates one code in its whole-macro run, so a ring whose enable stage took `en` alone would pass every simulation. tests/test_logic.py plants two faults in copies of the generator and the check fails on both. In tests/cases/block/ring_enable_from_en.patch the inverter rings' enable stages take `en` itself, and in tests/cases/block/leaf_on_select_line.patch ring_cm_inv's first readout gate takes the plain select line in place of its read line.

## Energy

On silicon a ring's energy per cycle is its whole supply energy per period. The supply feeds the whole macro, so the running current less the current with the ring stopped leaves only the ring's dynamic part, and the stopped ring's own static current is added back as its conducting loads times one load's current. mustick/macro/energy.py does this sum, with one load's current taken as a bank's current step over 16. `conducting_loads` in mustick/macro/block.py counts the stopped ring's low pseudo-NMOS stages. With 11-stage rings there are 5 in ring_pn_inv and 11 in ring_pn_nor2, and ring_pn_nand2 has none, because every stage of it stops high.

## Placement and routing

flow/macro.tcl is our own OpenROAD script. It reads the kit's technology and cell LEF and ours, makes the floorplan from the plan that mustick/macro/views.py writes, places the kit's tapvpwrvgnd_1 cells 14 um apart, and builds the power grid from met1 followpins and 1.6 um met4 straps, which are the block's supply pins. The plan puts `out` on the die's left edge, on the met3 track nearest the middle of the taper's row, and the other pins go where OpenROAD's pin placer puts them. Each ring, chain and bank is then placed as one abutted run of cells in a row of its own, stepping over the taps. A ring's stages go in folded order (10, 0, 9, 1, ...), so that every stage lies next to or one cell from the one it drives, and the readout's first gate sits at the row's left end beside the tap's stage. A chain's or bank's first readout gate sits at the right end beside its last stage. The taper is one more group, placed from the left end of the taper's row with taper_16 beside the `out` pin. The placer takes the decoder and mux, the kit's fill cells close the rows, and the router uses met1 to met4.

Tapcell sets a row's taps 60 sites (27.6 um) apart, offset by half a pitch from the next row's, and those of the first and last rows 30 sites apart. The plan does not know their offsets. A cell of more than half a pitch steps over most taps, so the plan sizes the rows for the worst offset of the taps. The logic rows are the last, so the structures' rows have the wider pitch except the first.

The flow resizes, buffers, moves and removes nothing, and it stops with an error if any cell of the netlist was changed or the router leaves a violation. A long met1 run to a gate can break the side-area antenna ratio, so after global routing OpenROAD's repair_antennas breaks such a run with a jumper to a higher layer. It inserts no diode, because a diode is a device that no schematic here holds. Without that step, `make block` on the sources of 6a3bc8e stopped on the read line of chain_cm_inv_16 (read_18), whose met1 side-area ratio was 814 against 400 in a die of 460 um, when mustick_cm_inv_16 was 30 sites wide and fitted only once between two taps. OpenROAD's antenna check then reads the gate and diffusion areas that our LEF gives each pin, and the flow stops on any violation, on a report it cannot read, and on a routed input pin that the check did not see (a cell LEF without ANTENNAGATEAREA). flow/stream.py writes the GDS from the DEF with each cell's own GDS, ours and the kit's.

The block that `make block` built at source commit 3f0146b has a die of 253.00 by 70.72 um in 22 rows of 526 sites, one row for each of the 19 structures and three for the decoder, mux and taper. It holds 399 of our cells, 204 taps and 1,432 fill cells. chain_cm_inv_16 sets the row length, because two of its 29-site cells fit between a row's taps. In that run global routing found no antenna violation, so no jumper was inserted, and the router and the antenna check (663 gate pins on 363 nets) left no violation. `make logic` passed on its netlist, and `signoff run signoff/mustick.toml --only routed` passed on its GDS at the same commit: KLayout's and Magic's DRC of the whole GDS, LVS of its 2254 devices against our schematics, and every cell used as now drawn.

The routed block's extraction (OpenROAD's extract_parasitics with the platform's rules, in the same `make block`) gives each ring net's wire capacitance, read from build/block/mustick_macro.spef with the reader that the benches use. The readout's own nets are longer, and the last column gives the net from each ring's first readout gate to the mux tree.

| ring | least (fF) | most (fF) | mean (fF) | tap (fF) | first readout gate's output (fF) |
|---|---|---|---|---|---|
| ring_pn_inv | 0.28 | 1.24 | 0.85 | 0.73 | 6.3 |
| ring_pn_nand2 | 0.48 | 2.41 | 1.33 | 0.95 | 5.7 |
| ring_pn_nor2 | 1.13 | 2.08 | 1.53 | 1.13 | 4.4 |
| ring_cm_inv | 0.13 | 1.07 | 0.61 | 0.84 | 3.0 |
| ring_cm_nand2 | 0.64 | 1.25 | 0.98 | 1.15 | 4.1 |
| ring_cm_nor2 | 0.46 | 1.21 | 0.90 | 0.97 | 3.1 |
| ring_cm_inv_4 | 0.28 | 1.86 | 1.11 | 0.82 | 2.1 |
| ring_cm_inv_16 | 0.60 | 6.45 | 3.78 | 0.93 | 1.2 |

The ring_cm_inv_16 nets are the longest because a tap falls between every second stage. Above the mux tree, the tree's last net (mux_l6_0) has 0.61 fF of wire, and the taper's nets taper_1, taper_4 and `out` have 0.64, 1.77 and 1.68 fF. Beyond the pin, `out` drives the 100 fF that the architecture states for the chip-level wire and level shifter.

The readout bench uses every net's routed capacitance.

## Ring agreement

The figures of this section and the next came from the 13-stage rings of the earlier macro (sel[4:0], a drive-1 mux gate into a bare pin), before the rings took 11 stages and the readout took `read_en` and the taper. They stand until they are rerun on this macro.

The ro bench (mustick/benches/ro, run by signoff once per corner as `python -m mustick.benches.ro bench`) holds the three pseudo-NMOS rings exactly as the macro builds them, from the extracted cells, with 1 fF on every ring node and the readout's first gate on each tap. `en` is low at the operating point (the NOR2 ring's inverted enable high) and changes after 10 ns. Each corner's window comes from that corner's own Liberty prediction. It holds 8 periods of the slowest ring, and the largest time step is a hundredth of the fastest ring's period. The bench takes the period from the tap's rising mid-supply crossings, after dropping the first two, and predicts it from the corner's Liberty tables. Each stage's delay and output slew are looked up at its load, with its input slew the previous stage's output slew, until the slews repeat round the loop. The error is the difference of the two frequencies over the predicted one, and a ring with fewer than two whole periods reads 100. A stage whose slew or load lies outside its table fails the run. The stopped figure is the farthest any ring node sits from its stopped level at the operating point.

| corner | window | largest step | ring | simulated period | Liberty's prediction | error | stopped state, farthest node from its level |
|---|---|---|---|---|---|---|---|
| tt_025C_0v40 | 620 us | 210 ns | ring_pn_inv | 19.33 us | 20.68 us | 6.99% | 0.30% of VDD |
| | | | ring_pn_nand2 | 72.74 us | 77.13 us | 6.04% | 0.0071% of VDD |
| | | | ring_pn_nor2 | 37.29 us | 39.03 us | 4.67% | 0.17% of VDD |
| ss_n40C_0v40 | 190 ms | 34 us | ring_pn_inv | 3.222 ms | 3.372 ms | 4.66% | 0.050% of VDD |
| | | | ring_pn_nand2 | 22.51 ms | 23.21 ms | 3.12% | 0.0027% of VDD |
| | | | ring_pn_nor2 | 7.316 ms | 7.504 ms | 2.56% | 0.015% of VDD |

The specification's limit on the error is 10%, and on the stopped state 10% of VDD. These figures are from `signoff run signoff/mustick.toml` in `make test` at source commit d6d6b60. Of the three rings the NAND2 ring is the slowest at both corners and the inverter ring the fastest. At tt the window holds about 8.5 periods of the NAND2 ring, where a window sized from ss alone would hold about 2,600.

The fault entries tests/faults/pn_inv_load_gate_to_output.patch, pn_nand2_load_gate_to_output.patch and pn_nor2_load_gate_to_output.patch each tie one cell's load gate to Y in the schematic and the stick diagram, so the cell still matches in LVS. In the same run each fault was caught by its own ring's agreement row (spec:pn_inv_ro_agreement, spec:pn_nand2_ro_agreement and spec:pn_nor2_ro_agreement), with an error of 100 at both corners. The NAND2's and NOR2's taps made no rising mid-supply crossing after the two start-up ones in either window, and the inverter's made two at tt and none at ss, which is fewer than two whole periods.

The second run of the same rings, `make routed-rings` (`python -m mustick.benches.ro run` with the block's SPEF), puts each ring net's routed capacitance in place of the stated 1 fF. It is the silicon prediction. The same command with `--finer 2` halves the largest time step.

| ring | corner | simulated period, stated load | simulated period, routed load | Liberty's prediction, routed load | error, routed load |
|---|---|---|---|---|---|
| ring_pn_inv | tt_025C_0v40 | 19.33 us | 19.16 us | 20.50 us | 6.99% |
| ring_pn_inv | ss_n40C_0v40 | 3.222 ms | 3.191 ms | 3.341 ms | 4.70% |
| ring_pn_nand2 | tt_025C_0v40 | 72.74 us | 79.52 us | 83.74 us | 5.31% |
| ring_pn_nand2 | ss_n40C_0v40 | 22.51 ms | 24.65 ms | 25.28 ms | 2.57% |
| ring_pn_nor2 | tt_025C_0v40 | 37.29 us | 42.71 us | 44.43 us | 4.04% |
| ring_pn_nor2 | ss_n40C_0v40 | 7.316 ms | 8.422 ms | 8.599 ms | 2.10% |

These are from `make routed-rings` in the same `make test` run at d6d6b60, which wrote build/ro/report.md. The inverter's routed ring nets average 0.96 fF, and with them its ring runs about 1% faster than with the stated 1 fF at both corners. The NAND2's and NOR2's average 1.31 fF and 1.53 fF, and those rings run about 9% and 15% slower. Keeping the ring nets this short is the reason for placing each ring as one folded, abutted group. The step was checked on the inverter ring alone, at 951d152. There, halving it (`--finer 2` against `--finer 1`) moved no period by more than 0.08%.

## Readout

The readout bench (mustick/benches/readout, run by signoff once per corner) works from the extracted cells and the routed block's SPEF, with 2 fF for a bare pin on top of the routed load of `out`. Each ring gets a reduced deck: the ring, its readout path up to `out` and every gate that loads those nets, with each other input of those gates held by a source at the level that the ring's select code gives, and every net at its routed capacitance. The ring's enable steps high after the operating point, and the deck runs for 6 periods that the corner's Liberty predicts with the routed loads. The frequency at `out` is compared with the frequency at the ring's tap over the last 5. At ss and -40 C ngspice's operating point did not converge in its 100 iterations, and its fallbacks left nets between the rails that took about a millisecond to settle, so every deck starts each net at its logic level and allows 500 iterations.

One run of the whole macro per corner then selects the fastest ring, through the real decoder, enable gate and mux. It starts from its own operating point with `en` low, and `en` rises just after the start. A transient from an operating point with `en` high would start the selected ring at its metastable point, and on the whole macro at ss such an operating point does not converge. The window holds the selected ring's 6 periods and at least three of the slowest single edge of any ring's stage at that corner (the longest stage delay of the Liberty predictions, at each stage's routed load and input slew), at a largest step of 1/200 of the selected ring's period. A deselected ring whose enable failed moves its first stage within one edge, so three edges are enough, and the window never follows the slowest ring's period. Over the whole window, from the first time point, every stage output of every deselected ring must stay within 10% of VDD of the level that the generator's stopped-state table gives it. A ring enabled from the start and sitting at its switching point therefore fails too, and so does a wave that lacks any of those nets. Inner nodes of series stacks are not judged, because they have no stopped level. The run fails when the selected ring makes fewer than two periods at its tap after its settling period, and when ngspice falls back to its short transient operating point after gmin and source stepping fail, which counts as not converging. The frequency at `out` against the tap's is one more value of readout_error_pct.

| ring | predicted period, tt | error at out, tt | predicted period, ss | error at out, ss |
|---|---|---|---|---|
| ring_pn_inv | 20.50 us | 0.0012% | 3.341 ms | 0.00057% |
| ring_pn_nand2 | 83.74 us | 0.010% | 25.28 ms | 0.030% |
| ring_pn_nor2 | 44.43 us | 0.0076% | 8.599 ms | 0.018% |
| ring_cm_inv | 4.239 us | 0.0059% | 543.4 us | 100% |
| ring_cm_nand2 | 11.68 us | 0.0048% | 1.722 ms | 0.0037% |
| ring_cm_nor2 | 7.636 us | 0.0000026% | 1.159 ms | 0.00021% |

| whole-macro run | tt_025C_0v40 | ss_n40C_0v40 |
|---|---|---|
| selected ring | ring_cm_inv | ring_cm_inv |
| window | 25.47 us, 6.01 of its periods | 5.885 ms, 10.8 of its periods |
| slowest single edge | 5.86 us | 1.958 ms |
| largest step | 21.19 ns | 2.717 us |
| error at out | 0.0099% | 100% |
| farthest deselected ring net from its stopped level | 0.30% of VDD (ring_pn_inv_n01) | 0.050% of VDD (ring_pn_inv_n01) |
| run time on 2 cores | 54.4 s | 96.9 s |

The slowest edge at both corners is the output rise of ring_pn_nand2_s12, the NAND2 ring's tap stage with the readout's first gate on it. At tt the window is set by the selected ring's periods and at ss by the three edges.

These figures are from `signoff run signoff/mustick.toml` in `.ci/run` on a clean clone of source commit efa9c6d, held to 2 cores. The bench's limits are 1% and 10% of VDD. The cm_inv ring reads at tt and fails at ss, in its reduced deck and in the whole-macro run alike. Its first readout gate, a cm_nand2_1, drives a routed net of 8.2 fF to the mux tree (`make block` at 354f6d5). In `make test` at 951d152, where that net was 8.8 fF, it swung behind the ring's period from 0 to 0.39 V at tt but only from 0 to 0.31 V at ss, where the next NAND's output fell no lower than 0.13 V, so the NOR2 above it never rose and `out` stayed high (that run's own reduced decks rerun with those nodes probed, over the last five sixths of each window, at 951d152). With the previous sizing (`make test` at 2e7066d) the ring's predicted period was 3.72 us at tt, its net 11.9 fF, and it failed at both corners. With the stated 1 fF on every net of the earlier bench, which ran the whole macro for each ring, every ring read within 0.0013% (`make test` at 71a7d77, previous sizing). The row stands in signoff/pending until the readout for silicon (read_en, the taper into 100 fF and the swing rule) replaces this readout.

In the same run each ring's reduced deck took 1.4 to 2.5 s a corner, and the whole-macro run's windows hold about 1,200 time points at tt and 2,200 at ss. The bench's time-out is 20 minutes. Before, the whole-macro window held two periods of the slowest ring (ring_pn_nand2, 25.28 ms at ss) at the fastest ring's step, which needed 18,600 of ngspice's 20,000 time points and took 1,198 s at ss in CI at 3edcc51.
