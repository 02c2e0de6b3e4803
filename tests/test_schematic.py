import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
HDL21 = ROOT / ".venv-hdl21" / "bin" / "python"
SOURCE = "cells/mustick_pn_inv_1/schematic.py"


def netlist(tmp_path, name):
    out = tmp_path / f"{name}.spice"
    done = subprocess.run([str(HDL21), "-m", "mustick.views.schematic", SOURCE, name, str(out)],
                          cwd=ROOT, env={"PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    return done, out


@pytest.fixture(scope="module", autouse=True)
def hdl21_venv():
    if not HDL21.exists():
        pytest.fail(".venv-hdl21 is missing; make builds it")


def test_kit_port_order_and_header(tmp_path):
    done, out = netlist(tmp_path, "mustick_pn_inv_1")
    assert done.returncode == 0, done.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == f"* Generated from {SOURCE} by `python -m mustick.views.schematic` with Hdl21; do not edit."
    assert lines[1:3] == [".SUBCKT mustick_pn_inv_1", "+ A VGND VNB VPB VPWR Y "]
    assert sum(line.strip() == "+ sky130_fd_pr__nfet_01v8_lvt" for line in lines) == 2
    assert sum(line.strip() == "+ sky130_fd_pr__pfet_01v8" for line in lines) == 1


def test_unknown_module_fails(tmp_path):
    done, out = netlist(tmp_path, "mustick_pn_inv_9")
    assert done.returncode != 0
    assert "mustick_pn_inv_9" in done.stderr
    assert not out.exists()
