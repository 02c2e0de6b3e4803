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

The cell is 7 sites wide (3.22 by 2.72 um) in the sky130_fd_sc_hd row. Its stick diagram places the three pull-down fingers between contacts that alternate VGND, Y, VGND, Y from the left, and the load to their right. The fingers share one poly contact in the band above the middle VGND contact, which is the pin A. The load's poly contact sits beside the VPWR contact and goes down to the VGND rail in li1. Y joins the two drain contacts over the p half, and its pin is the li1 column that also reaches the load's drain.

The lvtn of the fingers keeps 0.19 um from the rail edge, so a flipped row meets it at the full lvtn spacing. The load is a pfet_01v8 in a hole of the row's hvtp band (see below). In `make test` at source commit 628be54, `signoff run signoff/mustick.toml` passed drc, abutment, lvs, pex, lef and original for the cell, with an area of 8.758 um2 and 3.08 fF of extracted wiring capacitance.

## Sizing

The sizing sweep chooses a pull-down of three nfet_01v8_lvt fingers of 0.5/0.35 against a pfet_01v8 load of 0.42/0.15, in a cell 7 sites wide, and the layout above carries it. The earlier sizing, two fingers of 0.5/0.25 with a 0.42/0.2 load in 5 sites, meets both low-level rows nominally but not the sweep's mismatch margin.

| device | model | W (um) | L (um) | gate area (um2) |
|---|---|---|---|---|
| pull-down | nfet_01v8_lvt | 1.5, as three fingers of 0.5 | 0.35 | 0.525 |
| load | pfet_01v8 | 0.42 | 0.15 | 0.063 |

| figure | chosen (3 x 0.5/0.35, load 0.42/0.15) | earlier (2 x 0.5/0.25, load 0.42/0.2) |
|---|---|---|
| width | 7 sites | 5 sites |
| output-low level, worst of -40, 25 and 100 C (% of VDD) | 3.54 at tt, 2.60 at ss (both at 100 C) | 2.26 at tt, 2.86 at ss (both at 100 C) |
| output-high level at ss and -40 C (% of VDD) | 100 | 100 |
| delay at tt and 25 C, rise and fall | 207 ns and 163 ns | 668 ns and 377 ns |
| delay at ss and -40 C, rise and fall | 42.0 us and 24.0 us | 143 us and 67.1 us |
| mismatch at ss and -40 C, worst, mean and sigma over 200 samples (% of VDD) | 0.431, 0.120, 0.072 | 0.615, 0.127, 0.097 |
| mismatch at ss and 100 C, worst, mean and sigma over 200 samples (% of VDD) | 7.06, 2.81, 1.04 | 10.3, 3.20, 1.48 |
| static current with Y low, tt and 25 C | 4.57 nA | 0.967 nA |
| output-low level at fs, -40, 25 and 100 C (% of VDD) | 94.6, 96.0, 96.0 | 67.7, 93.2, 95.5 |

### Selection

A candidate qualifies when its nominal output-low level is at most 10% of VDD at tt and ss at -40, 25 and 100 C, its worst mismatch sample at ss is at most 8% of VDD at -40 and at 100 C, and its output-high level at ss and -40 C is at least 90% of VDD. The 8% keeps a margin to the 10% row, because another draw of 200 samples gives another worst sample. Among the qualifying candidates the one with the shortest slower delay at ss and -40 C is chosen. Delays within 1% of that count as equal, and then the narrower cell wins, then the smaller gate area. The rule is `choose` in mustick/sizing.py.

Of 624 candidates, 459 pass the nominal low-level rows and got mismatch runs, and 146 qualify. The chosen pair has a slower delay of 42.0 us at ss and -40 C. The next qualifying pair (two fingers of 0.5/0.35 with a 0.7/0.2 load, 6 sites) takes 152 us, and the earlier pair would take 143 us.

### Why these types and sizes

The rising edge is the slow one at ss and -40 C, because only the load charges Y, so the delay is set by the load's current. A pfet_01v8 of 0.42/0.15 carries 21.8 pA there against 4.44 pA at L 0.2, which takes the rise from 143 us to 42 us. Such a strong load needs a pull-down that holds Y low against it in every mismatch sample.

In these models the lvt pull-down carries more current at L 0.35 than at 0.25, and more at 0.25 than at 0.15. At 0.5 um width and ss, L 0.35 carries 2.75 times the current of L 0.25 at -40 C and 1.6 times at 100 C. Three fingers at L 0.35 therefore give the strongest pull-down in the grid, and their gate area of 0.525 um2 also narrows the spread. With the same load, three fingers at L 0.25 reach 26.2% of VDD in the worst sample at ss and 100 C, two fingers at L 0.35 reach 25.3%, and three fingers at L 0.15 fail nominally (54.5% at ss and 100 C). A wider load at L 0.15 is faster still (0.7/0.15 gives 18.9 us) but its worst sample reaches 43.4%.

