# mustick_cm_inv_1

mustick_cm_inv_1 is a static CMOS inverter (Y = !A) sized for 0.40 V. An nfet_01v8_lvt pull-down and two pfet_01v8 pull-up fingers share the gate A. It drives the test macro's readout, and it is the CMOS twin of mustick_pn_inv_1 in the study. Unlike the pseudo-NMOS cell it draws no current in either static state beyond leakage, and it keeps both output levels at every process corner, fs included.

| port | direction | function |
|---|---|---|
| A | input | data input |
| VGND | supply | ground |
| VNB | body | pull-down body (p-well) |
| VPB | body | pull-up body (n-well) |
| VPWR | supply | 0.40 V |
| Y | output | Y = !A |

## Layout

The cell is 4 sites wide (1.84 by 2.72 um) in the sky130_fd_sc_hd row. Its stick diagram puts the pull-down under the first pull-up finger on one poly column, with the second finger beside it over an empty n column. The contacts run VPWR, Y, VPWR along the p strip and VGND, Y along the n strip, and Y joins its two contacts across the band in li1. One poly contact at the left end of the band feeds all three gates, and its poly passes under the Y wire to reach the second finger. The pull-up fingers are pfet_01v8 in one hole of the row's hvtp band, which keeps a full hvtp width at each side of the cell, and the lvtn of the pull-down keeps 0.19 um from the rail edge.

