from dataclasses import replace
from pathlib import Path

import pytest

from mustick.draw import layout, stick
from mustick.views import lef

CELLS = Path(__file__).parents[1] / "cells"
# the hand figures below are of these two layouts, the cells as sized at source commit 5b61280
CASES = Path(__file__).parent / "cases" / "lef"
CELL = CASES / "pn_inv_seven_sites.stick"
NAND = CASES / "cm_nand2_four_sites.stick"


@pytest.fixture(scope="module")
def geometry():
    return layout.compile_stick(stick.read(CELL))


def drop_pin(text, name):
    lines = text.splitlines()
    start = lines.index(f"  PIN {name}")
    end = lines.index(f"  END {name}")
    return "\n".join(lines[:start] + lines[end + 1:])


def test_lef_agrees_with_geometry(geometry):
    text = lef.write(geometry, str(CELL))
    assert lef.differences(geometry, text) == []
    assert f"SIZE {geometry.width:.3f} BY 2.720 ;" in text


@pytest.mark.parametrize("name", ["A", "Y", "VGND", "VPB"])
def test_dropped_pin_is_found(geometry, name):
    text = drop_pin(lef.write(geometry, str(CELL)), name)
    assert lef.differences(geometry, text) == [f"pin {name} is missing"]


def first_rect(text, name):
    block = text[text.index(f"  PIN {name}"):]
    return next(line for line in block.splitlines() if line.strip().startswith("RECT"))


def test_moved_pin_shape_is_found(geometry):
    text = lef.write(geometry, str(CELL))
    line = first_rect(text, "Y")
    x0, y0, x1, y1 = line.split()[1:5]
    text = text.replace(line, f"        RECT {x0} {y0} {x1} {float(y1) + 0.05:.3f} ;")
    assert lef.differences(geometry, text) == ["pin Y shapes differ"]


def test_rail_li_is_an_obstruction(geometry):
    text = lef.write(geometry, str(CELL))
    obs = text[text.index("  OBS"):]
    assert f"RECT 0.000 -0.085 {geometry.width:.3f} 0.085 ;" in obs
    assert lef.read_pins(text)["VGND"][0] == "met1"


@pytest.mark.parametrize("bad", ["        RECT 0.1 0.2 0.3 ;", "        RECT 0.1 0.2 0.3 x ;"])
def test_garbled_lef_fails(geometry, bad):
    text = lef.write(geometry, str(CELL))
    text = text.replace(first_rect(text, "Y"), bad)
    with pytest.raises(ValueError, match="cannot read"):
        lef.differences(geometry, text)


def test_unterminated_pin_fails(geometry):
    text = lef.write(geometry, str(CELL)).replace("  END Y\n", "")
    with pytest.raises(ValueError, match="pin Y has no END"):
        lef.read_pins(text)


# antenna figures

@pytest.mark.parametrize("name", ["mustick_pn_inv_1", "mustick_cm_inv_1", "mustick_cm_nand2_1", "mustick_cm_nor2_1"])
def test_every_cell_agrees_with_its_geometry(name):
    path = CELLS / name / f"{name}.stick"
    shapes = layout.compile_stick(stick.read(path))
    assert lef.differences(shapes, lef.write(shapes, str(path))) == []


def test_inverter_antenna_by_hand(geometry):
    pins = lef.read_pins(lef.write(geometry, str(CELL)))

    # three nfet_01v8_lvt gates, w 0.5 by l 0.35; the load's gate is on VGND
    assert pins["A"].antenna == {"ANTENNAGATEAREA": 0.525}
    assert pins["VGND"].antenna == {}

    # Columns from x = DIFF_SPACE/2 + DIFF_ENCLOSE_LICON_END = 0.195: contacts LICON 0.17 wide,
    # gates their l wide, LICON_GATE_SPACE 0.055 either side of a gate. So MN1 spans 0.42-0.77,
    # MN2 1.05-1.40, MN3 1.68-2.03, the Y contact of column 6 spans 2.085-2.255, and MP 2.31-2.46.
    # n strip: lvtn inset VT_SPACE/2 + VT_ENCLOSE_GATE = 0.37 to 0.87 (w 0.5)
    #   between MN1 and MN2: (1.05 - 0.77) x 0.5                    = 0.14
    #   MN3 to the strip end: (2.255 + 0.06 - 2.03) x 0.5           = 0.1425
    # p strip: CELL_HEIGHT - VT_WIDTH - VT_ENCLOSE_GATE = 2.16 down by w 0.42
    #   strip start to MP: (2.31 - (2.085 - 0.06)) x 0.42           = 0.1197
    assert pins["Y"].antenna == {"ANTENNADIFFAREA": 0.4022}