nfet_01v8 pull-downs carry 3.6 times less than lvt at 0.5/0.25 at tt and 25 C, and 4.1 times less at ss and -40 C. They need loads of L 0.3 or longer, and the fastest qualifying one takes 1.32 ms at ss and -40 C. The pfet_01v8_hvt loads carry femtoamperes at ss and -40 C. The fastest qualifying hvt pair takes 41.5 ms there, and against two or three lvt fingers the hvt loads lose the high level (9% of VDD for 2 x 0.5/0.25 with 0.42/0.2).

The price of the faster load is static current. With Y low the chosen cell draws 4.57 nA at tt and 25 C, 4.7 times the earlier cell's 0.967 nA, which weighs on energy per operation at low activity.

### Mismatch spread

Each mismatch figure of the sweep comes from one deck at ss that holds 200 instances of the cell with the input high, each instance drawing its own device mismatch, with one operating point at -40 C and one at 100 C and seed 1. The specification row samples differently, with one instance per run and seeds 1 to 200. The sweep also runs that way for both pairs, and the two agree within the spread that one draw of 200 has.

| pair | temperature | one deck of 200, seed 1: worst, mean, sigma (% of VDD) | one run per sample, seeds 1 to 200: worst, mean, sigma (% of VDD) |
|---|---|---|---|
| chosen | -40 C | 0.431, 0.120, 0.072 | 0.474, 0.115, 0.072 |
| chosen | 100 C | 7.06, 2.81, 1.04 | 7.28, 2.74, 1.01 |
| earlier | -40 C | 0.615, 0.127, 0.097 | 0.462, 0.109, 0.072 |
| earlier | 100 C | 10.3, 3.20, 1.48 | 8.06, 2.92, 1.13 |

At 100 C the runs with one instance each, from the schematic, give the earlier pair the same levels sample by sample (within 0.013%) as signoff's mismatch row gave from its extracted layout (`signoff sim` of the vol bench at ss_n40C_0v40 and 100 C with 200 samples, on the layout of source commit 88b9509), with the worst of 8.06% in sample 73 and a sigma of 1.13%. The deck's first instance draws the same sample as the single run with the same seed, and the other instances continue the same random sequence, so they are independent samples. The test `test_instances_in_one_deck_spread_as_one_run_per_sample` compares the two ways at 40 samples.

The worst of 200 moves a good deal between draws. Ten decks of 200 (seeds 1 to 10) gave these worst samples at ss and 100 C:

| pair | worst sample of each deck at ss and 100 C (% of VDD) |
|---|---|
| chosen | 7.06, 6.93, 8.91, 5.90, 6.97, 8.23, 7.40, 6.45, 6.21, 7.42 |
| earlier | 10.3, 10.2, 7.28, 9.04, 6.67, 8.75, 12.9, 8.17, 6.48, 8.22 |

The chosen pair exceeds 8% in 2 of the 10 draws and 10% in none of the 2000 samples. The earlier pair exceeds 10% in 3 of the 10 draws, so its pass in signoff's row (8.06%) depends on the draw. At -40 C every sample of both pairs stays below 0.74%. The single runs with seeds 1 to 200 give the chosen pair a worst of 7.28% at 100 C. The extracted netlist draws the same samples only if it lists the four devices in the schematic's order.

### Where the cell works

The cell works at tt and ss from -40 to 100 C. It fails at fs, which in the combined library has the slow NMOS and the fast PMOS. There the load carries 3.44 times the pull-down's saturation current at 25 C, and the output-low level is 94.6%, 96.0% and 96.0% of VDD at -40, 25 and 100 C, so the cell does not switch. The earlier pair fails at fs too (67.7%, 93.2% and 95.5%). fs is not a Liberty corner of the library, and these levels are the corner where the style fails. Among the qualifying pairs, three lvt fingers of 0.5/0.35 with a 0.42/0.2 load keep 1.88% and 6.41% at fs at -40 and 25 C (79.1% at 100 C), at 208 us at ss and -40 C, which makes them a starting point for the study's skew-robust sizing.

### Skew-corner sense

