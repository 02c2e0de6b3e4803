import re
from pathlib import Path

import pytest

from mustick.draw import layout, stick

CASES = sorted(Path(__file__).parent.joinpath("cases", "stick").glob("*.stick"))
CELL = Path(__file__).parents[1] / "cells" / "mustick_pn_inv_1" / "mustick_pn_inv_1.stick"


def expectation(path):
    first = path.read_text().splitlines()[0]
    match = re.match(r"^# expect: (compiles|line (\d+): (.*))", first)
    assert match, f"{path.name}: first line states no expectation"
    return match


@pytest.mark.parametrize("path", CASES, ids=[p.stem for p in CASES])
def test_case(path):
    match = expectation(path)
    if match.group(1) == "compiles":
        geometry = layout.compile_stick(stick.read(path))
        assert geometry.shapes
        return
    with pytest.raises(stick.StickError) as error:
        layout.compile_stick(stick.read(path))
    assert error.value.line == int(match.group(2)), str(error.value)
    assert match.group(3) in error.value.message
    assert str(error.value).startswith(f"{path}:{match.group(2)}: ")


def test_inverter_compiles_to_its_sites():
    geometry = layout.compile_stick(stick.read(CELL))
    assert geometry.width == pytest.approx(6 * 0.46)
    assert geometry.pins == ["A", "Y"]
    assert max(s.rect[2] for s in geometry.shapes if s.layer == "diff") <= geometry.width - 0.135 + 1e-9


SERIES = """
cell series
sites 6
ports A B VGND VNB VPB VPWR Y
device NA nfet_01v8_lvt A w=0.42 l=0.15
device NB nfet_01v8_lvt B w=0.42 l=0.15
device MP pfet_01v8 VGND w=0.42 l=0.15
p  .     .   .  .   .  .  Y  MP  VPWR
n  VGND  NA  -  NB  Y  .  .  .   .
pad NA   .   .  NB  .  .  .  .   MP
li VGND 0:gnd 0:n
li VGND 8:gnd 8:band
li VPWR 8:p 8:pwr
pin A 0:band 0:p
pin B 3:band 3:p
pin Y 4:n 6:n 6:p
"""

PARALLEL = """
cell parallel
sites 6
ports A B VGND VNB VPB VPWR Y
device NA nfet_01v8_lvt A w=0.42 l=0.15
device NB nfet_01v8_lvt B w=0.42 l=0.15
device MP pfet_01v8 VGND w=0.42 l=0.15
p  .     .   .  .   .     .  Y  MP  VPWR
n  VGND  NA  Y  NB  VGND  .  .  .   .
pad NA   .   .  .   NB    .  .  .   MP
li VGND 0:gnd 0:n
li VGND 4:gnd 4:n
li VGND 8:gnd 8:band
li VPWR 8:p 8:pwr
pin A 0:band 0:p
pin B 4:band
pin Y 2:n 2:p 6:p
"""


def test_series_strip():
    geometry = layout.compile_stick(stick.parse(SERIES))
    ndiff = [x for x in geometry.rects("diff") if x[1] < 1.0]
    assert len(ndiff) == 1
    # no contact on the shared node between the two pull-downs
    contacts = sorted(s.rect[0] for s in geometry.shapes if s.layer == "licon" and s.rect[3] < 1.0)
    assert len(contacts) == 2


def test_parallel_strip():
    geometry = layout.compile_stick(stick.parse(PARALLEL))
    ndiff = [x for x in geometry.rects("diff") if x[1] < 1.0]
    assert len(ndiff) == 1
    gates = [x for x in geometry.rects("poly") if x[1] < 0.5]
    assert len(gates) == 2
    assert {s.net for s in geometry.shapes if s.layer == "licon" and s.rect[3] < 1.0} == {"VGND", "Y"}
    assert {s.net for s in geometry.shapes if s.layer == "poly" and s.rect[1] < 0.5} == {"A", "B"}


def test_shared_gate_needs_one_pad():
    text = SERIES.replace("pad NA   .   .  NB", "pad .    .   .  NB")
    with pytest.raises(stick.StickError, match="NA has no pad"):
        layout.compile_stick(stick.parse(text))


