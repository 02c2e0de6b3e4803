# Test macro

mustick_macro puts every cell of the library on silicon in structures that a tester can measure through one output. Each cell gets a ring oscillator and a 16-stage delay chain, and every pseudo-NMOS cell also gets a 16-cell static-current bank. A decoder on `sel` picks one structure, gates that ring's enable, passes `chain_in` to that chain or bank alone, and opens that structure's first readout gate while `read_en` is high. A mux tree carries its output to a tapered driver onto `out`. The decoder and mux are built from our static CMOS cells, because the kit's cells do not hold their levels at 0.40 V. The macro is described once, in mustick/macro/block.py, and mustick/macro/views.py makes its views from that description. `python -m mustick.macro.views` writes the structural Verilog and the flow's placement plan, and the readout bench takes the macro's SPICE subcircuit from the same module. OpenROAD reads that Verilog, but it names 39 instances after the nets that they drive, which Verilog does not allow, so Icarus, Yosys and Verilator refuse it. mustick/macro/rings.py gives the benches the same rings.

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
| 9 | ring_cm_inv | 24 mustick_cm_inv_1 and a cm_nand2 enable stage | alternate levels, enable stage high |
| 10 | chain_cm_inv | 16 mustick_cm_inv_1 | |
| 11 | ring_cm_nand2 | 11 mustick_cm_nand2_1, enable on every B | every output high |
| 12 | chain_cm_nand2 | 16 mustick_cm_nand2_1, B on the select line | |
| 13 | ring_cm_nor2 | 11 mustick_cm_nor2_1, inverted enable on every B | every output low |
| 14 | chain_cm_nor2 | 16 mustick_cm_nor2_1, B on the inverted select line | |
| 15 | ring_cm_inv_4 | 27 mustick_cm_inv_4, a cm_nand2 enable stage and a cm_inv_1 after it | alternate levels, enable stage high |
| 16 | chain_cm_inv_4 | 16 mustick_cm_inv_4 | |
| 17 | ring_cm_inv_16 | 42 mustick_cm_inv_16, a cm_nand2 enable stage, and a cm_inv_1 and a cm_inv_4 after it | alternate levels, enable stage high |
| 18 | chain_cm_inv_16 | 16 mustick_cm_inv_16 | |

Codes 19 to 63 select nothing and hold `out` low. Later cells join in the Makefile's order, so their codes follow. A structure's name carries the cell's drive when it is above 1 (ring_cm_inv_4). The 19 structures hold 330 cells, and the decoder, enable gating, read gating, mux and taper another 135, all of them ours.

Every ring has an odd number of inverting stages, at least 11, the enable stage included. `RING_STAGES` in mustick/macro/block.py gives a cell more stages where the readout needs them under mismatch. It gives the cm_inv ring 35, the cm_inv_4 ring 41 and the cm_inv_16 ring 45, and every other ring has 11. The readout document (section Ring lengths) gives the runs behind these counts. The stopped-state table, the folded placement order, `conducting_loads` and the ro bench's rings all follow the count. A cell with a spare input takes the enable on it in every stage, in the sense that holds its output still (high for a NAND2, low for a NOR2), so a stopped ring sits in one state that does not depend on when `en` fell. An inverter ring takes its enable through one cm_nand2 stage, so an 11-stage ring has 10 stages of the cell. The cm_inv_4 and cm_inv_16 rings put a cm_inv_1 after their enable stage, and the cm_inv_16 ring a cm_inv_4 after that, in the taper's order. The cm_nand2_1 enable stage pulls up slowly, and a large input after it answers with a slow fall, so the two skew the duty of every node of the ring the same way, and the readout narrows the short phase further (the readout document, section Mismatch). A cm_nand2_1 alone would also drive the 30 fF of a cm_inv_16 input, past its load index. A NOR2 ring takes the inverted enable, so it runs only while it is selected and `en` is high. The enable of ring C is `en` AND code C, made by a NOR2 of `en`'s inverse and the active-low select line. A NOR2 ring takes the inverse of that, made by a NAND2 of `en` and the active-high select line.

