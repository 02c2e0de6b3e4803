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


# the subcircuit's ports against the cell's own, on a copy of the inverter

def copied_inverter(tmp_path, old="", new=""):
    folder = tmp_path / "mustick_pn_inv_1"
    folder.mkdir()
    text = (ROOT / SOURCE).read_text()
    assert old in text
    (folder / "schematic.py").write_text(text.replace(old, new))
    (folder / "cell.toml").write_text((ROOT / "cells" / "mustick_pn_inv_1" / "cell.toml").read_text())
    return folder


def write_copy(folder):
    out = folder / "out.spice"
    done = subprocess.run([str(HDL21), "-m", "mustick.views.schematic", str(folder / "schematic.py"),
                           "mustick_pn_inv_1", str(out)],
                          cwd=ROOT, env={"PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    return done, out


INOUTS = "    VGND, VNB, VPB, VPWR = h.Inouts(4)\n"


def test_the_copy_writes(tmp_path):
    done, out = write_copy(copied_inverter(tmp_path))
    assert done.returncode == 0, done.stderr
    assert "+ A VGND VNB VPB VPWR Y \n" in out.read_text()


@pytest.mark.parametrize("new, found", [
    ("    VGND, VPB, VPWR = h.Inouts(3)\n    VNB = h.Signal()\n", "A VGND VPB VPWR Y"),
    ("    VNB, VGND, VPB, VPWR = h.Inouts(4)\n", "A VNB VGND VPB VPWR Y"),
    (INOUTS + "    VDD = h.Inout()\n", "A VGND VNB VPB VPWR VDD Y"),
], ids=["dropped", "reordered", "added"])
def test_ports_other_than_the_cells_fail(tmp_path, new, found):
    folder = copied_inverter(tmp_path, INOUTS, new)
    done, out = write_copy(folder)

    assert done.returncode == 1
    assert (f"{folder / 'schematic.py'}: subcircuit mustick_pn_inv_1 has ports {found}; "
            f"{folder / 'cell.toml'} gives A VGND VNB VPB VPWR Y") in done.stderr
    assert not out.exists()


def test_missing_cell_file_fails(tmp_path):
    folder = copied_inverter(tmp_path)
    (folder / "cell.toml").unlink()
    done, out = write_copy(folder)

    assert done.returncode == 1
    assert f"{folder / 'cell.toml'}: no such file" in done.stderr
    assert not out.exists()
