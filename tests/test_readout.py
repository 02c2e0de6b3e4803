import copy
import math
from pathlib import Path

import pytest

from mustick.macro import block, views
from mustick.benches.readout import (OUT_LOAD, ReadoutError, deselected_drift, drift_pct, error_pct, frequency,
                                     macro_deck, main, path_deck, path_error)

VDD = 0.4
CELLS = Path(__file__).parents[1] / "cells"
TWO = ["mustick_pn_inv_1", "mustick_cm_nand2_1"]
THREE = ["mustick_pn_inv_1", "mustick_cm_inv_1", "mustick_cm_nand2_1"]
SIGNOFF = {"CORNER": "tt_025C_0v40", "VDD": "0.4", "HEADER": "header.spice", "NETLIST": "cells.spice"}


def square(period, cycles, step=None, delay=0.0):
    """A sampled square wave at VDD with 1% edges."""
    step = step or period / 100
    time = [k * step for k in range(int(cycles * period / step) + 1)]
    return time, [VDD if ((t - delay) % period) < period / 2 and t >= delay else 0.0 for t in time]


def sine(time, frequency):
    return [VDD / 2 * (1 - math.cos(2 * math.pi * frequency * t)) for t in time]


def write_wave(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.12g}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")
    return path


def garble(path, kind):
    """The wave file made unreadable in one way."""
    if kind == "missing":
        path.unlink()
        return
    rows = path.read_text().splitlines()
    words = rows[5].split()
    if kind == "header":
        rows[0] = " ".join(rows[0].split()[:-1] + ["v(elsewhere)"])
    elif kind == "number":
        rows[5] = " ".join(words[:-1] + ["0.4V"])
    elif kind == "time":
        rows[5] = " ".join([rows[4].split()[0]] + words[1:])
    path.write_text("\n".join(rows) + "\n")


def structures(cells):
    macro = block.build(cells, CELLS)
    return macro, block.read_cells(cells, CELLS), {one.name: one for one in macro.structures if one.kind == "ring"}


# frequency and error

def test_frequency_of_a_square_wave():
    time, values = square(2e-6, 10)
    assert frequency(time, values, VDD, 0) == pytest.approx(5e5, rel=1e-3)


def test_fewer_than_two_periods_is_none():
    time, values = square(2e-6, 2.4)
    assert frequency(time, values, VDD, 0) is None
    time, values = square(2e-6, 3.4)
    assert frequency(time, values, VDD, 0) == pytest.approx(5e5, rel=1e-3)
    flat = [0.18] * len(time)
    assert frequency(time, flat, VDD, 0) is None


def test_crossings_before_the_settling_time_are_left_out():
    time, values = square(2e-6, 6)        # rises at 2, 4, ... 12 us
    assert frequency(time, values, VDD, 9e-6) is None
    assert frequency(time, values, VDD, 3e-6) == pytest.approx(5e5, rel=1e-3)


def test_error_in_both_orders():
    assert error_pct(1.01e6, 1e6) == pytest.approx(1.0)
    assert error_pct(0.99e6, 1e6) == pytest.approx(1.0)
    assert error_pct(1e6, 1.01e6) == pytest.approx(100 * 0.01 / 1.01)


def test_a_stopped_out_reads_100_and_a_stopped_tap_fails():
    assert error_pct(None, 1e6) == 100
    with pytest.raises(ReadoutError):
        error_pct(1e6, None)


def test_drift_takes_the_farthest_sample_from_the_level():
    assert drift_pct([0.40, 0.39, 0.37], 1, VDD) == pytest.approx(7.5)
    assert drift_pct([0.37, 0.39, 0.40], 1, VDD) == pytest.approx(7.5)
    assert drift_pct([0.0, 0.041, 0.0], 0, VDD) == pytest.approx(10.25)
    with pytest.raises(ReadoutError):
        drift_pct([], 0, VDD)


# one ring's wave

PERIOD = 1e-5


def path_wave(path, ring, ratio, names=None):
    """8 periods of the tap at 1/PERIOD, and out at ratio times that."""
    time = [k * PERIOD / 500 for k in range(8 * 500 + 1)]
    names = names or ("time", "v(out)", f"v({views.spice_name(ring.output)})")
    return write_wave(path, names, [time, sine(time, ratio / PERIOD), sine(time, 1 / PERIOD)])


