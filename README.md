# mustick

mustick is a set of SKY130 standard cells and test structures for a shuttle run. It compares sub-threshold (0.40 to 0.50 V) pseudo-NMOS gates with a grounded PMOS load, static CMOS gates and null-convention threshold gates, with numbers after extraction, at corners and under mismatch. Every cell sits in the sky130_fd_sc_hd row (site unithd, 2.72 um high), so it abuts the kit's cells and uses the kit's tap and fill cells.

The library holds the pseudo-NMOS cells mustick_pn_inv_1, mustick_pn_nand2_1 and mustick_pn_nor2_1 and the static CMOS cells mustick_cm_inv_1, mustick_cm_nand2_1 and mustick_cm_nor2_1, which build the test macro's readout and are the CMOS twins of the study, with mustick_cm_inv_4 and mustick_cm_inv_16, the taper that drives the macro's output into 100 fF. Every cell is characterised at both corners of the specification into views/lib, with a Verilog model in views/verilog. Each cell is sized by a sweep (mustick/sizing) that judges its static levels under mismatch at every Liberty corner of the library, present and planned (tt, ss, ff and sf at 0.40 V, tt at 0.50 V), from -40 to 100 C, and a CMOS cell also at fs, and that confirms its choice on 1,000 samples outside signoff's seeds. The vol bench holds the output-low rows of the three pseudo-NMOS cells in one deck, every vector that pulls a cell's output low applied to the same instance, with our own row for each of 200 mismatch samples at tt and 100 C beside the specification's at ss, and the settling bench holds each CMOS cell's output within 10% of a rail at the skew corners sf and fs, nominally and in signoff's 200 mismatch samples at 100 C. The test macro mustick_macro holds a ring oscillator and a 16-stage delay chain for every cell and a 16-cell static-current bank for each pseudo-NMOS one, selected by a decoder and a mux tree of the CMOS cells onto one output through the taper, with `read_en` holding every structure's first readout gate still while the ring currents are measured, and is placed and routed by our own OpenROAD flow (doc/macro.md). The ro bench holds each pseudo-NMOS cell's ring to the period that the Liberty tables predict. The readout bench holds the frequency at the macro's output to the selected ring's own with 100 fF on it, and every readout node to within 10% of both rails while the ring runs, nominally for every ring at both corners and for the cm_inv ring in 30 mismatch samples at ss, and the readout sweep (`make readout-sweep`, a recorded run outside `make test`) does the same for every ring under mismatch at tt, ss and ff, 0.40 and 0.50 V, -40 and 100 C (the cm_inv_16 ring at -40 C only), in 30 samples and, at ff, 0.40 V and -40 C, in 600 for the cm_inv and cm_inv_4 rings and 300 for the cm_inv_16 ring. The energy bench compares a ring's energy per cycle as silicon will measure it with the ring's own supply energy.

## Set-up

On a fresh machine, from the repository's root:

```
make          # both venvs, schematics, layouts, LEF, extraction, characterisation, Liberty, Verilog, the routed macro
make test     # the above, pytest, the macro's logic check, the skew-corner, settling and ring benches, the rings with routed loads, the energy bench, a whole signoff run, then the open items
```

