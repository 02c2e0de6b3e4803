from pathlib import Path

import pytest

from mustick import layout, lef, stick

CELL = Path(__file__).parents[1] / "cells" / "mustick_pn_inv_1" / "mustick_pn_inv_1.stick"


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
