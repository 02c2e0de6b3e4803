# mustick_cm_inv_1

mustick_cm_inv_1 is a static CMOS inverter (Y = !A) sized for 0.40 V. An nfet_01v8_lvt pull-down and one pfet_01v8 pull-up share the gate A. It drives the test macro's readout, and it is the CMOS twin of mustick_pn_inv_1 in the study. Unlike the pseudo-NMOS cell it draws no current in either static state beyond leakage, and it keeps both output levels at every process corner, fs included.

| port | direction | function |
|---|---|---|
| A | input | data input |
| VGND | supply | ground |
| VNB | body | pull-down body (p-well) |
| VPB | body | pull-up body (n-well) |
| VPWR | supply | 0.40 V |
| Y | output | Y = !A |

## Layout

The cell is 3 sites wide (1.38 by 2.72 um) in the sky130_fd_sc_hd row. Its stick diagram puts the pull-down under the pull-up on one poly column. The contacts run VPWR, Y along the p strip and VGND, Y along the n strip, and Y joins its two contacts across the band in li1. One poly contact at the left end of the band feeds both gates. The pull-up is a pfet_01v8 in a hole of the row's hvtp band, which keeps a full hvtp width at each side of the cell, and the lvtn of the pull-down keeps 0.19 um from the rail edge.

In `make test` at source commit 951d152, `signoff run signoff/mustick.toml` passed drc, abutment, lvs, pex, lef and original for the cell, with an area of 3.754 um2 and 1.52 fF of extracted wiring capacitance.

## Sizing

| device | model | W (um) | L (um) | gate area (um2) |
|---|---|---|---|---|
| pull-down | nfet_01v8_lvt | 0.42 | 0.5 | 0.21 |
| pull-up | pfet_01v8 | 0.675 | 0.15 | 0.101 |

The pull-down is lvt because the readout reads lvt pull-down cells and must keep up with them. The pull-up is pfet_01v8, in a hole of the hvtp band, because the kit's pfet_01v8_hvt carries femtoamperes at ss and -40 C, which is why the kit's mux2_1 fails there. pfet_01v8_lvt does not fit the row.

The sizing sweep (`choose` in mustick/sizing/cm_rule.py and `confirm` in mustick/sizing/cm.py) chose these sizes. It simulates each candidate from its own netlist without layout parasitics. Static levels come from operating points for every input vector, with ideal inputs. Delays come from the cell driven by a copy of itself and driving another copy plus 1 fF, at tt and 25 C and at ss and -40 C. The rule is as follows.
1. A candidate qualifies when every nominal static level lies within 5% of VDD of its rail at tt, ss, ff and sf at 0.40 V, at tt at 0.50 V and at fs at 0.40 V, at -40, 25 and 100 C and for every input vector. It must also fit 4 sites for the inverter, or 5 for the two-input cells. The 5% is half the settling bench's limit and leaves margin for the layout's parasitics. The width limit keeps a drive-1 cell near the kit's own, which are 3 sites.
2. Rise over fall at tt and 25 C must lie between 1/1.2 and 1.2.
3. In 200 mismatch samples of seed 1, every sample must stay within 8% of VDD of its rail at every corner, temperature and vector of step 1. The samples are drawn as the notes of mustick_pn_inv_1 describe (Mismatch draws).
4. The candidates that pass are ordered by the slower delay at ss and -40 C. Delays within 1% of each other tie, and then fewer sites and then the smaller gate area come first.
5. In that order each finalist gets 1,000 samples of seed 20261220 wherever step 3 looks, and the first with no sample beyond 10% of VDD is chosen.

Run: `.venv/bin/python -m mustick.sizing.cm --jobs 6 --out build/sweep_cm` on the tree of source commit d6e496e, 963 s on 6 workers for the three cells, with the log in build/sweep_cm.log and the whole tables in build/sweep_cm/CELL.md. Of 720 inverter candidates, 236 qualify on nominal levels and sites and 58 of those balance. Twenty of the 58 keep every one of 200 samples within 8%. The first finalist was confirmed. Its worst sample in the confirmation, in % of VDD from the rail:

