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

The cell is 4 sites wide (1.84 by 2.72 um) in the sky130_fd_sc_hd row. Each n device sits under the p device of the same input on one poly column, B on the left and A on the right. The n strip runs VGND, Y, VGND, and the p strip runs VPWR, a shared node with no contact, and Y. Y climbs from the n strip's middle contact across the band and runs in li1 along the p strip to its right contact. The poly contacts sit at the two ends of the band, B on the left and A on the right. The pull-ups are pfet_01v8 in holes of the row's hvtp band.

In `make test` at source commit 77e8ed2, `signoff run signoff/mustick.toml` passed drc, abutment (side by side with every cell of the library and three of the kit's, in every flip), lvs, pex, lef and original for the cell, with an area of 5.005 um2 and 2.04 fF of extracted wiring capacitance.

## Sizing

| device | model | W (um) | L (um) |
|---|---|---|---|
| pull-down, each of two in parallel | nfet_01v8_lvt | 0.5 | 0.25 |
| pull-up, each of two in series | pfet_01v8 | 0.675 | 0.15 |

The device types and the sweep are those of mustick_cm_inv_1, and the grid is that of mustick_cm_nand2_1. The sweep chose no NOR2. Of 120 candidates 32 qualify, and none of them balances within 1.2 at tt. The cell carries the best-balanced qualifying candidate, at rise/fall 1.25, and the miss stands in signoff/pending.

Run: `.venv/bin/python -m mustick.sizing_cm --jobs 4` at source commit 77e8ed2, 7 min 21 s on 4 cores, with the whole tables in build/sizing_cm/CELL.md. An earlier run of the same grid on the tree before that commit wrote the same tables. The sweep's figures come from the schematic without layout parasitics. The settling bench below judges the extracted layout.

| figure | drawn (0.5/0.25, 0.675/0.15) | 0.5/0.2, 0.675/0.15 | 0.5/0.35, 0.675/0.15 |
|---|---|---|---|
| width | 4 sites | 4 sites | 5 sites |
| delay at tt and 25 C, rise and fall | 221 ns and 177 ns (rise/fall 1.25) | 235 ns and 211 ns (1.12) | 218 ns and 155 ns (1.41) |
| delay at ss and -40 C, rise and fall | 32.5 us and 21.4 us | 35.2 us and 26.8 us | 32.5 us and 18.5 us |
| worst level at fs (% of VDD from the rail) | 4.29 (100 C, A high, B low) | 9.82 (same vector) | 1.96 |
| static current at tt and 25 C, AB = 00, 01, 10, 11 | 0.318, 4.6, 5.86 and 1.77 pA | 0.298, 4.6, 5.86 and 1.77 pA | 0.409, 4.6, 5.86 and 1.77 pA |

The rising edge goes through two pull-ups in series, which are already as strong as the row allows (0.675 um, the widest that fits the hvtp hole, at L 0.15, the strongest length). Balancing them needs a weaker pull-down, but the pull-down must hold Y low at fs and 100 C against the leakage of the stacked pull-ups when one input alone is high. The pull-down of 0.5/0.2 balances to 1.12 and leaves 9.82% of VDD there, inside the bench's 10% but outside the sweep's 5% margin, and 0.5/0.15 leaves 29.2%. A stronger pull-up would need two series stacks side by side. Their B gates lie on either side of the A gates and cannot share one poly contact, and no li1 path was found that joins them without crossing Y, so such a cell needs routing in met1, which the stick compiler does not draw.

## Where the cell works

The settling bench (mustick/settle.py, described in the notes of mustick_cm_inv_1) steps the inputs through every change of one input in both directions, with each other input held at the level that lets Y move in the load copy.

The cell settles within 10% of a rail at both skew corners and every temperature. The worst vector ends 4.30% of VDD from its rail at fs and 100 C, where the level equals the operating point's, so it is the static level and not a slow edge. The bench estimated the node at 5.25 fF. These figures come from `make test` at source commit 77e8ed2 (`python -m mustick.settle --jobs 4 --out build/settle` with the three cells), which ended with `settle bench PASS`.

| process | temperature, C | worst vector | distance from the rail, % of VDD |
|---|---|---|---|
| sf | -40 | A=0 B=0 | 0.0253 |
| sf | 25 | A=0 B=0 | 0.0428 |
| sf | 100 | A=0 B=0 | 0.0757 |
| fs | -40 | A=1 B=0 | 0.0324 |
| fs | 25 | A=1 B=0 | 0.606 |
| fs | 100 | A=1 B=0 | 4.30 |

## Characterisation

The cell is characterised at tt_025C_0v40 and ss_n40C_0v40 from the netlist that `signoff extract` writes, as the notes of mustick_pn_inv_1 describe, on the slew index that all cells share at each corner. The figures come from `make test` at source commit 77e8ed2 (build/char, and views/lib as committed).

| figure | tt_025C_0v40 | ss_n40C_0v40 |
|---|---|---|
| slew index | 29.5 ns to 5.15 us | 1.85 us to 945 us |
| output slews of the cell driving itself through 0.5 to 20 fF, rise and fall | 0.24 to 1.73 us and 0.12 to 0.81 us | 42 to 305 us and 12 to 77 us |
| delay from A (B low) at the middle of the table, rise and fall | 457 ns and 366 ns (390 ns, 3.16 fF) | 73.4 us and 35.7 us (41.8 us, 3.16 fF) |
| delay from B (A low) at the middle of the table, rise and fall | 519 ns and 375 ns | 79.8 us and 35.9 us |
| pin capacitance of A and B | 1.58 fF and 1.52 fF | 1.48 fF and 1.42 fF |
| leakage with AB = 00, 01, 10, 11 | 0.12, 1.83, 2.34 and 0.70 pW | 0.10, 0.17, 0.19 and 0.069 fW |

Each input's arcs are taken with the other input low, the only side state that lets Y move. The stack's middle node is conditioned by one cycle before the measured one, as for mustick_cm_nand2_1.

Energy is taken over the same window as delay and slew (20 estimated edge times), as the notes of mustick_pn_inv_1 describe. Whatever the stack's middle node still draws after that window counts as leakage, as for mustick_cm_nand2_1.

signoff's arcs check simulates one point of each table again and passes. Its rise plus fall energy from B at the smallest slew and load is 0.3292 fJ at tt and 0.306 fJ at ss, against 0.3288 fJ and 0.2955 fJ in the tables (`make test` at source commit 77e8ed2). The ss point differs by 3.4%. A run without the conditioning cycle gives the same 0.2955 fJ. The NAND2's gap was traced to the window over which its middle node keeps moving, as its notes describe. The NOR2's gap, where ours is the lower figure, was not traced by a run.
