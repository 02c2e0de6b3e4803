# mustick_pn_inv_1

mustick_pn_inv_1 is a pseudo-NMOS inverter (Y = !A) for sub-threshold operation at 0.40 V. An nfet_01v8_lvt pull-down with its gate on A pulls Y towards VGND. A pfet_01v8 load with its gate tied to VGND is always on and pulls Y towards VPWR.

With A low the pull-down is off and the load charges Y to VPWR. With A high the two devices fight. The pull-down goes deep into triode and the output settles at the level where it sinks the load's saturation current, so the output-low level depends on the ratio of the two currents. The cell draws that current from VPWR for as long as Y is low.

| port | direction | function |
|---|---|---|
| A | input | data input |
| VGND | supply | ground, also the load's gate |
| VNB | body | pull-down body (p-well) |
| VPB | body | load body (n-well) |
| VPWR | supply | 0.40 V |
| Y | output | Y = !A |

## Layout

The cell is 5 sites wide (2.30 by 2.72 um) in the sky130_fd_sc_hd row. Its stick diagram places the two pull-down fingers with VGND shared in the middle and Y at both ends, and the load to their right. The fingers share one poly contact in the middle of the band, which is the pin A. The load's poly contact sits beside the VPWR contact and goes down to the VGND rail in li1. Y joins the two outer drains over the p half, and its pin is the li1 column that also reaches the load's drain.

The lvtn of the fingers keeps 0.19 um from the rail edge, so a flipped row meets it at the full lvtn spacing. The load is a pfet_01v8 in a hole of the row's hvtp band (see below). In `make test` at source commit 6f54dfa, `signoff run signoff/mustick.toml` passed drc, abutment, lvs, pex, lef and original for the cell, with an area of 6.256 um2 and 2.37 fF of extracted wiring capacitance.

## Provisional sizing

The sizes below are a first point taken from a short sweep at tt and ss. They are provisional. The final sizing against the mismatch rows comes with the characterisation work.

| device | model | W (um) | L (um) | gate area (um2) |
|---|---|---|---|---|
| pull-down | nfet_01v8_lvt | 1.0, as two fingers of 0.5 | 0.25 | 0.25 |
| load | pfet_01v8 | 0.42 | 0.2 | 0.084 |

| figure | tt | ss |
|---|---|---|
| output-low level at -40, 25 and 100 C (% of VDD) | 0.072, 0.47, 2.26 | 0.10, 0.66, 2.86 |
| delay, rise and fall | 668 ns and 377 ns at 25 C | 143 us and 67.1 us at -40 C |
| static current with Y low, 25 C | 0.967 nA | |

These figures come from the sweep's code at source commit 7fcdf58, run on the chosen pair alone (`mustick.sizing.sweep` with a grid of one candidate), and agree with its row in the sweep table below.

The output-low level is worst hot. Every candidate in the sweep has its highest level at 100 C, at tt and at ss, so we judge it at ss and 100 C. There the chosen pair gives 2.9% of VDD (11 mV), well inside the 10% limit. Delay is worst cold, so it is judged at ss and -40 C. The rising edge is the slow one, because only the load's current (4.45 pA at ss and -40 C) charges the node.

In these models the lvt pull-down at L 0.25 carries more current than at L 0.15 at the same width, 2.7 times as much at 0.42 um at tt and 25 C and 11 times as much at ss and -40 C. The longer pull-down therefore lowers the output-low level at no cost in width, and the second finger doubles its current again. A finger is at most 0.5 um wide in this row, because the lvtn around it keeps half its spacing (0.19 um) from the rail edge so that flipped rows clear each other, which puts the diffusion between 0.37 um and the pad band.

The load length sets the rest. A load at L 0.15 is too strong, with 8.7% at ss and 100 C even against two fingers. A load at L 0.3 carries about five times less current than at L 0.2 (0.19 nA against 0.97 nA at tt and 25 C), and its rising edge then takes 1.15 ms at ss and -40 C. The pfet_01v8_hvt loads lose the output-high level at ss and -40 C against two pull-down fingers (9% of VDD), because the pull-down's leakage outweighs the load. L 0.2 is the shortest length that keeps the low level with margin.

The load is a pfet_01v8, not hvt, while the kit's row carries hvtp over the whole p half of every cell. We keep the row's hvtp band and cut a hole around the load's gate (hvtp.4), with at least a full hvtp width (hvtp.1) to either side and above. The load's diffusion therefore ends 0.56 um below the cell top, and its gate stays 0.56 um from the cell's right side. A band with no hole, or no band at all, leaves hvtp necks where a flipped row meets the kit's cells.

Mismatch is still to come. The mismatch rows ask for at most 10% of VDD in each of 200 samples at ss, at -40 and 100 C. The architecture (section Cells) reports 4 of 20 samples above that limit for a 1/0.15 pull-down with a minimum load. The chosen pull-down has a larger gate area and a lower nominal level, but the load keeps the minimum area. Its threshold spread moves its current exponentially, so the load is the likely limit, and a longer or wider load is the first change to try.

The single-finger alternative (0.5/0.25 with the same load) fits 4 sites but reaches 6.6% at ss and 100 C. We take the fifth site for the margin.

The style fails at fs, which in the combined library has the slow NMOS and the fast PMOS. For the chosen pair the load's saturation current is 1.87 times the pull-down's at fs and 25 C, against 0.046 at tt, and the output-low level is 93% of VDD. All candidates fast enough to be useful lose their low level at fs. Only the slow loads keep it (L 0.5, and the pfet_01v8_hvt loads, which lose the high level instead).

### Sweep

