from dataclasses import replace
from pathlib import Path

import pytest

from mustick.draw import layout, stick
from mustick.views import lef

CELLS = Path(__file__).parents[1] / "cells"
VIEWS = Path(__file__).parents[1] / "views" / "lef"
# the hand figures below are of these two layouts, the cells as sized at source commit 5b61280
CASES = Path(__file__).parent / "cases" / "lef"
CELL = CASES / "pn_inv_seven_sites.stick"
NAND = CASES / "cm_nand2_four_sites.stick"


@pytest.fixture(scope="module")
def geometry():
    return layout.compile_stick(stick.read(CELL))


# antenna figures

def test_case_lef_agrees_with_geometry(geometry):
    assert lef.antenna_differences(geometry, lef.write(geometry, str(CELL))) == []


LIBRARY = ["mustick_pn_inv_1", "mustick_pn_nand2_1", "mustick_pn_nor2_1",
           "mustick_cm_inv_1", "mustick_cm_nand2_1", "mustick_cm_nor2_1"]


@pytest.mark.parametrize("name", LIBRARY)
@pytest.mark.parametrize("source", ["written", "committed"])
def test_every_cell_agrees_with_its_geometry(name, source):
    path = CELLS / name / f"{name}.stick"
    shapes = layout.compile_stick(stick.read(path))
    text = lef.write(shapes, str(path)) if source == "written" else (VIEWS / f"{name}.lef").read_text()
    figures = lef.read_antenna(text)

    assert lef.antenna_differences(shapes, text) == []
    inputs = [pin for pin in shapes.ports if pin not in lef.POWER and pin != "Y"]
    assert inputs and all("ANTENNAGATEAREA" in figures[pin] for pin in inputs)
    assert "ANTENNADIFFAREA" in figures["Y"]


def test_inverter_antenna_by_hand(geometry):
    pins = lef.read_antenna(lef.write(geometry, str(CELL)))

    # three nfet_01v8_lvt gates, w 0.5 by l 0.35; the load's gate is on VGND
    assert pins["A"] == {"ANTENNAGATEAREA": 0.525}
    assert pins["VGND"] == {}

    # Columns from x = DIFF_SPACE/2 + DIFF_ENCLOSE_LICON_END = 0.195: contacts LICON 0.17 wide,
    # gates their l wide, LICON_GATE_SPACE 0.055 either side of a gate. So MN1 spans 0.42-0.77,
    # MN2 1.05-1.40, MN3 1.68-2.03, the Y contact of column 6 spans 2.085-2.255, and MP 2.31-2.46.
    # n strip: lvtn inset VT_SPACE/2 + VT_ENCLOSE_GATE = 0.37 to 0.87 (w 0.5)
    #   between MN1 and MN2: (1.05 - 0.77) x 0.5                    = 0.14
    #   MN3 to the strip end: (2.255 + 0.06 - 2.03) x 0.5           = 0.1425
    # p strip: CELL_HEIGHT - VT_WIDTH - VT_ENCLOSE_GATE = 2.16 down by w 0.42
    #   strip start to MP: (2.31 - (2.085 - 0.06)) x 0.42           = 0.1197
    assert pins["Y"] == {"ANTENNADIFFAREA": 0.4022}


def test_pseudo_nmos_nand_by_hand():
    path = CELLS / "mustick_pn_nand2_1" / "mustick_pn_nand2_1.stick"
    pins = lef.read_antenna(lef.write(layout.compile_stick(stick.read(path)), str(path)))

    # each input: one nfet_01v8_lvt, w 0.42 by l 0.35; the load's gate is on VGND
    assert pins["A"] == {"ANTENNAGATEAREA": 0.147}
    assert pins["B"] == {"ANTENNAGATEAREA": 0.147}
    assert pins["VGND"] == {}

    # Y has the n strip's end piece beside MNA and the p strip's start piece beside MP, each
    # LICON_GATE_SPACE 0.055 + LICON 0.17 + DIFF_ENCLOSE_LICON_END 0.06 = 0.285 long by w 0.42:
    #   n: MNA 1.05-1.40, contact 1.455-1.625, strip end 1.685      (1.685 - 1.40) x 0.42 = 0.1197
    #   p: strip start 1.955, contact 2.015-2.185, MP 2.24-2.54     (2.24 - 1.955) x 0.42 = 0.1197
    # The shared n diffusion between MNB and MNA holds no contact and belongs to no pin.
    assert pins["Y"] == {"ANTENNADIFFAREA": 0.2394}
    assert lef.read_antenna((VIEWS / "mustick_pn_nand2_1.lef").read_text()) == pins