The decoder predecodes sel[1:0] and sel[3:2] into four active-low lines each (NAND2) and sel[5:4] into four active-high lines (a NOR2 of the opposite literals, so one gate as well). A NOR2 joins the first two, and a NAND2 of that and the third gives the active-low select line of each used code and, through an inverter where a structure needs it, the active-high one. `chain_in` reaches a chain or bank through a NOR2 with its active-low select line, so a deselected chain's input stays low and toggling `chain_in` changes no other structure. A bank joins every input of each copy to that drive, so its joined output is low while `chain_in` is high and the bank is selected.

## Readout path

Each structure's output enters the readout through its first readout gate, a NAND2 (mux_ring_pn_inv, for example) whose other input is the structure's read line. The read line of code C is a NOR2 of `read_en`'s inverse and the active-low select line, so it is high only while C is selected and `read_en` is high, in the same way as the ring enables are made from `en`. With `read_en` low every first readout gate sits high whatever its structure does, so the rest of the readout does not switch and `out` stays low. We measure frequency with `read_en` high, and running and stopped supply currents with it low, so that the readout's own switching is not counted as ring energy. `en` and `chain_in` do exactly the same at both levels of `read_en`.

The first readout gates give their structures' outputs active low. The tree above them works in pairs of levels, a NAND2 level and then a NOR2 level, which together OR up to four active-low nets into one active-low net. Where a pair has fewer nets to merge than it could take, the other nets wait for the next pair, and the banks and chains merge first, so the rings take the shortest path. An odd one out within a pair goes through an inverter. With 19 structures the three banks and chain_pn_inv pass six levels (mux_l1 to mux_l6) and the other 15 structures four (mux_l3 to mux_l6). The tree's last net (mux_l6_0) is active low, and the taper's three inverters turn it onto `out` in the selected structure's own sense. The taper is taper_1 (mustick_cm_inv_1), taper_4 (mustick_cm_inv_4) and taper_16 (mustick_cm_inv_16), because a drive-1 gate cannot swing 100 fF at the fast rings' frequency.

## Logic check

The decoder's logic is checked on the structural Verilog that the flow routes, build/block/mustick_macro.v, not on the description it was written from. `make logic` (mustick/macro/logic.py) reads that netlist, evaluates each cell from its cell.toml with the ring nets given as free levels, and drives all 64 codes with `en`, `chain_in` and `read_en` at both levels. With `read_en` high, `out` must follow the selected structure alone and only its first readout gate may pass its input. With `read_en` low, every first readout gate must be held and `out` must stay low whatever the ring nets do. At both levels of `read_en`, every enable pin of every ring stage must run the selected ring only while `en` is high and hold every other ring stopped, and only the selected chain or bank may see `chain_in`. This matters because the readout bench drives the decoder's outputs from ideal sources in its reduced decks and simulates one code in its whole-macro run, so a ring whose enable stage took `en` alone would pass every simulation. tests/test_logic.py plants two faults in copies of the generator and the check fails on both. In tests/cases/block/ring_enable_from_en.patch the inverter rings' enable stages take `en` itself, and in tests/cases/block/leaf_on_select_line.patch ring_cm_inv's first readout gate takes the plain select line in place of its read line.

## Energy

On silicon a ring's energy per cycle is its whole supply energy per period. The supply feeds the whole macro, so the running current less the current with the ring stopped leaves only the ring's dynamic part, and the stopped ring's own static current is added back as its conducting loads times one load's current. mustick/macro/energy.py does this sum, with one load's current taken as a bank's current step over 16. `conducting_loads` in mustick/macro/block.py counts the stopped ring's low pseudo-NMOS stages. With 11-stage rings there are 5 in ring_pn_inv and 11 in ring_pn_nor2, and ring_pn_nand2 has none, because every stage of it stops high.

The frequency is read with `read_en` high, and both currents are taken with `read_en` low, so that the readout's own switching into the 100 fF at `out` does not count as ring energy. The energy bench (mustick/benches/energy, `make energy`) checks this method in simulation at tt_025C_0v40 for the pn_inv and cm_inv rings. Each ring's deck holds the ring, its enable gate, its readout path to `out` with 100 fF on it and, for the pn_inv ring, its bank with the gate that drives it, every net at its routed capacitance and every other input from a source at the level its code gives. The silicon figure is built from that deck's one supply exactly as a tester would build it. The direct figure is the supply energy per period of the ring's own stages, which draw through a 0 V source of their own in the same run. The bench fails when the two differ by more than 5% of the direct figure.

