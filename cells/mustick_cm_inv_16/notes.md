# mustick_cm_inv_16

mustick_cm_inv_16 is a static CMOS inverter (Y = !A) with sixteen times the drive of mustick_cm_inv_1. Sixteen nfet_01v8_lvt pull-down fingers and sixteen pfet_01v8 pull-up fingers share the gate A. It is the last stage of the taper cm_inv_1, cm_inv_4, cm_inv_16 and drives the macro's output `out`, which carries a stated 100 fF (a chip-level wire and a level shifter) at 0.40 V. Like cm_inv_1 it draws no current in either static state beyond leakage, and it keeps both output levels at every process corner, fs included.

| port | direction | function |
|---|---|---|
| A | input | data input |
| VGND | supply | ground |
| VNB | body | pull-down body (p-well) |
| VPB | body | pull-up body (n-well) |
| VPWR | supply | 0.40 V |
| Y | output | Y = !A |

cell.toml gives the cell `drive = 16`, so the top of its load index is sixteen times a drive-1 cell's and stops at 150 fF. The index starts at 0.5 fF, as every cell's does, because the tap stage of its own ring drives only two drive-1 gates and their wire (4.6 fF).

## Layout

The cell is 24 sites wide (11.04 by 2.72 um) in the sky130_fd_sc_hd row, the fewest that the stick compiler fits. It is drawn as mustick_cm_inv_4 is, with sixteen poly columns. Each holds one pull-down finger under one pull-up finger, the contacts alternate between the rails and Y along both strips, and one li1 wire across the band joins the eight Y columns. A single poly contact at the left end of the band feeds every gate through the poly of the band, which runs the whole width of the cell. The pull-ups sit in a hole of the row's hvtp band, and the lvtn of the pull-downs keeps 0.19 um from the rail edge.

In `signoff run signoff/mustick.toml` in `.ci/run` on a clean clone of source commit 0d0c8fb, every item of this cell passed (drc, abutment, lvs, pex, lef, original, liberty, logic, arcs and rebuilt), with an area of 30.03 um2. The cell's ring and chain and the taper's last stage passed the routed check and the readout rows in the same run.

## Sizing

| device | model | fingers | W (um) | L (um) | gate area (um2) |
|---|---|---|---|---|---|
| pull-down | nfet_01v8_lvt | 16 | 0.42 | 0.35 | 2.352 |
| pull-up | pfet_01v8 | 16 | 0.675 | 0.15 | 1.62 |

The sizing sweep chose these sizes by the rule of mustick_cm_inv_1 with the driver's changes that the notes of mustick_cm_inv_4 give. The delay bench drives a copy of the cell and 16 fF, and the site limit is 29, the width of sixteen fingers of cm_inv_1's devices.

The per-finger grid is smaller than cm_inv_1's. Because the bench scales every device and the load together, a per-finger sizing has the same nominal levels and delays at every finger count, and the sweep of mustick_cm_inv_4 reproduced cm_inv_1's delays for its first cut exactly. Its balanced candidates with a pfet_01v8 of L 0.175 um were all more than three times slower at ss and -40 C than the fastest, so we kept the pull-down lengths 0.25, 0.35 and 0.5 um and the pull-up length 0.15 um, which hold its eleven fastest balanced sizings (18 candidates). We did this to keep the run short, because every candidate's deck holds four times the devices of mustick_cm_inv_4's, and a 200-sample draw of this cell alone holds 6,400. The draws ran in parts of at most 5,000 devices, two decks of 100 samples on seeds 1 and 2 for the margin draw and seven decks of 142 or 143 samples on seeds 20261220 to 20261226 for the confirmation.

