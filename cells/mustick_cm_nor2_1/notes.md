# mustick_cm_nor2_1

mustick_cm_nor2_1 is a static CMOS 2-input NOR (Y = !(A | B)) sized for 0.40 V. Two nfet_01v8_lvt devices in parallel pull Y low, and two pfet_01v8 devices in series pull it high, A nearer the output and B nearer VPWR. It builds the test macro's decoder and the NOR2 ring's enable, and it is the CMOS twin of the pseudo-NMOS NOR2 in the study.

| port | direction | function |
|---|---|---|
| A | input | data input, its pull-up next to Y |
| B | input | data input, its pull-up next to VPWR |
| VGND | supply | ground |
| VNB | body | pull-down body (p-well) |
| VPB | body | pull-up body (n-well) |
| VPWR | supply | 0.40 V |
| Y | output | Y = !(A \| B) |

## Layout

The cell is 5 sites wide (2.30 by 2.72 um) in the sky130_fd_sc_hd row. Each n device sits under the p device of the same input on one poly column, B on the left and A on the right. The n strip runs VGND, Y, VGND, and the p strip runs VPWR, a shared node with no contact, and Y. Y climbs from the n strip's middle contact across the band and runs in li1 along the p strip to its right contact. The poly contacts sit at the two ends of the band, B on the left and A on the right. The pull-ups are pfet_01v8 in holes of the row's hvtp band. The arrangement is that of the previous 4-site cell, and the pull-downs of L 0.35 take the fifth site.

In `make test` at source commit 951d152, `signoff run signoff/mustick.toml` passed drc, abutment, lvs, pex, lef and original for the cell, with an area of 6.256 um2 and 2.32 fF of extracted wiring capacitance.

## Sizing

| device | model | W (um) | L (um) | gate area (um2) |
|---|---|---|---|---|
| pull-down, each of two in parallel | nfet_01v8_lvt | 0.5 | 0.35 | 0.175 |
| pull-up, each of two in series | pfet_01v8 | 0.675 | 0.15 | 0.101 |

The device types and the sweep's rule are those of mustick_cm_inv_1, and the grid is that of mustick_cm_nand2_1. The sweep chose no NOR2. Of 120 candidates, 94 qualify on nominal levels and sites, and none of them balances within 1.2 at tt (the best reaches 1.25). The sweep then ran the mismatch step on the twelve best-balanced qualifiers (rise/fall 1.25 to 1.50), and four of them keep every one of 200 samples within 8% of VDD. The cell carries the best balanced of those four, at rise/fall 1.41, and the miss stands in signoff/pending (planned:sizing:cm_nor2_1_balance). Its worst sample in the 1,000-sample confirmation, in % of VDD from the rail:

| corner | -40 C | 25 C | 100 C |
|---|---|---|---|
| tt, 0.40 V | 0.0075 | 0.0151 | 0.322 |
| ss, 0.40 V | 0.0258 | 0.00747 | 0.209 |
| ff, 0.40 V | 0.003 | 0.0343 | 0.517 |
| sf, 0.40 V | 0.28 | 0.135 | 0.185 |
| tt, 0.50 V | 0.001 | 0.00132 | 0.0515 |
| fs, 0.40 V | 0.0768 | 1.08 | 7.37 |

No sample exceeds 10% at any corner, though at fs and 100 C (A high, B low) the worst stays only 2.6% of VDD inside the limit. The previous sizing (0.5/0.25, the best-balanced nominal qualifier) reaches 46.9% in 200 samples, with 37 beyond 8%, and 61.7% in the same confirmation, with 83 of 1,000 beyond 10%.

Run: `.venv/bin/python -m mustick.sizing.cm --jobs 6 --out build/sweep_cm` on the tree of source commit d6e496e, 963 s on 6 workers for the three cells, with the log in build/sweep_cm.log and the whole tables in build/sweep_cm/CELL.md. The sweep's figures come from the schematic without layout parasitics. The settling bench below judges the extracted layout.

| figure | drawn (0.5/0.35, 0.675/0.15) | previous (0.5/0.25, 0.675/0.15) |
|---|---|---|
| width | 5 sites | 4 sites |
| gate area | 0.553 um2 | 0.453 um2 |
| delay at tt and 25 C, rise and fall | 218 ns and 155 ns (rise/fall 1.41) | 221 ns and 177 ns (1.25) |
| delay at ss and -40 C, rise and fall | 32.5 us and 18.5 us | 32.5 us and 21.4 us |
| static current at tt and 25 C, AB = 00, 01, 10, 11 | 0.409, 4.6, 5.86 and 1.77 pA | 0.318, 4.6, 5.86 and 1.77 pA |

The resize costs a site and a fifth more gate area. The slow rising edge keeps its delay, and the falling edge gets faster, which is what unbalances the cell further.