def test_gates_of_two_nets_in_one_column():
    text = PARALLEL.replace("p  .     .   .  .   .     .  Y  MP  VPWR", "p  .     .   Y  MP  VPWR  .  .  .   .")
    with pytest.raises(stick.StickError, match="column 3 holds gates of two nets"):
        layout.compile_stick(stick.parse(text))


def test_li_spacing_just_past_the_limit():
    shapes = [layout.Shape("li", (0.0, 0.0, 0.17, 1.0), "a"), layout.Shape("li", (0.34, 0.0, 0.51, 1.0), "b")]
    assert layout._conflicts(shapes, "li", 0.17) == []
    shapes[1] = layout.Shape("li", (0.335, 0.0, 0.51, 1.0), "b")
    assert layout._conflicts(shapes, "li", 0.17) == [("a", "b")]
    # the same net may touch
    shapes[1] = layout.Shape("li", (0.1, 0.0, 0.51, 1.0), "a")
    assert layout._conflicts(shapes, "li", 0.17) == []


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        stick.read(Path(__file__).parent / "cases" / "stick" / "no_such_cell.stick")


LVT_AROUND = """
cell lvt_around
sites 9
ports A B C VGND VNB VPB VPWR Y
device NA nfet_01v8_lvt A w=0.42 l=0.15
device NB nfet_01v8_lvt B w=0.42 l=0.15
device NC nfet_01v8_lvt C w=0.42 l=0.15
device MP pfet_01v8 VGND w=0.42 l=0.15
p  .     .   .  .  .  .   .     .  .     .   Y  MP  VPWR
n  VGND  NA  Y  .  Y  NB  VGND  .  VGND  NC  Y  .   .
pad NA   .   .  .  .  .   NB    .  NC    .   .  .   MP
li VGND 0:gnd 0:n
li VGND 6:gnd 6:n
li VGND 8:gnd 8:n
li VGND 12:gnd 12:band
li VPWR 12:p 12:pwr
li Y 2:n 2:p 10:p
li Y 4:n 4:p
pin A 0:band
pin B 6:band
pin C 8:band
pin Y 10:n 10:p
"""


def test_lvtn_covers_lvt_gates_only():
    geometry = layout.compile_stick(stick.parse(LVT_AROUND))
    assert len(geometry.rects("lvtn")) == 1
    with pytest.raises(stick.StickError, match="NB lies within the lvtn") as error:
        layout.compile_stick(stick.parse(LVT_AROUND.replace("device NB nfet_01v8_lvt", "device NB nfet_01v8")))
    assert error.value.line == 6


def test_mixed_threshold_run_refused():
    text = SERIES.replace("device NB nfet_01v8_lvt", "device NB nfet_01v8")
    with pytest.raises(stick.StickError, match="mixes threshold types"):
        layout.compile_stick(stick.parse(text))


def test_each_pad_of_a_net_gets_its_li():
    text = SERIES.replace("device NB nfet_01v8_lvt B", "device NB nfet_01v8_lvt A")
    text = text.replace("ports A B VGND", "ports A VGND").replace("pin B 3:band 3:p", "li A 0:p 3:p 3:band")
    geometry = layout.compile_stick(stick.parse(text))
    pads = [s.rect for s in geometry.shapes if s.layer == "licon" and s.net == "A"]
    li = geometry.rects("li", "A")
    assert len(pads) == 2
    for x0, y0, x1, y1 in pads:
        # li.5: 0.08 past the contact on two opposite sides
        assert any(a <= x0 - 0.08 + 1e-9 and c >= x1 + 0.08 - 1e-9 and b <= y0 + 1e-9 and d >= y1 - 1e-9
                   or b <= y0 - 0.08 + 1e-9 and d >= y1 + 0.08 - 1e-9 and a <= x0 + 1e-9 and c >= x1 - 1e-9
                   for a, b, c, d in li)


@pytest.mark.parametrize("length", [0.15, 0.175, 0.35])
def test_gate_edges_lie_on_the_grid_at_the_drawn_length(length):
    left, right = layout.gate_edges((0.52, 0.77), length)
    assert right - left == pytest.approx(length)
    for edge in (left, right):
        assert edge / 0.005 == pytest.approx(round(edge / 0.005))
    assert abs((left + right) / 2 - 0.645) <= 0.0025 + 1e-9