def nand(text=None):
    return layout.compile_stick(stick.parse(text or NAND.read_text(), str(NAND)))


def test_nand_inputs_by_hand():
    pins = lef.read_pins(lef.write(nand(), str(NAND)))

    # each input: one nfet_01v8_lvt 0.5 x 0.25 and one pfet_01v8 0.675 x 0.175
    assert pins["A"].antenna == {"ANTENNAGATEAREA": 0.243125}
    assert pins["B"].antenna == {"ANTENNAGATEAREA": 0.243125}

    # The shared n diffusion between MNB and MNA holds no contact, so Y has only its end of the
    # n strip, (1.585 - 1.30) x 0.5 = 0.1425, and the p piece between MPB and MPA,
    # (1.09 - 0.735) x 0.675 = 0.239625, after the hvtp holes move the columns by 0.1.
    assert pins["Y"].antenna == {"ANTENNADIFFAREA": 0.382125}


@pytest.mark.parametrize("longer, other", [("A", "B"), ("B", "A")])
def test_each_input_has_its_own_gates(longer, other):
    old = f"device MP{longer} pfet_01v8 {longer} w=0.675 l=0.175"
    shapes = nand(NAND.read_text().replace(old, old.replace("l=0.175", "l=0.2")))
    # 0.5 x 0.25 + 0.675 x 0.2
    assert lef.antenna(shapes, longer) == {"ANTENNAGATEAREA": 0.26}
    assert lef.antenna(shapes, other) == {"ANTENNAGATEAREA": 0.243125}


def antenna_line(text, name):
    block = text[text.index(f"  PIN {name}"):]
    return next(line for line in block.splitlines() if line.strip().startswith("ANTENNA"))


@pytest.mark.parametrize("name, key", [("A", "ANTENNAGATEAREA"), ("Y", "ANTENNADIFFAREA")])
def test_missing_antenna_figure_is_found(geometry, name, key):
    text = lef.write(geometry, str(CELL))
    text = text.replace(antenna_line(text, name) + "\n", "")
    assert lef.differences(geometry, text) == [f"pin {name} has no {key}"]


@pytest.mark.parametrize("value, message", [
    ("0.525001", "pin A ANTENNAGATEAREA is 0.525001, not 0.525"),
    ("0.524999", "pin A ANTENNAGATEAREA is 0.524999, not 0.525"),
])
def test_changed_antenna_figure_is_found(geometry, value, message):
    text = lef.write(geometry, str(CELL))
    text = text.replace(antenna_line(text, "A"), f"    ANTENNAGATEAREA {value} ;")
    assert lef.differences(geometry, text) == [message]


@pytest.mark.parametrize("name", ["Y", "VGND"])
def test_antenna_figure_on_the_wrong_pin_is_found(geometry, name):
    text = lef.write(geometry, str(CELL))
    text = text.replace(f"  PIN {name}\n", f"  PIN {name}\n    ANTENNAGATEAREA 0.525000 ;\n")
    assert lef.differences(geometry, text) == [f"pin {name} has an ANTENNAGATEAREA that the layout does not give"]


@pytest.mark.parametrize("bad", [
    "    ANTENNAGATEAREA x ;",
    "    ANTENNAGATEAREA 0.525000",
    "    ANTENNAGATEAREA 0.525000 LAYER li1 ;",
    "    ANTENNAGATEAREA 0.525000 ;\n    ANTENNAGATEAREA 0.525000 ;",
    "    ANTENNAPARTIALMETALAREA 0.525000 ;",
])
def test_garbled_antenna_figure_fails(geometry, bad):
    text = lef.write(geometry, str(CELL))
    text = text.replace(antenna_line(text, "A"), bad)
    with pytest.raises(ValueError, match="cannot read"):
        lef.read_pins(text)


@pytest.mark.parametrize("layer, net, message", [
    ("poly", "A", "pin A has no gate"),
    ("licon", "Y", "pin Y has no diffusion"),
])
def test_pin_without_gate_or_diffusion_fails(geometry, layer, net, message):
    cut = replace(geometry, shapes=[s for s in geometry.shapes if not (s.layer == layer and s.net == net)])
    with pytest.raises(ValueError, match=message):
        lef.write(cut, str(CELL))