Run: `.venv/bin/python -m mustick.sizing.cm --jobs 3 --out build/sweep_cm_inv_16 --n-lengths 0.25 0.35 0.5 --p-lengths 0.15 -- mustick_cm_inv_16` on the tree of source commit c46e78f, where the drawing already held the sizing that the sweep of mustick_cm_inv_4 had chosen, 827 s on 3 workers (2,251 s of CPU), with the log in build/sweep_cm_inv_16.log and the whole table in build/sweep_cm_inv_16/mustick_cm_inv_16.md. About three quarters of the time went to the confirmation. Of 18 candidates, 17 qualify on nominal levels and sites and 11 of those balance. The fastest balanced candidate kept every one of 200 samples within 8% (worst 3.1% at fs and 100 C with A high), and the next is 3.9% slower, so it was the only finalist. It was confirmed. Its worst sample in the confirmation, in % of VDD from the rail:

| corner | -40 C | 25 C | 100 C |
|---|---|---|---|
| tt, 0.40 V | 0.001 | 0.00446 | 0.145 |
| ss, 0.40 V | 0.003 | 0.00217 | 0.0904 |
| ff, 0.40 V | 0.0005 | 0.0108 | 0.248 |
| sf, 0.40 V | 0.0248 | 0.0168 | 0.025 |
| tt, 0.50 V | 0.0002 | 0.000497 | 0.0281 |
| fs, 0.40 V | 0.016 | 0.355 | 3.06 |

No sample exceeds 10% at any corner. The per-finger sizing is that of mustick_cm_inv_4, and sixteen fingers narrow the spread further (3.06% against 4.71% at fs and 100 C). The sweep's schematic decks give these figures, with the cell driving a copy of itself and 16 fF.

| figure | value |
|---|---|
| delay at tt and 25 C, rise and fall | 92.9 ns and 86.0 ns (rise/fall 1.08) |
| delay at ss and -40 C, rise and fall | 12.27 us and 9.13 us |
| static current at tt and 25 C, A low and A high | 2.84 pA and 94 pA |
| worst nominal level | 2.33% (fs, 100 C, A high) |

These delays equal those of mustick_cm_inv_4 at a quarter of the load, as the scaling says. The first cut (sixteen fingers of cm_inv_1's devices in 29 sites) was not confirmed here, since its committed drawing had already changed, and its nominal figures are those of mustick_cm_inv_4's first cut.

## Where the cell works

The settling bench (mustick/benches/settle.py) holds the cell's output within 10% of a rail at sf and fs, loaded by a copy of itself and 1 fF, nominally at -40, 25 and 100 C and under mismatch at 100 C in signoff's 200 samples, as the notes of mustick_cm_inv_1 describe. The cell settles at every corner and temperature. The worst vector ends 2.33% of VDD from its rail at fs and 100 C, the nominal static level of the sweep, and the bench estimated the node at 58.7 fF.

| process | temperature, C | worst vector | distance from the rail, % of VDD |
|---|---|---|---|
| sf | -40 | A=0 | 0.008 |
| sf | 25 | A=0 | 0.0105 |
| sf | 100 | A=0 | 0.0178 |
| fs | -40 | A=1 | 0.00921 |
| fs | 25 | A=1 | 0.253 |
| fs | 100 | A=1 | 2.33 |

Under mismatch no sample lies beyond 10% and no run failed. The worst sample at fs is 3.01% of VDD (seed 123, A=1) and at sf 0.0233% (seed 6, A=0). These figures come from `make JOBS=2 settle` on the tree of source commit eba7c61 (`python -m mustick.benches.settle --jobs 2 --out build/settle` with the five cm cells), which ended with `settle bench PASS`.

## Characterisation

The cell is characterised at tt_025C_0v40 and ss_n40C_0v40 from the netlist that `signoff extract` writes, as the notes of mustick_pn_inv_1 describe, on the slew index that all cells share at each corner and on a load index of 0.5 to 150 fF. The figures come from views/lib as committed at source commit 0d0c8fb, written by `make views` (`python -m mustick.characterise`, build/char) on that tree.

| figure | tt_025C_0v40 | ss_n40C_0v40 |
|---|---|---|
| slew index | 13.6 ns to 63.9 us | 1.59 us to 22.3 ms |
| load index | 0.5 to 150 fF | 0.5 to 150 fF |
| pin capacitance of A | 23.8 fF | 22.0 fF |
| leakage with A low and A high | 1.07 pW and 37.5 pW | 0.812 fW and 3.02 fW |
