# mustick_pn_nor2_1

mustick_pn_nor2_1 is a pseudo-NMOS 2-input NOR (Y = !(A | B)) for sub-threshold operation at 0.40 V. Two nfet_01v8_lvt devices side by side pull Y towards VGND, one on each input. A pfet_01v8 load with its gate tied to VGND is always on and pulls Y towards VPWR.

With both inputs low the load holds Y at VPWR. With either input high that device fights the load, and Y settles where it sinks the load's saturation current. The cell draws that current from VPWR for as long as Y is low. One input alone is the worst case for the low level, since each device has to hold the load by itself.

| port | direction | function |
|---|---|---|
| A | input | data input |
| B | input | data input |
| VGND | supply | ground, also the load's gate |
| VNB | body | pull-down body (p-well) |
| VPB | body | load body (n-well) |
| VPWR | supply | 0.40 V |
| Y | output | Y = !(A \| B) |

## Layout

The cell is 8 sites wide (3.68 by 2.72 um) in the sky130_fd_sc_hd row. The n strip runs VGND, B's device, Y, A's device and VGND, and the load sits to the right with its Y contact and its VPWR contact on the p strip. The poly contacts of B and A sit at the two ends of the band, over the VGND contacts, and Y climbs across the band between them to the p strip and runs along it to the load's drain. A poly contact beside a gate of another net breaks the poly spacing, so an empty column keeps A's contact clear of the load's gate. The load's poly contact sits beside the VPWR contact and goes down to the VGND rail in li1.

In `make test` at source commit d6d6b60, `signoff run signoff/mustick.toml` passed drc, abutment, lvs, pex, lef and original for the cell, with an area of 10.01 um2 and 3.259 fF of extracted wiring capacitance.

## Sizing

| device | model | W (um) | L (um) | gate area (um2) |
|---|---|---|---|---|
| pull-down, one on each input | nfet_01v8_lvt | 0.42 | 0.5 | 0.21 |
| load | pfet_01v8 | 0.55 | 0.25 | 0.138 |

The rule is the inverter's (its notes give it), with the low level taken over the three vectors that pull Y low (A alone, B alone, both) applied to the same instance, and the high level with both inputs low. Each input has one pull-down, and the grid is the NAND2's: nfet_01v8_lvt at W 0.42 and 0.5 and L 0.15, 0.25, 0.35 and 0.5, and pfet_01v8 loads at W 0.42, 0.55 and 0.675 and L 0.15 to 1.0.

Of 192 candidates, 43 pass the nominal rows and 16 qualify. The first finalist was confirmed on 1,000 samples. Its worst sample, in % of VDD:

| corner | -40 C | 25 C | 100 C |
|---|---|---|---|
| tt, 0.40 V | 0.0555 | 0.580 | 4.06 |
| ss, 0.40 V | 0.100 | 0.935 | 6.12 |
| ff, 0.40 V | 0.0350 | 0.406 | 3.10 |
| sf, 0.40 V | 0.00084 | 0.0340 | 0.469 |
| tt, 0.50 V | 0.0148 | 0.221 | 2.17 |

The figures of the chosen cell, from the sweep's schematic decks (each cell driven by a copy of itself and loaded by another copy and 1 fF, the other input low):

| figure | value |
|---|---|
| width and area | 8 sites, 10.0 um2 |
| delay at tt and 25 C, rise and fall (slower input) | 1.24 us and 499 ns |
| delay at ss and -40 C, rise and fall (slower input) | 250 us and 79.6 us |
| static current with one input high, tt and 25 C | 0.432 nA |
| worst of 200 mismatch samples, seed 1 | 6.17% (ss, 100 C) |

The next finalists take 272 us (the 0.42/0.25 load) and 281 us (pull-downs of 0.5/0.35 in 7 sites with the 0.42/0.25 load) at ss and -40 C.

