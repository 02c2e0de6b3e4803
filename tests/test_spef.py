from pathlib import Path

import pytest

from mustick.macro.rings import rings
from mustick.macro.spef import SpefError, net_loads, read_spef

CASES = Path(__file__).parent / "cases" / "ro"
CELLS = Path(__file__).parents[1] / "cells"
FF = 1e-15


def test_spef_total_capacitance_by_mapped_name():
    found = read_spef(CASES / "routed.spef")

    assert found["ring_pn_inv_n00"] == pytest.approx(2.34 * FF)
    assert found["ring_pn_inv_n01"] == pytest.approx(3.1 * FF)
    assert found["sel[0]"] == pytest.approx(0.5 * FF)
    assert found["ring_pn_inv_n02"] == pytest.approx(1.5e-12)


def test_ring_net_missing_from_the_spef_fails():
    found = rings(["mustick_pn_inv_1"], CELLS)

    with pytest.raises(SpefError, match="no net ring_pn_inv_n03, ring_pn_inv_n04"):
        net_loads(read_spef(CASES / "routed.spef"), found[0].nets, CASES / "routed.spef")


def test_routed_loads_of_every_ring_net(tmp_path):
    found = rings(["mustick_pn_inv_1"], CELLS)
    spef = {f"ring_pn_inv_n{k:02d}": (k + 1) * FF for k in range(11)} | {"other": 1.0}

    assert net_loads(spef, found[0].nets, tmp_path) == {f"ring_pn_inv_n{k:02d}": (k + 1) * FF for k in range(11)}


@pytest.mark.parametrize("old, new, message", [
    ("*C_UNIT 1 PF\n", "", "D_NET before \\*C_UNIT"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 PICO", "cannot read"),
    ("*D_NET *2 0.0031", "*D_NET *2", "cannot read"),
    ("*D_NET *2 0.0031", "*D_NET *2 0.0031x", "is not a number"),
    ("*D_NET *2 0.0031", "*D_NET *9 0.0031", "\\*9 is not in the name map"),
    ("*D_NET *2 0.0031", "*D_NET *1 0.0031", "net ring_pn_inv_n00 is given twice"),
    ("*1 ring_pn_inv_n00", "*1 ring_pn_inv_n00 extra", "cannot read the name map entry"),
])
def test_garbled_spef_fails(tmp_path, old, new, message):
    text = (CASES / "routed.spef").read_text()
    assert old in text
    path = tmp_path / "routed.spef"
    path.write_text(text.replace(old, new, 1))

    with pytest.raises(SpefError, match=message):
        read_spef(path)


@pytest.mark.parametrize("text, message", [("", "no \\*D_NET"), (None, "No such file")])
def test_empty_or_missing_spef_fails(tmp_path, text, message):
    path = tmp_path / "routed.spef"
    if text is not None:
        path.write_text(text)

    with pytest.raises(SpefError, match=message):
        read_spef(path)