def nand(text=None):
    return layout.compile_stick(stick.parse(text or NAND.read_text(), str(NAND)))


def test_nand_inputs_by_hand():
    pins = lef.read_antenna(lef.write(nand(), str(NAND)))

    # each input: one nfet_01v8_lvt 0.5 x 0.25 and one pfet_01v8 0.675 x 0.175
    assert pins["A"] == {"ANTENNAGATEAREA": 0.243125}
    assert pins["B"] == {"ANTENNAGATEAREA": 0.243125}

    # The shared n diffusion between MNB and MNA holds no contact, so Y has only its end of the
    # n strip, (1.585 - 1.30) x 0.5 = 0.1425, and the p piece between MPB and MPA,
    # (1.09 - 0.735) x 0.675 = 0.239625, after the hvtp holes move the columns by 0.1.
    assert pins["Y"] == {"ANTENNADIFFAREA": 0.382125}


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
    assert lef.antenna_differences(geometry, text) == [f"pin {name} has no {key}"]


@pytest.mark.parametrize("name, key", [("A", "ANTENNAGATEAREA"), ("Y", "ANTENNADIFFAREA")])
def test_pin_dropped_with_its_figure_is_found(geometry, name, key):
    lines = lef.write(geometry, str(CELL)).splitlines()
    start, end = lines.index(f"  PIN {name}"), lines.index(f"  END {name}")
    text = "\n".join(lines[:start] + lines[end + 1:])
    assert lef.antenna_differences(geometry, text) == [f"pin {name} has no {key}"]


@pytest.mark.parametrize("value, message", [
    ("0.525001", "pin A ANTENNAGATEAREA is 0.525001, not 0.525"),
    ("0.524999", "pin A ANTENNAGATEAREA is 0.524999, not 0.525"),
])
def test_changed_antenna_figure_is_found(geometry, value, message):
    text = lef.write(geometry, str(CELL))
    text = text.replace(antenna_line(text, "A"), f"    ANTENNAGATEAREA {value} ;")
    assert lef.antenna_differences(geometry, text) == [message]


@pytest.mark.parametrize("name", ["Y", "VGND"])
def test_antenna_figure_on_the_wrong_pin_is_found(geometry, name):
    text = lef.write(geometry, str(CELL))
    text = text.replace(f"  PIN {name}\n", f"  PIN {name}\n    ANTENNAGATEAREA 0.525000 ;\n")
    assert lef.antenna_differences(geometry, text) == [f"pin {name} has an ANTENNAGATEAREA that the layout does not give"]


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
        lef.antenna_differences(geometry, text)


def test_unterminated_pin_fails(geometry):
    text = lef.write(geometry, str(CELL)).replace("  END Y\n", "")
    with pytest.raises(ValueError, match="pin Y has no END"):
        lef.read_antenna(text)


@pytest.mark.parametrize("layer, net, message", [
    ("poly", "A", "pin A has no gate"),
    ("licon", "Y", "pin Y has no diffusion"),
])
def test_pin_without_gate_or_diffusion_fails(geometry, layer, net, message):
    cut = replace(geometry, shapes=[s for s in geometry.shapes if not (s.layer == layer and s.net == net)])
    with pytest.raises(ValueError, match=message):
        lef.write(cut, str(CELL))
