# an unset or empty PDK_ROOT fails each command that reads the kit, with a message that names it
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
MESSAGE = "PDK_ROOT is not set"

COMMANDS = {
    "skew": ["mustick.benches.skew", "--jobs", "1"],
    "settle": ["mustick.benches.settle", "--jobs", "1", "mustick_cm_inv_1"],
    "ring": ["mustick.benches.ring", "--process", "tt", "--temp", "25", "--vdd", "0.40", "--stages", "11",
             "--wire", "1f", "--jobs", "1", "--reference", "sky130_fd_sc_hd__inv_1", "mustick_cm_inv_1",
             "sky130_fd_sc_hd__inv_1"],
    "characterise": ["mustick.characterise", "--jobs", "1", "mustick_pn_inv_1"],
    "ro": ["mustick.benches.ro", "run", "--jobs", "1", "mustick_pn_inv_1"],
    "sizing pn": ["mustick.sizing.pn", "--jobs", "1"],
    "sizing cm": ["mustick.sizing.cm", "--jobs", "1"],
}


def without_kit(value):
    environment = {key: text for key, text in os.environ.items() if key != "PDK_ROOT"}
    return environment if value is None else environment | {"PDK_ROOT": value}


@pytest.mark.parametrize("value", [None, ""], ids=["unset", "empty"])
@pytest.mark.parametrize("name", COMMANDS)
def test_command_names_the_kit_path(tmp_path, name, value):
    run = subprocess.run([sys.executable, "-m", *COMMANDS[name], "--out", str(tmp_path / "run")], cwd=ROOT,
                         env=without_kit(value), capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert MESSAGE in run.stderr
    assert "Traceback" not in run.stderr


@pytest.mark.parametrize("value", [None, ""], ids=["unset", "empty"])
def test_make_names_the_kit_path(value):
    run = subprocess.run(["make", "-n", "-B", "build/block/mustick_macro.gds"], cwd=ROOT,
                         env=without_kit(value), capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert MESSAGE in run.stderr
