# Test macro

mustick_macro puts every cell of the library on silicon in structures that a tester can measure through one output. Each cell gets a ring oscillator and a 16-stage delay chain, and the pseudo-NMOS inverter also gets a 16-cell static-current bank. A decoder on `sel` picks one structure, gates that ring's enable, passes `chain_in` to that chain or bank alone, and a mux tree carries its output to `out`. The decoder and mux are built from our static CMOS cells, because the kit's cells do not hold their levels at 0.40 V. mustick/macro/block.py writes the structural Verilog and the placement plan, and mustick/macro/rings.py gives the benches the same rings, all from one description.

| port | direction | function |
|---|---|---|
| sel[4:0] | input | selects one structure by its code |
| en | input | high starts the selected ring, low stops every ring |
| chain_in | input | drives the selected chain or bank |
| out | output | the selected structure's output |
| VPWR, VGND | supply | one test supply, 0.40 V; met4 straps |

## Structures

| code | structure | cells | stopped state |
|---|---|---|---|
| 0 | ring_pn_inv | 12 mustick_pn_inv_1 and a cm_nand2 enable stage | alternate levels, enable stage high, 6 pn stages low |
| 1 | chain_pn_inv | 16 mustick_pn_inv_1 | |
| 2 | bank_pn_inv | 16 mustick_pn_inv_1, inputs and outputs joined | |
| 3 | ring_cm_inv | 12 mustick_cm_inv_1 and a cm_nand2 enable stage | alternate levels, enable stage high |
| 4 | chain_cm_inv | 16 mustick_cm_inv_1 | |
| 5 | ring_cm_nand2 | 13 mustick_cm_nand2_1, enable on every B | every output high |
| 6 | chain_cm_nand2 | 16 mustick_cm_nand2_1, B on the select line | |
| 7 | ring_cm_nor2 | 13 mustick_cm_nor2_1, inverted enable on every B | every output low |
| 8 | chain_cm_nor2 | 16 mustick_cm_nor2_1, B on the inverted select line | |

Codes 9 to 31 select nothing and hold `out` low. Later cells join in the Makefile's order, so their codes follow.

Every ring has 13 inverting stages. A cell with a spare input takes the enable on it in every stage, in the sense that holds its output still (high for the NAND2, low for the NOR2), so a stopped ring sits in one state that does not depend on when `en` fell. An inverter ring takes its enable through one cm_nand2 stage and so has 12 stages of the cell. The NOR2 ring takes the inverted enable, so it runs only while it is selected and `en` is high. The enable of ring C is `en` AND code C, made by a NOR2 of `en`'s inverse and the active-low select line (a NAND2 of `en` and the select line for the NOR2 ring).

The decoder predecodes sel[1:0] and sel[3:2] into four active-low lines each (NAND2), joins one of each in a NOR2 and takes sel[4] in a last NAND2, which gives the active-low select line of each used code and, through an inverter, the active-high one. `chain_in` reaches a chain or bank through a NOR2 with its active-low select line, so a deselected chain's input stays low and toggling `chain_in` changes no other structure.

The readout NANDs each structure's output with its select line. The tree above it alternates NAND2 and NOR2 levels, each of which is an OR in the sense that it receives, and an odd one out at a level passes through an inverter. Nine structures make four levels and a last inverter onto `out`. tests/test_block.py drives all 32 codes with `en` and `chain_in` at both levels and checks that `out` follows the selected structure alone, that only the selected ring's enable is on, and that only the selected chain or bank sees `chain_in`.

On silicon a ring's energy per cycle is its whole supply energy per period. The supply feeds the whole macro, so the running current less the current with the ring stopped leaves only the ring's dynamic part, and the stopped ring's own static current is added back as its conducting loads times one load's current. mustick/macro/energy.py does this sum, with one load's current taken as the bank's current step over 16, and `conducting_loads` in mustick/macro/block.py counts the stopped ring's low pseudo-NMOS stages (6 for ring_pn_inv).

## Placement and routing

