# mustick_pn_nand2_1

mustick_pn_nand2_1 is a pseudo-NMOS 2-input NAND (Y = !(A & B)) for sub-threshold operation at 0.40 V. Two nfet_01v8_lvt devices in series pull Y towards VGND, A nearer the output and B nearer VGND. A pfet_01v8 load with its gate tied to VGND is always on and pulls Y towards VPWR.

With either input low the stack is off and the load holds Y at VPWR. With both inputs high the stack fights the load, and Y settles where the stack sinks the load's saturation current. The cell draws that current from VPWR for as long as Y is low. Since the stack has half the strength of one device, the load has to be weaker than the inverter's, and the NAND2 is the slowest of the three pseudo-NMOS cells.

| port | direction | function |
|---|---|---|
| A | input | data input, its pull-down next to Y |
| B | input | data input, its pull-down next to VGND |
| VGND | supply | ground, also the load's gate |
| VNB | body | pull-down body (p-well) |
| VPB | body | load body (n-well) |
| VPWR | supply | 0.40 V |
| Y | output | Y = !(A & B) |

## Layout

The cell is 7 sites wide (3.22 by 2.72 um) in the sky130_fd_sc_hd row. The n strip runs VGND, B's device, a shared node with no contact, A's device and Y, and the load sits to the right with its Y contact and its VPWR contact on the p strip. B's poly contact is at the left end of the band and A's over the stack's Y contact. The load's poly contact sits beside the VPWR contact and goes down to the VGND rail in li1. Y leaves the stack's right contact along the n strip to the shared node's column, climbs there across the band and runs along the p strip to the load's drain.

A poly contact beside a gate of another net breaks the poly spacing, so A's contact cannot stay over the Y column when the load's gate follows at once, and an empty column keeps them apart. A 6-site arrangement exists (A's contact on its own gate and Y climbing over the load's gate), but it keeps the li1 clear of the load's poly contact only with a load of L 0.4 um or more, and those loads lose the high level at sf (see below). The sweep counts the sites of both arrangements for every candidate and takes the narrower that the stick compiler draws.

In `make test` at source commit d6d6b60, `signoff run signoff/mustick.toml` passed drc, abutment, lvs, pex, lef and original for the cell, with an area of 8.758 um2 and 2.995 fF of extracted wiring capacitance.

## Sizing

| device | model | W (um) | L (um) | gate area (um2) |
|---|---|---|---|---|
| pull-down, each of two in series | nfet_01v8_lvt | 0.42 | 0.35 | 0.147 |
| load | pfet_01v8 | 0.42 | 0.3 | 0.126 |

The rule is the inverter's (its notes give it), with the low level taken over the one vector that pulls Y low (A and B high) and the high level over the three others. Each input has one pull-down, because a second finger per input would need li1 across the other input's poly contact. The grid holds nfet_01v8_lvt at W 0.42 and 0.5 and L 0.15, 0.25, 0.35 and 0.5, and pfet_01v8 loads at W 0.42, 0.55 and 0.675 and L 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.75 and 1.0. The inverter's sweep found nfet_01v8 pull-downs 12 times slower at ss and no pfet_01v8_hvt load with a high level, so the grid leaves them out.

Of 192 candidates, 25 pass the nominal rows and 4 qualify, all with the 0.42/0.3 load. The first finalist was confirmed on 1,000 samples. Its worst sample, in % of VDD:

| corner | -40 C | 25 C | 100 C |
|---|---|---|---|
| tt, 0.40 V | 0.0744 | 0.760 | 5.10 |
| ss, 0.40 V | 0.148 | 1.36 | 8.89 |
| ff, 0.40 V | 0.0393 | 0.454 | 3.38 |
| sf, 0.40 V | 0.00045 | 0.0233 | 0.371 |
| tt, 0.50 V | 0.0229 | 0.292 | 2.59 |

No sample exceeds 10%, but the cell has the least room of the pseudo-NMOS cells at ss and 100 C. The figures of the chosen cell, from the sweep's schematic decks (each cell driven by a copy of itself and loaded by another copy and 1 fF):

| figure | value |
|---|---|
| width and area | 7 sites, 8.76 um2 |
| delay at tt and 25 C, rise and fall (slower input) | 3.00 us and 986 ns |
| delay at ss and -40 C, rise and fall (slower input) | 970 us and 205 us |
| static current with Y low, tt and 25 C | 0.187 nA |
| worst of 200 mismatch samples, seed 1 | 7.83% (ss, 100 C) |

The next finalist, pull-downs of 0.5/0.35 with the same load, keeps a lower level (6.17% worst of 200 at ss) and takes 1.08 ms at ss and -40 C.

Run: `.venv/bin/python -m mustick.sizing.pn --cell mustick_pn_nand2_1 --jobs 3 --out build/sweep_pn_nand2` at source commit a598ade, 6.5 min on 3 cores while other runs shared the machine. The whole table goes to build/sweep_pn_nand2/candidates.md.

