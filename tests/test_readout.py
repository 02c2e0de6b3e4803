import copy
import importlib.util
import math
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from mustick import spice
from mustick.characterise.corners import read as read_corners
from mustick.macro import block, views
from mustick.benches.ro.predict import Prediction, Step
from mustick.benches.readout import OUT_LOAD, ReadoutError, error_pct, frequency
from mustick.benches.readout.__main__ import main, predictions
from mustick.benches.readout.path import path_deck, path_error
from mustick.benches.readout.whole import (EDGES, Edge, Window, converged, drift_pct, judge, macro_deck, probes,
                                           ring_nets, slowest_edge, window)
from mustick.benches.readout.whole import run as run_whole
from mustick.views.tables import Library

VDD = 0.4
ROOT = Path(__file__).parents[1]
CELLS = ROOT / "cells"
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


# the whole macro's wave

WHOLE = 1e-5                      # the selected ring's predicted period
SLOWEST = Edge(1e-6, "ring_pn_nand2_s03", True)


def whole_wave(path, macro, ring, span, tap=None, moves=None, names=None):
    """out and the selected tap at 1/WHOLE, and every deselected ring net at its stopped level,
    moved towards the other rail by moves[net] = (from, share of VDD)."""
    time = [k * WHOLE / 100 for k in range(int(span.stop / (WHOLE / 100)) + 2)]
    columns = [time, sine(time, 1 / WHOLE), tap(time) if tap else sine(time, 1 / WHOLE)]
    for net, level in ring_nets(macro, ring):
        start, share = (moves or {}).get(net, (math.inf, 0.0))
        towards = -1 if level else 1
        columns.append([level * VDD + (towards * share * VDD if t >= start else 0.0) for t in time])
    return write_wave(path, names or ["time", *probes(macro, ring)], columns)


def whole(tmp_path, selected="ring_cm_inv", **options):
    macro, _, rings = structures(THREE)
    span = window(WHOLE, SLOWEST)
    return judge(whole_wave(tmp_path / "macro.txt", macro, rings[selected], span, **options), macro, rings[selected],
                 span, VDD)


@pytest.mark.parametrize("selected", ["ring_pn_inv", "ring_cm_inv", "ring_cm_nand2"])
def test_whole_macro_at_rest(tmp_path, selected):
    reading = whole(tmp_path, selected)
    assert reading.error == pytest.approx(0, abs=1e-6) and reading.drift == pytest.approx(0, abs=1e-9)


def test_a_selected_tap_that_never_moves_fails(tmp_path):
    with pytest.raises(ReadoutError, match="fewer than two periods"):
        whole(tmp_path, tap=lambda time: [0.0] * len(time))


@pytest.mark.parametrize("cut, passes", [(3.0, False), (3.5, True)])
def test_a_tap_just_short_of_two_periods_fails(tmp_path, cut, passes):
    # rising mid-supply crossings at 1.25, 2.25, 3.25 ... periods, counted after 1.01
    def tap(time):
        return [value if t < cut * WHOLE else 0.0 for t, value in zip(time, sine(time, 1 / WHOLE))]

    if passes:
        assert whole(tmp_path, tap=tap).error == pytest.approx(0, abs=1e-6)
    else:
        with pytest.raises(ReadoutError, match="fewer than two periods"):
            whole(tmp_path, tap=tap)


def test_out_that_never_moves_reads_100(tmp_path):
    macro, _, rings = structures(THREE)
    ring, span = rings["ring_cm_inv"], window(WHOLE, SLOWEST)
    path = whole_wave(tmp_path / "macro.txt", macro, ring, span)
    rows = path.read_text().splitlines()
    rows[1:] = [" ".join([row.split()[0], "0.4", *row.split()[2:]]) for row in rows[1:]]
    path.write_text("\n".join(rows) + "\n")
    assert judge(path, macro, ring, span, VDD).error == 100


def test_a_deselected_ring_whose_first_stage_moves_fails(tmp_path):
    macro, _, rings = structures(THREE)
    first = rings["ring_pn_inv"].loop[0][0].pins["Y"]
    span = window(WHOLE, SLOWEST)
    reading = whole(tmp_path, moves={first: (2 * span.start + SLOWEST.delay, 0.5)})
    assert reading.drift == pytest.approx(50) and reading.net == first


