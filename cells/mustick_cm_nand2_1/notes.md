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

The cell is 5 sites wide (2.30 by 2.72 um) in the sky130_fd_sc_hd row. Each n device sits under the p device of the same input on one poly column, B on the left and A on the right. The p strip runs VPWR, Y, VPWR, and the n strip runs VGND, a shared node with no contact, and Y. Y leaves the n strip's right contact in li1 along the n strip to the middle column, and climbs there across the band to the p strip's Y contact. The poly contacts sit at the two ends of the band, B on the left and A on the right. The pull-ups are pfet_01v8 in holes of the row's hvtp band. Their length of 0.175 um puts half a gate off the 0.005 um grid at the column's centre, so the compiler moves each gate by half a grid step onto it. The arrangement is that of the previous 4-site cell, and the pull-downs of L 0.35 take the fifth site.

In `make test` at source commit 951d152, `signoff run signoff/mustick.toml` passed drc, abutment, lvs, pex, lef and original for the cell, with an area of 6.256 um2 and 2.35 fF of extracted wiring capacitance.

## Sizing

| device | model | W (um) | L (um) | gate area (um2) |
|---|---|---|---|---|
| pull-down, each of two in series | nfet_01v8_lvt | 0.5 | 0.35 | 0.175 |
| pull-up, each of two in parallel | pfet_01v8 | 0.675 | 0.175 | 0.118 |

The device types and the sweep's rule are those of mustick_cm_inv_1 (its notes give the rule). The NAND2's candidates have one device per transistor, because the stick compiler routes in li1 only and no arrangement with a second finger on either side was found that it can route. The sweep's grid holds nfet_01v8_lvt at W 0.42 and 0.5 and L 0.15, 0.2, 0.25, 0.35 and 0.5, and pfet_01v8 at W 0.42, 0.55 and 0.675 and L 0.15, 0.175, 0.2 and 0.25. A pull-down of L 0.35 or 0.5 needs a fifth site, and so do a pull-up of L 0.25 and some pairs with a pull-up of L 0.2.

The sweep chose no NAND2. Of 120 candidates, 67 qualify on nominal levels and sites and 3 of those balance within 1.2 at tt, but all three lose the low level at fs and 100 C under mismatch. The cell carries the best-balanced candidate that passes the mismatch step and the confirmation, at rise/fall 1.27, and the miss stands in signoff/pending (planned:sizing:cm_nand2_1_balance).

| candidate | rise/fall at tt | worst of 200 mismatch samples (fs, 100 C, AB=11) |
|---|---|---|
| 0.5/0.25, 0.675/0.175 (the previous sizing) | 1.07 | 27.9%, 26 samples over 8% |
| 0.5/0.15, 0.675/0.2 | 1.10 | 29.5%, 26 samples over 8% |
| 0.42/0.2, 0.675/0.2 | 1.18 | 20.6%, 12 samples over 8% |
| 0.5/0.35, 0.675/0.175 (drawn) | 1.27 | 5.74% |

When none of the balanced candidates keeps the margin, the sweep runs the mismatch step on the next twelve in order of balance (rise/fall 1.21 to 1.39). Seven of those fifteen keep every sample within 8%, and the drawn one is the best balanced of the seven. Its worst sample in the 1,000-sample confirmation, in % of VDD from the rail:

| corner | -40 C | 25 C | 100 C |
|---|---|---|---|
| tt, 0.40 V | 0.0213 | 0.00478 | 0.208 |
| ss, 0.40 V | 0.075 | 0.00346 | 0.163 |
| ff, 0.40 V | 0.007 | 0.00808 | 0.295 |
| sf, 0.40 V | 0.583 | 0.106 | 0.105 |
| tt, 0.50 V | 0.002 | 0.0006 | 0.0357 |
| fs, 0.40 V | 0.0124 | 0.368 | 4.97 |

No sample exceeds 10% at any corner. The previous sizing reaches 19.1% at fs and 100 C in the same confirmation, with 44 of 1,000 samples beyond 10%.

Run: `.venv/bin/python -m mustick.sizing.cm --jobs 6 --out build/sweep_cm` on the tree of source commit d6e496e, 963 s on 6 workers for the three cells, with the log in build/sweep_cm.log and the whole tables in build/sweep_cm/CELL.md. The sweep's figures come from the schematic without layout parasitics. The settling bench below judges the extracted layout.

| figure | drawn (0.5/0.35, 0.675/0.175) | previous (0.5/0.25, 0.675/0.175) |
|---|---|---|
| width | 5 sites | 4 sites |
| gate area | 0.586 um2 | 0.486 um2 |
| delay at tt and 25 C, rise and fall | 341 ns and 269 ns (rise/fall 1.27) | 339 ns and 317 ns (1.07) |
| delay at ss and -40 C, rise and fall | 50.6 us and 32.5 us | 49.9 us and 38.5 us |
| static current at tt and 25 C, AB = 00, 01, 10, 11 | 0.103, 0.205, 0.217 and 1.54 pA | 0.0794, 0.159, 0.171 and 1.54 pA |

The resize costs a site and a fifth more gate area. The rising edge keeps its delay and the falling edge gets faster, since the pull-downs of L 0.35 carry more current than those of L 0.25 in these models, and that faster fall is what unbalances the cell.

