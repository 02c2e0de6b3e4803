Design review
=============

mustick compares sub-threshold pseudo-NMOS, static CMOS and threshold gates
on silicon through a routed test macro. Before any of it was built, the design
review of the architecture found eleven ways in which the plan could fail
(DR-1 to DR-11). Three later reviews of the changed plan found twelve more:
four in the readout and robustness changes that followed the second review
below (DR-12 to DR-15), five in the TH22 ring, the bench windows and the
budget (DR-16 to DR-20), and three in the rule for sizing under mismatch
(DR-21 to DR-23). A fourth review found eight in the readout's whole-macro
run (DR-24 to DR-26 and DR-32 to DR-36) and five in the study (DR-27 to
DR-31), which come with the study. The architecture carries the fix for each,
and the table below gives the findings in our words together with the test or
run that covers each fix. A fresh mismatch draw of the built cells found one
more weakness, MY-1, and the draw of the pseudo-NMOS NAND2's high level
another, MY-2. The fourth review also found five faults in what had landed
(RR-1 to RR-5). All of these are at the end of the table. Where a test comes
with a later step, the row names the planned key that stands for it in the
pending list until the test exists.

The ring figures of DR-1 and DR-3 come from one run of the cells as they were
sized at source commit 2e7066d (mustick_pn_inv_1 with three lvt fingers of
0.5/0.35 and a 0.42/0.15 load), from their extracted netlists. The ring has one mustick_cm_nand2_1
enable stage (B on ``en``) and four mustick_pn_inv_1 stages, with 1 fF on
every ring node, at tt, 25 C and 0.40 V. The same deck holds a copy of the
ring with ``en`` low and single pn_inv stages, each on its own supply. The
run is ``.venv/bin/python doc/design_review/dr1_ring.py`` at source commit
2e7066d. The first design review gave 3.2 fJ against
8.7 fJ and a 3.8 us period for a five-stage ring of the plan's minimum
devices.

.. list-table:: Five-stage pn_inv ring at tt, 25 C and 0.40 V
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Period, the mean of 31 whole periods
     - 3.118 us (320.7 kHz)
   * - Running supply current, averaged over whole periods
     - 11.549 nA
   * - Stopped supply current, ``en`` low
     - 9.145 nA
   * - Conducting loads in the stopped ring (pn_inv stages with their
       output low)
     - 2
   * - One pn_inv stage's static current, output low and output high
     - 4.572 nA and 0.58 pA
   * - True energy per cycle, VDD I\ :sub:`run` / f
     - 14.405 fJ
   * - Running less stopped, VDD (I\ :sub:`run` - I\ :sub:`stop`) / f
     - 2.998 fJ (4.80x too low)
   * - With the add-back, VDD (I\ :sub:`run` - I\ :sub:`stop` + 2
       I\ :sub:`load`) / f
     - 14.403 fJ (0.01% below the true figure)