def test_a_deselected_ring_enabled_from_the_start_at_its_switching_point_fails(tmp_path):
    # every net sits at mid-supply from the first time point and never moves from there
    macro, _, rings = structures(THREE)
    moves = {net: (0.0, 0.5) for net in rings["ring_cm_nand2"].stopped}
    reading = whole(tmp_path, moves=moves)
    assert reading.drift == pytest.approx(50) and reading.net.startswith("ring_cm_nand2_n")


@pytest.mark.parametrize("share, fails", [(0.1001, True), (0.0999, False)])
def test_a_ring_net_just_past_ten_percent(tmp_path, share, fails):
    reading = whole(tmp_path, moves={"ring_cm_nand2_n05": (3 * WHOLE, share)})
    assert reading.drift == pytest.approx(100 * share) and (reading.drift > 10) == fails


def test_only_ring_nets_are_probed():
    # an inner node of a series stack has no stopped level, so nothing inside a cell is probed
    macro, _, rings = structures(THREE)
    ring = rings["ring_cm_inv"]
    names = probes(macro, ring)
    assert names[:2] == ["v(out)", "v(xm.ring_cm_inv_n12)"]
    assert names[2:] == [f"v(xm.{name}_n{k:02d})" for name in ("ring_pn_inv", "ring_cm_nand2") for k in range(block.RING_STAGES)]
    assert dict(ring_nets(macro, ring)) == rings["ring_pn_inv"].stopped | rings["ring_cm_nand2"].stopped


@pytest.mark.parametrize("moves, expected, net", [
    ({"ring_pn_inv_n03": (0.0, 0.07), "ring_cm_nand2_n08": (0.0, 0.03)}, 7.0, "ring_pn_inv_n03"),
    ({"ring_pn_inv_n03": (0.0, 0.03), "ring_cm_nand2_n08": (0.0, 0.09)}, 9.0, "ring_cm_nand2_n08"),
])
def test_greatest_deselected_drift_in_both_orders(tmp_path, moves, expected, net):
    reading = whole(tmp_path, moves=moves)
    assert reading.drift == pytest.approx(expected) and reading.net == net


def test_a_wave_missing_one_rings_nets_fails(tmp_path):
    macro, _, rings = structures(THREE)
    ring, span = rings["ring_cm_inv"], window(WHOLE, SLOWEST)
    path = whole_wave(tmp_path / "macro.txt", macro, ring, span)
    keep = [k for k, name in enumerate(path.read_text().splitlines()[0].split()) if "ring_cm_nand2" not in name]
    path.write_text("\n".join(" ".join(row.split()[k] for k in keep) for row in path.read_text().splitlines()) + "\n")
    with pytest.raises(ReadoutError, match="header"):
        judge(path, macro, ring, span, VDD)


@pytest.mark.parametrize("kind", ["missing", "header", "number", "time"])
def test_an_unreadable_whole_wave_fails(tmp_path, kind):
    macro, _, rings = structures(THREE)
    ring, span = rings["ring_cm_inv"], window(WHOLE, SLOWEST)
    path = whole_wave(tmp_path / "macro.txt", macro, ring, span)
    garble(path, kind)
    with pytest.raises(ReadoutError):
        judge(path, macro, ring, span, VDD)


def test_a_wave_that_ends_before_the_window_fails(tmp_path):
    macro, _, rings = structures(THREE)
    ring, span = rings["ring_cm_inv"], window(WHOLE, SLOWEST)
    path = whole_wave(tmp_path / "macro.txt", macro, ring, span)
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[:-3]) + "\n")
    with pytest.raises(ReadoutError, match="before the window"):
        judge(path, macro, ring, span, VDD)


