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
