# mustick_cm_nand2_1

mustick_cm_nand2_1 is a static CMOS 2-input NAND (Y = !(A & B)) sized for 0.40 V. Two nfet_01v8_lvt devices in series pull Y low, A nearer the output and B nearer VGND, and two pfet_01v8 devices in parallel pull it high. It builds the test macro's decoder and the enable stage of the rings, and it is the CMOS twin of the pseudo-NMOS NAND2 in the study.

| port | direction | function |
|---|---|---|
| A | input | data input, its pull-down next to Y |
| B | input | data input, its pull-down next to VGND |
| VGND | supply | ground |
| VNB | body | pull-down body (p-well) |
| VPB | body | pull-up body (n-well) |
| VPWR | supply | 0.40 V |
| Y | output | Y = !(A & B) |

## Layout

The cell is 4 sites wide (1.84 by 2.72 um) in the sky130_fd_sc_hd row. Each n device sits under the p device of the same input on one poly column, B on the left and A on the right. The p strip runs VPWR, Y, VPWR, and the n strip runs VGND, a shared node with no contact, and Y. Y leaves the n strip's right contact in li1 along the n strip to the middle column, and climbs there across the band to the p strip's Y contact. The poly contacts sit at the two ends of the band, B on the left and A on the right. The pull-ups are pfet_01v8 in holes of the row's hvtp band. Their length of 0.175 um puts half a gate off the 0.005 um grid at the column's centre, so the compiler moves each gate by half a grid step onto it.