The sweep simulates each pair with the kit's combined models at VDD 0.40 V, from the schematic without layout parasitics. Output levels come from DC operating points at -40, 25 and 100 C at tt and ss (and at 25 C at fs). Delay is measured from 50% of the input to 50% of the output, with the cell driven by a copy of itself and loaded by another copy plus 1 fF, at tt and 25 C and at ss and -40 C. The static current is taken with Y low at tt and 25 C. The load-to-pull-down ratio compares saturation currents, the load with its drain at VGND and the pull-down with gate and drain at VPWR. A negative fall delay means that the output fell before the slow input reached 50%, because the cell switches well below VDD/2.

The grid covers pull-downs of 0.42 and 0.5 um, and two or three fingers of 0.5 um, at L 0.15 and 0.25, against pfet_01v8 loads of 0.42 um at L 0.15, 0.2, 0.3 and 0.5 and pfet_01v8_hvt loads of 0.42 um at L 0.2 and 0.5. The width in sites is the one the stick compiler gives for pull-down fingers followed by the load. The rows below are the useful part of its table, and the chosen pair is the row 2x0.5/0.25 with pfet_01v8 0.42/0.2.

Run: `.venv/bin/python -m mustick.sizing --jobs 6` at source commit 7fcdf58.

| nfet_01v8_lvt W/L | load W/L | sites | VOL ss, % (C) | VOL tt, % (C) | VOH ss, % (C) | tpd tt 25 C rise / fall, ns | tpd ss -40 C rise / fall, us | I static tt 25 C, nA | load/pull-down tt 25 C | load/pull-down fs 25 C | VOL fs 25 C, % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.42/0.15 | pfet_01v8 0.42/0.2 | 4 | 91 (100) | 23.3 (100) | 100 (-40) | 347 / 298 | 72.6 / 68.6 | 0.958 | 0.241 | 22.5 | 99.6 |
| 0.5/0.25 | pfet_01v8 0.42/0.15 | 4 | 62.3 (100) | 72 (100) | 100 (-40) | 72.1 / 122 | 19.3 / 12.9 | 4.49 | 0.436 | 24.5 | 99.5 |
| 0.5/0.25 | pfet_01v8 0.42/0.2 | 4 | 6.64 (100) | 5 (100) | 100 (-40) | 449 / 256 | 97.7 / 42.7 | 0.965 | 0.0921 | 3.74 | 97.2 |
| 0.5/0.25 | pfet_01v8 0.42/0.3 | 4 | 1.83 (100) | 1.17 (100) | 99.9 (-40) | 2.4e+03 / 846 | 789 / 225 | 0.187 | 0.0178 | 0.633 | 11.4 |
| 0.5/0.25 | pfet_01v8 0.42/0.5 | 5 | 0.285 (100) | 0.151 (100) | 97.8 (-40) | 3.78e+04 / 4.59e+03 | 1.82e+04 / 1.47e+03 | 0.012 | 0.00114 | 0.0575 | 0.59 |
| 2x0.5/0.15 | pfet_01v8 0.42/0.2 | 5 | 15.6 (100) | 5.08 (100) | 100 (-40) | 587 / 391 | 124 / 85.3 | 0.964 | 0.0968 | 7.1 | 98.6 |
| 2x0.5/0.25 | pfet_01v8 0.42/0.15 | 5 | 8.71 (100) | 10.7 (100) | 100 (-40) | 129 / 135 | 28.4 / 19.3 | 4.54 | 0.218 | 12.3 | 99 |
| 2x0.5/0.25 | pfet_01v8 0.42/0.2 | 5 | 2.86 (100) | 2.26 (100) | 100 (-40) | 668 / 377 | 143 / 67.1 | 0.967 | 0.046 | 1.87 | 93.2 |
| 2x0.5/0.25 | pfet_01v8 0.42/0.3 | 6 | 0.883 (100) | 0.574 (100) | 99.7 (-40) | 3.58e+03 / 1.24e+03 | 1.15e+03 / 341 | 0.187 | 0.00888 | 0.316 | 3.8 |
| 2x0.5/0.25 | pfet_01v8 0.42/0.5 | 6 | 0.142 (100) | 0.0753 (100) | 94.2 (-40) | 5.63e+04 / 2.23e+03 | 4.29e+04 / -6.28e+03 | 0.012 | 0.00057 | 0.0287 | 0.291 |
| 2x0.5/0.25 | pfet_01v8_hvt 0.42/0.2 | 5 | 0.0723 (100) | 0.156 (100) | 9 (-40) | 2.99e+04 / 3.72e+03 | no swing | 0.0247 | 0.00117 | 0.224 | 2.52 |
| 3x0.5/0.25 | pfet_01v8 0.42/0.15 | 6 | 4.99 (100) | 5.9 (100) | 100 (-40) | 178 / 165 | 37.3 / 25.6 | 4.56 | 0.145 | 8.17 | 98.5 |
| 3x0.5/0.25 | pfet_01v8 0.42/0.2 | 7 | 1.83 (100) | 1.47 (100) | 99.9 (-40) | 882 / 490 | 188 / 89 | 0.967 | 0.0307 | 1.25 | 82.4 |
| 3x0.5/0.25 | pfet_01v8 0.42/0.3 | 7 | 0.582 (100) | 0.38 (100) | 99.6 (-40) | 4.79e+03 / 1.55e+03 | 1.5e+03 / 437 | 0.187 | 0.00592 | 0.211 | 2.36 |
| 3x0.5/0.25 | pfet_01v8 0.42/0.5 | 7 | 0.0943 (100) | 0.0502 (100) | 78.6 (-40) | 7.58e+04 / -7.46e+03 | no swing | 0.012 | 0.00038 | 0.0192 | 0.193 |