The hard case is the low level at fs and 100 C with both inputs high, where the series pull-down, slow at fs, holds Y against the leakage of both off pull-ups, fast at fs. Pull-ups at L 0.15 lose it nominally against the strongest pull-down of 4 sites (65.3% of VDD with 0.5/0.25), and stay above 5% even against the pull-downs of L 0.35 and 0.5 (5.13% at best), while pull-ups at L 0.2 are slow enough that only a weak pull-down balances them. L 0.175 lies between the two. With it, a pull-down of 0.5/0.25 keeps 4.62% nominally but not the tail of the draw, and 0.5/0.35 keeps 2.07% nominally and 5.74% in the worst of 200 samples. Balance would need a stronger pull-up of low leakage, such as a second finger on each pfet, which the sweep's NAND2 topology does not take yet.

## Where the cell works

The settling bench (mustick/benches/settle.py, described in the notes of mustick_cm_inv_1) steps the inputs through every change of one input in both directions, with each other input held at the level that lets Y move in the load copy. Under mismatch it takes the operating point of every vector at sf and fs at 100 C for signoff's seeds 1 to 200.

The cell settles within 10% of a rail at both skew corners and every temperature. The worst vector ends 2.07% of VDD from its rail at fs and 100 C, where the level equals the operating point's, so it is the static level and not a slow edge. The bench estimated the node at 6.04 fF.

| process | temperature, C | worst vector | distance from the rail, % of VDD |
|---|---|---|---|
| sf | -40 | A=0 B=1 | 0.0223 |
| sf | 25 | A=0 B=1 | 0.024 |
| sf | 100 | A=0 B=1 | 0.0355 |
| fs | -40 | A=1 B=1 | 0.00184 |
| fs | 25 | A=1 B=1 | 0.119 |
| fs | 100 | A=1 B=1 | 2.07 |

Under mismatch no sample of the 200 lies beyond 10% and no run failed. The worst sample at fs is 4.55% of VDD (seed 37, A=1 B=1) and at sf 0.113% (seed 164, A=0 B=1).

These figures come from `make test` at source commit 951d152 (`python -m mustick.benches.settle --jobs 8 --out build/settle` with the three cells), which ended with `settle bench PASS`.

## Characterisation

The cell is characterised at tt_025C_0v40 and ss_n40C_0v40 from the netlist that `signoff extract` writes, as the notes of mustick_pn_inv_1 describe, on the slew index that all cells share at each corner. The figures come from views/lib as committed at source commit d6d6b60, written by the characterisation with the decks at trtol 0.5 (`python -m mustick.characterise`, build/char, on the tree of source commit 8dba780), which `make test` at d6d6b60 used unchanged.

| figure | tt_025C_0v40 | ss_n40C_0v40 |
|---|---|---|
| slew index | 27.8 ns to 63.9 us | 2.40 us to 22.3 ms |
| output slews of the cell driving itself through 0.5 to 20 fF, rise and fall | 0.39 to 2.61 us and 149 to 976 ns | 73 to 477 us and 16.3 to 101 us |
| delay from A (B high) at the middle of the table, rise and fall | 1.17 us and 890 ns (1.33 us, 3.16 fF) | 226 us and 128 us (231 us, 3.16 fF) |
| delay from B (A high) at the middle of the table, rise and fall | 1.23 us and 941 ns | 234 us and 135 us |
| pin capacitance of A and B | 1.80 fF and 1.71 fF | 1.69 fF and 1.59 fF |
| leakage with AB = 00, 01, 10, 11 | 0.036, 0.078, 0.075 and 0.61 pW | 0.045, 0.080, 0.100 and 0.080 fW |

The middle of the table lies at a slower input slew than in the tables at source commit 951d152 (566 ns and 71.7 us), because the slow rise of mustick_pn_nand2_1 now sets the top of the slew index, so middle delays of the two cannot be compared directly.

Each input's arcs are taken with the other input high, the only side state that lets Y move. With A high and B low, the middle node of the stack follows Y up through the A device, slowly and still moving at the end of a window, so the characteriser runs one conditioning cycle before the measured one. The middle node then starts the measured cycle where it ends it, and the lead state's current equals the end state's.

Energy is taken over the same window as delay and slew, 20 estimated edge times after each input edge. What the stack's middle node does after that falls outside it. With A high, a fast fall of B and 1 fF on Y, the node reads 0.26 V 10 us after the edge and comes within 1 mV of its final 0.32 V only after 0.25 ms at tt and 25 C. At ss and -40 C it reads 0.23 V after 1 ms and comes within 1 mV of its final 0.32 V after 0.17 s (`.venv/bin/python doc/design_review/dr17_middle_node.py --out /tmp/dr17` on the extracted netlist of `make test` at source commit 951d152). That tail counts as leakage. The window is not lengthened for it, because the coarser time step that a window of that length needs moved a rise slew from 228.5 ns to 261.0 ns (+14%, Design review, DR-17).

signoff's arcs check simulates several points of each table again and passes (`make test` at source commit d6d6b60). Its largest difference lies at the top of the ss slew index, where the check adds a hundredth of the input slew to its 5%. With a 22.3 ms ramp on B into 0.925 fF the table gives a fall delay of 635 us against 530 us in signoff's ngspice (+20%). Its rise plus fall energy from B at the smallest slew and load is 0.3544 fJ at tt and 0.3287 fJ at ss, against 0.3666 fJ and 0.3368 fJ in the tables. That is 3.4% and 2.5%, while the two inverters agree within 1%. On the previous sizing, where the gap was 3.5% and 2.6%, it was traced at tt to the window. With A high and B falling, the stack's middle node keeps charging through the A device long after Y has settled, and that charge counts in the edge's energy for as long as the window runs, while the arcs check's window is shorter. The runs that traced it, a copy of the characteriser with shorter windows and without the conditioning cycle, were not repeated on the present sizing, so their figures are left out here.