def test_a_wave_that_ends_at_the_window_in_nine_digits_passes(tmp_path):
    # wrdata writes its times in nine digits, so the last one may fall a few parts in 1e9 short
    macro, _, rings = structures(THREE)
    ring, span = rings["ring_cm_inv"], window(WHOLE, Edge(3.326666683e-5, "a", True))
    path = whole_wave(tmp_path / "macro.txt", macro, ring, span)
    rows = path.read_text().splitlines()
    end = float(f"{span.stop:.8e}")
    kept = [row for row in rows[1:] if float(row.split()[0]) < end]
    path.write_text("\n".join([rows[0], *kept, " ".join([f"{end:.8e}", *kept[-1].split()[1:]])]) + "\n")
    assert end < span.stop * (1 - 4e-9)
    assert judge(path, macro, ring, span, VDD).drift == pytest.approx(0, abs=1e-9)


def test_a_macro_of_one_ring_has_no_deselected_nets():
    # the first bench read 0% here, as if a deselected ring had been seen to stay stopped
    macro, _, rings = structures(["mustick_cm_inv_1"])
    with pytest.raises(ReadoutError, match="only ring"):
        ring_nets(macro, rings["ring_cm_inv"])


# the window and the operating point

def test_window_holds_the_periods_or_three_edges_whichever_is_longer():
    short = window(WHOLE, Edge(1e-6, "a", True))
    assert short.stop == pytest.approx(6.01 * WHOLE) and short.step == pytest.approx(WHOLE / 200)
    long = window(WHOLE, Edge(3e-5, "a", False))
    assert long.stop == pytest.approx(0.02 * WHOLE + EDGES * 3e-5) and long.step == pytest.approx(WHOLE / 200)


@pytest.mark.parametrize("stop, refused", [(2e-7 + 2.999e-5, True), (2e-7 + 3e-5, False)])
def test_a_window_shorter_than_three_of_the_slowest_edges_is_refused(stop, refused):
    edge = Edge(1e-5, "ring_pn_nand2_s03", True)
    if refused:
        with pytest.raises(ReadoutError, match="fewer than 3 of the slowest edge"):
            Window(WHOLE, edge, 1e-7, stop, WHOLE / 200)
    else:
        assert Window(WHOLE, edge, 1e-7, stop, WHOLE / 200).stop == stop


def prediction(*delays):
    return Prediction(sum(delays), tuple(Step(f"s{k}", k % 2 == 0, 1e-6, 1e-15, delay, 1e-6) for k, delay in enumerate(delays)))


@pytest.mark.parametrize("first, second", [((1e-6, 5e-6), (2e-6,)), ((2e-6,), (1e-6, 5e-6))])
def test_slowest_edge_in_both_orders(first, second):
    edge = slowest_edge([prediction(*first), prediction(*second)])
    assert edge.delay == 5e-6 and edge.stage == "s1" and not edge.rising
    with pytest.raises(ReadoutError, match="no ring"):
        slowest_edge([])


def test_a_log_with_the_transient_fallback_fails():
    fallback = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
                "Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(ReadoutError, match="did not converge"):
        converged(fallback, Path("macro.spice"))
    converged("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
              "Note: Source stepping completed\n", Path("macro.spice"))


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
def test_macro_deck_starts_with_en_low_and_probes_every_deselected_ring_net(selected):
    macro, ports, rings = structures(THREE)
    ring, span = rings[selected], window(WHOLE, SLOWEST)
    text = macro_deck(macro, ports, ring, every_net(macro), span, VDD, "header.spice", "cells.spice", "wave.txt")
    assert f"code {ring.code}" in text
    sources = deck_lines(text, "vsel")
    assert sources == {f"{bit}": f"vsel{bit} sel{bit} 0 {'{vdd}' if ring.code >> bit & 1 else 0}"
                       for bit in range(block.SEL_BITS)}
    assert f"ven en 0 pwl(0 0 {span.start:.6g} 0 {2 * span.start:.6g} {{vdd}})" in text
    assert f"tran {span.step:.12g} {span.stop:.12g} 0 {span.step:.12g}" in text
    assert f"wrdata wave.txt {' '.join(probes(macro, ring))}\n" in text
    assert f"cw_out out vgnd {1e-15 + OUT_LOAD:.6g}" in text

    # the operating point is the stopped macro's, the selected ring's nets included
    for name in rings:
        for net, level in rings[name].stopped.items():
            assert f".nodeset v(xm.{net})={level * VDD:g}" in text


