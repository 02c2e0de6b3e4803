from pathlib import Path

import pytest

from mustick import spice
from mustick.sizing import pn_cells, pn_decks
from mustick.spice import SpiceError

GOOD = (Path(__file__).parent / "cases" / "sizing" / "pn_inv_tt_dc.txt").read_text()


# parsing

def test_good_output_parses():
    measures = spice.parse_measures(GOOD, pn_decks.dc_names(pn_cells.CELLS[pn_cells.INVERTER]))

    assert set(measures) == set(pn_decks.dc_names(pn_cells.CELLS[pn_cells.INVERTER]))
    assert measures["vol_25"] == pytest.approx(0.00177655, rel=1e-9)
    assert measures["vol_m40"] == pytest.approx(0.000295477, rel=1e-9)
    assert measures["iload"] == pytest.approx(9.67758e-10, rel=1e-9)
    assert measures["ipd"] == pytest.approx(2.17587e-08, rel=1e-9)


@pytest.mark.parametrize("garbled", [
    "mustick vol_25 0.0017x655",
    "mustick vol_25",
    "mustick vol_25 0.00177655 V",
    "mustick vol_25 nan",
])
def test_garbled_line_raises(garbled):
    text = GOOD.replace("mustick vol_25 0.00177655", garbled)
    assert garbled in text

    with pytest.raises(SpiceError, match="vol_25"):
        spice.parse_measures(text, pn_decks.dc_names(pn_cells.CELLS[pn_cells.INVERTER]))


def test_missing_measure_raises():
    text = GOOD.replace("mustick ipd 2.17587E-08\n", "")

    with pytest.raises(SpiceError, match="missing measures: ipd"):
        spice.parse_measures(text, pn_decks.dc_names(pn_cells.CELLS[pn_cells.INVERTER]))


def test_repeated_measure_raises():
    text = GOOD + "mustick ipd 2.17587E-08\n"

    with pytest.raises(SpiceError, match="ipd printed twice"):
        spice.parse_measures(text, pn_decks.dc_names(pn_cells.CELLS[pn_cells.INVERTER]))


def test_ngspice_error_raises():
    text = GOOD + "Error: measure  tpd_rise  trig(TRIG) : out of interval\n"

    with pytest.raises(SpiceError, match="out of interval"):
        spice.parse_measures(text, pn_decks.dc_names(pn_cells.CELLS[pn_cells.INVERTER]))



def test_an_alter_that_ngspice_refused_raises():
    text = "alter: too many args.\n" + GOOD

    with pytest.raises(SpiceError, match="too many args"):
        spice.parse_measures(text, pn_decks.dc_names(pn_cells.CELLS[pn_cells.INVERTER]))


def test_header_refuses_an_unknown_corner():
    with pytest.raises(SpiceError, match="nokit"):
        spice.header("title", "nokit")


def test_header_turns_on_mismatch_with_a_seed():
    plain = "\n".join(spice.header("title", "ss"))
    sampled = "\n".join(spice.header("title", "ss", seed=7))

    assert "MC_MM_SWITCH=0" in plain and "seed=" not in plain
    assert "MC_MM_SWITCH=1" in sampled and sampled.splitlines()[-1].endswith("seed=7")
    assert "parameters_fet_ss.spice" in sampled


def _square(value, folder):
    return value * value


def test_pool_reports_each_job_once_as_it_ends(tmp_path):
    seen = []

    assert spice.run_pool(_square, [(k,) for k in range(5)], 2, tmp_path, seen.append) == [0, 1, 4, 9, 16]
    assert sorted(seen) == [0, 1, 2, 3, 4]


SIGNOFF = {"CORNER": "tt_025C_0v40", "DIR": "run", "VDD": "0.4", "HEADER": "header.spice", "NETLIST": "cells.spice"}


def signoff_variables(monkeypatch, **changes):
    for name, value in (SIGNOFF | changes).items():
        if value is None:
            monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
        else:
            monkeypatch.setenv(f"SIGNOFF_{name}", value)


