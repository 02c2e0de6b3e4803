import shutil
from pathlib import Path

import pytest

from mustick import cell as cell_format
from mustick.views import lef
from mustick.macro import block
from mustick.macro.block import (LEAST_RING_STAGES, SEL_BITS, BlockError, build, codes, conducting_loads, read_cells, ring_stages,
                                 ring_style, short, static_levels)
from mustick.macro.views import lef_width, plan, ring_rows, ring_tree, sites, spice_subckt, stepped_sites, verilog

ALL = ["mustick_pn_inv_1", "mustick_pn_nand2_1", "mustick_pn_nor2_1", "mustick_cm_inv_1", "mustick_cm_nand2_1", "mustick_cm_nor2_1"]
EIGHT = ALL + ["mustick_cm_inv_4", "mustick_cm_inv_16"]


def logic_nets(macro, ports, levels):
    """Levels of the decoder, gating and mux nets, with the structures' outputs given."""
    levels = dict(levels)
    pending = list(macro.logic)
    while pending:
        waiting = []
        for one in pending:
            inputs, outputs, tree = ports[one.cell]
            if all(one.pins[pin] in levels for pin in inputs):
                levels[one.pins[outputs[0]]] = cell_format.evaluate(tree, {pin: levels[one.pins[pin]] for pin in inputs})
            else:
                waiting.append(one)
        assert len(waiting) < len(pending), f"a loop or an undriven net among {[one.name for one in waiting]}"
        pending = waiting
    return levels


def test_static_levels_of_a_stopped_macro():
    macro = build(ALL)
    ports = read_cells(ALL, "cells")
    for code, read_en in ((0, 1), (5, 0), (31, 1), (63, 0)):
        given = {f"sel[{bit}]": code >> bit & 1 for bit in range(SEL_BITS)} | {"en": 0, "chain_in": 0, "read_en": read_en}
        levels = static_levels(macro, ports, given)
        assert {net for one in macro.instances for net in one.pins.values()} <= set(levels)
        outputs = {structure.output: levels[structure.output] for structure in macro.structures}
        assert logic_nets(macro, ports, outputs | given).items() <= levels.items()
        for structure in macro.structures:
            if structure.kind == "ring":
                assert {net: levels[net] for net in structure.stopped} == structure.stopped
            elif structure.cell.endswith("inv_1"):
                assert [levels[one.pins["Y"]] for one in structure.instances[:2]] == [1, 0 if structure.kind == "chain" else 1]


def test_static_levels_leave_a_running_ring_unknown():
    macro = build(["mustick_cm_inv_1"])
    ports = read_cells(["mustick_cm_inv_1"], "cells")
    levels = static_levels(macro, ports, {f"sel[{bit}]": 0 for bit in range(SEL_BITS)} | {"en": 1, "chain_in": 1, "read_en": 1})
    ring = macro.structures[0]
    assert not set(ring.stopped) & set(levels)
    assert levels[macro.structures[1].output] == 0
    assert "out" not in levels


def test_read_en_low_holds_out_whatever_the_rings_do():
    macro = build(["mustick_cm_inv_1"])
    ports = read_cells(["mustick_cm_inv_1"], "cells")
    levels = static_levels(macro, ports, {f"sel[{bit}]": 0 for bit in range(SEL_BITS)} | {"en": 1, "chain_in": 1, "read_en": 0})
    assert not set(macro.structures[0].stopped) & set(levels)
    assert levels["mux_ring_cm_inv"] == 1 and levels["out"] == 0


@pytest.mark.parametrize("cells", [ALL, EIGHT])
def test_rings_are_odd_and_stop_where_stated(cells):
    macro = build(cells)
    ports = read_cells(cells, "cells")
    for ring in (structure for structure in macro.structures if structure.kind == "ring"):
        assert len(ring.loop) == ring_stages(ring.cell) == block.RING_STAGES.get(ring.cell, LEAST_RING_STAGES)
        assert ring.loop[0][0].pins["A"] == ring.loop[-1][0].pins["Y"]
        for (stage, pin), (before, _) in zip(ring.loop, [ring.loop[-1]] + ring.loop[:-1]):
            assert stage.pins[pin] == before.pins["Y"]
        enable = ring.loop[0][0].pins["B"]
        level = ring_style(ring.cell, ports)[1]
        stopped = ring.stopped | {enable: 0 if level in (None, 1) else 1}
        for stage, _ in ring.loop:
            inputs, _, tree = ports[stage.cell]
            assert cell_format.evaluate(tree, {pin: stopped[stage.pins[pin]] for pin in inputs}) == stopped[stage.pins["Y"]]
        assert sorted(one.name for one in ring.instances) == sorted(stage.name for stage, _ in ring.loop)