| ring | frequency at out | running current | stopped current | conducting loads and one load's current | silicon method | direct | difference | readout with `read_en` high |
|---|---|---|---|---|---|---|---|---|
| ring_pn_inv | 62.03 kHz | 7.024 nA | 6.108 nA | 5 x 1.197 nA | 44.49 fJ | 44.39 fJ | +0.22% | 27.58 fJ (62.1% of the ring's) |
| ring_cm_inv | 90.58 kHz | 5.011 nA | 0.213 nA | none | 21.19 fJ | 21.62 fJ | -2.01% | 27.83 fJ (128.7% of the ring's) |

These figures are from `make energy` in `.ci/run` on a clean clone of source commit b345504, held to 2 cores, where its two ring decks took 6.0 s and 8.6 s. The last column is the extra supply energy per cycle with `read_en` high. Had the running current been taken with `read_en` high, the CMOS ring would read 49.0 fJ and the pseudo-NMOS ring 72.1 fJ, a CMOS-to-pseudo-NMOS ratio of 0.68 instead of 0.48. As a check on the direct figure, the sum of C VDD^2 over the cm_inv ring's 35 nets (routed wire and the Liberty input capacitance of each net's gates) is 13.57 fJ, and the direct figure is 1.59 times that. The sum leaves out drain and in-cell wiring capacitance and the current through both devices during the slow edges, and the bench fails when the ratio lies outside 1 to 2, which catches a factor of 2 either way.

## Placement and routing

flow/macro.tcl is our own OpenROAD script. It reads the kit's technology and cell LEF and ours, makes the floorplan from the plan that mustick/macro/views.py writes, places the kit's tapvpwrvgnd_1 cells 14 um apart, and builds the power grid from met1 followpins and 1.6 um met4 straps, which are the block's supply pins. The plan puts `out` on the die's left edge, on the met3 track nearest the middle of the taper's row, and the other pins go where OpenROAD's pin placer puts them. Each ring, chain and bank is then placed as one abutted run of cells in a row of its own (the cm_inv_16 ring in two rows), stepping over the taps. The chains and banks take the bottom rows and the rings the rows above them. A ring's stages go in folded order (10, 0, 9, 1, ...), so that every stage lies next to or one cell from the one it drives, and the readout's first gate sits on the left beside the tap's stage. Where cells follow the enable stage before the ring's own, they follow it in a run (40, 0, 1, 39, 2, ... in the cm_inv_4 ring), so that the enable stage drives the shortest wire, and the stage before the tap's lies beyond that run. `RING_ROWS` gives the cm_inv_16 ring two rows, because its 45 stages in one row made the die 620.54 um wide (`make block` on the sources of 797fac4 with the count raised to 45, not committed). It runs out along its own row (44, 0, 1, ..., 21) and back along the row above (43, 42, ..., 22 from the left), so every stage lies beside the one it drives or above it at a row's end. A chain's or bank's first readout gate sits at the right end beside its last stage. The gates of the mux tree that merge rings sit at the left ends of the ring rows, and the taper's row lies among them, holding mux_l6_0, taper_1, taper_4 and taper_16 from the left (the readout document gives the order). The placer takes the decoder and the rest of the mux, the kit's fill cells close the rows, and the router uses met1 to met4.

Tapcell sets a row's taps 60 sites (27.6 um) apart, offset by half a pitch from the next row's, and those of the first and last rows 30 sites apart. The plan does not know their offsets. A cell of more than half a pitch steps over most taps, so the plan sizes the rows for the worst offset of the taps. The logic rows are the last, so the structures' rows have the wider pitch except the first.

The flow resizes, buffers, moves and removes nothing, and it stops with an error if any cell of the netlist was changed or the router leaves a violation. A long met1 run to a gate can break the side-area antenna ratio, so after global routing OpenROAD's repair_antennas breaks such a run with a jumper to a higher layer. It inserts no diode, because a diode is a device that no schematic here holds. Without that step, `make block` on the sources of 6a3bc8e stopped on the read line of chain_cm_inv_16 (read_18), whose met1 side-area ratio was 814 against 400 in a die of 460 um, when mustick_cm_inv_16 was 30 sites wide and fitted only once between two taps. OpenROAD's antenna check then reads the gate and diffusion areas that our LEF gives each pin, and the flow stops on any violation, on a report it cannot read, and on a routed input pin that the check did not see (a cell LEF without ANTENNAGATEAREA). flow/stream.py writes the GDS from the DEF with each cell's own GDS, ours and the kit's.

The block that `make block` built in `.ci/run` on a clean clone of source commit b345504 has a die of 325.68 by 73.44 um in 23 rows of 684 sites: one row for each of the 19 structures, a second for the cm_inv_16 ring, one for the taper and two for the decoder and the rest of the mux. It holds 487 of our cells, 275 taps and 1,925 fill cells. The upper row of ring_cm_inv_16 sets the row length, with 22 cells of 24 sites. In that run global routing found no antenna violation, so no jumper was inserted, and the router and the antenna check (751 gate pins on 451 nets) left no violation. `make logic` passed on its netlist, and the same run's `signoff run signoff/mustick.toml` passed its routed check on the GDS: KLayout's and Magic's DRC of the whole GDS, LVS of its 3570 devices against our schematics, and every cell used as now drawn.

The routed block's extraction (OpenROAD's extract_parasitics with the platform's rules, in the same `make block`) gives each ring net's wire capacitance, read from build/block/mustick_macro.spef with the reader that the benches use. The last column gives the net from each ring's first readout gate to the mux tree.

| ring | stages | least (fF) | most (fF) | mean (fF) | tap (fF) | first readout gate's output (fF) |
|---|---|---|---|---|---|---|
| ring_pn_inv | 11 | 0.39 | 1.26 | 0.93 | 0.77 | 0.36 |
| ring_pn_nand2 | 11 | 1.01 | 2.42 | 1.44 | 1.03 | 1.12 |
| ring_pn_nor2 | 11 | 0.88 | 1.99 | 1.46 | 1.55 | 0.36 |
| ring_cm_inv | 35 | 0.13 | 1.13 | 0.58 | 0.62 | 0.93 |
| ring_cm_nand2 | 11 | 0.77 | 1.59 | 1.13 | 0.78 | 0.49 |
| ring_cm_nor2 | 11 | 0.55 | 1.30 | 1.00 | 1.02 | 0.73 |
| ring_cm_inv_4 | 41 | 0.20 | 2.40 | 1.20 | 0.94 | 0.24 |
| ring_cm_inv_16 | 45 | 0.08 | 2.99 | 1.23 | 1.27 | 0.40 |

The cm_inv_16 ring's nets take 0.43 to 2.99 fF in its upper row and 0.08 to 2.03 fF in its lower row, where the least is the net from its cm_inv_1 to its cm_inv_4, which abut. Above the mux tree, the tree's last net (mux_l6_0) has 0.22 fF of wire, and the taper's nets taper_1, taper_4 and `out` have 0.13, 0.28 and 1.80 fF. Beyond the pin, `out` drives the 100 fF that the architecture states for the chip-level wire and level shifter. The longest net of the mux tree is mux_l5_0 (12.92 fF), which merges the chains and banks and carries no ring, and the longest on a ring's path is mux_l4_3 (1.28 fF).

The readout bench uses every net's routed capacitance.

## Ring agreement

The ro bench (mustick/benches/ro, run by signoff once per corner as `python -m mustick.benches.ro bench`) holds the three pseudo-NMOS rings exactly as the macro builds them, from the extracted cells, with 1 fF on every ring node and the readout's first gate on each tap. `en` is low at the operating point (the NOR2 ring's inverted enable high) and changes after 10 ns. Each corner's window comes from that corner's own Liberty prediction. It holds 8 periods of the slowest ring, and the largest time step is a hundredth of the fastest ring's period. The bench takes the period from the tap's rising mid-supply crossings, after dropping the first two, and predicts it from the corner's Liberty tables. Each stage's delay and output slew are looked up at its load, with its input slew the previous stage's output slew, until the slews repeat round the loop. The error is the difference of the two frequencies over the predicted one, and a ring with fewer than two whole periods reads 100. A stage whose slew or load lies outside its table fails the run. The stopped figure is the farthest any ring node sits from its stopped level at the operating point.