Run: `.venv/bin/python -m mustick.sizing.pn --cell mustick_pn_nor2_1 --jobs 3 --out build/sweep_pn_nor2` at source commit a598ade, 7.9 min on 3 cores while other runs shared the machine. The whole table goes to build/sweep_pn_nor2/candidates.md.

In `make test` at source commit d6d6b60, from the extracted layout, signoff's vol bench gave a highest nominal low level of 2.01% of VDD (pn_nor2_vol, ss and 100 C), 5.53% in the worst of the specification's 200 samples (pn_nor2_vol_mismatch, ss and 100 C) and 3.63% in our own row (pn_nor2_vol_mismatch_tt, tt and 100 C), against the limit of 10%.

### Why these types and sizes

Each input's device has to hold the load alone, so the NOR2's load is weaker than the inverter's (whose two fingers share it). With pull-downs of 0.42/0.5, loads of L 0.2 keep the nominal low level (2.7% at ss and 100 C for 0.42/0.2) but reach 11.3% in the 200 samples, and loads of L 0.4 or longer lose the high level at sf and -40 C. The longer pull-down carries less current than the 0.5/0.35 one but varies less: with the 0.55/0.25 load, pull-downs of 0.5/0.35 reach 9.14% in the 200 samples at ss and 100 C, past the 8% margin, and would have saved a site.

The sweep reports the chosen cell's output-high level in the same 1,000 samples. It stays within 7.73% of VDD everywhere, the worst at sf and -40 C.

### Where the cell works

The cell works at tt, ss, ff and sf at 0.40 V and at tt at 0.50 V, from -40 to 100 C, under mismatch. At fs (slow NMOS, fast PMOS) its nominal output-low level is 0.487%, 3.07% and 71.6% of VDD at -40, 25 and 100 C, so it works there only up to room temperature. fs is not a Liberty corner of the library.

## Characterisation

The cell is characterised at tt_025C_0v40 and ss_n40C_0v40 from the netlist that `signoff extract` writes, as the inverter's notes describe. Each input's arcs are taken with the other input low, the side state that lets Y move. The figures come from views/lib at source commit d6d6b60, which `make test` at that commit wrote.

| figure | tt_025C_0v40 | ss_n40C_0v40 |
|---|---|---|
| slew index | 27.8 ns to 63.9 us | 2.40 us to 22.3 ms |
| load index | 0.5 to 20 fF | 0.5 to 20 fF |
| delay at the middle of the table from A, rise and fall | 1.94 us and 823 ns (slew 1.33 us, 3.16 fF) | 448 us and 112 us (slew 231 us, 3.16 fF) |
| delay at the middle of the table from B, rise and fall | 1.93 us and 822 ns | 445 us and 112 us |
| pin capacitance of A and B | 1.26 fF and 1.22 fF | 1.13 fF and 1.09 fF |
| leakage with one input high | 172.8 pW | 0.832 pW |

## Ring oscillator

In the test macro the cell's ring has 13 stages of the cell, each with the inverted enable on B, and the readout's first gate on the last stage's output. The ring runs only while it is selected and `en` is high. With the enable low every output is low, so all 13 loads conduct in the stopped ring, and on silicon 13 times the bank's current step over 16 is added back to the ring's running-less-stopped current. From the extracted cells with 1 fF on every ring node, its period is 37.29 us at tt and 25 C and 7.316 ms at ss and -40 C, 4.67% and 2.56% faster than the Liberty tables predict (39.03 us and 7.504 ms). The stopped ring's nodes sit within 0.17% of VDD of their levels. With each ring net's capacitance from the routed macro the periods are 42.71 us and 8.422 ms, which is the silicon prediction. The figures are from `signoff run signoff/mustick.toml` and `make routed-rings` in `make test` at source commit d6d6b60.

The fault entry tests/faults/pn_nor2_load_gate_to_output.patch ties the load's gate to Y in the schematic and the stick diagram. In the faults check of the same signoff run the row read 100 at both corners, the figure that the ro bench gives a ring with fewer than two whole periods in its window.