@pytest.mark.parametrize("cell, stopped", [("mustick_pn_nand2_1", 1), ("mustick_pn_nor2_1", 0)])
def test_two_input_structures(cell, stopped):
    ring, chain, bank = build([cell]).structures
    enable = ring.loop[0][0].pins["B"]
    assert all(stage.pins["B"] == enable for stage, _ in ring.loop)
    assert set(ring.stopped.values()) == {stopped}
    assert all(one.pins["B"] == chain.instances[0].pins["B"] != chain.instances[0].pins["A"] for one in chain.instances)
    drive = bank.instances[0].pins["A"]
    assert len(bank.instances) == 16 and all(one.pins == {"A": drive, "B": drive, "Y": bank.output} for one in bank.instances)


@pytest.mark.parametrize("stages", [11, 13, 15])
def test_ring_placement_keeps_neighbours_close(monkeypatch, stages):
    monkeypatch.setitem(block.RING_STAGES, "mustick_cm_inv_1", stages)
    ring = build(["mustick_cm_inv_1"]).structures[0]
    place = {one.name: k for k, one in enumerate(ring.instances)}
    assert ring.instances[0].name == f"ring_cm_inv_s{stages - 1:02d}" and len(place) == stages
    for (stage, _), (after, _) in zip(ring.loop, ring.loop[1:] + ring.loop[:1]):
        assert abs(place[stage.name] - place[after.name]) <= 2


def test_pre_drivers_follow_the_enable_stage_in_a_run():
    ring = build(["mustick_cm_inv_4"]).structures[0]
    stages = len(ring.loop)
    place = {one.name: k for k, one in enumerate(ring.instances)}
    assert [one.name for one in ring.instances[:4]] == [f"ring_cm_inv_4_s{stages - 1}", "ring_cm_inv_4_s00",
                                                       "ring_cm_inv_4_s01", f"ring_cm_inv_4_s{stages - 2}"]
    assert sorted(place.values()) == list(range(stages)) and ring.fold == 0
    for (stage, _), (after, _) in zip(ring.loop, ring.loop[1:] + ring.loop[:1]):
        assert abs(place[stage.name] - place[after.name]) <= (3 if after.name.endswith(f"s{stages - 1}") else 2)


def test_cm_inv_16_ring_runs_out_along_one_row_and_back_along_the_next():
    ring = build(["mustick_cm_inv_16"]).structures[0]
    lower, upper = ring.instances[:ring.fold], ring.instances[ring.fold:]
    assert ring.fold == 23 and len(upper) == 22
    assert [one.name for one in lower] == ["ring_cm_inv_16_s44", *(f"ring_cm_inv_16_s{k:02d}" for k in range(22))]
    assert [one.name for one in upper] == [f"ring_cm_inv_16_s{k:02d}" for k in range(43, 21, -1)]
    # each stage lies beside the next, or above it at the row's ends
    column = {one.name: k for k, one in enumerate(lower)} | {one.name: k for k, one in enumerate(upper)}
    for (stage, _), (after, _) in zip(ring.loop, ring.loop[1:] + ring.loop[:1]):
        assert abs(column[stage.name] - column[after.name]) <= 1, after.name


@pytest.mark.parametrize("rows", [0, 3])
def test_a_ring_in_other_than_one_or_two_rows_fails(monkeypatch, rows):
    monkeypatch.setitem(block.RING_ROWS, "mustick_cm_inv_16", rows)
    with pytest.raises(BlockError, match=f"mustick_cm_inv_16: a ring in {rows} rows; it takes one or two"):
        build(["mustick_cm_inv_16"])


def test_ring_stages_follow_the_table(monkeypatch):
    monkeypatch.setitem(block.RING_STAGES, "mustick_pn_inv_1", 13)
    macro = build(["mustick_pn_inv_1", "mustick_pn_nor2_1"])
    inverter, nor = (one for one in macro.structures if one.kind == "ring")
    assert len(inverter.loop) == len(inverter.stopped) == 13 and inverter.output == "ring_pn_inv_n12"
    assert len(nor.loop) == len(nor.stopped) == 11 and nor.output == "ring_pn_nor2_n10"
    # alternate levels after the enable stage's high: 6 low pn stages of 12, and every NOR2 low
    assert conducting_loads(inverter) == 6 and conducting_loads(nor) == 11


