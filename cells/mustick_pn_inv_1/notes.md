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

The cell is 6 sites wide (2.76 by 2.72 um) in the sky130_fd_sc_hd row. Its stick diagram places the two pull-down fingers either side of a shared VGND contact, with Y contacts at both ends, and the load to their right. The fingers share one poly contact in the band above the VGND contact, which is the pin A. The load's poly contact sits beside the VPWR contact and goes down to the VGND rail in li1. Y joins the two drain contacts over the p half, and its pin is the li1 column that also reaches the load's drain.

The lvtn of the fingers keeps 0.19 um from the rail edge, so a flipped row meets it at the full lvtn spacing. The load is a pfet_01v8 in a hole of the row's hvtp band, which leaves it at most 0.675 um of width. In `make test` at source commit 951d152, `signoff run signoff/mustick.toml` passed drc, abutment, lvs, pex, lef and original for the cell, with an area of 7.507 um2 and 2.65 fF of extracted wiring capacitance.

## Sizing

The sizing sweep chooses a pull-down of two nfet_01v8_lvt fingers of 0.5/0.35 against a pfet_01v8 load of 0.55/0.2, in a cell 6 sites wide. The previous sizing, three fingers of 0.5/0.35 against a 0.42/0.15 load in 7 sites, kept the margin at ss under mismatch but lost its low level at tt, ss and ff at 100 C in the sweep's 1,000-sample confirmation (3, 1 and 44 samples over 10% of VDD).

| device | model | W (um) | L (um) | gate area (um2) |
|---|---|---|---|---|
| pull-down | nfet_01v8_lvt | 1.0, as two fingers of 0.5 | 0.35 | 0.35 |
| load | pfet_01v8 | 0.55 | 0.2 | 0.11 |

The cost of the resize is delay. The figures come from the sweep's schematic decks at 0.40 V, each cell driven by a copy of itself and loaded by another copy and 1 fF.

| figure | chosen (2 x 0.5/0.35, load 0.55/0.2) | previous (3 x 0.5/0.35, load 0.42/0.15) |
|---|---|---|
| width and area | 6 sites, 7.51 um2 | 7 sites, 8.76 um2 |
| delay at tt and 25 C, rise and fall | 614 ns and 340 ns | 207 ns and 163 ns |
| delay at ss and -40 C, rise and fall | 106 us and 48.9 us | 42 us and 24 us |
| static current with Y low, tt and 25 C | 1.20 nA | 4.57 nA |
| worst of 200 mismatch samples, seed 1 | 5.93% (ss, 100 C) | 18.1% (ff, 100 C) |

The chosen cell is 2.5 times slower on its slow edge at ss and -40 C, and draws a quarter of the static current.

### Selection