The rising edge goes through two pull-ups in series, which are already as strong as the row allows (0.675 um, the widest that fits the hvtp hole, at L 0.15, the strongest length). Balancing them needs a weaker pull-down, but the pull-down must hold Y low at fs and 100 C against the leakage of the stacked pull-ups when one input alone is high, and under mismatch the tail of the draw decides. The four candidates that keep the mismatch margin all have pull-downs of L 0.35 or 0.5 and balance to 1.41 at best. Every candidate with a pull-down of L 0.25 or shorter that reached the mismatch step lost the level at fs and 100 C. Of the shorter ones, 0.5/0.2 leaves 9.82% of VDD there nominally and 0.5/0.15 leaves 29.2%, and 0.5/0.25 keeps 4.29% nominally but not across the draw. A stronger pull-up would need two series stacks side by side. Their B gates lie on either side of the A gates and cannot share one poly contact, and no li1 path was found that joins them without crossing Y, so such a cell needs routing in met1, which the stick compiler does not draw.

## Where the cell works

The settling bench (mustick/benches/settle.py, described in the notes of mustick_cm_inv_1) steps the inputs through every change of one input in both directions, with each other input held at the level that lets Y move in the load copy. Under mismatch it takes the operating point of every vector at sf and fs at 100 C for signoff's seeds 1 to 200.

The cell settles within 10% of a rail at both skew corners and every temperature. The worst vector ends 1.96% of VDD from its rail at fs and 100 C, where the level equals the operating point's, so it is the static level and not a slow edge. The bench estimated the node at 5.69 fF.

| process | temperature, C | worst vector | distance from the rail, % of VDD |
|---|---|---|---|
| sf | -40 | A=0 B=0 | 0.026 |
| sf | 25 | A=0 B=0 | 0.0425 |
| sf | 100 | A=0 B=0 | 0.0725 |
| fs | -40 | A=1 B=0 | 0.00816 |
| fs | 25 | A=1 B=0 | 0.22 |
| fs | 100 | A=1 B=0 | 1.96 |

Under mismatch no sample of the 200 lies beyond 10% and no run failed. The worst sample at fs is 7.42% of VDD (seed 53, A=1 B=0), the closest of the three static CMOS cells to the limit, and at sf 0.155% (seed 164, A=0 B=0).

These figures come from `make test` at source commit 951d152 (`python -m mustick.benches.settle --jobs 8 --out build/settle` with the three cells), which ended with `settle bench PASS`.

## Characterisation

The cell is characterised at tt_025C_0v40 and ss_n40C_0v40 from the netlist that `signoff extract` writes, as the notes of mustick_pn_inv_1 describe, on the slew index that all cells share at each corner. The figures come from views/lib as committed at source commit d6d6b60, written by the characterisation with the decks at trtol 0.5 (`python -m mustick.characterise`, build/char, on the tree of source commit 8dba780), which `make test` at d6d6b60 used unchanged.

| figure | tt_025C_0v40 | ss_n40C_0v40 |
|---|---|---|
| slew index | 27.8 ns to 63.9 us | 2.40 us to 22.3 ms |
| output slews of the cell driving itself through 0.5 to 20 fF, rise and fall | 0.26 to 1.75 us and 96 to 603 ns | 45 to 310 us and 9.9 to 61 us |
| delay from A (B low) at the middle of the table, rise and fall | 835 ns and 853 ns (1.33 us, 3.16 fF) | 179 us and 126 us (231 us, 3.16 fF) |
| delay from B (A low) at the middle of the table, rise and fall | 960 ns and 874 ns | 196 us and 128 us |
| pin capacitance of A and B | 1.76 fF and 1.69 fF | 1.62 fF and 1.55 fF |
| leakage with AB = 00, 01, 10, 11 | 0.16, 1.83, 2.34 and 0.70 pW | 0.16, 0.17, 0.19 and 0.068 fW |

The middle of the table lies at a slower input slew than in the tables at source commit 951d152 (566 ns and 71.7 us), because the slow rise of mustick_pn_nand2_1 now sets the top of the slew index, so middle delays of the two cannot be compared directly.

Each input's arcs are taken with the other input low, the only side state that lets Y move. The stack's middle node is conditioned by one cycle before the measured one, as for mustick_cm_nand2_1.

Energy is taken over the same window as delay and slew (20 estimated edge times), as the notes of mustick_pn_inv_1 describe. Whatever the stack's middle node still draws after that window counts as leakage, as for mustick_cm_nand2_1.

signoff's arcs check simulates several points of each table again and passes (`make test` at source commit d6d6b60). Its largest difference is a rise slew from B at ss under a 231 us ramp into 0.5 fF, 45.6 us in the table against 41.9 us in signoff's ngspice (+8.8%), at a point where the check adds a hundredth of the input slew to its 5%. Its rise plus fall energy from B at the smallest slew and load is 0.3454 fJ at tt and 0.3151 fJ at ss, against 0.3383 fJ and 0.2955 fJ in the tables. Ours is the lower figure at both corners, by 2.1% at tt and 6.2% at ss, while the two inverters agree within 1%. On the previous sizing the ss gap was 3.4%. The NAND2's gap was traced to the window over which its middle node keeps moving, as its notes describe. The NOR2's gap was not traced by a run, on either sizing.