The skew bench (`.venv/bin/python -m mustick.benches.skew`, code in mustick/benches/skew.py, run by `make test`) simulates each device type alone with gate and drain 0.40 V from the source, at tt, ss, ff, sf and fs at -40, 25 and 100 C, and reads the channel current at the source. It probes nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_hvt at W 0.42 with L 0.15 to 1.0 and at W 1.0 with L 0.15 and 0.5, and the drawn cell's devices. It fails if any NMOS is not slower at fs than at tt or any PMOS not faster, or the other way round at sf, and if ss is not slower or ff not faster than tt for the types of the cell (nfet_01v8_lvt and pfet_01v8, or those given with `--judge`).

Every probed device has the expected sense at fs and sf at every temperature. At fs the NMOS types carry 0.017 to 0.45 times their tt current and the PMOS types 3.3 to 293 times. ss is slower and ff faster than tt for nfet_01v8, nfet_01v8_lvt and pfet_01v8 at every probed size and temperature, with ss at 0.03 to 0.95 of tt. The run passes with `--device nfet_01v8_lvt:0.5/0.35` for the chosen finger as well.

ss is not slower than tt for pfet_01v8_hvt at W 0.42 and L 0.4 and 0.5. There ss carries 6e5 times the tt current at 0.42/0.4 and -40 C, and 230 times at 0.42/0.5 and 25 C (97 pA against 0.42 pA). The bench reports these six cases without failing, since the cell has no hvt device. A separate run of the bench's deck over W 0.42 to 1.0 and L 0.35 to 0.55 at 25 C put the fault at W 0.42 and L from 0.36 to 0.51, and found ss slower than tt at W 0.5 and wider. The sweep's pfet_01v8_hvt loads of 0.42/0.5 carry that fault in their ss figures, and none of them qualifies.

### Sweep

The sweep simulates each pair with the kit's combined models at VDD 0.40 V, from the schematic without layout parasitics. Output levels come from DC operating points at -40, 25 and 100 C at tt, ss and fs. Delay is measured from 50% of the input to 50% of the output, with the cell driven by a copy of itself and loaded by another copy plus 1 fF, at tt and 25 C and at ss and -40 C. The static current is taken with Y low at tt and 25 C, and the load-to-pull-down ratio compares saturation currents at fs and 25 C. A negative fall delay means that the output fell before the slow input reached 50%, because the cell switches well below VDD/2. The width in sites is the one the stick compiler gives for pull-down fingers followed by the load.

The grid covers nfet_01v8_lvt and nfet_01v8 pull-downs of one finger of 0.42 or 0.5 um and two or three fingers of 0.5 um, at L 0.15, 0.25 and 0.35, against pfet_01v8 loads of 0.42, 0.7 and 1.0 um at L 0.15, 0.2, 0.25, 0.3, 0.4 and 0.5 and pfet_01v8_hvt loads of 0.42 and 1.0 um at L 0.15, 0.2, 0.3 and 0.5. One candidate (nfet_01v8 0.42/0.35 with pfet_01v8_hvt 1.0/0.3) failed its ss operating point at -40 C, where gmin and source stepping both failed, and is listed as failed, not chosen. Its output-high level at ss and -40 C is near 49% of VDD in the transient operating point that ngspice fell back to, so it would not qualify.

Run: `.venv/bin/python -m mustick.sizing --jobs 3` at source commit c3ab9b6, 8 min 21 s on 3 cores, with the whole table in build/sizing/table.md. A second run of the same commit with `--jobs 4` wrote the same table. The rows below are the useful part of it. The mismatch columns give worst, mean and sigma over 200 samples, and are empty where the nominal low levels fail.