flow/macro.tcl is our own OpenROAD script. It reads the kit's technology and cell LEF and ours, makes the floorplan from the plan that mustick/macro/block.py writes, places the kit's tapvpwrvgnd_1 cells 14 um apart, and builds the power grid from met1 followpins and 1.6 um met4 straps, which are the block's supply pins. Each ring, chain and bank is then placed as one abutted run of cells in a row of its own, stepping over the taps. A ring's stages go in folded order (12, 0, 11, 1, ...), so that every stage lies next to or one cell from the one it drives, and the readout's first gate sits at the row's left end beside the tap's stage. A chain's or bank's first readout gate sits at the right end beside its last stage. The placer takes the decoder and mux, the kit's fill cells close the rows, and the router uses met1 to met4. The flow resizes, buffers, moves and removes nothing, and it stops with an error if any cell of the netlist was changed or the router leaves a violation. OpenROAD's antenna check then reads the gate and diffusion areas that our LEF gives each pin, and the flow stops on any violation, on a report it cannot read, and on a routed input pin that the check did not see (a cell LEF without ANTENNAGATEAREA). flow/stream.py writes the GDS from the DEF with each cell's own GDS, ours and the kit's.

The block that `make test` at source commit 951d152 used (its `make block` found the block up to date with the resized cells) has a die of 63.02 by 48.96 um with 203 of our cells, 24 taps and 133 fill cells. In that run signoff's routed check passed: KLayout's and Magic's DRC of the whole GDS, LVS of its 672 merged devices against our schematics, and every cell used as now drawn.

The routed block's extraction (OpenROAD's extract_parasitics with the platform's rules, in the same `make block`) gives each ring net's wire capacitance, read from build/block/mustick_macro.spef with the reader that the benches use:

| ring | least (fF) | most (fF) | mean (fF) | tap (fF) |
|---|---|---|---|---|
| ring_pn_inv | 0.59 | 1.50 | 0.94 | 0.72 |
| ring_cm_inv | 0.12 | 1.17 | 0.55 | 0.75 |
| ring_cm_nand2 | 0.56 | 1.47 | 1.02 | 1.21 |
| ring_cm_nor2 | 0.62 | 1.29 | 1.04 | 1.11 |

The readout's own nets are longer. In the same extraction the first readout gate's output of a ring runs to the mux tree (10.9 fF for ring_pn_inv and 8.8 fF for ring_cm_inv), and the ring_pn_inv one is the largest net of the block. The readout bench below uses every net's routed capacitance.

## Ring agreement

The ro bench (mustick/benches/ro, run by signoff once per corner as `python -m mustick.benches.ro bench`) holds the inverter's ring exactly as the macro builds it, from the extracted cells, with 1 fF on every ring node and the readout's first gate on the tap. `en` is low at the operating point and rises after 10 ns. Each corner's window comes from that corner's own Liberty prediction: 8 periods of the slowest ring, with the largest time step a hundredth of the fastest ring's period. The bench takes the period from the tap's rising mid-supply crossings, after dropping the first two, and predicts it from the corner's Liberty tables. Each stage's delay and output slew are looked up at its load, with its input slew the previous stage's output slew, until the slews repeat round the loop. The error is the difference of the two frequencies over the predicted one, and a ring with fewer than two whole periods reads 100. A stage whose slew or load lies outside its table fails the run.

| corner | window | largest step | simulated period | Liberty's prediction | error | stopped state, farthest node from its level |
|---|---|---|---|---|---|---|
| tt_025C_0v40 | 170 us | 210 ns | 19.34 us | 20.61 us | 6.58% | 0.30% of VDD |
| ss_n40C_0v40 | 27 ms | 34 us | 3.220 ms | 3.374 ms | 4.80% | 0.050% of VDD |

The specification's limit on the error is 10%. These figures are from `signoff run signoff/mustick.toml` in `make test` at source commit 951d152. With the previous sizing (`make test` at 2e7066d) the periods were 7.566 us and 1.359 ms and the errors 6.58% and 5.50%. The tt run covers 8 periods where a window sized from ss alone would cover about 1,400.

The fault entry tests/faults/pn_inv_load_gate_to_output.patch ties the inverter's load gate to Y in the schematic and the stick diagram. In that run the fault was caught with an error of 100 at both corners, since the tap made no rising mid-supply crossing after the two start-up ones in either window.