In `make test` at source commit d6d6b60, from the extracted layout, signoff's vol bench gave a highest nominal low level of 2.38% of VDD (pn_nand2_vol, ss and 100 C), 6.19% in the worst of the specification's 200 samples (pn_nand2_vol_mismatch, ss and 100 C) and 3.83% in our own row (pn_nand2_vol_mismatch_tt, tt and 100 C), against the limit of 10%.

### Why these types and sizes

The load's length sets the window. With pull-downs of 0.42/0.35, a load of L 0.25 keeps the nominal low level (4.63% at ss and 100 C) but reaches 38.7% in the 200 samples. A load of L 0.4 or longer keeps the low level, but loses the high level at sf and -40 C (3.7% of VDD for 0.42/0.4). At sf the pfet_01v8 is slow and the nfet_01v8_lvt fast, so at -40 C a 0.42/0.4 load carries 16 fA while an off pull-down leaks 17 fA, and with A high and B low Y falls to the stack's middle node. The 0.42/0.3 load carries 58 fA there, which holds Y at 91.75% nominally (device currents from a deck of each device alone with gate and drain 0.40 V from the source, run by hand at a598ade). Wider loads of L 0.3 lose the high level at sf as well (88.1% for 0.55/0.3).

### Output-high level under mismatch

The rule judges the output-high level nominally. The sweep reports the chosen cell's high level in the same 1,000 samples, and at sf and -40 C 472 of them fall below 90% of VDD, down to 4.42%. Everywhere else the level stays within 2.6% of VDD (ss, -40 C). sf is a planned Liberty corner, so this sizing has to change before that corner lands, and the miss stands in signoff/pending (planned:sizing:pn_nand2_1_high_level). A load strong enough to hold the high level at sf loses the low level at ss under mismatch with these pull-downs, so the fix needs more pull-down area, which the one-finger arrangement does not give.

### Where the cell works

The cell works at tt, ss and ff at 0.40 V and at tt at 0.50 V, from -40 to 100 C, under mismatch. At sf it keeps its low level under mismatch and its high level only from 25 C up. At fs (slow NMOS, fast PMOS) its nominal output-low level is 1.33%, 8.39% and 92.4% of VDD at -40, 25 and 100 C, so it works there only up to room temperature. fs is not a Liberty corner of the library.

## Characterisation

The cell is characterised at tt_025C_0v40 and ss_n40C_0v40 from the netlist that `signoff extract` writes, as the inverter's notes describe. Each input's arcs are taken with the other input high, the side state that lets Y move. The figures come from views/lib at source commit d6d6b60, which `make test` at that commit wrote.

| figure | tt_025C_0v40 | ss_n40C_0v40 |
|---|---|---|
| slew index | 27.8 ns to 63.9 us | 2.40 us to 22.3 ms |
| load index | 0.5 to 20 fF | 0.5 to 20 fF |
| delay at the middle of the table from A, rise and fall | 4.74 us and 885 ns (slew 1.33 us, 3.16 fF) | 1.70 ms and 126 us (slew 231 us, 3.16 fF) |
| delay at the middle of the table from B, rise and fall | 5.48 us and 930 ns | 1.90 ms and 134 us |
| pin capacitance of A and B | 1.06 fF and 0.969 fF | 0.974 fF and 0.879 fF |
| leakage with A and B high | 74.7 pW | 0.219 pW |

The cell's rise into 20 fF is the slowest output slew of the library at both corners, so it sets the top of each corner's slew index, which is shared by every cell. The rise from B is slower than from A, because the stack's middle node, charged while B was high, has to follow Y.

## Ring oscillator

In the test macro the cell's ring has 13 stages of the cell, each with the enable on B, and the readout's first gate on the last stage's output. With the enable low every output is high, so none of the loads conducts in the stopped ring and nothing is added back to its running-less-stopped current. From the extracted cells with 1 fF on every ring node, its period is 72.74 us at tt and 25 C and 22.51 ms at ss and -40 C, 6.04% and 3.12% faster than the Liberty tables predict (77.13 us and 23.21 ms). The stopped ring's nodes sit within 0.0071% of VDD of their levels. With each ring net's capacitance from the routed macro the periods are 79.52 us and 24.65 ms, which is the silicon prediction. The figures are from `signoff run signoff/mustick.toml` and `make routed-rings` in `make test` at source commit d6d6b60. The ring is the slowest of the macro, about 3.8 times the inverter's period at tt and 7 times at ss.

The fault entry tests/faults/pn_nand2_load_gate_to_output.patch ties the load's gate to Y in the schematic and the stick diagram. In the faults check of the same signoff run the row read 100 at both corners, the figure that the ro bench gives a ring with fewer than two whole periods in its window.