| corner | window | largest step | ring | simulated period | Liberty's prediction | error | stopped state, farthest node from its level |
|---|---|---|---|---|---|---|---|
| tt_025C_0v40 | 530 us | 170 ns | ring_pn_inv | 16.37 us | 17.38 us | 6.15% | 0.30% of VDD |
| | | | ring_pn_nand2 | 61.99 us | 65.33 us | 5.38% | 0.0071% of VDD |
| | | | ring_pn_nor2 | 31.75 us | 33.38 us | 5.14% | 0.17% of VDD |
| ss_n40C_0v40 | 160 ms | 28 us | ring_pn_inv | 2.727 ms | 2.841 ms | 4.19% | 0.050% of VDD |
| | | | ring_pn_nand2 | 19.18 ms | 19.71 ms | 2.75% | 0.0027% of VDD |
| | | | ring_pn_nor2 | 6.228 ms | 6.402 ms | 2.79% | 0.015% of VDD |

The specification's limit on the error is 10%, and on the stopped state 10% of VDD. These figures are from `signoff run signoff/mustick.toml` in `.ci/run` on a clean clone of source commit b345504, held to 2 cores, with the 11-stage rings. Of the three rings the NAND2 ring is the slowest at both corners and the inverter ring the fastest. At tt the window holds about 8.5 periods of the NAND2 ring, where a window sized from ss alone would hold about 2,600.

