import json
import re
from pathlib import Path

import pytest

from mustick import liberty

ROOT = Path(__file__).parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "signoff_arcs_energy.json"
ITEM = re.compile(r"rise_power plus fall_power from (?P<related>\w+), when (?P<when>\S+), is (?P<liberty>\S+) fJ at slew "
                  r"(?P<slew>\S+) ps, load (?P<load>\S+) fF; in ngspice the supplies give (?P<ngspice>\S+) fJ "
                  r"beyond leakage and the load's CV2")
NAME = re.compile(r"(?P<cell>\w+)/(?P<corner>\w+)/energy/(?P<pin>\w+)")
ITEMS = json.loads(FIXTURE.read_text())["items"]


def energy_sum(path, cell, pin, related, when, slew_ns, load_ff):
    """rise_power plus fall_power of the committed library at one grid point, in fJ."""
    group = liberty.read(path).first("cell", cell).first("pin", pin)
    powers = [power for power in group.all("internal_power") if power.attributes.get("related_pin") == related
              and power.attributes.get("when", "1") == when]
    assert len(powers) == 1, f"{cell} {pin}: {len(powers)} internal_power groups from {related} when {when}"
    total = 0.0
    for kind in ("rise_power", "fall_power"):
        slews, loads, rows = liberty.lookup(powers[0].first(kind), kind)
        i = min(range(len(slews)), key=lambda k: abs(slews[k] / slew_ns - 1))
        j = min(range(len(loads)), key=lambda k: abs(loads[k] / load_ff - 1))
        assert slews[i] == pytest.approx(slew_ns, rel=0.01) and loads[j] == pytest.approx(load_ff, rel=0.01)
        total += rows[i][j]
    return total


@pytest.mark.parametrize("item", ITEMS, ids=[item["name"].replace("/energy/", "/") for item in ITEMS])
def test_energy_against_the_arcs_check(item):
    """The committed tables' energy at the point that signoff's arcs check simulated, against its ngspice."""
    name, match = NAME.fullmatch(item["name"]), ITEM.fullmatch(item["text"])
    assert name and match, item
    ours = energy_sum(ROOT / "views" / "lib" / f"mustick__{name['corner']}.lib", name["cell"], name["pin"],
                      match["related"], match["when"], float(match["slew"]) / 1000, float(match["load"]))

    # the check read the same point of the same tables, and its own simulation agrees with them
    assert ours == pytest.approx(float(match["liberty"]), rel=2e-3)
    assert ours == pytest.approx(float(match["ngspice"]), rel=0.02)


def test_fixture_holds_every_cell_at_both_corners():
    names = {NAME.fullmatch(item["name"]).group("cell", "corner") for item in ITEMS}
    cells = {cell for cell, _ in names}
    assert names == {(cell, corner) for cell in cells for corner in ("tt_025C_0v40", "ss_n40C_0v40")}
    assert "mustick_pn_inv_1" in cells
