import shutil
from pathlib import Path

import pytest

from mustick import cell as cell_format
from mustick.macro.block import RING_STAGES, SEL_BITS, BlockError, build, codes, read_cells, ring_style, static_levels
from mustick.macro.views import lef_width, plan, sites, spice_subckt, verilog

ALL = ["mustick_pn_inv_1", "mustick_pn_nand2_1", "mustick_pn_nor2_1", "mustick_cm_inv_1", "mustick_cm_nand2_1", "mustick_cm_nor2_1"]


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
    for code in (0, 5, 31):
        given = {f"sel[{bit}]": code >> bit & 1 for bit in range(SEL_BITS)} | {"en": 0, "chain_in": 0}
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
    levels = static_levels(macro, ports, {f"sel[{bit}]": 0 for bit in range(SEL_BITS)} | {"en": 1, "chain_in": 1})
    ring = macro.structures[0]
    assert not set(ring.stopped) & set(levels)
    assert levels[macro.structures[1].output] == 0
    assert "out" not in levels


@pytest.mark.parametrize("cells", [ALL])
def test_rings_are_odd_and_stop_where_stated(cells):
    macro = build(cells)
    ports = read_cells(cells, "cells")
    for ring in (structure for structure in macro.structures if structure.kind == "ring"):
        assert len(ring.loop) == RING_STAGES and RING_STAGES % 2 == 1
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


def test_ring_placement_keeps_neighbours_close():
    ring = build(["mustick_cm_inv_1"]).structures[0]
    place = {one.name: k for k, one in enumerate(ring.instances)}
    for (stage, _), (after, _) in zip(ring.loop, ring.loop[1:] + ring.loop[:1]):
        assert abs(place[stage.name] - place[after.name]) <= 2


def test_ring_styles():
    assert ring_style("mustick_pn_inv_1", read_cells(["mustick_pn_inv_1"], "cells")) == ("inverter", None)
    assert ring_style("mustick_cm_nand2_1", read_cells([], "cells")) == ("spare", 1)
    assert ring_style("mustick_cm_nor2_1", read_cells([], "cells")) == ("spare", 0)
    for text in ("A", "A^B", "A&B", "!(A^B)"):
        inputs = ["A", "B"] if "B" in text else ["A"]
        with pytest.raises(BlockError, match="no ring"):
            ring_style("mustick_tb_odd_1", {"mustick_tb_odd_1": (inputs, ["Y"], cell_format.parse_expression(text))})


def test_codes_limit():
    assert codes(["mustick_pn_inv_1"] * 10 + ["mustick_cm_inv_1"]) == 2 ** SEL_BITS
    assert codes(["mustick_pn_inv_1"] * 11) == 2 ** SEL_BITS + 1
    with pytest.raises(BlockError, match="do not fit"):
        build(["mustick_pn_inv_1"] * 11)


def test_bad_cells_fail(tmp_path):
    with pytest.raises(BlockError, match="no cells"):
        build([])
    with pytest.raises(BlockError, match="no such file"):
        build(["mustick_cm_inv_9"])
    with pytest.raises(BlockError, match="not a mustick cell"):
        build(["nokit_inv_1"])


def test_views(tmp_path):
    macro = build(ALL)
    text = verilog(macro, "Generated by a test")
    assert text.startswith("// Generated by a test\nmodule mustick_macro (sel, en, chain_in, out);")
    assert "  input [4:0] sel;" in text and text.count("\n  mustick_") == len(macro.instances)
    subckt = spice_subckt(macro, read_cells(ALL, "cells"))
    assert subckt.count("\nx") == len(macro.instances)
    assert "xring_pn_inv_s01 ring_pn_inv_n00 vgnd vgnd vpwr vpwr ring_pn_inv_n01 mustick_pn_inv_1" in subckt
    tcl = plan(macro, Path("views/lef"), "Generated by a test")
    assert "set plan(rows) " in tcl and tcl.count("\n  {ring_") == 6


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