The add-back leaves out only the leakage of the stages that do not conduct.
In this run that is the stopped current less two loads' current, 1.4 pA.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 6 7 29 30 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - Ring energy on silicon was taken as the running current minus the
       stopped current, over the frequency. Because pseudo-NMOS stages draw
       static current in both states, the five-stage pn_inv ring above
       (stopped with two stages low) came out at 3.00 fJ per cycle against a
       true 14.41 fJ. That favours pseudo-NMOS by 4.8x, more than the effect
       we want to measure.
     - Energy per cycle is the whole supply energy per period. The stopped
       ring's static current is added back as its number of low stages times
       one stage's static current, which a 16-cell bank per pseudo-NMOS cell
       gives as its current step over 16. The study uses the same definition.
     - The ring run above, where the add-back of two loads gives the true
       figure within 0.01%. ``tests/test_energy.py``, which takes that run's
       currents and frequency through the calculation and gets 14.403 fJ by
       hand, and counts the six conducting loads of the macro's stopped
       pn_inv ring. The pn_inv bank is in the routed macro. The banks of the
       later pn cells
       are planned as ``planned:structure:bank_pn_nand2``,
       ``planned:structure:bank_pn_nor2`` and
       ``planned:structure:bank_pn_xor2``.
   * - DR-2
     - high
     - The TH22 Muller ring had no enable. From all-0 or all-1 it deadlocks,
       from other power-up states it runs with two or four tokens at different
       periods, and it cannot be stopped for a current reading. A NOR2 ring
       with an active-high enable on its spare input would run while
       deselected.
     - ``en`` enters the TH22 ring through gating stages that hold one fixed
       state while it is low and release one stated token pattern when it
       rises. The NOR2 ring takes the inverted enable.
     - The ro bench's starts of the TH22 ring, which come with the row
       ``mustick:spec:th22_ro_agreement``, the ring
       (``planned:structure:ring_th22``) and the cell
       (``planned:cell:mustick_th22_1``). After DR-19 the ring starts from
       c = 10101 and c = 00101 instead of all-0 and all-1. The readout
       bench's row ``readout_deselected_stopped``, from one whole-macro run
       per corner with the fastest ring selected, which judges every ring
       net of every other ring against its stopped level (DR-32 to DR-35).
   * - DR-3
     - high
     - The kit's cells cannot build the readout at 0.40 V. Their
       pfet_01v8_hvt carries about 18 fA at ss and -40 C, and
       sky130_fd_sc_hd__mux2_1 then settles at 0.356 V for a logic 0. At tt
       two mux levels take 29 us to rise, while the five-stage pn_inv ring
       above has a period of 3.118 us.
     - The decoder and mux are built from our static CMOS cells (cm_inv,
       cm_nand2 and cm_nor2, moved into release 1). Rings have at least 11
       stages. The readout bench holds the frequency at ``out`` to within 1%
       of the ring's at every corner.
     - The readout bench's rows ``readout_frequency`` and
       ``readout_deselected_stopped`` in every signoff run, at both corners,
       with a reduced deck for each ring and one whole-macro run per corner.
   * - DR-4
     - high
     - The Liberty slew index ended at 20 us. A minimum pn ring at ss and
       -40 C has rising slews of 148 to 212 us and falling slews of 42 to
       55 us. The ring prediction and the Verilog delays would have read far
       past the tables, where the arcs check does not look.
     - Each corner gets its own index grid from a measured output-slew
       sweep. The ro post script fails when a stage's slew or load lies
       outside its table.
     - The post-script tests in ``tests/test_ro.py``, one stage just past
       the end of the table among them. The grids in the Liberty files
       (1.85 us to 945 us of slew at ss and -40 C, one index for all four
       cells, in the committed file that ``python -m mustick.liberty
       ss_n40C_0v40`` wrote from ``make`` at source commit 77e8ed2), set by
       the characteriser's grid chooser and its test
       ``test_slew_grid_holds_unequal_slews_in_either_order``.
   * - DR-5
     - high
     - CI did not fit in 60 minutes on 2 cores. Loading the models took 4 to
       7 s per ngspice run, 1,600 mismatch runs alone needed about an hour,
       and the 2-core budget had not been scaled from the 8-core one.
     - Decks include the corner's model files directly, as signoff's decks
       do (0.3 s a run against 5.9 s through ``.lib``, with the same operating
       point). One deck holds the four pn cells, which makes 200 samples at
       two temperatures 400 runs. One process sweeps a whole table. CI is
       timed with ``taskset -c 0,1``.
     - The 2-core CI time that each issue adding a step records in its
       closing note. No pending key stands for it.
   * - DR-6
     - medium
     - The named fault ties the load gate to the output and turns the load
       into a diode. The high level stops at 0.347 V at tt and 0.283 V at ss,
       the ring settles near 0.18 V without an edge, and the period measure
       fails. Signoff then voids the run, and a voided run does not count as a
       catch.
     - The ro deck counts crossings in a fixed window and lists its period
       measures under may_fail. The post script prints an error of 100 when
       fewer than two periods occur.
     - The ``[[fault]]`` entry ``tests/faults/pn_inv_load_gate_to_output.patch``,
       caught by ``pn_inv_ro_agreement``. With our inverter's sizing the
       faulted ring has no edge at ss and reads 100, and at tt it still
       swings from about 0.02 to 0.33 V at an eighth of the predicted
       frequency and reads 87 (``make test`` at source commit 71a7d77). The
       post script's path with no oscillation is tested in
       ``tests/test_ro.py``. The other three faults are planned as
       ``planned:fault:pn_nand2_load_gate_to_output``,
       ``planned:fault:pn_nor2_load_gate_to_output`` and
       ``planned:fault:pn_xor2_load_gate_to_output``.
   * - DR-7
     - medium
     - Liberty internal energy was the supply charge less the final state's
       static charge. The arcs check also removes the load's CV\ :sup:`2` on
       the charging edge, and the two figures disagreed by 4x to 45x. A slow
       falling input gave -5.3 fJ, because static current was subtracted for
       time in which it did not flow.
     - The characteriser follows the arcs check's definition and subtracts
       each state's static current only for the time spent in that state.
       Its energy is compared once with the arcs check's energy item.
     - The characteriser test ``test_rc_fixture_against_hand_calculation``,
       and the arcs check's energy items in every signoff run, which hold the
       tables to signoff's own simulation within its bound. The arcs check
       splits the states where the input crosses VDD/2, and the characteriser
       does the same.
   * - DR-8
     - medium
     - Ring nets in an unconstrained placement run 10 to 20 um and add 1.7 to
       3.4 fF of met1, against the 1 fF stated in the bench. Silicon
       frequency would land up to 2x from the prediction, by a different
       amount for each ring.
     - Each ring and chain is placed as one abutted group in one row. The
       routed block's extraction gives each ring net's capacitance, and a
       second ring-bench run with those loads is the silicon prediction.
     - The second ring-bench run, ``python -m mustick.benches.ro run`` with
       the routed block's SPEF, reported in ``doc/macro.md``. The datasheets
       that will carry it are planned as ``planned:doc:datasheets``.
   * - DR-9
     - medium
     - ``make`` wrote the datasheets from the signoff report, which only
       ``signoff run`` writes, so ``make`` on a fresh clone had nothing to
       read.
     - The datasheets are written by ``make test`` after the signoff run, and
       each names that run.
     - CI on a fresh clone. The datasheets are planned as
       ``planned:doc:datasheets``.
   * - DR-10
     - medium
     - Rows for release-2 parts stand in the pending list, and no release is
       cut while any row stands. Release 1 therefore cannot be cut on its own.
     - The rule stays as it is. Each planned row names its release, which
       keeps the progress of the release-1 milestone visible.
     - The pending list itself.
   * - DR-11
     - low
     - ``sel[3:0]`` gives 16 codes. Release 1 needs 20 structures, and
       release 2 brings the total to 28.
     - ``sel[4:0]`` with 32 codes.
     - The macro's port list in ``mustick/macro/block.py``, and the logic
       check of the routed Verilog over all 32 codes (``make logic``,
       DR-25). DR-15
       widens it to ``sel[5:0]``, planned as ``planned:block:mustick_macro``.
   * - DR-12
     - medium
     - The taper at ``out`` was sized against the slowest ring. An 11-stage
       ring of the built pn_inv with 3 fF a node has a period of 20.7 us at
       tt. Behind ten stand-in cm_nand2 readout levels (nfet_01v8 0.42/0.15)
       with 3 fF each, the last node stays at 4.4 mV. With the cm_nand2
       enable stage the ring's tap is high for only 9.1 of 26.8 us, and a
       taper placed straight on the tap swings only from 0.201 to 0.403 V.
     - Every readout stage's slow-edge delay with its routed load was to be
       at most a tenth of the shortest half-period of any ring at every
       corner. Rings get at least 11 stages, and more where the readout
       needs them. The readout cells use nfet_01v8_lvt pull-downs. The
       pn_inv and XOR2 rings are the readout bench's worst cases. DR-16
       replaces the delay rule by a swing rule.
     - The readout bench at every corner with the routed loads and 100 fF at
       ``out``. It runs today with the routed loads and a bare pin at
       ``out``, and fails for the cm_inv ring (DR-16). The rest comes with the readout issue, planned as
       ``planned:rule:readout_speed`` and ``planned:rule:out_load_driver``.
   * - DR-13
     - high
     - Skew-robust sizing was defined by the output-low level at fs alone.
       Nominally, only an inverter load length between 0.31 and 0.32 um
       meets both fs (low level 9.4% at 100 C) and sf (high level 79.7% at
       -40 C). At 0.32 um, 22 to 28 of 60 mismatch samples fail at fs and 25
       to 30 of 60 at sf. The study would have priced a sizing that does not
       work.
     - Skew-robust means a low level of at most 10% at fs and a high level of
       at least 90% at sf from -40 to 100 C, in each of the 200 mismatch
       samples of the slow-corner rows. The sweep covers device area as well
       as load length. If no sizing qualifies, the study says so.
     - The study's robustness table, from the sweep's recorded run, planned
       as ``planned:study:power_delay``.
   * - DR-14
     - high
     - The skew corners were to be Liberty corners with every cell at each.
       At fs the released inverter's low level is 68%, 93% and 96% of VDD at
       -40, 25 and 100 C, its ring cannot toggle and no 50% crossing exists.
       No fs Liberty file could be written, and CI would fail for good.
     - fs is not a Liberty corner of the library. The later Liberty corners
       are 0.50 V, ff and sf. Every cell is still simulated at fs by our own
       benches. The static CMOS and threshold cells must settle within 10%
       of a rail there, and each pseudo-NMOS cell's fs levels are given in
       its datasheet and in the study as a corner where the style fails.
     - The skew bench (``make skew``, ``mustick/benches/skew.py``), which
       fails when fs is not the slow-NMOS, fast-PMOS corner, and the settling
       bench (``make settle``), which holds each static CMOS cell's output
       within 10% of a rail at fs and sf. Each datasheet's corner table,
       planned as ``planned:doc:datasheets``.
   * - DR-15
     - medium
     - cm_inv_4 and cm_inv_16 are library cells, so each gets a ring and a
       chain. Release 1 becomes 10 cells and 24 structures, release 2 fills
       all 32 codes of ``sel[4:0]``, and the load index stopped at 20 fF while
       cm_inv_16 drives 100 fF.
     - ``sel[5:0]``, the structure counts and the CI budget updated, and load
       indices scaled to each cell's drive.
     - The macro's port list, planned as ``planned:block:mustick_macro``. The
       characteriser's load grid and its test
       ``test_load_grid_scales_with_drive``, and the driver cells' Liberty
       grids, which come with ``planned:cell:mustick_cm_inv_4`` and
       ``planned:cell:mustick_cm_inv_16``.
   * - DR-16
     - high
     - The readout rule of DR-12 cannot be met. The cm_inv ring's half-period
       is 1.85 us at tt and 192 us at ss, so a tenth is 185 ns and 19.2 us,
       while the first readout gate (cm_nand2_1 with 9.2 fF routed) takes
       0.96 us and 166 us. Meeting the rule would take a cm_inv ring of
       about 113 stages.
     - Every readout node swings to within 10% of both rails with its routed
       load while the fastest ring runs, at every corner, and the frequency
       at ``out`` matches the ring's within 1%. The alternating NAND and NOR
       levels of the mux tree cancel most of the narrowing of the high and
       low times.
     - The readout bench's frequency row ``readout_frequency`` in every
       signoff run. With the routed loads it fails for the cm_inv ring at
       ss_n40C_0v40 only, where its reduced deck and the whole-macro run
       both read 100 because its edges do not reach ``out``. At
       tt_025C_0v40 they read 0.0059% and 0.0099%, and every other ring
       reads within 0.031% at both corners (the CI run at source commit
       efa9c6d). The row stands in the pending list as
       ``mustick:spec:readout_frequency``. Its swing row comes with the
       readout issue, planned as
       ``planned:rule:readout_speed``, and the 100 fF at ``out`` with
       ``planned:rule:out_load_driver``.
   * - DR-17
     - medium
     - An energy window that waits for every internal node would be about
       1 ms at tt and 0.5 s at ss, for cm_nand2_1's middle node. The coarser
       time step that such a window allows moved a rise slew from 228.5 ns to
       261.0 ns (+14%, past the arcs check's 5%).
     - Energy is taken over the same window of 20 estimated edge times as
       delay and slew. The middle node's slow tail counts as leakage, and the
       characterisation notes say so.
     - The characteriser test ``test_rc_fixture_against_hand_calculation``,
       and the Characterisation section of each cell's notes. With the
       extracted cell, the node comes within 1 mV of its final level after
       0.32 ms at tt and 0.25 s at ss
       (``.venv/bin/python doc/design_review/dr17_middle_node.py`` at source
       commit 2e7066d).
   * - DR-18
     - medium
     - The budget gave the readout bench 8 min for release 1. A whole-macro
       transient per ring and corner cost 0.75 min a ring, and with ten
       rings in a macro 2.7x larger that comes to about 40 min, which puts CI
       at 42 to 67 min. A trimmed deck would also have reported 0%
       deselected drift, through ``max(..., default=0.0)``, with nothing
       measured.
     - Each ring gets a reduced deck with its own path to ``out``. One
       whole-macro run per corner checks the deselected rings, and it fails
       when it measures no deselected ring.
     - The readout bench's tests in ``tests/test_readout.py``, among them
       ``test_path_deck_holds_the_ring_and_its_path_to_out`` for the reduced
       deck of one ring and ``test_a_macro_of_one_ring_has_no_deselected_nets``,
       where a macro with one ring is an error. The 2-core CI time that each
       issue records.
   * - DR-19
     - medium
     - Starting the TH22 ring from all-0 and all-1 shows nothing about its
       gating, because both reach the one-token orbit even with no gating.
       With ``en`` high from power-up, c = 10101 and 01010 deadlock, and 328
       of the 772 states passed through while ``en`` is briefly low can lead
       to those modes.
     - The ro bench starts the ring from c = 10101 and from c = 00101, with
       ``en`` low for one predicted period. The datasheet states that ``en``
       must be low at power-up for that long.
     - The ro bench's two starts, judged by
       ``mustick:spec:th22_ro_agreement``, and the state-graph test of the
       ring's netlist with its planted variant of a plain inverter, both
       coming with the ring as ``planned:structure:ring_th22``.
   * - DR-20
     - low
     - The plan counted ten transitions in the TH22 ring's period but listed
       twelve arcs. The two NOR2 arcs are 9.1% (tt) and 10.3% (ss) of the
       period, so leaving them out would fail the 10% agreement row.
     - The period is the sum of twelve arcs, the NOR2's two included.
     - The Muller-ring prediction tests, which come with
       ``planned:structure:ring_th22``, and the row
       ``mustick:spec:th22_ro_agreement``.
   * - DR-21
     - high
     - A margin on the worst of 200 samples does not bound the tail. The draw
       that chose the released inverter at 7.06% (ss, 100 C) reaches 11.52%
       at its 299th sample, and a cell that fails 0.3% of the time passes
       200 samples with a probability of 0.55.
     - The sweep confirms its finalists on 1,000 samples, with seeds other
       than signoff's 1 to 200, at each judged corner, with no sample over
       the limit. CI keeps the 200 samples as a regression check.
     - The sweeps' 1,000-sample confirmation of seed 20261220, recorded in
       each cell's notes: ``python -m mustick.sizing.pn --jobs 4`` and
       ``python -m mustick.sizing.cm --jobs 6`` on the trees of source
       commits 89f14d1 and d6e496e. The resized pn_inv_1 has no sample over
       10% at any judged corner (worst 6.85%, ss at 100 C). The rows
       ``pn_inv_vol_mismatch`` and our own ``pn_inv_vol_mismatch_tt`` keep
       signoff's 200 samples in CI.
   * - DR-22
     - medium
     - The rule named tt and ss only, but ff is a planned Liberty corner where
       the low-level rows will apply. At ff and 100 C the released inverter
       has 11 of signoff's 200 samples over 10% (worst 19.2%) and 43 of 1,000
       (worst 47.6%).
     - Every Liberty corner of the library, present and planned, is judged
       under mismatch from -40 to 100 C, and the static CMOS and threshold
       cells also at fs.
     - The sweeps' tables, which judge tt, ss, ff and sf at 0.40 V and tt at
       0.50 V from -40 to 100 C, and fs for the static CMOS cells (same runs
       as DR-21). The ff mismatch rows come with the ff corner
       (``planned:spec:pn_vol_mismatch_ff``).
   * - DR-23
     - medium
     - The settling bench under mismatch at fs and sf, at both temperatures,
       costs 0.36 to 0.59 s a deck. That is about 10 min on 2 cores for three
       cells and 19 min for six, which puts CI near 55 of its 60 min.
     - Samples are taken at 100 C only (at -40 C the levels sit near
       0.04%), as operating points, since the settled level equals the
       operating point.
     - The settling bench's mismatch part in ``make test``, one operating
       point run per cell, corner and seed (1,200 runs for three cells). In
       ``.ci/run`` on a clean clone of source commit 5b4848c, held to 2 cores,
       it took 95 s of the bench's 100 s, and the whole run 13 min 14 s (the
       README gives the other steps).
   * - MY-1
     - high
     - A fresh draw of the extracted cells at source commit 1580067 (one
       ngspice run a sample with the kit's combined models and mismatch on)
       and a run on signoff's seeds 1 to 200 found what the fixed rows did not
       see. mustick_pn_inv_1 lost its low level at tt and 100 C (3 of 1,000
       samples over 10% of VDD, worst 11.62%, and 2 of signoff's 200, worst
       10.50%) and at ff and 100 C (11 of signoff's 200, worst 19.2%). The
       CMOS cells lost theirs at fs and 100 C: cm_inv_1 in 28 of 500 samples
       (worst 44.09%), and in signoff's 200 cm_inv_1, cm_nand2_1 and
       cm_nor2_1 in 13, 5 and 18, up to 68%.
     - The sweeps judge every Liberty corner and fs under mismatch (DR-21,
       DR-22) and the four cells were resized from them. mustick_pn_inv_1 now
       has two lvt fingers of 0.5/0.35 and a 0.55/0.2 load in 6 sites.
       cm_inv_1 has 0.42/0.5 under 0.675/0.15 in 3 sites, and cm_nand2_1 and
       cm_nor2_1 have pull-downs of 0.5/0.35 in 5 sites. Our own row
       ``pn_inv_vol_mismatch_tt`` and the settling bench under mismatch hold
       them in CI.
     - The sweeps' confirmation (same runs as DR-21): no sample over 10% in
       1,000 at any judged corner, with worsts of 6.85% (pn_inv_1, ss at
       100 C), 5.09% (cm_inv_1), 4.97% (cm_nand2_1) and 7.37% (cm_nor2_1), the
       last three at fs and 100 C. In the same CI run, signoff's rows gave
       the resized inverter 4.23% (``pn_inv_vol_mismatch_tt``) and 5.51%
       (``pn_inv_vol_mismatch``) in its worst sample at 100 C, where the
       released inverter had 10.50% at tt, and the settling bench's worst samples at fs and
       100 C were 4.53% (cm_inv_1), 4.55% (cm_nand2_1) and 7.42%
       (cm_nor2_1). The
       NAND2's and NOR2's balance, which the resize costs, stands in the
       pending list as ``planned:sizing:cm_nand2_1_balance`` and
       ``planned:sizing:cm_nor2_1_balance``.
   * - MY-2
     - medium
     - The sizing rule judges the output-high level nominally. The
       pseudo-NMOS NAND2 that the rule chose (0.42/0.35 lvt in series, a
       0.42/0.3 load) holds 91.75% of VDD at sf and -40 C nominally, with A
       high and B low. At sf the pfet_01v8 load is slow and the lvt device
       fast, and at -40 C the load carries 58 fA while an off pull-down leaks
       17 fA, so mismatch takes the level down: 472 of the sweep's 1,000
       confirmation samples fall below 90% there, down to 4.42%. In the
       same kind of draw the NOR2 stays within 7.73% of VDD and the inverter
       within 2.23%, both at sf and -40 C.
     - The pseudo-NMOS sweep reports the chosen cell's high level in its
       1,000 samples at every judged corner. sf is a Liberty corner of
       release 2, and the resize that it needs (more pull-down area than
       one finger per input) stands in the pending list as
       ``planned:sizing:pn_nand2_1_high_level``.
     - ``.venv/bin/python -m mustick.sizing.pn --cell mustick_pn_nand2_1``
       at source commit a598ade, the sweep's reported table of the chosen
       cell's high level, and the same for ``--cell mustick_pn_nor2_1`` at
       a598ade and ``--cell mustick_pn_inv_1`` at 3edcc51 (each cell's
       notes give the table). RR-5 adds a fresh-seed draw of the NAND2.
   * - DR-24
     - high
     - A whole-macro transient that starts from the operating point with
       ``en`` high starts the selected ring at its metastable point. In the
       fourth review's stand-in ring at ss and -40 C every node sat at
       0.295 V for 6 ms (6.8 periods), so a working macro would fail on
       fewer than two periods. At tt it escaped on round-off one period late.
     - The whole-macro transient starts from its own operating point with
       ``en`` low, and ``en`` rises just after the start.
     - ``test_macro_deck_starts_with_en_low_and_probes_every_deselected_ring_net``
       in ``tests/test_readout.py``, and the whole-macro run at both corners
       in every signoff run. In the CI run at source commit efa9c6d the selected cm_inv
       ring left its stopped state on the rise of ``en`` at both corners and
       made at least two whole periods at its tap after its settling period
       (the run fails otherwise), and at tt its frequency at ``out`` was
       within 0.0099% of its own.
   * - DR-25
     - medium
     - The reduced decks drive the decoder's outputs from ideal sources, and
       the whole-macro run simulates one code, so the fastest ring is never
       deselected in any run. A generator that fed that ring's enable stage
       from ``en`` alone would pass every check, and on silicon the ring
       would run whenever ``en`` is high.
     - The decoder's logic is checked over every code on the structural
       Verilog that the flow routes, every enable pin of every ring stage
       included.
     - ``make logic`` in ``make test``, which reads
       ``build/block/mustick_macro.v`` with ``mustick/macro/logic.py`` and
       evaluates it over all 32 codes with ``en`` and ``chain_in`` at both
       levels. ``tests/test_logic.py`` applies the planted generator fault
       ``tests/cases/block/ring_enable_from_en.patch`` (the inverter rings'
       enable stage on ``en``) to a copy of the package, and the check fails
       on the Verilog that the copy writes. The same tests move a later
       stage's enable of a NAND2 or NOR2 ring to ``en``, and the check fails
       there too.
   * - DR-26
     - medium
     - "Every node within 10% of its stopped level" has no meaning for the
       inner nodes of series stacks. In the stand-in the enable stage's
       middle node sat 81 mV below VDD at tt and 202 mV at ss, so a working
       macro would fail.
     - Only ring nets, the stage outputs, are judged.
     - ``test_only_ring_nets_are_probed``, which holds the probes to the
       stage outputs of the deselected rings and nothing inside a cell, and
       ``test_a_ring_net_just_past_ten_percent``, where a ring net 10.01% of
       VDD from its level reads over the limit and one at 9.99% under it.
   * - DR-32
     - high
     - An operating point with ``en`` high was to prove the deselected rings
       stopped. On the whole macro at ss (the deck of the CI run at
       3edcc51, with ``en`` held high and the cm_inv ring selected) gmin and
       source stepping failed, and ngspice's transient operating point ended
       with deselected ring nets at 0.10 to 0.15 V, far from their stopped
       levels.
     - No operating point with ``en`` high. The transient from ``en`` low
       holds at least three of the slowest single edges of any ring's stage
       at that corner, from Liberty at the stage's load and slew, and judges
       every ring net of every deselected ring over it, since a ring whose
       enable failed moves its first stage within one edge.
     - The whole-macro run at both corners in every signoff run. In the CI run at source commit efa9c6d the window was
       25.47 us at tt, six of the cm_inv ring's periods, which is longer than
       three of the slowest edge there (5.86 us), and 5.885 ms at ss, three
       of the slowest edge (1.958 ms, the pn_nand2 ring's tap stage rising).
       Every ring net of the five deselected rings stayed within 0.30% of
       VDD of its stopped level at tt and 0.050% at ss.
       ``test_a_deselected_ring_whose_first_stage_moves_fails`` and
       ``test_a_window_shorter_than_three_of_the_slowest_edges_is_refused``
       in ``tests/test_readout.py``.
   * - DR-33
     - high
     - When gmin and source stepping fail, ngspice runs a short transient,
       prints "Transient op finished successfully" and goes on. At ss one
       edge takes over 100 us, so the run starts from an unsettled state
       and a working macro fails as if an enable had failed.
     - The fallback counts as not converging, and the readout command fails
       on it.
     - ``test_a_log_with_the_transient_fallback_fails``, and the simulated
       test below, in which the planted NOR2 fault makes ngspice fall back
       at both corners and the command fails.
   * - DR-34
     - medium
     - A deselected NOR2 ring whose B inputs took the non-inverted enable is
       enabled from the start and sits at its switching point, where it can
       stay for the whole window. Judged as drift from its starting value,
       it would pass.
     - Every ring net is judged from the first time point against the level
       of the generator's stopped-state table.
     - ``test_a_deselected_ring_enabled_from_the_start_at_its_switching_point_fails``,
       on a wave written by the test with every net of one ring at
       mid-supply from the first point (50% of VDD, against the limit of
       10%). ``test_simulated_nor2_ring_enabled_from_the_start_fails_at_every_corner``,
       which applies ``tests/cases/readout/nor2_ring_on_the_active_high_enable.patch``
       to a copy of the generator and runs the whole-macro deck of a macro of
       cm_inv_1 and cm_nor2_1 (1 fF a net) at tt_025C_0v40 and
       ss_n40C_0v40. At both corners the operating point falls back
       (DR-33), and the NOR2 ring's nets read more than 10% of VDD from
       their stopped level in the wave that ngspice still writes. The same
       macro without the patch passes at both corners
       (``test_simulated_small_macro_holds_its_deselected_ring_at_every_corner``).
   * - DR-35
     - medium
     - The run failed only when it measured no deselected net, so a ring
       whose nets were missing from the wave went unchecked.
     - The expected nets come from the generator, and a missing or unparsed
       net fails the run.
     - ``test_a_wave_missing_one_rings_nets_fails`` and
       ``test_an_unreadable_whole_wave_fails``.
   * - DR-36
     - low
     - A NAND2 or NOR2 ring enabled on every B starts with every stage
       excited at once, a symmetric state that on identical stages would
       stay at the switching point.
     - None. On silicon, mismatch breaks the symmetry.
     - The ro bench's rows show each ring in its one-edge mode after the two
       start-up crossings that the bench drops, at both corners with stated
       and routed loads. A harmonic or stuck start would read far outside
       the 10% limit. In the CI run at source commit efa9c6d the pn_nand2 and
       pn_nor2 rings read 6.04% and 4.67% at tt and 3.12% and 2.56% at ss
       with the stated load, and 5.31%, 4.04%, 2.57% and 2.10% with the
       routed loads (``make routed-rings`` in the same run).
   * - RR-1
     - high
     - CI at 3edcc51 took 43.6 min on 2 cores, and 1,198 s of it was the
       readout bench's whole-macro run at ss. Its window held two periods of
       the slowest ring (pn_nand2, 25 ms at ss) at a step of the fastest
       ring's (cm_inv, 543 us), which needed 18,600 of ngspice's 20,000
       time points, and the bench's time-out had been raised from 20 to 45
       minutes so that it passed.
     - The window of DR-32 at the selected ring's own step. The bench's
       time-out is back at 20 minutes.
     - ``.ci/run`` on a clean clone of source commit efa9c6d, held to
       2 cores with ``taskset -c 0,1`` and an empty HOME: the whole-macro
       run took 54.4 s at tt and 96.9 s at ss under the 20-minute time-out,
       the specification rows 309 s, and the whole run 20 min 48 s.
   * - RR-2
     - medium
     - The settling bench printed PASS and exited 0 on a run of fewer
       samples or temperatures than its gate, with only a note.
     - A run short of 200 samples at 100 C, or of any of -40, 25 and
       100 C, prints SHORT and exits 3. A run with failures still prints
       FAIL.
     - The settling bench's tests in ``tests/test_settle.py``, among them
       runs of 15 and 199 samples, one at 100 C alone and one without
       100 C, none of which prints PASS, and a full-gate run that does.
   * - RR-3
     - medium
     - ``test_table_point_against_a_finer_step`` built its finer-step deck
       by text substitution and did not check that it happened. Had the
       ``tran`` line's format changed, the fine deck would have been the
       coarse one and the comparison would have passed on nothing. The test
       is the own check that stands in for two ``tool:`` items of the
       arcs check.
     - Each substitution must hit exactly once, and the fine deck must
       differ from the coarse one.
     - The test itself, in ``tests/test_characterise.py``.
   * - RR-4
     - medium
     - ``tests/test_lef.py`` compared the LEF's pins, layers and shapes with
       the layout, which is signoff's LEF check done again.
     - The tests keep the antenna figures only, which signoff does not check
       and the flow's antenna check relies on, for every cell.
     - ``tests/test_lef.py``: the antenna figures of all six cells against
       their layouts, the committed LEF included, the inverter and the CMOS
       NAND2 by hand, and ``test_pseudo_nmos_nand_by_hand``, where each
       input of mustick_pn_nand2_1 gives 0.42 x 0.35 = 0.147 um2 of gate
       and Y gives two diffusion ends of 0.285 by 0.42 um, 0.2394 um2.
   * - RR-5
     - medium
     - A fresh-seed draw at the fourth review (1,000 samples a condition,
       ngspice seeds 748747088 to 748748087, with signoff's own mismatch
       set-up) found the pseudo-NMOS NAND2's high level below 90% of VDD at
       sf and -40 C in 53 of 1,000 samples (worst 3.5% of VDD, with A=0 B=1
       and A=1 B=0 alike). Every other pseudo-NMOS low level and every
       static CMOS level held at every judged corner, cm_nor2_1 at fs and
       100 C the closest (worst 9.75%).
     - None yet. It is the weakness of MY-2, and its figure stands beside
       the sweep's in the pending list.
     - ``planned:sizing:pn_nand2_1_high_level`` in the pending list
       (release 2).
   * - MY-3
     - high
     - The cm_inv ring's readout failed in 6 of 30 mismatch samples at ss
       (4 to 5 fF routes).
     - The rings' mux tree placed beside their first readout gates, and
       longer static CMOS rings.
     - ``readout_swing_mismatch``, the readout sweep.
   * - MY-4
     - high
     - The cm_inv_4 and cm_inv_16 rings' readout failed at ff, -40 C (3 of
       150 and 1 of 30 samples).
     - A cm_inv_1 after the enable stage; a 45-stage cm_inv_16 ring in two
       rows.
     - The readout sweep's ff commands.
   * - MY-5
     - high
     - The cm_inv and cm_inv_4 rings' readout failed at ff, 0.40 V, -40 C in
       2 and 3 of 600 samples.
     - Rings of 35 and 41 stages.
     - The readout sweep's 600 samples at ff, 0.40 V, -40 C.

Second review of the plan
-------------------------

A second review of the plan, filed as an issue, raised four cases about the
test macro. Because the macro is not built yet, we checked each case with a
short ngspice run or a hand calculation at tt, 0.40 V and 25 C, with the kit's
combined models included directly. The cells are not sized yet either, and
the runs use stand-ins. The static CMOS inverter and NAND2 have an
nfet_01v8 of 0.42/0.15 and a pfet_01v8 of 0.84/0.15. A pseudo-NMOS stage has
an nfet_01v8_lvt pull-down of 0.65/0.15 and a pfet_01v8 load of 0.42/0.5 with
its gate at ground. The XOR2 makes its inverted inputs with two such stages
and pulls its output low through A and B in series or through the two
inverted inputs in series. The figures show the size of each effect, not the
values of the final cells. A case stays "not built yet" unless the run showed
it to be wrong.

The decks are in ``doc/second_review``, one folder for each case, with the
stand-in cells and the model includes in ``common``. The figures below come
from ``ngspice -b DECK`` in each case's folder at source commit 55c0b06, and
for case 3 also from ``python3 analyse_stop.py`` after ``xor2_ring_stop.spice``.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 5 19 38 24 14

   * - Case
     - The case
     - What was run and what it showed
     - Rule the macro must keep
     - Pending key
   * - 1
     - While a ring runs, its readout path to ``out`` switches from the same
       VPWR and is still when the ring stops, so the readout's switching
       energy is counted as ring energy.
     - A ring of one cm_nand2 enable stage and ten cm_inv with 3 fF per node
       (period 69.5 us) was read through ten cm_nand2 stages, standing for
       five mux levels, with 3 fF on each readout node and at ``out``.
       Running minus stopped current on the one supply gave 17.5 fJ per
       cycle, against 9.3 fJ for the ring alone (1.88x). With the first
       readout gate blocked, the difference was 9.27 fJ, which matches the
       ring alone within 0.01%. By hand, a 100 fF load at ``out`` that
       swings would add a further 100 fF times (0.40 V)\ :sup:`2`, or 16 fJ
       per cycle. Not built yet.
     - An input blocks every ring's output at its first readout gate and
       joins the port table. A ring's running and stopped supply currents are
       measured with the readout blocked, and its frequency with the readout
       open.
     - ``planned:rule:ring_energy_readout_blocked``
   * - 2
     - ``out`` has no stated load and only drive-1 cells to drive it, and a
       load of about 100 fF keeps the fastest ring's edges from reaching
       mid-supply.
     - A cm_inv driving 3 fF had 50% delays of 0.94 us for the rising output
       and 2.81 us for the falling one. Driving 100 fF they were 6.16 us and
       64.1 us (23x on the slow edge). An 11-stage cm_inv ring with 3 fF per
       node has a period of 61.1 us, or a half-period of 30.6 us. Read
       through one drive-1 cm_inv into 100 fF, ``out`` stayed between 0.30
       and 0.40 V and did not cross mid-supply. Through a tapered driver of
       1, 4 and 16 times the inverter into 100 fF, ``out`` swung rail to rail
       with a period of 61.10 us against the ring's 61.11 us. Note also that
       in the case 1 run, 10 fF on each readout node stopped the stand-in
       cm_nand2 path from passing any edge (``out`` stayed at 4 mV). Not
       built yet.
     - The port table states the largest load at ``out``. A tapered driver
       sized for that load drives ``out``. The readout bench runs with that
       load at ``out`` and with the routed loads of the readout nets.
     - ``planned:rule:out_load_driver``
   * - 3
     - Taking ``en`` low might leave the XOR2 ring in no defined state,
       because ``en`` drives B and B low turns each XOR2 into a buffer.
     - An 11-stage pn_xor2 ring with ``en`` on B (period 531 us) was stopped
       at four phases a quarter period apart. Each time it came to rest with
       all 11 stages low, 52 to 91 us after ``en`` fell. With B low a stage
       rises in 58.6 us and falls in 32.4 us, so a high pulse loses about
       26 us per stage and the loop drains to all low. The suggested ring
       (one cm_nand2 enable stage and ten XOR2 with B high) also stopped in
       one state, with five stages low, at all four phases. The case is wrong
       at this corner. Only tt was run.
     - The XOR2 ring keeps ``en`` on B. Its stopped state, with all 11
       stages low, is the one that the energy add-back counts (case 4).
     - ``planned:structure:ring_pn_xor2``, with no new row
   * - 4
     - The XOR2 bank's current step is not one stage's static current,
       because with A equal to B the output stays low at both ``chain_in``
       levels and only the two internal inverters change.
     - One conducting load draws 11.98 pA. A stage draws 12.58 pA with A and
       B low, 12.85 pA with one input high and 35.93 pA with both high. The
       bank of 16 with A and B on ``chain_in`` steps by 373.6 pA, which is
       23.35 pA over 16 (two loads) and 11.68 pA over 32 (one load). The
       ring with ``en`` on B, stopped with all 11 stages low, draws 138.4 pA.
       The plan's add-back of low stages times the step over 16 gives
       256.9 pA (+86%), and one load per stage (11 times the step over 32)
       gives 128.4 pA (-7%). For the ring with B high (five stages low, five
       high, 244.0 pA) the plan's add-back gives 116.8 pA (-52%), and 3I per
       low stage with I per high stage gives 233.5 pA (-4.3%). What remains
       in both is the leakage of the loads that do not conduct. Not built
       yet.
     - The three loads of pn_xor2 are equal. I is the XOR2 bank's current
       step over 32, with A and B on ``chain_in``. A stopped XOR2 ring's
       add-back is I for each load that conducts in its stopped state, which
       is 11 I for the ring with ``en`` on B.
     - ``planned:rule:xor2_static_add_back``