@pytest.mark.parametrize("ratio, expected", [(1.0101, 1.01), (1 / 1.0101, 100 * (1 - 1 / 1.0101)),
                                             (1.0099, 0.99), (1 / 1.0099, 100 * (1 - 1 / 1.0099))])
def test_path_error_just_past_and_just_inside_one_percent(tmp_path, ratio, expected):
    _, _, rings = structures(TWO)
    ring = rings["ring_pn_inv"]
    error = path_error(path_wave(tmp_path / "wave.txt", ring, ratio), ring, PERIOD, VDD)
    assert error == pytest.approx(expected, abs=1e-4)
    assert (error > 1) == (expected > 1)


def test_path_error_of_a_stopped_out_and_a_stopped_tap(tmp_path):
    _, _, rings = structures(TWO)
    ring = rings["ring_pn_inv"]
    time = [k * PERIOD / 100 for k in range(801)]
    names = ("time", "v(out)", "v(ring_pn_inv_n12)")
    stopped = write_wave(tmp_path / "out.txt", names, [time, [VDD] * len(time), sine(time, 1 / PERIOD)])
    assert path_error(stopped, ring, PERIOD, VDD) == 100
    stopped = write_wave(tmp_path / "tap.txt", names, [time, sine(time, 1 / PERIOD), [0.0] * len(time)])
    with pytest.raises(ReadoutError, match="did not oscillate"):
        path_error(stopped, ring, PERIOD, VDD)


def test_path_error_leaves_out_a_glitch_before_the_settling_period(tmp_path):
    _, _, rings = structures(TWO)
    ring = rings["ring_pn_inv"]
    time = [k * PERIOD / 500 for k in range(8 * 500 + 1)]
    tap = sine(time, 1 / PERIOD)
    out = [0.0 if 0.6 * PERIOD < t < 0.65 * PERIOD else value for t, value in zip(time, tap)]
    path = write_wave(tmp_path / "wave.txt", ("time", "v(out)", "v(ring_pn_inv_n12)"), [time, out, tap])
    assert path_error(path, ring, PERIOD, VDD) == pytest.approx(0, abs=1e-6)
    late = [0.0 if 1.6 * PERIOD < t < 1.65 * PERIOD else value for t, value in zip(time, tap)]
    path = write_wave(tmp_path / "wave.txt", ("time", "v(out)", "v(ring_pn_inv_n12)"), [time, late, tap])
    assert path_error(path, ring, PERIOD, VDD) > 1


@pytest.mark.parametrize("kind", ["missing", "header", "number", "time"])
def test_path_error_of_an_unreadable_wave_fails(tmp_path, kind):
    _, _, rings = structures(TWO)
    ring = rings["ring_pn_inv"]
    path = path_wave(tmp_path / "wave.txt", ring, 1.0)
    assert path_error(path, ring, PERIOD, VDD) == pytest.approx(0, abs=1e-6)
    garble(path, kind)
    with pytest.raises(ReadoutError):
        path_error(path, ring, PERIOD, VDD)


def test_path_error_wants_the_selected_rings_tap(tmp_path):
    _, _, rings = structures(TWO)
    path = path_wave(tmp_path / "wave.txt", rings["ring_pn_inv"], 1.0)
    with pytest.raises(ReadoutError, match="header"):
        path_error(path, rings["ring_cm_nand2"], PERIOD, VDD)


# the deselected rings' wave

def macro_wave(path, macro, ring, drifts):
    """Each deselected tap at its stopped level, moved towards the other rail by its drift (% of VDD) at one sample."""
    others = [one for one in macro.structures if one.kind == "ring" and one is not ring]
    time = [k * 1e-7 for k in range(200)]
    columns = [time]
    for one, drift in zip(others, drifts, strict=True):
        level = one.stopped[one.output] * VDD
        towards = -1 if one.stopped[one.output] else 1
        columns.append([level + (towards * drift / 100 * VDD if k == 120 else 0) for k in range(len(time))])
    names = ["time"] + [f"v(xm.{views.spice_name(one.output)})" for one in others]
    return write_wave(path, names, columns)