| corner | -40 C | 25 C | 100 C |
|---|---|---|---|
| tt, 0.40 V | 0.002 | 0.0108 | 0.274 |
| ss, 0.40 V | 0.00725 | 0.00473 | 0.162 |
| ff, 0.40 V | 0.00075 | 0.0266 | 0.478 |
| sf, 0.40 V | 0.0653 | 0.0328 | 0.0415 |
| tt, 0.50 V | 0.0002 | 0.00123 | 0.0549 |
| fs, 0.40 V | 0.032 | 0.613 | 5.09 |

No sample exceeds 10% at any corner. The previous sizing (0.42/0.35 under two pull-up fingers of 0.55/0.15, 4 sites) kept its nominal levels within 5% but lost the low level under mismatch at fs and 100 C. In 200 samples 27 lay more than 8% from the rail (worst 34.9%), and in the same confirmation 66 of 1,000 lay beyond 10% (worst 69.6%).

The cost of the resize is delay. The figures come from the sweep's schematic decks.

| figure | chosen (0.42/0.5, 0.675/0.15) | previous (0.42/0.35, 2 x 0.55/0.15) |
|---|---|---|
| width | 3 sites | 4 sites |
| gate area | 0.311 um2 | 0.312 um2 |
| delay at tt and 25 C, rise and fall | 97.2 ns and 87.6 ns (rise/fall 1.11) | 72.2 ns and 76.8 ns (0.94) |
| delay at ss and -40 C, rise and fall | 12.75 us and 8.87 us | 8.52 us and 7.16 us |
| static current at tt and 25 C, A low and A high | 0.18 pA and 5.87 pA | 0.178 pA and 9.66 pA |
| worst of 200 mismatch samples, seed 1 | 4.77% (fs, 100 C, A high) | 34.9% (fs, 100 C, A high) |

The chosen cell's slower edge takes 1.5 times as long as the previous one's at ss and -40 C and 1.27 times at tt. In return the cell is one site narrower and leaks about 40% less with A high. The runner-up, 0.5/0.35 under the same pull-up (13.1 us at ss and -40 C, 6.72% worst of 200), is 2.8% slower.

The worst level is always at fs and 100 C with A high. There the slow lvt pull-down holds Y low against the leakage of the fast, short pull-up, which is off. A pfet_01v8 at L 0.15 leaks far more than at L 0.2 at fs and 100 C, while it carries about five times the current of L 0.2 when on at tt, so the short pull-up is only usable with a pull-down strong enough to outweigh its leakage in the tail of the draw as well as nominally. Every balanced candidate with two pull-up fingers at L 0.15 has samples beyond 8%, and their worst samples of 200 lie between 11.9% and 41.2%. With one finger of 0.675/0.15, a pull-down of 0.42/0.35 leaves 2.33% nominally but 9.06% in one of 200 samples, and 0.42/0.5 leaves 1.58% and 4.77%. The longer pull-down holds the level better both nominally and across the draw, and its fall delay at tt is within 2% of the shorter one's.

With A high the cell leaks 5.87 pA at tt and 25 C, mostly through the off pull-up. That is about 3,500 times the kit's inv_1 (see the ring comparison below), the price of a pull-up that is fast at 0.40 V.

## Where the cell works

The settling bench (mustick/benches/settle.py, run by `make test`) drives each input vector in turn into the extracted cell, loaded by a copy of itself and 1 fF, at sf and fs at -40, 25 and 100 C. Each vector is held for 20 times C VDD/I, with I the weakest current that pulls Y towards its rail with Y held at VDD/2, and the bench fails when Y ends a vector more than 10% of VDD from its rail. Under mismatch it takes operating points at sf and fs at 100 C for signoff's seeds 1 to 200, one run per cell, corner and seed, in which the same instance takes every vector in turn, and it fails on any sample more than 10% of VDD from its rail.

The cell settles within 10% of a rail at both skew corners and every temperature. The worst vector ends 1.58% of VDD from its rail at fs and 100 C, where the level equals the operating point's, so it is the static level and not a slow edge. The bench estimated the node at 5.32 fF.