| pull-down W/L | load W/L | sites | VOL ss, % (C) | VOL tt, % (C) | VOH ss -40 C, % | tpd tt 25 C rise / fall, ns | tpd ss -40 C rise / fall, us | mismatch VOL ss -40 C worst / mean / sigma, % | mismatch VOL ss 100 C worst / mean / sigma, % | I static tt 25 C, nA | load/pull-down fs 25 C | VOL fs -40 / 25 / 100 C, % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt 3x0.5/0.35 | pfet_01v8 0.42/0.15 | 7 | 2.6 (100) | 3.54 (100) | 100 | 207 / 163 | 42 / 24 | 0.431 / 0.12 / 0.0717 | 7.06 / 2.81 / 1.04 | 4.57 | 3.44 | 94.6 / 96 / 96 |
| nfet_01v8_lvt 3x0.5/0.35 | pfet_01v8 0.7/0.15 | 7 | 7.7 (100) | 8.77 (100) | 100 | 120 / 126 | 18.9 / 14.7 | 0.756 / 0.266 / 0.124 | 43.4 / 9.05 / 5.27 | 8.04 | 3.73 | 83.7 / 95.5 / 96.9 |
| nfet_01v8_lvt 2x0.5/0.35 | pfet_01v8 0.42/0.15 | 6 | 4.13 (100) | 5.76 (100) | 100 | 152 / 128 | 31.5 / 18 | 0.894 / 0.195 / 0.138 | 25.3 / 4.87 / 2.83 | 4.56 | 5.16 | 96.9 / 97.5 / 97.4 |
| nfet_01v8_lvt 3x0.5/0.25 | pfet_01v8 0.42/0.15 | 6 | 4.99 (100) | 5.9 (100) | 100 | 178 / 165 | 37.3 / 25.6 | 1.49 / 0.384 / 0.245 | 26.2 / 5.7 / 3.15 | 4.56 | 8.17 | 98.8 / 98.5 / 97.9 |
| nfet_01v8_lvt 3x0.5/0.15 | pfet_01v8 0.42/0.15 | 6 | 54.5 (100) | 18.7 (100) | 100 | 133 / 199 | 27.5 / 39.5 |  |  | 4.49 | 31 | 99.8 / 99.6 / 99.2 |
| nfet_01v8_lvt 2x0.5/0.35 | pfet_01v8 0.7/0.2 | 6 | 2.39 (100) | 1.92 (100) | 100 | 639 / 351 | 152 / 63.9 | 0.164 / 0.0412 / 0.0261 | 6.1 / 2.57 / 0.859 | 1.16 | 0.68 | 2 / 10.2 / 90.4 |
| nfet_01v8_lvt 2x0.5/0.35 | pfet_01v8 0.42/0.2 | 6 | 1.55 (100) | 1.44 (100) | 100 | 746 / 379 | 157 / 61.7 | 0.172 / 0.0392 / 0.0271 | 4.28 / 1.69 / 0.619 | 0.967 | 0.788 | 3.04 / 15.7 / 90.4 |
| nfet_01v8_lvt 3x0.5/0.35 | pfet_01v8 0.42/0.2 | 7 | 1.01 (100) | 0.946 (100) | 99.9 | 996 / 490 | 208 / 81.2 | 0.0851 / 0.0242 / 0.0143 | 2.28 / 1.07 / 0.334 | 0.967 | 0.525 | 1.88 / 6.41 / 79.1 |
| nfet_01v8_lvt 2x0.5/0.25 | pfet_01v8 0.42/0.2 | 5 | 2.86 (100) | 2.26 (100) | 100 | 668 / 377 | 143 / 67.1 | 0.615 / 0.127 / 0.097 | 10.3 / 3.2 / 1.48 | 0.967 | 1.87 | 67.7 / 93.2 / 95.5 |
| nfet_01v8_lvt 0.42/0.35 | pfet_01v8 0.42/0.25 | 5 | 2.07 (100) | 1.52 (100) | 100 | 1.05e+03 / 392 | 236 / 69.2 | 0.219 / 0.0353 / 0.0309 | 7.74 / 2.3 / 1.08 | 0.418 | 0.628 | 1.74 / 9.04 / 91 |
| nfet_01v8 2x0.5/0.35 | pfet_01v8 0.42/0.3 | 6 | 2.13 (100) | 1.76 (100) | 99.7 | 3.81e+03 / 2.07e+03 | 1.32e+03 / 522 | 0.292 / 0.0526 / 0.0413 | 6.85 / 2.32 / 0.959 | 0.187 | 0.991 | 4.55 / 52.7 / 93.1 |
| nfet_01v8_lvt 0.42/0.25 | pfet_01v8_hvt 1/0.15 | 4 | 1.24 (100) | 2.46 (100) | 94.3 | 4.12e+03 / 1.51e+03 | 4.15e+04 / -224 | 0.00878 / 0.00141 / 0.00121 | 5.65 / 1.44 / 0.799 | 0.121 | 1.58 | 1.64 / 75.6 / 97.2 |
| nfet_01v8_lvt 2x0.5/0.25 | pfet_01v8_hvt 0.42/0.2 | 5 | 0.0723 (100) | 0.156 (100) | 9 | 2.99e+04 / 3.72e+03 | no swing | 0.00245 / 0.000415 / 0.000306 | 0.328 / 0.0803 / 0.0453 | 0.0247 | 0.224 | 0.496 / 2.52 / 8.41 |

## Characterisation