def test_only_the_fast_cm_inverter_rings_are_longer_than_eleven():
    assert LEAST_RING_STAGES == 11
    assert block.RING_STAGES == {"mustick_cm_inv_1": 35, "mustick_cm_inv_4": 41, "mustick_cm_inv_16": 45}
    assert block.RING_ROWS == {"mustick_cm_inv_16": 2}


def test_cm_inv_4_ring_takes_its_enable_through_a_cm_inv_1():
    ring = build(["mustick_cm_inv_4"]).structures[0]
    cells = [stage.cell for stage, _ in ring.loop]
    stages = ring_stages("mustick_cm_inv_4")
    assert cells == ["mustick_cm_nand2_1", "mustick_cm_inv_1"] + ["mustick_cm_inv_4"] * (stages - 2)
    assert [ring.stopped[stage.pins["Y"]] for stage, _ in ring.loop] == [1, 0] * (stages // 2) + [1]


def test_cm_inv_16_ring_takes_its_enable_through_a_cm_inv_1_and_a_cm_inv_4():
    ring = build(["mustick_cm_inv_16"]).structures[0]
    cells = [stage.cell for stage, _ in ring.loop]
    assert cells == ["mustick_cm_nand2_1", "mustick_cm_inv_1", "mustick_cm_inv_4"] + ["mustick_cm_inv_16"] * 42
    assert [ring.stopped[stage.pins["Y"]] for stage, _ in ring.loop] == [1, 0] * 22 + [1]


@pytest.mark.parametrize("cell", ["mustick_cm_inv_1", "mustick_pn_inv_1", "mustick_cm_nand2_1"])
def test_other_rings_have_no_pre_driver(cell):
    ring = build([cell]).structures[0]
    assert {stage.cell for stage, _ in ring.loop[1:]} == {cell}


def test_eleven_stage_pn_inv_ring_has_five_conducting_loads():
    ring = build(["mustick_pn_inv_1"]).structures[0]
    assert [stage.cell for stage, _ in ring.loop].count("mustick_pn_inv_1") == 10
    assert conducting_loads(ring) == 5


@pytest.mark.parametrize("stages", [9, 12, 10])
def test_short_or_even_ring_fails(monkeypatch, stages):
    monkeypatch.setitem(block.RING_STAGES, "mustick_cm_nand2_1", stages)
    with pytest.raises(BlockError, match=f"mustick_cm_nand2_1: a ring of {stages} stages"):
        build(["mustick_cm_nand2_1"])


def test_structure_names_keep_a_drive_above_one():
    assert [short(cell) for cell in ("mustick_pn_inv_1", "mustick_cm_inv_4", "mustick_cm_inv_16")] == ["pn_inv", "cm_inv_4", "cm_inv_16"]
    names = [one.name for one in build(EIGHT).structures]
    assert names[-4:] == ["ring_cm_inv_4", "chain_cm_inv_4", "ring_cm_inv_16", "chain_cm_inv_16"]
    assert len(names) == 19 and [one.code for one in build(EIGHT).structures] == list(range(19))


def test_read_lines_and_decoder():
    macro = build(EIGHT)
    gates = {one.pins["Y"]: one for one in macro.logic}
    assert gates["read_en_b"].pins == {"A": "read_en", "Y": "read_en_b"}
    for structure in macro.structures:
        leaf = gates[f"mux_{structure.name}"]
        assert leaf.cell == "mustick_cm_nand2_1" and leaf.pins["A"] == structure.output
        read = gates[leaf.pins["B"]]
        assert read.cell == "mustick_cm_nor2_1" and read.pins == {"A": "read_en_b", "B": f"selb_{structure.code}", "Y": f"read_{structure.code}"}
    # code 18 is 01 00 10: its third predecoder is a NOR2 of the inverse of sel[4] and sel[5]
    assert gates["selb_18"].pins == {"A": "pre_2_0", "B": "pre2_1", "Y": "selb_18"}
    assert gates["pre2_1"].pins == {"A": "selb4", "B": "sel[5]", "Y": "pre2_1"}


def depth(macro, net):
    """Gates from net to out."""
    readers = {pin_net: one for one in macro.logic for pin, pin_net in one.pins.items() if pin != "Y"}
    count = 0
    while net != "out":
        net = readers[net].pins["Y"]
        count += 1
    return count


def test_taper_and_mux_depths():
    macro = build(EIGHT)
    assert [(one.name, one.cell, one.pins["Y"]) for one in macro.logic[-3:]] == [
        ("taper_1", "mustick_cm_inv_1", "taper_1"), ("taper_4", "mustick_cm_inv_4", "taper_4"), ("taper_16", "mustick_cm_inv_16", "out")]
    assert macro.logic[-4].cell == "mustick_cm_nor2_1" and macro.logic[-3].pins["A"] == macro.logic[-4].pins["Y"]
    # 19 leaves: four NAND/NOR levels for 15 of them and six for the three banks and the first chain
    depths = {structure.name: depth(macro, structure.output) for structure in macro.structures}
    assert {name for name, value in depths.items() if value == 1 + 6 + 3} == {"bank_pn_inv", "bank_pn_nand2", "bank_pn_nor2", "chain_pn_inv"}
    assert all(value == 1 + 4 + 3 for name, value in depths.items() if name.startswith("ring_"))


@pytest.mark.parametrize("count, deepest", [(2, 2), (3, 2), (4, 2), (5, 4), (16, 4), (17, 6)])
def test_mux_of_any_size_ends_active_low(count, deepest):
    structures = [block.Structure(f"s{k}", "ring", "mustick_cm_inv_1", k, output=f"y{k}") for k in range(count)]
    logic = []
    block._mux(structures, block.Decoder(logic), logic)
    ports = read_cells([], "cells")
    # every read line open, so out is the OR of the outputs
    opened = {"read_en": 1} | {f"selb_{k}": 0 for k in range(count)}
    for high in [None, *range(count)]:
        outputs = {f"y{k}": int(k == high) for k in range(count)}
        levels = static_levels(block.Macro([], [], logic, [], []), ports, opened | outputs)
        assert levels["out"] == (high is not None)
    assert max(int(one.name.split("_")[1][1:]) for one in logic if one.name.startswith("mux_l")) == deepest


def test_views(tmp_path):
    macro = build(ALL)
    text = verilog(macro, "Generated by a test")
    assert text.startswith("// Generated by a test\nmodule mustick_macro (sel, en, read_en, chain_in, out);")
    assert "  input [5:0] sel;" in text and "  input read_en;" in text and text.count("\n  mustick_") == len(macro.instances)
    subckt = spice_subckt(macro, read_cells(ALL, "cells"))
    assert subckt.startswith(".subckt mustick_macro sel0 sel1 sel2 sel3 sel4 sel5 en read_en chain_in out vpwr vgnd\n")
    assert subckt.count("\nx") == len(macro.instances)
    assert "xring_pn_inv_s01 ring_pn_inv_n00 vgnd vgnd vpwr vpwr ring_pn_inv_n01 mustick_pn_inv_1" in subckt
    for cell in dict.fromkeys(one.cell for one in macro.instances):
        assert lef.main([f"cells/{cell}/{cell}.stick", str(tmp_path / f"{cell}.lef")]) == 0
    tcl = plan(macro, tmp_path, "Generated by a test")
    assert "set plan(rows) 22\n" in tcl and tcl.count("\n  {ring_") == 6
    # six logic rows above the 15 structures' rows and the taper's, which lies among the rings with out beside it
    assert "\nset plan(edge_pins) {{out 14}}\n" in tcl
    assert "\n  {taper 14 {mux_l1_4 mux_l2_2 mux_l3_1 mux_l4_0 taper_1 taper_4 taper_16}}\n" in tcl


def planned_rows(tcl):
    """instance -> row, from the plan's groups."""
    found = {}
    for line in tcl.splitlines():
        if line.startswith("  {"):
            _, row, members = line.strip()[1:-1].split(" ", 2)
            found |= {name: int(row) for name in members.strip("{}").split()}
    return found


def test_every_ring_readout_gate_lies_within_three_rows_of_its_inputs(tmp_path):
    macro = build(EIGHT)
    for cell in EIGHT:
        assert lef.main([f"cells/{cell}/{cell}.stick", str(tmp_path / f"{cell}.lef")]) == 0
    rows = planned_rows(plan(macro, tmp_path, "Generated by a test"))
    driving = {one.pins["Y"]: one.name for one in macro.instances}
    order, joining = ring_tree(macro)
    for one in [*order, *joining]:
        if one.name.startswith("mux_l"):
            distances = [abs(rows[one.name] - rows[driving[net]]) for pin, net in one.pins.items()
                         if pin != "Y" and driving[net] in rows]
            assert distances and max(distances) <= 3, one.name
    # the rings lie in the tree's order in consecutive rows, with the taper among them and out beside it
    rings = [f"mux_ring_{name}" for name in ("pn_inv", "pn_nand2", "pn_nor2", "cm_inv", "cm_nand2", "cm_nor2", "cm_inv_4", "cm_inv_16")]
    assert [rows[name] for name in rings] == [11, 12, 13, 14, 16, 17, 18, 19]
    assert rows["mux_l5_1"] == 14 and rows["mux_l6_0"] == rows["taper_16"] == 15
    assert [one.name for one in joining] == ["mux_l6_0"]


def test_ring_rows_hold_each_merging_gate_after_its_first_input(tmp_path):
    rows = {name: [one.name for one in members] for name, members in ring_rows(build(EIGHT))}
    assert rows["ring_pn_inv"][:2] == ["mux_l3_4", "mux_ring_pn_inv"]
    assert rows["ring_cm_inv"][:3] == ["mux_l5_1", "mux_ring_cm_inv", f"ring_cm_inv_s{ring_stages('mustick_cm_inv_1') - 1}"]
    assert rows["ring_cm_inv_16"][:2] == ["mux_ring_cm_inv_16", "ring_cm_inv_16_s44"]
    assert rows["ring_cm_inv_16_upper"][0] == "ring_cm_inv_16_s43" and list(rows)[-1] == "ring_cm_inv_16_upper"
    assert rows["taper"] == ["mux_l6_0", "taper_1", "taper_4", "taper_16"]
    assert list(rows).index("taper") == list(rows).index("ring_cm_inv") + 1


def test_joining_gates_run_from_the_rings_towards_out():
    _, joining = ring_tree(build(ALL))
    assert [one.name for one in joining] == ["mux_l1_4", "mux_l2_2", "mux_l3_1", "mux_l4_0"]


def test_a_readout_net_without_a_mux_gate_fails():
    macro = build(EIGHT)
    first = next(one for one in macro.logic if one.name == "taper_1")
    first.pins["A"] = "sel[0]"
    with pytest.raises(BlockError, match=r"the readout net sel\[0\] is not driven by a mux gate"):
        ring_tree(macro)


def test_a_tree_with_no_ring_fails():
    macro = build(["mustick_cm_inv_1"])
    for one in macro.structures:
        one.kind = "chain"
    with pytest.raises(BlockError, match="no ring reaches the taper"):
        ring_tree(macro)


def test_lef_widths(tmp_path):
    assert sites("mustick_pn_inv_1", Path("views/lef")) == 6
    assert lef_width(Path("views/lef/mustick_cm_inv_1.lef")) == pytest.approx(1.38)
    with pytest.raises(BlockError, match="no SIZE"):
        lef_width(Path("tests/cases/block/no_size.lef"))
    with pytest.raises(BlockError, match="no such file|No such file"):
        lef_width(tmp_path / "absent.lef")
    shutil.copy("tests/cases/block/off_site.lef", tmp_path / "mustick_cm_inv_1.lef")
    with pytest.raises(BlockError, match="sites wide"):
        sites("mustick_cm_inv_1", tmp_path)


def test_stepped_sites_take_the_worst_tap_offset():
    # taps at 28 and 88: the first cell moves to 29 and the second ends at 87
    assert stepped_sites([29, 29], 60) == 87
    # a tap under the only cell moves it by one site at worst
    assert stepped_sites([1], 60) == 2
    # a cell of a pitch less the tap fits, after the tap at 58 at worst; one site more does not
    assert stepped_sites([59], 60) == 118
    with pytest.raises(BlockError, match="a cell of 60 sites does not fit between taps 60 sites apart"):
        stepped_sites([60], 60)
    # unequal widths in either order: a tap just inside the 30-site cell leaves 30 sites empty, 30 + 46 = 76
    assert stepped_sites([30, 8, 8], 60) == stepped_sites([8, 8, 30], 60) == 76