@pytest.mark.parametrize("selected", ["ring_pn_inv", "ring_cm_inv", "ring_cm_nand2"])
@pytest.mark.parametrize("drifts, expected", [((7.0, 3.0), 7.0), ((3.0, 9.0), 9.0)])
def test_greatest_deselected_drift_in_both_orders(tmp_path, selected, drifts, expected):
    macro, _, rings = structures(THREE)
    path = macro_wave(tmp_path / "macro.txt", macro, rings[selected], drifts)
    assert deselected_drift(path, macro, rings[selected], VDD) == pytest.approx(expected)


def test_each_deselected_tap_against_its_own_stopped_level(tmp_path):
    macro, _, rings = structures(["mustick_cm_nor2_1", "mustick_cm_inv_1", "mustick_cm_nand2_1"])
    assert rings["ring_cm_nor2"].stopped["ring_cm_nor2_n12"] == 0
    assert rings["ring_cm_nand2"].stopped["ring_cm_nand2_n12"] == 1
    path = macro_wave(tmp_path / "macro.txt", macro, rings["ring_cm_inv"], (2.0, 5.0))
    assert deselected_drift(path, macro, rings["ring_cm_inv"], VDD) == pytest.approx(5.0)
    path = macro_wave(tmp_path / "macro.txt", macro, rings["ring_cm_inv"], (5.0, 2.0))
    assert deselected_drift(path, macro, rings["ring_cm_inv"], VDD) == pytest.approx(5.0)


@pytest.mark.parametrize("kind", ["missing", "header", "number", "time"])
def test_deselected_drift_of_an_unreadable_wave_fails(tmp_path, kind):
    macro, _, rings = structures(THREE)
    path = macro_wave(tmp_path / "macro.txt", macro, rings["ring_cm_inv"], (1.0, 2.0))
    assert deselected_drift(path, macro, rings["ring_cm_inv"], VDD) == pytest.approx(2.0)
    garble(path, kind)
    with pytest.raises(ReadoutError):
        deselected_drift(path, macro, rings["ring_cm_inv"], VDD)


def test_a_macro_of_one_ring_has_no_deselected_drift(tmp_path):
    # the old bench read 0% here, as if a deselected ring had been seen to stay stopped
    macro, _, rings = structures(["mustick_cm_inv_1"])
    assert list(rings) == ["ring_cm_inv"]
    path = write_wave(tmp_path / "macro.txt", ["time"], [[0.0, 1e-7, 2e-7]])
    with pytest.raises(ReadoutError, match="only ring"):
        deselected_drift(path, macro, rings["ring_cm_inv"], VDD)


# decks

def every_net(macro):
    return {net: 1e-15 for one in macro.instances for net in one.pins.values()}


def deck_lines(text, prefix):
    return {line.split()[0].removeprefix(prefix): line for line in text.splitlines() if line.startswith(prefix)}


def readout_path(macro, start):
    """Instances from the one driving start to the one driving out, each net having a single load."""
    names, net = [start], start
    while net != "out":
        loading = [one for one in macro.instances if net in [on for pin, on in one.pins.items() if pin != "Y"]]
        assert len(loading) == 1, f"{net} has loads {[one.name for one in loading]}"
        names.append(loading[0].name)
        net = loading[0].pins["Y"]
    return names