The second run of the same rings, `make routed-rings` (`python -m mustick.benches.ro run` with the block's SPEF), puts each ring net's routed capacitance in place of the stated 1 fF. It is the silicon prediction. The same command with `--finer 2` halves the largest time step.

| corner | simulated period, stated load | simulated period, routed load | Liberty's prediction, routed load | error, routed load | period with half the step, stated / routed |
|---|---|---|---|---|---|
| tt_025C_0v40 | 19.34 us | 19.11 us | 20.37 us | 6.56% | +0.056% / -0.028% |
| ss_n40C_0v40 | 3.220 ms | 3.182 ms | 3.332 ms | 4.71% | +0.028% / -0.077% |

These are from `make routed-rings` in the same `make test` run at 951d152, and the last column from `.venv/bin/python -m mustick.benches.ro run --spef build/block/mustick_macro.spef --finer 1` and `--finer 2` (with `--out` in /tmp) on the same build at 951d152, read from the waves at six figures. The `--finer 1` run gave the same periods as `make routed-rings` to six figures. Halving the step moves no period by more than 0.08%.

The inverter's routed ring nets average 0.94 fF, and with them its ring runs 1.2% faster than with the stated 1 fF at both corners. Keeping the ring nets this short is the reason for placing each ring as one folded, abutted group.

## Readout

The readout bench (mustick/benches/readout.py, run by signoff once per corner) works from the extracted cells and the routed block's SPEF, with 2 fF for a bare pin on top of the routed load of `out`. Each ring gets a reduced deck: the ring, its readout path up to `out` and every gate that loads those nets, with each other input of those gates held by a source at the level that the ring's select code gives, and every net at its routed capacitance. The ring's enable steps high after the operating point, and the deck runs for 6 periods that the corner's Liberty predicts with the routed loads. The frequency at `out` is compared with the frequency at the ring's tap over the last 5. One run of the whole macro per corner then selects the fastest ring, for 6 of its periods or 2 of the slowest ring's, whichever is longer, and every other ring's tap must stay within 10% of VDD of its stopped level. A macro with one ring is an error there, because no deselected tap would be measured. At ss and -40 C ngspice's operating point did not converge in its 100 iterations, and its fallbacks left nets between the rails that took about a millisecond to settle, so every deck starts each net at its logic level and allows 500 iterations.

| ring | predicted period, tt | error at out, tt | predicted period, ss | error at out, ss |
|---|---|---|---|---|
| ring_pn_inv | 20.37 us | 0.0053% | 3.332 ms | 0.011% |
| ring_cm_inv | 4.237 us | 0.0088% | 551.4 us | 100% |
| ring_cm_nand2 | 11.92 us | 0.0010% | 1.773 ms | 0.0015% |
| ring_cm_nor2 | 7.743 us | 0.0011% | 1.176 ms | 0.0038% |

With ring_cm_inv running, the deselected taps sat at most 0.021% of VDD (tt) and 0.0098% (ss) from their stopped levels.

These figures are from the same signoff run, in `make test` at source commit 951d152. The bench's limits are 1% and 10% of VDD. The cm_inv ring now reads at tt and still fails at ss. Its first readout gate, a cm_nand2_1, drives a routed net of 8.8 fF to the mux tree. Behind the ring's period that net swings from 0 to 0.39 V at tt, but only from 0 to 0.31 V at ss, where the next NAND's output falls no lower than 0.13 V, so the NOR2 above it never rises and `out` stays high (the run's own reduced decks rerun with those nodes probed, over the last five sixths of each window, at 951d152). With the previous sizing (`make test` at 2e7066d) the ring's predicted period was 3.72 us at tt, its net 11.9 fF, and it failed at both corners. With the stated 1 fF on every net of the earlier bench every ring read within 0.0013% (`make test` at 71a7d77, previous sizing). The row stands in signoff/pending until the readout for silicon (read_en, the taper into 100 fF and the swing rule) replaces this readout.

Each ring's reduced deck took 1 to 2.5 s a corner and the whole-macro run 46 s (tt) and 79 s (ss) in that run, where the earlier bench ran the whole macro for each ring.
