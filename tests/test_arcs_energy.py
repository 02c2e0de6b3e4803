import json
import re
from pathlib import Path

import pytest

from mustick import liberty

ROOT = Path(__file__).parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "signoff_arcs_energy.json"
ITEM = re.compile(r"rise_power plus fall_power from (?P<related>\w+), when 1, is (?P<liberty>\S+) fJ at slew "
                  r"(?P<slew>\S+) ps, load (?P<load>\S+) fF; in ngspice the supplies give (?P<ngspice>\S+) fJ "
                  r"beyond leakage and the load's CV2")


def energy_sum(path, cell, pin, related, slew_ns, load_ff):
    """rise_power plus fall_power of the committed library at one grid point, in fJ."""
    group = liberty.read(path).first("cell", cell).first("pin", pin)
    total = 0.0
    for power in group.all("internal_power"):
        if power.attributes.get("related_pin") != related:
            continue
        for kind in ("rise_power", "fall_power"):
            slews, loads, rows = liberty.lookup(power.first(kind), kind)
            i = min(range(len(slews)), key=lambda k: abs(slews[k] / slew_ns - 1))
            j = min(range(len(loads)), key=lambda k: abs(loads[k] / load_ff - 1))
            assert slews[i] == pytest.approx(slew_ns, rel=0.01) and loads[j] == pytest.approx(load_ff, rel=0.01)
            total += rows[i][j]
    return total


@pytest.mark.parametrize("corner", ["tt_025C_0v40", "ss_n40C_0v40"])
def test_energy_against_the_arcs_check(corner):
    """The committed tables' energy at the point that signoff's arcs check simulated, against its ngspice."""
    items = json.loads(FIXTURE.read_text())["items"]
    item = next(item for item in items if item["name"] == f"mustick_pn_inv_1/{corner}/energy/Y")
    match = ITEM.fullmatch(item["text"])
    assert match, item["text"]

    ours = energy_sum(ROOT / "views" / "lib" / f"mustick__{corner}.lib", "mustick_pn_inv_1", "Y",
                      match["related"], float(match["slew"]) / 1000, float(match["load"]))

    # the check read the same point of the same tables, and its own simulation agrees with them
    assert ours == pytest.approx(float(match["liberty"]), rel=2e-3)
    assert ours == pytest.approx(float(match["ngspice"]), rel=0.02)
