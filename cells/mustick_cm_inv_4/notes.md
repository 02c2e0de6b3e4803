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

cell.toml gives the cell `drive = 4`, so the characteriser scales its load index by four (2 to 80 fF).

## Layout

The cell is 7 sites wide (3.22 by 2.72 um) in the sky130_fd_sc_hd row, the fewest that the stick compiler fits. Each of the four poly columns holds one pull-down finger under one pull-up finger. The contacts alternate between the rails and Y along both strips (VGND, Y, VGND, Y, VGND below and VPWR, Y, VPWR, Y, VPWR above), so neighbouring fingers share their contacts. The two Y columns are joined across the band in li1. A single poly contact at the left end of the band feeds every gate, and the poly of the band runs from it to the last gate. The pull-ups sit in a hole of the row's hvtp band as in cm_inv_1, and the lvtn of the pull-downs keeps 0.19 um from the rail edge.

SIGNOFF_DRAWN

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

SETTLE

## Characterisation

CHARACTERISATION
