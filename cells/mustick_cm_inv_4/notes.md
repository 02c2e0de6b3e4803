# mustick_cm_inv_4

mustick_cm_inv_4 is a static CMOS inverter (Y = !A) with four times the drive of mustick_cm_inv_1. Four nfet_01v8_lvt pull-down fingers and four pfet_01v8 pull-up fingers share the gate A. It is the middle stage of the taper cm_inv_1, cm_inv_4, cm_inv_16 that drives the macro's output `out` into 100 fF at 0.40 V. Like cm_inv_1 it draws no current in either static state beyond leakage, and it keeps both output levels at every process corner, fs included.

| port | direction | function |
|---|---|---|
| A | input | data input |
| VGND | supply | ground |
| VNB | body | pull-down body (p-well) |
| VPB | body | pull-up body (n-well) |
| VPWR | supply | 0.40 V |
| Y | output | Y = !A |

cell.toml gives the cell `drive = 4`, so the top of its load index is four times a drive-1 cell's (0.5 to 80 fF).

## Layout

The cell is 7 sites wide (3.22 by 2.72 um) in the sky130_fd_sc_hd row, the fewest that the stick compiler fits. Each of the four poly columns holds one pull-down finger under one pull-up finger. The contacts alternate between the rails and Y along both strips (VGND, Y, VGND, Y, VGND below and VPWR, Y, VPWR, Y, VPWR above), so neighbouring fingers share their contacts. The two Y columns are joined across the band in li1. A single poly contact at the left end of the band feeds every gate, and the poly of the band runs from it to the last gate. The pull-ups sit in a hole of the row's hvtp band as in cm_inv_1, and the lvtn of the pull-downs keeps 0.19 um from the rail edge.

In `signoff run signoff/mustick.toml` in `.ci/run` on a clean clone of source commit 0d0c8fb, the cell passed drc, abutment, lvs, pex, lef, original, liberty, logic and rebuilt, with an area of 8.758 um2, and every arcs item but one. That one, the fall slew at tt under the 15.6 us input slew into 0.5 fF, reads 5.3% off in signoff's deck at its looser tolerances and agrees with the table in the same deck at ours. It stands in signoff/pending with a reason that starts with 'tool:', and the characteriser's deck at a twentieth of the step stands in for it (test_table_point_against_a_finer_step). The cell's ring and chain passed the routed check and the readout rows in the same run.

## Sizing

| device | model | fingers | W (um) | L (um) | gate area (um2) |
|---|---|---|---|---|---|
| pull-down | nfet_01v8_lvt | 4 | 0.42 | 0.35 | 0.588 |
| pull-up | pfet_01v8 | 4 | 0.675 | 0.15 | 0.405 |

The sizing sweep (mustick/sizing/cm.py with its rule in cm_rule.py) chose these sizes by the rule of mustick_cm_inv_1 (its notes, section Sizing, steps 1 to 5), with three changes for a driver.

- A candidate is four fingers of one pull-down size and four of one pull-up size, on the per-finger grid of cm_inv_1 (nfet_01v8_lvt W 0.42 and 0.5 um, L 0.15 to 0.5 um, pfet_01v8 W 0.42 to 0.675 um, L 0.15 to 0.25 um, 120 candidates).
- Delays are taken with the cell driven by a copy of itself and driving another copy plus 4 fF, so every device and the load scale together. The site limit is 8, the width of four fingers of cm_inv_1's devices.
- A draw whose deck would hold more than 5,000 devices, the most that a drive-1 cell's deck holds, runs in equal parts on the seeds that follow, because ngspice keeps a model of its own for each device with mismatch and its memory grows with the deck. Here the 1,000-sample confirmation ran as two decks of 500 samples on seeds 20261220 and 20261221. The mismatch draws of a driver also run one candidate at a time from the fastest at ss and -40 C, and stop once no undrawn candidate can enter the rule's order ahead of a finalist. The choice is the one that the full rule makes, but the tables hold fewer drawn candidates.

Run: `.venv/bin/python -m mustick.sizing.cm --jobs 2 --out build/sweep_cm_inv_4 mustick_cm_inv_4` on the tree of source commit 413dbce, 816 s on 2 workers (1,512 s of CPU), with the log in build/sweep_cm_inv_4.log and the whole table in build/sweep_cm_inv_4/mustick_cm_inv_4.md. Half of that time went to confirming the first cut (4 x 0.42/0.5), which the sweep confirms as the committed sizing. Of 120 candidates, 98 qualify on nominal levels and sites and 15 of those balance. The fastest balanced candidate kept every one of 200 samples within 8% (worst 3.84% at fs and 100 C with A high), and the next is 3.9% slower, outside the 1% tie band, so it was the only finalist. It was confirmed. Its worst sample in the confirmation, in % of VDD from the rail:

| corner | -40 C | 25 C | 100 C |
|---|---|---|---|
| tt, 0.40 V | 0.00125 | 0.00853 | 0.219 |
| ss, 0.40 V | 0.00375 | 0.00437 | 0.145 |
| ff, 0.40 V | 0.0005 | 0.0188 | 0.349 |
| sf, 0.40 V | 0.0463 | 0.0323 | 0.0398 |
| tt, 0.50 V | 0.0002 | 0.000896 | 0.0408 |
| fs, 0.40 V | 0.0374 | 0.623 | 4.71 |

No sample exceeds 10% at any corner. The delays below come from the sweep's schematic decks, with the cell driving a copy of itself and 4 fF.

| figure | chosen (4 x 0.42/0.35, 4 x 0.675/0.15) | first cut (4 x 0.42/0.5, 4 x 0.675/0.15) |
|---|---|---|
| width | 7 sites | 8 sites |
| gate area | 0.993 um2 | 1.245 um2 |
| delay at tt and 25 C, rise and fall | 92.9 ns and 86.0 ns (rise/fall 1.08) | 97.2 ns and 87.6 ns (1.11) |
| delay at ss and -40 C, rise and fall | 12.27 us and 9.13 us | 12.75 us and 8.87 us |
| static current at tt and 25 C, A low and A high | 0.71 pA and 23.5 pA | 0.72 pA and 23.5 pA |
| worst of 1,000 confirmation samples | 4.71% (fs, 100 C, A high) | 2.91% (fs, 100 C, A high) |

The first cut's delays equal cm_inv_1's own (97.2 ns and 87.6 ns at tt, 12.75 us and 8.87 us at ss), as they must, since the driver's bench is cm_inv_1's scaled by four. A per-finger sizing therefore has the same nominal levels and delays at every drive, and only its mismatch and its width depend on the finger count. The pull-down of 0.42/0.35 that cm_inv_1 could not take (9.06% in one of 200 samples) is the fastest balanced sizing, and four fingers of it average their mismatch enough to stay within 4.71% in 1,000 samples. It also saves a site, because the shorter gates narrow every poly column.

The worst level is again at fs and 100 C with A high, where the lvt pull-downs hold Y low against the leakage of the short pull-ups.

## Where the cell works

The settling bench (mustick/benches/settle.py) holds the cell's output within 10% of a rail at sf and fs, loaded by a copy of itself and 1 fF, nominally at -40, 25 and 100 C and under mismatch at 100 C in signoff's 200 samples, as the notes of mustick_cm_inv_1 describe. The cell settles at every corner and temperature. The worst vector ends 2.33% of VDD from its rail at fs and 100 C, the nominal static level of the sweep, and the bench estimated the node at 15.4 fF.

| process | temperature, C | worst vector | distance from the rail, % of VDD |
|---|---|---|---|
| sf | -40 | A=1 | 0.0108 |
| sf | 25 | A=0 | 0.0105 |
| sf | 100 | A=0 | 0.0178 |
| fs | -40 | A=1 | 0.00921 |
| fs | 25 | A=1 | 0.253 |
| fs | 100 | A=1 | 2.33 |

Under mismatch no sample lies beyond 10% and no run failed. The worst sample at fs is 4.12% of VDD (seed 15, A=1) and at sf 0.03% (seed 63, A=0). These figures come from `make JOBS=2 settle` on the tree of source commit eba7c61 (`python -m mustick.benches.settle --jobs 2 --out build/settle` with the five cm cells), which ended with `settle bench PASS`.

## Characterisation

The cell is characterised at tt_025C_0v40 and ss_n40C_0v40 from the netlist that `signoff extract` writes, as the notes of mustick_pn_inv_1 describe, on the slew index that all cells share at each corner and on a load index of 0.5 to 80 fF. The figures come from views/lib as committed at source commit 0d0c8fb, written by `make views` (`python -m mustick.characterise`, build/char) on that tree.

| figure | tt_025C_0v40 | ss_n40C_0v40 |
|---|---|---|
| slew index | 13.6 ns to 63.9 us | 1.59 us to 22.3 ms |
| load index | 0.5 to 80 fF | 0.5 to 80 fF |
| pin capacitance of A | 5.98 fF | 5.53 fF |
| leakage with A low and A high | 0.268 pW and 9.38 pW | 0.259 fW and 0.729 fW |