The rule is `choose` and `confirm` in mustick/sizing/pn.py. A candidate qualifies when, at every judged corner (tt, ss, ff and sf at 0.40 V, and tt at 0.50 V) and at -40, 25 and 100 C, its nominal output-low level is at most 10% of VDD and its output-high level at least 90%, and the worst of 200 mismatch samples (one deck of 200 instances with the input high, seed 1) keeps the low level at most 8% of VDD. The qualifying candidates are ordered by the slower delay at ss and -40 C, with delays within 1% of each other counted as equal and then the narrower cell, then the smaller gate area first. In that order each finalist gets a confirmation of 1,000 samples (one deck of 1,000 instances, seed 20261220, outside signoff's seeds 1 to 200) at every judged corner and temperature, and the first with no sample above 10% is chosen.

Of 832 candidates, 164 pass the nominal rows and 73 qualify. The first finalist was confirmed, so no other was tried. Its worst sample in the confirmation, in % of VDD:

| corner | -40 C | 25 C | 100 C |
|---|---|---|---|
| tt, 0.40 V | 0.160 | 0.971 | 5.01 |
| ss, 0.40 V | 0.266 | 1.45 | 6.85 |
| ff, 0.40 V | 0.107 | 0.734 | 4.29 |
| sf, 0.40 V | 0.0020 | 0.0434 | 0.427 |
| tt, 0.50 V | 0.0322 | 0.313 | 2.39 |

No sample exceeds 10% at any corner. The previous sizing, run through the same confirmation, reaches 18.3% at tt, 11.0% at ss and 44.9% at ff (100 C), with 3, 1 and 44 samples over 10%. It stays within 5.7% at sf and at tt at 0.50 V.

Run: `.venv/bin/python -m mustick.sizing.pn --jobs 4 --out build/sweep_pn` on the tree of source commit 89f14d1 before it was committed (the same sweep code), 14.5 min on 4 cores. The whole table goes to build/sweep_pn/candidates.md.

### Why these types and sizes

The released inverter's short load (0.42/0.15) was strong wherever the PMOS is fast, and at ff and 100 C a few pull-downs of the draw could no longer sink it. The level rises steeply as the load current nears the pull-down's, so the tail of the draw, not the mean, decides. A load at L 0.2 carries less current and varies less, and the faster candidates all share it. Two lvt fingers at L 0.35 hold it, and L 0.35 carries more than L 0.25 in these models. Two fingers of 0.5/0.5 keep a lower level (4.0% worst at ss and 100 C in 200 samples) but take 119 us at ss and -40 C. A load of 0.675/0.2 draws no more current than 0.55/0.2 in these models (1.17 nA against 1.20 nA with Y low at tt) and takes 142 us at ss.

The nfet_01v8 pull-downs need loads of L 0.3 or longer, and the fastest qualifying one takes 1.32 ms at ss and -40 C. No pfet_01v8_hvt load passes the nominal rows. Their best output-high level is 85.9% of VDD (sf, -40 C), because the hvt load carries femtoamperes there.

### Mismatch draws

The mismatch decks hold many instances of the cell, each drawing its own device mismatch. The first instance of a deck draws the sample that a one-instance run with the same seed would, and the others continue the same random sequence, so they are independent samples. The test `test_instances_in_one_deck_spread_as_one_run_per_sample` compares the two ways at 40 samples. All corners use the same seed, so they see the same 1,000 devices at five process corners (sample X277 is the worst everywhere). The decks use KLU, because the default solver spent about 20 s reordering the matrix of a 1,000-instance deck at each operating point, with the same levels to the last printed digit.

The sweep also reports the chosen cell's output-high level in the same 1,000 samples, over every vector that leaves Y high, as its distance below VDD. It is not judged. The worst sample sits 2.23% below VDD, at sf and -40 C, and no sample falls below 90% at any judged corner (`python -m mustick.sizing.pn --cell mustick_pn_inv_1 --jobs 4` at source commit 3edcc51, which chose the committed sizing again).

| corner | -40 C, % below VDD | 25 C | 100 C |
|---|---|---|---|
| tt 0.40 V | 0.042 | 0.0095 | 0.022 |
| ss 0.40 V | 0.12 | 0.0060 | 0.014 |
| ff 0.40 V | 0.018 | 0.015 | 0.033 |
| sf 0.40 V | 2.23 | 0.42 | 0.33 |
| tt 0.50 V | 0.0036 | 0.0018 | 0.0060 |

The specification's mismatch row judges 200 samples at ss_n40C_0v40 at -40 and 100 C, and our own row pn_inv_vol_mismatch_tt judges 200 samples at tt_025C_0v40 at 100 C, both from the extracted layout with signoff's seeds 1 to 200. The sweep's margin and confirmation are set so that the cell passes those rows with room. The ff rows come with the ff corner.

### Where the cell works

The cell works at tt, ss, ff and sf at 0.40 V and at tt at 0.50 V, from -40 to 100 C, under mismatch. At fs (slow NMOS, fast PMOS) its nominal output-low level is 2.46%, 11.9% and 89.8% of VDD at -40, 25 and 100 C, so it works there only cold. fs is not a Liberty corner of the library.

### Skew-corner sense

The skew bench (`.venv/bin/python -m mustick.benches.skew`, code in mustick/benches/skew.py, run by `make test`) simulates each device type alone with gate and drain 0.40 V from the source, at tt, ss, ff, sf and fs at -40, 25 and 100 C, and reads the channel current at the source. It probes nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_hvt at W 0.42 with L 0.15 to 1.0 and at W 1.0 with L 0.15 and 0.5, and the drawn cell's devices. It fails if any NMOS is not slower at fs than at tt or any PMOS not faster, or the other way round at sf, and if ss is not slower or ff not faster than tt for the types of the cell (nfet_01v8_lvt and pfet_01v8, or those given with `--judge`).

Every probed device has the expected sense at fs and sf at every temperature. At fs the NMOS types carry 0.017 to 0.45 times their tt current and the PMOS types 3.3 to 293 times. ss is slower and ff faster than tt for nfet_01v8, nfet_01v8_lvt and pfet_01v8 at every probed size and temperature, with ss at 0.03 to 0.95 of tt. The run passes with `--device nfet_01v8_lvt:0.5/0.35` for the chosen finger as well.

ss is not slower than tt for pfet_01v8_hvt at W 0.42 and L 0.4 and 0.5. There ss carries 6e5 times the tt current at 0.42/0.4 and -40 C, and 230 times at 0.42/0.5 and 25 C (97 pA against 0.42 pA). The bench reports these six cases without failing, since the cell has no hvt device. A separate run of the bench's deck over W 0.42 to 1.0 and L 0.35 to 0.55 at 25 C put the fault at W 0.42 and L from 0.36 to 0.51, and found ss slower than tt at W 0.5 and wider. The sweep's pfet_01v8_hvt loads of 0.42/0.5 carry that fault in their ss figures, and none of them qualifies.


## Characterisation

The cell is characterised at tt_025C_0v40 and ss_n40C_0v40 from the netlist that `signoff extract` writes (build/extracted), with the corner's model files of the combined library. The input is a straight ramp, delay is taken between the 50% points of input and output, and output slew between 20% and 80% of VDD. Each table point is one transient in which the input rises and then falls, each edge followed by a window of 20 estimated edge times, in which the output settles. The cycle's own step is at most a twentieth of the shorter estimated edge time and a tenth of the ramp, but at least a ten-thousandth of the cycle. Where that floor is longer than an edge allows, as for this cell's fall beside its slow rise at ss, the edge gets time-point corners, which ngspice must land on, from its ramp's start through four edge times after the ramp, spaced at a twentieth of its estimated time or a tenth of the ramp, whichever is shorter. Under a slow ramp, which then sets the output's edge, they space out to 400 over that span (FINE_EDGES and MOST_CORNERS in mustick/characterise/decks.py). An edge whose measured 20-80% slew shows it shorter than its estimate (taking the slew as 60% of the edge) runs again with the estimate cut to 90% of the measured edge, and a point whose edge still spans fewer than 20 steps stops the characterisation. The decks run ngspice with trtol at 0.5 instead of its default of 7 (TRUNCATION_TOLERANCE in mustick/characterise/decks.py). At the default, the least step of a long cycle could cross a fast edge in two steps, and the fall slew of mustick_pn_nand2_1 at ss read long. One ngspice process sweeps the whole 7 by 7 table of a corner with `alterparam` and `reset`. Each point runs one conditioning cycle before the measured one, which matters only for cells with inner nodes. The figures below come from views/lib as committed at source commit d6d6b60. The characterisation that wrote them (`python -m mustick.characterise`, build/char, with the output slews in build/char/CORNER/grid.json) ran on the tree of source commit 8dba780 before it was committed, and `make test` at d6d6b60 used its tables unchanged, with its rebuilt check passing. The slew index of each corner is shared by every cell of the library.

| figure | tt_025C_0v40 | ss_n40C_0v40 |
|---|---|---|
| slew index | 27.8 ns to 63.9 us | 2.40 us to 22.3 ms |
| load index | 0.5 to 20 fF | 0.5 to 20 fF |
| output slews of the cell driving itself, rise and fall | 1.01 to 5.74 us and 231 ns to 1.20 us | 196 us to 1.07 ms and 35 to 175 us |
| delay at the middle of the table, rise and fall | 570 ns and 785 ns (slew 1.33 us, 3.16 fF) | 111 us and 116 us (slew 231 us, 3.16 fF) |
| pin capacitance of A | 2.12 fF | 1.91 fF |
| leakage with A low and A high | 0.156 pW and 0.479 nW | 0.153 fW and 2.75 pW |

The slew index of each corner runs from half the fastest to twice the slowest output slew that any cell of the library gives when it drives a copy of itself through each load of the load index, so the slews of every cell's rings and chains lie inside the tables. A driver cell (mustick_cm_inv_4 and mustick_cm_inv_16) drives each load without a copy, because the tap stage of its ring drives only drive-1 gates. Since the drivers joined, cm_inv_16 into 0.5 fF gives the fastest slew, so it sets the bottom of each index (13.6 ns at tt and 1.59 us at ss in views/lib at source commit 0d0c8fb, against 27.8 ns and 2.40 us in the table below). The rise of mustick_pn_nand2_1 into 20 fF (31.9 us at tt and 11.1 ms at ss) is the slowest at both corners, so it sets the top of each index. Before the NAND2 joined the library this cell's rise set it, and in the tables at source commit 951d152 the index ended at 11.5 us and 2.14 ms. The middle of the table now lies at a slower input slew than there (566 ns and 71.7 us), so middle delays of the two tables cannot be compared directly. Delays are negative where a slow input meets a light load. The output rises as soon as A falls below the cell's switching point, which lies above VDD/2, so a falling input of 63.9 us at tt gives a rise delay of -18.5 us into 0.5 fF. For the same reason the rise delay at the middle of the table is now the shorter at both corners.

Internal energy follows the arcs check's definition. It is the supply energy over each edge's window, less each input state's static power for the time spent in that state (the state changes where the input crosses VDD/2), less the load's C VDD^2 on the rising edge. The load keeps charging Y after A has fallen, and with A high the cell draws 1.20 nA at tt, so the rising edge carries most of the energy. The falling edge's figure is small, and it is negative from an input slew of 367 ns at tt and 50.4 us at ss. The rising edge's figure is negative at the slowest input slews, from 4.84 us at tt and 1.06 ms at ss. A figure is negative where the static power taken off over the window exceeds what the supplies give beyond it. Leakage is given for each input state with `when`, and the cell's leakage is their mean.

Energy is taken over the same window as delay and slew, 20 estimated edge times after each input edge, and whatever a cell draws after it counts as leakage. The inverter has no inner node, and its output settles inside the window. A series stack's middle node keeps moving much longer. In mustick_cm_nand2_1 it keeps charging after the output has settled, for about 0.25 ms at tt and 0.17 s at ss, as its notes describe, and that tail counts as leakage. The window is not lengthened for it, because the coarser time step that such a window needs moved a rise slew from 228.5 ns to 261.0 ns (+14%, Design review, DR-17).

The figures were checked against four other sources.
- The arcs check of `signoff run signoff/mustick.toml` simulates several points of each table again (`make test` at source commit d6d6b60). Pin capacitance and leakage agree within 0.3%. Delays and slews agree within 1.4% at tt and within 1.1% at ss, where the fall slew under a 1.06 ms input slew into 0.5 fF differs most (99.4 us in the table against 100.4 us in signoff's ngspice, -1.0%). The rise plus fall energy at the smallest slew and load is 0.3011 fJ in the Liberty file against 0.3007 fJ in signoff's ngspice at tt, and 0.3064 fJ against 0.3079 fJ at ss.
- The test `test_rc_fixture_against_hand_calculation` characterises one point of a resistor-and-switch inverter and compares its delays, slews and energies with their closed form within 2%, one case per figure, and `test_rc_fixture_input_capacitance` compares pin capacitance the same way. All seven cases pass with the characteriser of source commit 93d230f (`make pytest` on that tree). The fixture's ideal switch closes at the first time point past 0.2 V, so its fall delay moves with the step grid. Its fast fall now gets time-point corners at a tenth of its ramp and reads 435.25 ps against the closed form's 435.55 ps; at the cycle's own step of 26.8 ps it read 425.1 ps (-2.4%).
- The test `test_table_point_against_a_finer_step` runs four table points again with the same deck at a twentieth of the step, with the gaps between the time-point corners cut by 20 as well, and compares delays and slews within 2%. At ss they are a fall of the pseudo-NMOS NAND2 beside its slow rise (2.4 us, 3.16 fF) and the CMOS inverter under a 4.54 ms ramp into 0.5 fF, both from schematics with the drawn devices, and the extracted mustick_pn_nor2_1 from B at the first slew index into the least load (1.59 us, 0.5 fF); at tt, the drive-4 inverter under a 15.6 us ramp into 0.5 fF. With the characteriser of source commit 93d230f all four agree within 0.3%. Before it, the NOR2 point read its fall delay 1.469 us and its fall slew 570.6 ns against 1.570 us and 476.2 ns at the finer step.
- Every delay and slew entry of the tables that the characteriser of source commit 93d230f wrote was compared with its own table deck rerun at a twentieth of the step, the corners' gaps cut by 20 as well (`make views` at that source, then a script run by hand, not committed, on the decks in build/char/runs). All 24 decks, 4,704 entries of both corners, agree: the largest difference is 0.444%, a fall delay of mustick_cm_nor2_1 from A at tt at the first slew index into the least load (38.50 ns against 38.67 ns), and 0.290% for a pseudo-NMOS cell (mustick_pn_nor2_1's rise delay from A at ss at the same point). The deck of mustick_pn_nand2_1 from A at tt ran alone after the others (largest difference 0.050%). At a twentieth of the step a pseudo-NMOS deck runs for half an hour to an hour on one core, so this comparison is not part of `make test`.
- On the previous sizing of all four cells (this one's three fingers of 0.5/0.35 against a 0.42/0.15 load), halving abstol and gmin moved no delay of any cell's tables by more than 0.032% (the largest, a fall delay of mustick_cm_nand2_1 from B). Run: `.venv/bin/python -m mustick.characterise --jobs 3 --out build/char_half --grid build/char --options "abstol=5e-17 gmin=5e-17 reltol=1e-4"` with the four cells and then `.venv/bin/python -m mustick.characterise.compare build/char build/char_half`, at source commit 77e8ed2. A change is taken against the larger of the entry and a hundredth of its table's largest delay, because entries near zero occur. It was not repeated on the present sizing, nor on the present tables at trtol 0.5.

## Ring oscillator

In the test macro the cell's ring has 12 stages of the cell and one cm_nand2 enable stage, with the readout's first gate on the last stage's output. From the extracted cells with 1 fF on every ring node, its period is 19.33 us at tt and 25 C and 3.222 ms at ss and -40 C, 6.99% and 4.66% faster than the Liberty tables predict (20.68 us and 3.372 ms). With each ring net's capacitance from the routed macro (0.96 fF on average) the periods are 19.16 us and 3.191 ms, which is the silicon prediction. The figures are from `signoff run signoff/mustick.toml` and `make routed-rings` in `make test` at source commit d6d6b60, and the Test macro document (Ring agreement) gives the benches. With the previous sizing the periods were 7.57 us and 1.358 ms, so the period is now 2.6 times as long at tt and 2.4 times at ss.

Stopped, the ring holds its enable stage high and the cell's stages at alternate levels, so 6 of the 12 loads conduct. On silicon that count times the bank's current step over 16 is added back to the ring's running-less-stopped current to give its energy per cycle.