In `make test` at source commit 77e8ed2, `signoff run signoff/mustick.toml` passed drc, abutment (side by side with every cell of the library and three of the kit's, in every flip), lvs, pex, lef and original for the cell, with an area of 5.005 um2 and 2.07 fF of extracted wiring capacitance.

## Sizing

| device | model | W (um) | L (um) |
|---|---|---|---|
| pull-down, each of two in series | nfet_01v8_lvt | 0.5 | 0.25 |
| pull-up, each of two in parallel | pfet_01v8 | 0.675 | 0.175 |

The device types and the sweep are those of mustick_cm_inv_1 (its notes give the rule). The NAND2's candidates have one device per transistor, because the stick compiler routes in li1 only and no arrangement with a second finger on either side was found that it can route. The sweep's grid holds nfet_01v8_lvt at W 0.42 and 0.5 and L 0.15, 0.2, 0.25, 0.35 and 0.5, and pfet_01v8 at W 0.42, 0.55 and 0.675 and L 0.15, 0.175, 0.2 and 0.25.

Run: `.venv/bin/python -m mustick.sizing_cm --jobs 4` at source commit 77e8ed2, 7 min 21 s on 4 cores, with the whole tables in build/sizing_cm/CELL.md. An earlier run of the same grid on the tree before that commit wrote the same tables. The sweep's figures come from the schematic without layout parasitics. The settling bench below judges the extracted layout.

| figure | chosen (0.5/0.25, 0.675/0.175) | runner-up (0.42/0.2, 0.675/0.2) |
|---|---|---|
| width | 4 sites | 4 sites |
| delay at tt and 25 C, rise and fall | 339 ns and 317 ns (rise/fall 1.07) | 678 ns and 573 ns (1.18) |
| delay at ss and -40 C, rise and fall | 49.9 us and 38.5 us | 139 us and 103 us |
| worst level at tt, ss, sf, fs (% of VDD from the rail) | 0.143, 0.122, 0.119, 4.62 | 0.0669, 0.0933, 0.405, 3.38 |
| static current at tt and 25 C, AB = 00, 01, 10, 11 | 0.0794, 0.159, 0.171 and 1.54 pA | 0.0592, 0.12, 0.131 and 0.286 pA |

Of 120 candidates, 7 qualify and 3 of those balance. The hard case is the low level at fs and 100 C with both inputs high, where the series pull-down, slow at fs, holds Y against the leakage of both off pull-ups, fast at fs. Pull-ups at L 0.15 lose it against the strongest pull-down that fits 4 sites (65.3% of VDD with 0.5/0.25), and stay above 5% even against the 5-site pull-downs of L 0.35 and 0.5 (5.13% at best), while pull-ups at L 0.2 are slow enough that only a weak pull-down balances them. L 0.175 lies between the two. With it, a pull-down of 0.5/0.25 keeps 4.62% and 0.5/0.2 loses the level (10.9%). A pull-down of 0.5/0.35 keeps it better (2.07%) but needs 5 sites and balances only to 1.27.

## Where the cell works

The settling bench (mustick/settle.py, described in the notes of mustick_cm_inv_1) steps the inputs through every change of one input in both directions, with each other input held at the level that lets Y move in the load copy.

The cell settles within 10% of a rail at both skew corners and every temperature. The worst vector ends 4.62% of VDD from its rail at fs and 100 C, where the level equals the operating point's, so it is the static level and not a slow edge. The bench estimated the node at 5.59 fF. These figures come from `make test` at source commit 77e8ed2 (`python -m mustick.settle --jobs 4 --out build/settle` with the three cells), which ended with `settle bench PASS`.

| process | temperature, C | worst vector | distance from the rail, % of VDD |
|---|---|---|---|
| sf | -40 | A=0 B=1 | 0.021 |
| sf | 25 | A=0 B=1 | 0.0245 |
| sf | 100 | A=0 B=1 | 0.037 |
| fs | -40 | A=1 B=1 | 0.00732 |
| fs | 25 | A=1 B=1 | 0.327 |
| fs | 100 | A=1 B=1 | 4.62 |

## Characterisation

The cell is characterised at tt_025C_0v40 and ss_n40C_0v40 from the netlist that `signoff extract` writes, as the notes of mustick_pn_inv_1 describe, on the slew index that all cells share at each corner. The figures come from `make test` at source commit 77e8ed2 (build/char, and views/lib as committed).

| figure | tt_025C_0v40 | ss_n40C_0v40 |
|---|---|---|
| slew index | 29.5 ns to 5.15 us | 1.85 us to 945 us |
| output slews of the cell driving itself through 0.5 to 20 fF, rise and fall | 0.36 to 2.58 us and 0.21 to 1.43 us | 66 to 472 us and 20 to 133 us |
| delay from A (B high) at the middle of the table, rise and fall | 634 ns and 459 ns (390 ns, 3.16 fF) | 100 us and 41.0 us (41.8 us, 3.16 fF) |
| delay from B (A high) at the middle of the table, rise and fall | 676 ns and 493 ns | 106 us and 43.1 us |
| pin capacitance of A and B | 1.62 fF and 1.54 fF | 1.54 fF and 1.45 fF |
| leakage with AB = 00, 01, 10, 11 | 0.026, 0.060, 0.057 and 0.61 pW | 0.035, 0.053, 0.075 and 0.083 fW |

Each input's arcs are taken with the other input high, the only side state that lets Y move. With A high and B low, the middle node of the stack follows Y up through the A device, slowly and still moving at the end of a window, so the characteriser runs one conditioning cycle before the measured one. The middle node then starts the measured cycle where it ends it, and the lead state's current equals the end state's.

Energy is taken over the same window as delay and slew, 20 estimated edge times after each input edge. What the stack's middle node does after that falls outside it. With A high, a fast fall of B and 1 fF on Y, the node reads 0.25 V 10 us after the edge and comes within 1 mV of its final 0.32 V only after 0.32 ms at tt and 25 C. At ss and -40 C it reads 0.21 V after 1 ms and comes within 1 mV of its final 0.31 V after 0.25 s (`.venv/bin/python doc/design_review/dr17_middle_node.py` at source commit 2e7066d). That tail counts as leakage. The window is not lengthened for it, because the coarser time step that a window of that length needs moved a rise slew from 228.5 ns to 261.0 ns (+14%, Design review, DR-17).

signoff's arcs check simulates one point of each table again and passes. Its rise plus fall energy from B at the smallest slew and load is 0.3187 fJ at tt and 0.3034 fJ at ss, against 0.3298 fJ and 0.3114 fJ in the tables (`make test` at source commit 77e8ed2). That is 3.5% and 2.6%, while the two inverters agree within 1%. The gap comes from the window. With A high and B falling, the stack's middle node keeps charging through the A device long after Y has settled, and that charge counts in the edge's energy for as long as the window runs. A copy of the characteriser without the conditioning cycle, run on the same grid at tt, gives 0.3308 fJ with the usual window of 20 estimated edge times (9.2 us after the rising edge of Y here), 0.3254 fJ with 10 and 0.3199 fJ with 5, and the arcs check's window ends about 2.2 us after its edge. The conditioning cycle itself moves the figure by 0.3% (0.3308 against 0.3298 fJ).