def test_signoff_environment_reads_the_supply(monkeypatch):
    signoff_variables(monkeypatch)

    assert spice.signoff_environment() == SIGNOFF | {"VDD": 0.4}


@pytest.mark.parametrize("changes, message", [
    ({"HEADER": None}, "SIGNOFF_HEADER not set"),
    ({"CORNER": None, "DIR": None}, "SIGNOFF_CORNER, SIGNOFF_DIR not set"),
    ({"VDD": "0.4V"}, "'0.4V' is not a number"),
    ({"VDD": "nan"}, "nan is not a supply"),
    ({"VDD": "0"}, "0.0 is not a supply"),
])
def test_signoff_environment_refused(monkeypatch, changes, message):
    signoff_variables(monkeypatch, **changes)

    with pytest.raises(SpiceError, match=message):
        spice.signoff_environment()


# a failed ngspice run names its first error line and its log

CELL = Path(__file__).parents[1] / "views" / "spice" / "mustick_pn_inv_1.spice"


def inverter_deck(folder, includes, supplies=("vpwr", "vgnd")):
    vpwr, vgnd = supplies
    lines = [*spice.header("inverter at tt", "tt"), *[f".include {path}" for path in includes],
             f"vdd {vpwr} 0 0.4", f"vss {vgnd} 0 0", "va a 0 0",
             f"x1 a {vgnd} {vgnd} {vpwr} {vpwr} y mustick_pn_inv_1",
             ".control", "tran 1n 10n", "echo mustick done 1", ".endc", ".end"]
    deck = spice.prepare_folder(folder) / "inverter.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def test_the_inverter_deck_runs(tmp_path):
    netlist = tmp_path / CELL.name
    netlist.write_text(CELL.read_text())

    assert spice.parse_measures(spice.run_deck(inverter_deck(tmp_path / "run", [netlist])), ["done"]) == {"done": 1}


@pytest.mark.parametrize("what", ["missing header", "missing netlist"])
def test_missing_include_named(tmp_path, what):
    netlist = tmp_path / CELL.name
    netlist.write_text(CELL.read_text())
    missing = tmp_path / ("nokit_header.spice" if what == "missing header" else "cells.spice")
    deck = inverter_deck(tmp_path / "run", [missing] if what == "missing netlist" else [missing, netlist])

    with pytest.raises(SpiceError) as error:
        spice.run_deck(deck)
    message = str(error.value)
    assert message.startswith(f"{deck}: ngspice exited with 1: Error: Could not find include file {missing}")
    assert message.endswith(f"(log {deck.with_suffix('.log')})")


def test_supply_short_named(tmp_path):
    netlist = tmp_path / CELL.name
    netlist.write_text(CELL.read_text())
    deck = inverter_deck(tmp_path / "run", [netlist], supplies=("vpwr", "vpwr"))

    with pytest.raises(SpiceError, match=r"ngspice exited with 1: Error: Transient op failed.*\(log .*inverter\.log\)$"):
        spice.run_deck(deck)


def test_first_error_line():
    assert spice.first_error("", "Warning: singular matrix\nError: first\nError: second\n") == "Error: first"
    assert spice.first_error("Fatal error: instance vss is a shorted VSRC\n",
                             "Error: incomplete or empty netlist\n") == "Fatal error: instance vss is a shorted VSRC"
    assert spice.first_error("", "Warning: Dynamic gmin stepping failed\nsource stepping failed\n") == "source stepping failed"
    assert spice.first_error("", "Error: incomplete or empty netlist\n") == "Error: incomplete or empty netlist"
    assert spice.first_error("", "") == "no error line"


# the kit's path

@pytest.mark.parametrize("value", [None, ""])
def test_unset_kit_path_named(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)

    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        spice.header("title", "tt")


def test_kit_path_without_models_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))

    with pytest.raises(SpiceError, match=f"PDK_ROOT is {tmp_path / 'nokit'}, which has no sky130A/libs.tech"):
        spice.header("title", "tt")