| process | temperature, C | worst vector | distance from the rail, % of VDD |
|---|---|---|---|
| sf | -40 | A=1 | 0.0109 |
| sf | 25 | A=0 | 0.00925 |
| sf | 100 | A=0 | 0.0145 |
| fs | -40 | A=1 | 0.00388 |
| fs | 25 | A=1 | 0.141 |
| fs | 100 | A=1 | 1.58 |

Under mismatch no sample of the 200 lies beyond 10% and no run failed. The worst sample at fs is 4.53% of VDD (seed 15, A=1) and at sf 0.034% (seed 16, A=0).

These figures come from `make test` at source commit 951d152 (`python -m mustick.benches.settle --jobs 8 --out build/settle` with the three cells), which ended with `settle bench PASS`.

## Against the kit's inverter

In one 11-stage ring bench at tt, 25 C and 0.40 V with 1 fF on every stage, the cell's stage delay is 0.165 us against 11.09 us for the kit's sky130_fd_sc_hd__inv_1, at 7.37 fJ of energy per cycle against 8.01 fJ (`make test` at source commit 951d152). The document "mustick_cm_inv_1 and sky130_fd_sc_hd__inv_1 in a ring at 0.40 V" gives the bench, the figures and its cross-checks. With the previous sizing the stage delay was 0.127 us (`make test` at source commit 77e8ed2).

## Characterisation

The cell is characterised at tt_025C_0v40 and ss_n40C_0v40 from the netlist that `signoff extract` writes, as the notes of mustick_pn_inv_1 describe, on the slew index that all cells share at each corner. The figures come from views/lib as committed at source commit d6d6b60, written by the characterisation with the decks at trtol 0.5 (`python -m mustick.characterise`, build/char, on the tree of source commit 8dba780), which `make test` at d6d6b60 used unchanged.

| figure | tt_025C_0v40 | ss_n40C_0v40 |
|---|---|---|
| slew index | 27.8 ns to 63.9 us | 2.40 us to 22.3 ms |
| output slews of the cell driving itself through 0.5 to 20 fF, rise and fall | 132 to 953 ns and 56 to 382 ns | 21.3 to 155 us and 4.80 to 32.5 us |
| delay at the middle of the table (slew and load), rise and fall | 738 ns and 794 ns (1.33 us, 3.16 fF) | 162 us and 110 us (231 us, 3.16 fF) |
| pin capacitance of A | 1.79 fF | 1.64 fF |
| leakage with A low and A high | 0.068 pW and 2.35 pW | 0.077 fW and 0.185 fW |

The middle of the table lies at a slower input slew than in the tables at source commit 951d152 (566 ns and 71.7 us), because the slow rise of mustick_pn_nand2_1 now sets the top of the slew index, so middle delays of the two cannot be compared directly.

Energy is taken over the same window as delay and slew (20 estimated edge times), as the notes of mustick_pn_inv_1 describe. The inverter has no inner node, so nothing of an edge falls outside that window.

signoff's arcs check simulates several points of each table again. In `make test` at source commit d6d6b60 every item of this cell passed except two at ss, the fall delay and fall slew under a 4.86 ms input slew into 0.5 fF, a point that entered the table when the index widened. The table gives 459.2 us and 533.0 us there, and signoff's deck for the point, which runs at reltol 1e-3 and abstol 4.5e-15, reads 423.4 us and 570.3 us (+8.4% and -6.5%). The same deck at reltol 1e-4 and abstol 1e-16 gives 458.0 us and 534.2 us, and at a 2 us step 459.2 us and 533.0 us, the table's figures. The two items stand in signoff/pending as the tool's own looser tolerances (reasons starting "tool:"), and `test_table_point_against_a_finer_step` stands in for them with the characteriser's deck for this point against a twentieth of its step (see the notes of mustick_pn_inv_1). It passed in the same run. The other items agree within 1.3%. The rise plus fall energy at the smallest slew and load is 0.2205 fJ at tt and 0.2111 fJ at ss in signoff's ngspice, against 0.2211 fJ and 0.2125 fJ in the tables.