The fault entries tests/faults/pn_inv_load_gate_to_output.patch, pn_nand2_load_gate_to_output.patch and pn_nor2_load_gate_to_output.patch each tie one cell's load gate to Y in the schematic and the stick diagram, so the cell still matches in LVS. In the same run each fault was caught by its own ring's agreement row (spec:pn_inv_ro_agreement, spec:pn_nand2_ro_agreement and spec:pn_nor2_ro_agreement), with an error of 100 at both corners, which the bench prints when the tap makes fewer than two whole periods.

The second run of the same rings, `make routed-rings` (`python -m mustick.benches.ro run` with the block's SPEF), puts each ring net's routed capacitance in place of the stated 1 fF. It is the silicon prediction. The same command with `--finer 2` halves the largest time step.

| ring | corner | simulated period, stated load | simulated period, routed load | Liberty's prediction, routed load | error, routed load |
|---|---|---|---|---|---|
| ring_pn_inv | tt_025C_0v40 | 16.37 us | 16.15 us | 17.17 us | 6.30% |
| ring_pn_inv | ss_n40C_0v40 | 2.727 ms | 2.687 ms | 2.804 ms | 4.37% |
| ring_pn_nand2 | tt_025C_0v40 | 61.99 us | 70.31 us | 73.24 us | 4.16% |
| ring_pn_nand2 | ss_n40C_0v40 | 19.18 ms | 21.81 ms | 22.28 ms | 2.18% |
| ring_pn_nor2 | tt_025C_0v40 | 31.75 us | 35.79 us | 37.43 us | 4.61% |
| ring_pn_nor2 | ss_n40C_0v40 | 6.228 ms | 7.050 ms | 7.221 ms | 2.43% |

These are from `make routed-rings` in the same run at b345504, which wrote build/ro/report.md. The inverter's routed ring nets average 0.93 fF, and with them its ring runs 1.3% faster at tt and 1.5% at ss than with the stated 1 fF. The NAND2's and NOR2's average 1.44 fF and 1.46 fF, and those rings run about 14% and 13% slower. Keeping the ring nets this short is the reason for placing each ring as one folded, abutted group. The step was checked on the inverter ring alone, at 951d152. There, halving it (`--finer 2` against `--finer 1`) moved no period by more than 0.08%.

## Readout

The readout bench (mustick/benches/readout, run by signoff once per corner) simulates each ring with its path to `out` and 100 fF on it, and then the whole macro with the fastest ring selected. It holds the frequency at `out` to the ring's own within 1% (readout_frequency), every readout node to within 10% of both rails while the ring runs (readout_swing), and every ring net of every deselected ring to its stopped level within 10% of VDD (readout_deselected_stopped). Its mismatch rows (readout_frequency_mismatch and readout_swing_mismatch) hold the cm_inv ring to the same limits in 30 mismatch samples at ss_n40C_0v40. The readout document describes the bench, the swing rule, the readout sweep under mismatch and the ring lengths, with each ring's figures at both corners. In `.ci/run` on a clean clone of source commit b345504 every ring read within 0.064% at `out`, every readout node swung to both rails, every readout node of the cm_inv ring swung to both rails in all 30 mismatch samples, and no deselected ring net moved further than 0.30% of VDD from its stopped level.