Both need `PDK_ROOT` (the directory that holds sky130A), `FLOW_HOME` (OpenROAD-flow-scripts' flow directory, for the sky130hd platform files), `signoff`, ngspice, Magic, Netgen, KLayout, OpenROAD, OpenSTA, Yosys and Icarus Verilog on the PATH, Python 3.11 as `python3` (or `PYTHON=...`), and KLayout's Python module in `$PYTHON_EXE` or `python3`. .ci/run shows the set-up that CI uses. An unset or empty `PDK_ROOT` stops every command that reads the kit (the benches, the characteriser, the sizing sweeps, the flow and the macro's GDS) with a message that names it; there is no fixed fallback path.

`make` writes everything into build/: the schematic netlists (build/spice), layouts (build/gds), LEF (build/lef), signoff's extracted netlists (build/extracted), the characteriser's tables (build/char), Liberty (build/lib), Verilog (build/verilog) and the routed macro (build/block). It prints a line as each venv is made and as the characteriser finishes each cell at each corner. `make views` copies the generated SPICE, LEF, Liberty and Verilog views into views/, where they are committed, and the signoff run compares the committed views with the ones just built. `make block` places and routes the macro alone. `JOBS=N` sets the worker count of the characteriser and the benches (default: every core).

| step, on 2 cores | time |
|---|---|
| .ci/run on a fresh clone (apt, then `make test`, which makes everything first) | 32 min 56 s |
| characterisation, within it | 471 s, of which mustick_cm_inv_16 at ss, with its loads up to 150 fF, ended 114 s after the cell before it |
| the macro's place and route (`make block`), within it | 23 s |
| pytest, within it | 196 s |
| the settling bench, within it | 181 s, 170 s of it the 2,000 operating points under mismatch (from its run folder's file times) |
| the energy bench, within it | about 14 s |
| the signoff specification rows, within it | 644 s, of which the readout bench's whole-macro run 182 s at tt and 321 s at ss, and the cm_inv ring's 30 mismatch samples at ss about 3 min, in parallel |
| the signoff faults, within it | 99 s |
| `make` on a fresh clone, 8 cores and `JOBS=6`, at 3edcc51 | 5 min 13 s |

These times are from source commit 29c8747 on an 8-core machine held to two cores with `taskset -c 0,1` (`bash .ci/run` with an empty HOME in a clean clone), except the last row. The readout sweep ran on the other six cores throughout, so these times may be longer than on an idle machine. The run ended SIGNOFF OPEN with every open item in signoff/pending.

## Known limits

- The ring lengths (35, 41 and 45 stages for the cm_inv, cm_inv_4 and cm_inv_16 rings, 11 for the others) were checked with the readout's mux tree as it is now. The XOR2 and TH22 structures will change the tree's shape, and the readout document (section Ring lengths) says what must then be run again.
- A design cannot yet be synthesised onto the library. Yosys's `abc -liberty views/lib/mustick__tt_025C_0v40.lib` on an 8-bit adder ends with "ERROR: ABC failed with status B" (Yosys 0.69, run by hand on the Liberty committed at 2e7066d), because ABC's mapper needs a buffer and the library has none. The buffers mustick_cm_buf_1 and mustick_cm_buf_4 of release 2 bring one (planned:flow:synthesis in signoff/pending).
- mustick_pn_nand2_1 holds its high level under mismatch at every corner of release 1, but not at sf and -40 C, a Liberty corner of release 2: 472 of the sizing sweep's 1,000 samples fall below 90% of VDD there with A high and B low (`python -m mustick.sizing.pn --cell mustick_pn_nand2_1` at a598ade, the cell's notes and planned:sizing:pn_nand2_1_high_level in signoff/pending). The sweep judges the high level nominally and reports its spread.
- The readout is not assured at the skewed corners. At sf, 0.40 V and -40 C the cm_inv ring's edges fail to reach `out` in some mismatch samples: on the block of source commit 41ea75d, with the cm_inv ring at 25 stages (not run again at its 35), 10 of 30 samples lost the ring by the sweep's limits, and in 2 of them `out` stopped (the readout sweep's decks for `--process sf --vdd 0.40 --temp -40 --ring ring_cm_inv` at source commit 7f0d38d, rerun by hand at a tenth of their time step, which at sf is too coarse for the ring's edges; planned:rule:readout_sf_cold in signoff/pending).
- Two table points stand open in signoff/pending as signoff's own: mustick_cm_inv_1's fall delay at ss under the 4.54 ms input slew into 0.5 fF, and mustick_cm_inv_4's fall slew at tt under the 15.6 us input slew into 0.5 fF. signoff's arcs decks run with reltol 1e-3 and a looser abstol than ours and read them 7.0% and 5.3% off, and the same decks at our tolerances or a finer step give the tables' figures.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: `signoff run signoff/mustick.toml` runs DRC, abutment, LVS, extraction, LEF, originality, models, the specification rows and the faults. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. |
| ngspice, Magic, Netgen, KLayout | called by signoff, and ngspice by the project's own benches and the characteriser |
| OpenROAD, KLayout's Python module | the macro's flow (flow/macro.tcl) and its GDS stream (flow/stream.py), with the sky130hd platform files under `$FLOW_HOME` |
| Icarus Verilog | the Verilog writer's tests simulate the generated models with it |
| Python 3.11 | .venv holds the package with gdstk, numpy, matplotlib and pytest; .venv-hdl21 holds hdl21 7.0.0 and sky130-hdl21 7.0.0 for the schematics only |

The process kit is sky130A under `$PDK_ROOT`.

## Layout

| folder | contents |
|---|---|
| cells/NAME/ | cell.toml (function, ports, arcs), schematic.py (Hdl21), NAME.stick (stick diagram), notes.md |
| mustick/draw/ | stick parser, layout compiler and the rule table |
| mustick/views/ | schematic, LEF, Liberty and Verilog writers, and the Liberty tables read back for look-ups (tables.py) |
| mustick/characterise/ | the characteriser |
| mustick/sizing/ | sizing sweeps: the pseudo-NMOS one (pn.py, with its cells and grid in pn_cells.py and its decks in pn_decks.py) and the static CMOS one (cm.py, with its cells in cm_cells.py, decks in cm_decks.py, rule in cm_rule.py and tables in cm_report.py), and the corners and draws both judge at (judged.py) |
| mustick/macro/ | the test macro's description (block.py), its Verilog, SPICE subcircuit and placement plan (views.py), the logic check of that Verilog (logic.py), its rings as the benches see them (rings.py), the routed block's SPEF reader (spef.py) and the energy-per-cycle calculation (energy.py) |
| mustick/benches/ | the ro bench (ro/), the readout bench (readout/, a reduced deck per ring and the whole-macro run, the swing rule, the ring-length search and the mismatch sweep), the energy bench (energy/), the skew-corner, settling and ring benches |
| mustick/ | cell.toml reader, the ngspice deck runner with its measure and waveform readers (spice.py), and the extracted-netlist reader, which every stage uses |
| flow/ | the macro's OpenROAD Tcl and its KLayout GDS stream |
| benches/ | ngspice decks of the specification's rows (vol.sp); the ro and readout benches are commands in mustick/benches |
| views/ | committed generated views (spice, lef, lib, verilog) |
| signoff/ | mustick.toml, the locked mustick.limits.toml, and pending, the list of open items |
| doc/ | design_review.rst, cm_inv_vs_kit.md (the CMOS inverter against the kit's inv_1 in one ring bench), macro.md (the test macro), readout.md (the readout, its placement, its swing rule, its mismatch sweep and the ring lengths) |
| tests/ | pytest suites, cases/ (inputs we write), faults/ |

## Stick diagrams

A stick diagram places each transistor on a poly track of the N or P strip. Columns alternate between diffusion contacts (even columns) and poly tracks (odd columns). The compiler sets every column's x position from the rule table in mustick/draw/rules.py, so the diagram holds topology only.

```
cell mustick_pn_inv_1
sites 6
ports A VGND VNB VPB VPWR Y

device MN1 nfet_01v8_lvt A w=0.5 l=0.35
device MN2 nfet_01v8_lvt A w=0.5 l=0.35
device MP pfet_01v8 VGND w=0.55 l=0.2

# column  0   1    2        3    4   5   6
p         .   .    .        .    Y   MP  VPWR
n         Y   MN1  VGND     MN2  Y   .   .
pad       .   .    MN1+MN2  .    .   .   MP

li VGND 2:gnd 2:n
li VGND 6:gnd 6:band
li VPWR 6:p 6:pwr
li Y 0:n 0:p 4:p
pin A 2:band
pin Y 4:n 4:p
```

| line | meaning |
|---|---|
| `device NAME MODEL GATE w=W l=L` | a transistor of the kit (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt, pfet_01v8_lvt), sizes in um |
| `n`, `p` | the strips, a token per column: a net or `-` (shared diffusion with no contact) in contact columns, a device in poly columns, `.` for nothing |
| `pad` | the column of each gate's poly contact in the band between the strips; devices joined by `+` share one |
| `li NET NODE NODE ...` | an li1 wire through nodes COLUMN:LEVEL, where LEVEL is gnd, n, band, p, pwr or a height in um |
| `pin NET NODE ...` | an li1 wire that is also the net's pin (one node gives a pin on the pad alone) |
| `nets` | internal nets |

A gate column holds gates of one net only, so in a pseudo-NMOS cell the load sits beside the pull-down network, while a static CMOS cell stacks each n device under its p partner on one shared gate. Series devices share a `-` node, and parallel devices share contacts. The compiler refuses, with the file and line, a garbled line, an unknown net, a device under its model's least width or length, strips wider than the stated sites, li1 or poly of two nets closer than their spacing rule, and a net drawn in more than one piece.

The row keeps the kit's hvtp band over the p half. A p device that is not hvt sits in a hole of that band, so its diffusion ends 0.56 um below the cell top and its gate stays 0.56 um from the cell's sides (the compiler moves the columns right where the first such gate would come nearer, and counts the same margin on the right). An lvt n device keeps its lvtn 0.19 um clear of the rail edge, so its diffusion starts at 0.37 um and a finger is at most 0.515 um wide. pfet_01v8_lvt does not fit this row and is refused.