def test_path_deck_holds_the_ring_and_its_path_to_out():
    macro, ports, rings = structures(TWO)
    ring = rings["ring_pn_inv"]
    text = path_deck(macro, ports, ring, every_net(macro), PERIOD, VDD, "header.spice", "cells.spice", "wave.txt")
    instances = deck_lines(text, "x")
    stages = {stage.name for stage, _ in ring.loop}
    path = readout_path(macro, "mux_ring_pn_inv")
    assert len(stages) == block.RING_STAGES and stages <= set(instances)
    assert path == ["mux_ring_pn_inv", "mux_l1_0", "mux_l2_0", "mux_l3_0"]
    assert set(instances) == stages | set(path)
    assert not [name for name in instances if name.startswith(("ring_cm_nand2", "chain_", "bank_"))]

    # the enable steps up after the operating point; every other input is held at its code's level
    enable = ring.loop[0][0].pins["B"]
    sources = deck_lines(text, "v_")
    assert sources[enable] == f"v_{enable} {enable} 0 pwl(0 0 1e-07 0 2e-07 {{vdd}})"
    held = {"sel_0": "{vdd}", "mux_chain_pn_inv": "{vdd}", "mux_l1_1": "0", "mux_l2_pass": "{vdd}"}
    assert {name: line for name, line in sources.items() if name != enable} == {
        name: f"v_{name} {name} 0 {level}" for name, level in held.items()}

    # routed loads, with a pin's worth more on out
    loads = deck_lines(text, "cw_")
    assert loads["out"] == f"cw_out out 0 {1e-15 + OUT_LOAD:.6g}"
    assert loads["mux_l2_0"] == "cw_mux_l2_0 mux_l2_0 0 1e-15"
    assert set(loads) == {f"ring_pn_inv_n{k:02d}" for k in range(block.RING_STAGES)} | {
        "mux_ring_pn_inv", "mux_l1_0", "mux_l2_0", "out"}
    assert "wrdata wave.txt v(out) v(ring_pn_inv_n12)" in text


def test_path_deck_fails_when_the_tap_cannot_reach_out():
    macro, ports, rings = structures(TWO)
    broken = copy.deepcopy(macro)
    leaf = next(one for one in broken.logic if one.name == "mux_ring_pn_inv")
    assert leaf.pins["B"] == "sel_0"
    leaf.pins["B"] = "sel_1"              # low while code 0 is selected
    ring = next(one for one in broken.structures if one.name == "ring_pn_inv")
    with pytest.raises(ReadoutError, match="does not let its tap reach out"):
        path_deck(broken, ports, ring, every_net(broken), PERIOD, VDD, "header.spice", "cells.spice", "wave.txt")


@pytest.mark.parametrize("selected", ["ring_pn_inv", "ring_cm_inv", "ring_cm_nand2"])
def test_macro_deck_selects_the_ring_and_probes_the_others(selected):
    macro, ports, rings = structures(THREE)
    ring = rings[selected]
    text = macro_deck(macro, ports, ring, every_net(macro), 1e-4, 5e-8, 1e-7, VDD, "header.spice", "cells.spice", "wave.txt")
    assert f"code {ring.code}" in text
    sources = deck_lines(text, "vsel")
    assert sources == {f"{bit}": f"vsel{bit} sel{bit} 0 {'{vdd}' if ring.code >> bit & 1 else 0}"
                       for bit in range(block.SEL_BITS)}
    others = [f"v(xm.{name}_n12)" for name in rings if name != selected]
    assert f"wrdata wave.txt {' '.join(others)}\n" in text
    assert f"cw_out out vgnd {1e-15 + OUT_LOAD:.6g}" in text
    assert "ven en 0 pwl(0 0 1e-07 0 2e-07 {vdd})" in text
    for name in rings:
        if name != selected:
            assert f".nodeset v(xm.{name}_n12)={rings[name].stopped[f'{name}_n12'] * VDD:g}" in text


# the command

def signoff(monkeypatch, tmp_path, missing=None):
    for name, value in (SIGNOFF | {"DIR": str(tmp_path / "run")}).items():
        if name == missing:
            monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
        else:
            monkeypatch.setenv(f"SIGNOFF_{name}", value)


def test_main_without_the_liberty_file_fails(monkeypatch, tmp_path, capsys):
    signoff(monkeypatch, tmp_path)
    empty = tmp_path / "lib"
    empty.mkdir()
    assert main(["--lib-dir", str(empty), "--cells", str(CELLS), "mustick_cm_inv_1"]) == 1
    captured = capsys.readouterr()
    assert "mustick__tt_025C_0v40.lib" in captured.err and "readout_" not in captured.out


@pytest.mark.parametrize("missing", ["DIR", "CORNER", "VDD", "HEADER", "NETLIST"])
def test_main_outside_signoff_fails(monkeypatch, tmp_path, capsys, missing):
    signoff(monkeypatch, tmp_path, missing)
    assert main(["--lib-dir", str(tmp_path), "--cells", str(CELLS), "mustick_cm_inv_1"]) == 2
    assert f"SIGNOFF_{missing}" in capsys.readouterr().err