# a deselected ring enabled from the start, simulated at every corner

PLANTED = Path(__file__).parent / "cases" / "readout" / "nor2_ring_on_the_active_high_enable.patch"
SMALL = ["mustick_cm_inv_1", "mustick_cm_nor2_1"]
READOUT_CELLS = ["mustick_cm_inv_1", "mustick_cm_nand2_1", "mustick_cm_nor2_1"]


def planted_block(tmp_path):
    copy = tmp_path / "copy"
    (copy / "mustick" / "macro").mkdir(parents=True)
    shutil.copy(ROOT / "mustick" / "macro" / "block.py", copy / "mustick" / "macro" / "block.py")
    applied = subprocess.run(["patch", "-p1", "--forward", "--fuzz=0", "--no-backup-if-mismatch", "-d", str(copy),
                              "-i", str(PLANTED)], stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    spec = importlib.util.spec_from_file_location("planted_block", copy / "mustick" / "macro" / "block.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module                 # dataclasses look their module up
    spec.loader.exec_module(module)
    return module


def small_loads(macro):
    return {net: 1e-15 for one in macro.instances for net in one.pins.values()}


def small_predictions(corner, macro, ports):
    return predictions(Library(ROOT / "views" / "lib" / f"mustick__{corner.name}.lib"), macro, ports, small_loads(macro))


def whole_at(corner, macro, ports, folder):
    """The whole-macro run of the small macro at a corner of the specification, 1 fF on every net."""
    header = folder / "header.spice"
    folder.mkdir(parents=True)
    header.write_text("\n".join(corner.header(f"readout test at {corner.name}") + [""]))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "build" / "extracted" / f"{cell}.spice").read_text() for cell in READOUT_CELLS))
    try:
        return run_whole(macro, ports, small_loads(macro), small_predictions(corner, macro, ports), corner.vdd,
                         spice.prepare_folder(folder), str(header), str(netlist))
    except ReadoutError as error:
        return error


def both_corners(tmp_path, macro, ports, name):
    corners = list(read_corners(ROOT / "signoff" / "mustick.limits.toml").values())
    assert [corner.name for corner in corners] == ["tt_025C_0v40", "ss_n40C_0v40"]
    with ThreadPoolExecutor(len(corners)) as pool:
        found = pool.map(lambda corner: whole_at(corner, macro, ports, tmp_path / f"{name}_{corner.name}"), corners)
        return dict(zip(corners, found))


def test_simulated_small_macro_holds_its_deselected_ring_at_every_corner(tmp_path):
    macro, ports = block.build(SMALL, CELLS), block.read_cells(SMALL, CELLS)
    for corner, found in both_corners(tmp_path, macro, ports, "good").items():
        assert not isinstance(found, ReadoutError), f"{corner.name}: {found}"
        ring, _, reading = found
        assert ring.name == "ring_cm_inv" and reading.error < 1 and reading.drift < 1, corner.name


def test_simulated_nor2_ring_enabled_from_the_start_fails_at_every_corner(tmp_path):
    planted = planted_block(tmp_path)
    macro, ports = planted.build(SMALL, CELLS), block.read_cells(SMALL, CELLS)
    deselected = next(one for one in macro.structures if one.name == "ring_cm_nor2")
    assert deselected.loop[0][0].pins["B"] == "en_2" and set(deselected.stopped.values()) == {0}
    for corner, found in both_corners(tmp_path, macro, ports, "planted").items():
        # the operating point has no stopped state to settle in, and the ring's nets leave their level
        assert isinstance(found, ReadoutError) and "did not converge" in str(found), corner.name
        predicted = small_predictions(corner, macro, ports)
        span = window(predicted["ring_cm_inv"].period, slowest_edge(list(predicted.values())))
        ring = next(one for one in macro.structures if one.name == "ring_cm_inv")
        reading = judge(tmp_path / f"planted_{corner.name}" / "macro.txt", macro, ring, span, corner.vdd)
        assert reading.drift > 10 and reading.net.startswith("ring_cm_nor2_n"), corner.name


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