The cell is characterised at tt_025C_0v40 and ss_n40C_0v40 from the netlist that `signoff extract` writes (build/extracted), with the corner's model files of the combined library. The input is a straight ramp, delay is taken between the 50% points of input and output, and output slew between 20% and 80% of VDD. Each table point is one transient in which the input rises and then falls, each edge followed by a window of 20 estimated edge times, in which the output settles. One ngspice process sweeps the whole 7 by 7 table of a corner with `alterparam` and `reset`. Each point runs one conditioning cycle before the measured one, which matters only for cells with inner nodes. The figures below come from `make test` at source commit 77e8ed2 (build/char, and views/lib as committed), where the slew index of each corner is shared with the static CMOS cells.

| figure | tt_025C_0v40 | ss_n40C_0v40 |
|---|---|---|
| slew index | 29.5 ns to 5.15 us | 1.85 us to 945 us |
| load index | 0.5 to 20 fF | 0.5 to 20 fF |
| output slews of the cell driving itself, rise and fall | 0.31 to 1.58 us and 94 to 395 ns | 72 to 338 us and 14 to 57 us |
| delay at the middle of the table, rise and fall | 108 ns and 282 ns (slew 390 ns, 3.16 fF) | 42.6 us and 26.7 us (slew 41.8 us, 3.16 fF) |
| pin capacitance of A | 3.12 fF | 2.81 fF |
| leakage with A low and A high | 0.234 pW and 1.83 nW | 0.229 fW and 8.72 pW |

The slew index of each corner runs from half the fastest to twice the slowest output slew that any cell of the library gives when it drives a copy of itself through each load of the load index, so the slews of every cell's rings and chains lie inside the tables. Delays are negative where a slow input meets a light load. The output rises as soon as A falls below the cell's switching point, which lies above VDD/2, so a falling input of 5.15 us at tt gives a rise delay of -2.02 us into 0.5 fF.

Internal energy follows the arcs check's definition. It is the supply energy over each edge's window, less each input state's static power for the time spent in that state (the state changes where the input crosses VDD/2), less the load's C VDD^2 on the rising edge. The load keeps charging Y after A has fallen, and with A high the cell draws 4.57 nA at tt, so the rising edge carries most of the energy and the falling edge's figure is negative. Leakage is given for each input state with `when`, and the cell's leakage is their mean.

Energy is taken over the same window as delay and slew, 20 estimated edge times after each input edge, and whatever a cell draws after it counts as leakage. The inverter has no inner node, and its output settles inside the window. A series stack's middle node keeps moving much longer. In mustick_cm_nand2_1 it keeps charging after the output has settled, for about 0.3 ms at tt and 0.25 s at ss, as its notes describe, and that tail counts as leakage. The window is not lengthened for it, because the coarser time step that such a window needs moved a rise slew from 228.5 ns to 261.0 ns (+14%, Design review, DR-17).

The figures were checked against three other sources.
- The arcs check of `signoff run signoff/mustick.toml` simulates one point of each table again. Delays, slews, pin capacitance and leakage agree within 1%. The rise plus fall energy at the smallest slew and load is 0.2641 fJ in the Liberty file against 0.2639 fJ in signoff's ngspice at tt, and 0.3201 fJ against 0.3230 fJ at ss (`make test` at source commit 77e8ed2).
- The test `test_rc_fixture_against_hand_calculation` characterises one point of a resistor-and-switch inverter and compares delays, slews, energies and pin capacitance with their closed form within 2%.
- Halving abstol and gmin moved no delay of any cell's tables by more than 0.032% (the largest, a fall delay of mustick_cm_nand2_1 from B). Run: `.venv/bin/python -m mustick.characterise --jobs 3 --out build/char_half --grid build/char --options "abstol=5e-17 gmin=5e-17 reltol=1e-4"` with the four cells and then `.venv/bin/python -m mustick.characterise.compare build/char build/char_half`, at source commit 77e8ed2. A change is taken against the larger of the entry and a hundredth of its table's largest delay, because entries near zero occur.

## Ring oscillator

In the test macro the cell's ring has 12 stages of the cell and one cm_nand2 enable stage, with the readout's first gate on the last stage's output. From the extracted cells with 1 fF on every ring node, its period is 7.572 us at tt and 25 C and 1.358 ms at ss and -40 C, 6.5% and 5.6% faster than the Liberty tables predict. With each ring net's capacitance from the routed macro (1.02 fF on average) the periods are 7.593 us and 1.360 ms, which is the silicon prediction. The figures are from `signoff run signoff/mustick.toml` and `make routed-rings` at source commit 71a7d77, and doc/macro.md gives the benches.

Stopped, the ring holds its enable stage high and the cell's stages at alternate levels, so 6 of the 12 loads conduct. On silicon that count times the bank's current step over 16 is added back to the ring's running-less-stopped current to give its energy per cycle.