In `make test` at source commit 77e8ed2, `signoff run signoff/mustick.toml` passed drc, abutment (side by side with every cell of the library and three of the kit's, in every flip), lvs, pex, lef and original for the cell, with an area of 5.005 um2 and 1.90 fF of extracted wiring capacitance.

## Sizing

| device | model | W (um) | L (um) |
|---|---|---|---|
| pull-down | nfet_01v8_lvt | 0.42 | 0.35 |
| pull-up | pfet_01v8 | 1.1, as two fingers of 0.55 | 0.15 |

The pull-down is lvt because the readout reads lvt pull-down cells and must keep up with them. The pull-up is pfet_01v8, in a hole of the hvtp band, because the kit's pfet_01v8_hvt carries femtoamperes at ss and -40 C, which is why the kit's mux2_1 fails there. pfet_01v8_lvt does not fit the row.

The sizing sweep (mustick/sizing_cm.py) chose these sizes. It simulates each candidate from its own netlist without layout parasitics. Static levels come from operating points at tt, ss, sf and fs at -40, 25 and 100 C for every input vector, with ideal inputs. Delays come from the cell driven by a copy of itself and driving another copy plus 1 fF, at tt and 25 C and at ss and -40 C. Its rule, `choose`, is as follows.
1. A candidate qualifies when every static level lies within 5% of VDD of its rail at tt, ss, sf and fs, at every temperature and vector, and when it is at most 4 sites wide. The 5% is half the settling bench's limit and leaves margin for the layout's parasitics and for mismatch. The width limit keeps a drive-1 cell near the kit's own, which are 3 sites.
2. Rise over fall at tt and 25 C must lie between 1/1.2 and 1.2.
3. Among those, the shortest slower delay at ss and -40 C wins. Delays within 1% of it tie, and then fewer sites and then the smaller gate area win.

Run: `.venv/bin/python -m mustick.sizing_cm --jobs 4` at source commit 77e8ed2, 7 min 21 s on 4 cores, with the whole tables in build/sizing_cm/CELL.md. An earlier run of the same grid on the tree before that commit wrote the same tables. Of 720 candidates, 236 qualify and 58 of those balance. The sweep's figures come from the schematic without layout parasitics. The settling bench below judges the extracted layout.

| figure | chosen (0.42/0.35, 2 x 0.55/0.15) | runner-up (0.5/0.35, 2 x 0.675/0.15) |
|---|---|---|
| width | 4 sites | 4 sites |
| delay at tt and 25 C, rise and fall | 72.2 ns and 76.8 ns (rise/fall 0.94) | 75.2 ns and 86.9 ns (0.865) |
| delay at ss and -40 C, rise and fall | 8.52 us and 7.16 us | 8.72 us and 8.22 us |
| worst level at tt, ss, sf, fs (% of VDD from the rail) | 0.165, 0.0998, 0.012, 4.69 | 0.207, 0.119, 0.009, 4.33 |
| static current at tt and 25 C, A low and A high | 0.178 pA and 9.66 pA | 0.205 pA and 11.7 pA |

The worst level is always at fs and 100 C with A high. There the slow lvt pull-down holds Y low against the leakage of the fast, short pull-up, which is off. A pfet_01v8 at L 0.15 leaks far more than at L 0.2 at fs and 100 C, while it carries about five times the current of L 0.2 when on at tt, so the short pull-up is only usable with a pull-down strong enough to outweigh its leakage. In these models the lvt pull-down carries more current at L 0.35 than at 0.25 or 0.15. With the two pull-up fingers, a pull-down of 0.42/0.35 leaves 4.69% of VDD at fs and 100 C, 0.42/0.25 leaves 14.1% and 0.42/0.15 leaves 92%. A pull-down of 0.42/0.5 holds the level too (3.07%) but needs 5 sites. With one pull-up finger of 0.675/0.15 the cell fits 3 sites and balances (rise/fall 1.08 at tt), but it takes 12.3 us at ss and -40 C, 44% longer than the chosen pair, which is why the second finger is there.

With A high the cell leaks 9.66 pA at tt and 25 C, mostly through the off pull-up. That is 5,700 times the kit's inv_1 (see the ring comparison below), the price of a pull-up that is fast at 0.40 V.

## Where the cell works

The settling bench (mustick/settle.py, run by `make test`) drives each input vector in turn into the extracted cell, loaded by a copy of itself and 1 fF, at sf and fs at -40, 25 and 100 C. Each vector is held for 20 times C VDD/I, with I the weakest current that pulls Y towards its rail with Y held at VDD/2, and the bench fails when Y ends a vector more than 10% of VDD from its rail.

The cell settles within 10% of a rail at both skew corners and every temperature. The worst vector ends 4.69% of VDD from its rail at fs and 100 C, where the level equals the operating point's, so it is the static level and not a slow edge. The bench estimated the node at 5.89 fF. These figures come from `make test` at source commit 77e8ed2 (`python -m mustick.settle --jobs 4 --out build/settle` with the three cells), which ended with `settle bench PASS`.

| process | temperature, C | worst vector | distance from the rail, % of VDD |
|---|---|---|---|
| sf | -40 | A=1 | 0.00436 |
| sf | 25 | A=0 | 0.0075 |
| sf | 100 | A=0 | 0.0123 |
| fs | -40 | A=1 | 0.0267 |
| fs | 25 | A=1 | 0.547 |
| fs | 100 | A=1 | 4.69 |

## Against the kit's inverter

In one 11-stage ring bench at tt, 25 C and 0.40 V with 1 fF on every stage, the cell's stage delay is 0.127 us against 11.09 us for the kit's sky130_fd_sc_hd__inv_1, at 7.85 fJ of energy per cycle against 8.01 fJ (`make test` at source commit 77e8ed2). doc/cm_inv_vs_kit.md gives the bench, the figures and its cross-checks.

## Characterisation

The cell is characterised at tt_025C_0v40 and ss_n40C_0v40 from the netlist that `signoff extract` writes, as the notes of mustick_pn_inv_1 describe, on the slew index that all cells share at each corner. The figures come from `make test` at source commit 77e8ed2 (build/char, and views/lib as committed).

| figure | tt_025C_0v40 | ss_n40C_0v40 |
|---|---|---|
| slew index | 29.5 ns to 5.15 us | 1.85 us to 945 us |
| output slews of the cell driving itself through 0.5 to 20 fF, rise and fall | 81 to 552 ns and 59 to 379 ns | 12.5 to 86.4 us and 3.7 to 23.0 us |
| delay at the middle of the table (slew and load), rise and fall | 291 ns and 320 ns (390 ns, 3.16 fF) | 39.2 us and 30.5 us (41.8 us, 3.16 fF) |
| pin capacitance of A | 2.04 fF | 1.92 fF |
| leakage with A low and A high | 0.067 pW and 3.86 pW | 0.067 fW and 0.38 fW |

Energy is taken over the same window as delay and slew (20 estimated edge times), as the notes of mustick_pn_inv_1 describe. The inverter has no inner node, so nothing of an edge falls outside that window.

signoff's arcs check simulates one point of each table again. Its rise plus fall energy at the smallest slew and load is 0.2209 fJ at tt and 0.2198 fJ at ss, against 0.2223 fJ and 0.2203 fJ in the tables (`make test` at source commit 77e8ed2).
