import re
from pathlib import Path

import pytest

from mustick import spice

DECK = Path("benches/vol.sp")

# Stand-ins whose output follows its inputs by a formula, so that each vector's level is known:
# the NOR2's level is ka V(A) + kb V(B) + kab V(A) V(B) / VDD.
STAND_INS = """\
.subckt mustick_pn_inv_1 A VGND VNB VPB VPWR Y
BY Y 0 V = 0.02 * V(A)
.ends
.subckt mustick_pn_nand2_1 A B VGND VNB VPB VPWR Y
BY Y 0 V = 0.03 * V(A) * V(B) / 0.4
.ends
.subckt mustick_pn_nor2_1 A B VGND VNB VPB VPWR Y
BY Y 0 V = {ka} * V(A) + {kb} * V(B) + {kab} * V(A) * V(B) / 0.4
.ends
"""


def run(tmp_path, ka, kb, kab):
    folder = spice.prepare_folder(tmp_path / "worker0")
    body = DECK.read_text().split("\n", 1)[1]
    text = "* vol bench with stand-in cells\n.param vdd=0.4\n" + STAND_INS.format(ka=ka, kb=kb, kab=kab) + body
    path = folder / "vol.sp"
    path.write_text(text)
    output = spice.run_deck(path)
    found = dict(re.findall(r"^(pn_\w+_vol_pct) = (\S+)$", output, re.M))
    return {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("ka, kb, kab, worst", [
    (0.05, 0.01, -0.05, 5.0),       # A alone
    (0.01, 0.05, -0.05, 5.0),       # B alone
    (0.01, 0.02, 0.04, 7.0),        # both
])
def test_nor2_level_is_the_highest_of_its_three_vectors(tmp_path, ka, kb, kab, worst):
    figures = run(tmp_path, ka, kb, kab)
    assert figures["pn_nor2_vol_pct"] == pytest.approx(worst, rel=1e-6)
    assert figures["pn_inv_vol_pct"] == pytest.approx(2.0, rel=1e-6)
    assert figures["pn_nand2_vol_pct"] == pytest.approx(3.0, rel=1e-6)

