Design review
=============

mustick compares sub-threshold pseudo-NMOS, static CMOS and threshold gates
on silicon through a routed test macro. Before any of it was built, the design
review of the architecture found eleven ways in which the plan could fail. The
architecture carries the fix for each of them, and the table below gives the
findings in our words together with the test or run that covers each fix.
Where that test comes with a later step, the row names the planned key that
stands for it in the pending list until the test exists.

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
       static current in both states, a five-stage pn_inv ring at tt came out
       at 3.2 fJ per cycle against a true 8.7 fJ. That favours pseudo-NMOS by
       2.7x, more than the effect we want to measure.
     - Energy per cycle is the whole supply energy per period. The stopped
       ring's static current is added back as its number of low stages times
       one stage's static current, which a 16-cell bank per pseudo-NMOS cell
       gives as its current step over 16. The study uses the same definition.
     - ``tests/test_energy.py``, which takes the design review's own
       five-stage ring through the calculation and gets 8.76 fJ by hand, and
       counts the six conducting loads of the stopped pn_inv ring. The
       pn_inv bank is in the routed macro. The banks of the later pn cells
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
     - The ro bench started from all-0 and from all-1 node states, planned as
       ``planned:bench:ro`` and, for the TH22 itself,
       ``planned:cell:mustick_th22_1``. A readout bench check that a
       deselected ring is stopped, planned as ``planned:bench:readout``.
   * - DR-3
     - high
     - The kit's cells cannot build the readout at 0.40 V. Their
       pfet_01v8_hvt carries about 18 fA at ss and -40 C, and
       sky130_fd_sc_hd__mux2_1 then settles at 0.356 V for a logic 0. At tt
       two mux levels take 29 us to rise, while a five-stage pn ring has a
       period of 3.8 us.
     - The decoder and mux are built from our static CMOS cells (cm_inv,
       cm_nand2 and cm_nor2, moved into release 1). Rings have at least 11
       stages. The readout bench holds the frequency at ``out`` to within 1%
       of the ring's at every corner.
     - The readout bench's rows ``readout_frequency`` and
       ``readout_deselected_stopped`` in every signoff run, at both corners,
       with the whole macro.
   * - DR-4
     - high
     - The Liberty slew index ended at 20 us. A minimum pn ring at ss and
       -40 C has rising slews of 148 to 212 us and falling slews of 42 to
       55 us. The ring prediction and the Verilog delays would have read far
       past the tables, where the arcs check does not look.
     - Each corner gets its own index grid from a measured output-slew sweep
       (about 10 us to 2 ms at ss and -40 C). The ro post script fails when a
       stage's slew or load lies outside its table.
     - The post-script tests in ``tests/test_ro.py``, one stage just past
       the end of the table among them. The grids in the Liberty files
       (7 us to 677 us of slew at ss and -40 C for the inverter, from
       ``make`` at source commit 628be54), set by the
       characteriser's grid chooser and its test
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
       the arcs check's energy items in every signoff run, and
       ``test_energy_against_the_arcs_check``, which holds the committed
       tables to one such item. The arcs check splits the states where the
       input crosses VDD/2, and the characteriser does the same.
   * - DR-8
     - medium
     - Ring nets in an unconstrained placement run 10 to 20 um and add 1.7 to
       3.4 fF of met1, against the 1 fF stated in the bench. Silicon
       frequency would land up to 2x from the prediction, by a different
       amount for each ring.
     - Each ring and chain is placed as one abutted group in one row. The
       routed block's extraction gives each ring net's capacitance, and a
       second ring-bench run with those loads is the silicon prediction.
     - The second ring-bench run, ``python -m mustick.ro run`` with the
       routed block's SPEF, reported in ``doc/macro.md``. The datasheets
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
     - The macro's port list in ``mustick/block.py``, and the decoder test in
       ``tests/test_block.py``, which drives all 32 codes. The second review
       widens it to ``sel[5:0]``, planned as ``planned:block:mustick_macro``.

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
