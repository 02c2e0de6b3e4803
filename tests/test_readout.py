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
from mustick.benches.readout import OUT_LOAD, ReadoutError, error_pct, frequency, given, readout_stages, settled
from mustick.benches.readout.__main__ import chosen as named_rings
from mustick.benches.readout.__main__ import duration, main, predictions, table
from mustick.benches.readout.delays import Delay, Tap, edge_delays, slowest, stage_delay, tap_phases
from mustick.benches.readout.lengths import main as lengths_main
from mustick.benches.readout.lengths import stretched
from mustick.benches.readout.path import PathReading, path_deck, path_reading
from mustick.benches.readout.path import probes as path_probes
from mustick.benches.readout.swing import distance_pct, swing_pct
from mustick.benches.readout.whole import (EDGES, Edge, Window, converged, drift_pct, judge, macro_deck, ports_line,
                                           probes, ring_nets, slowest_edge, window)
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
PATH_PERIODS = 14                 # the settling and counting periods and a spare one


def pn_inv_path():
    macro, ports, rings = structures(TWO)
    ring = rings["ring_pn_inv"]
    return ring, readout_stages(macro, ports, ring)


def path_wave(path, ring, stages, ratio=1.0, delay=0.0, out=None, nodes=None, names=None, points=500):
    """PATH_PERIODS of the tap at 1/PERIOD; each readout node inverts the one before it a delay later,
    and out runs at ratio times the tap's frequency unless given. nodes[net](time) replaces a node."""
    time = [k * PERIOD / points for k in range(PATH_PERIODS * points + 1)]
    waves = {}
    for k, (_, _, net) in enumerate(stages):
        shifted = sine([t - (k + 1) * delay for t in time], 1 / PERIOD)
        waves[net] = [VDD - value for value in shifted] if k % 2 == 0 else shifted
    if ratio != 1.0:
        waves["out"] = sine(time, ratio / PERIOD)
    if out is not None:
        waves["out"] = out(time)
    for net, wave in (nodes or {}).items():
        waves[net] = wave(time)
    columns = [time, waves["out"], sine(time, 1 / PERIOD), *(waves[net] for _, _, net in stages if net != "out")]
    return write_wave(path, names or ("time", *path_probes(ring, stages)), columns)


def reading_of(tmp_path, **options):
    ring, stages = pn_inv_path()
    return path_reading(path_wave(tmp_path / "wave.txt", ring, stages, **options), ring, stages, PERIOD, VDD)


@pytest.mark.parametrize("ratio, expected", [(1.0101, 1.01), (1 / 1.0101, 100 * (1 - 1 / 1.0101)),
                                             (1.0099, 0.99), (1 / 1.0099, 100 * (1 - 1 / 1.0099))])
def test_path_error_just_past_and_just_inside_one_percent(tmp_path, ratio, expected):
    error = reading_of(tmp_path, ratio=ratio).error
    assert error == pytest.approx(expected, abs=1e-4)
    assert (error > 1) == (expected > 1)


def test_path_error_of_a_stopped_out_and_a_stopped_tap(tmp_path):
    assert reading_of(tmp_path, out=lambda time: [VDD] * len(time)).error == 100
    ring, stages = pn_inv_path()
    path = path_wave(tmp_path / "tap.txt", ring, stages)
    rows = path.read_text().splitlines()
    rows[1:] = [" ".join([*row.split()[:2], "0", *row.split()[3:]]) for row in rows[1:]]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ReadoutError, match="did not oscillate"):
        path_reading(path, ring, stages, PERIOD, VDD)


def test_path_error_leaves_out_a_glitch_before_the_settling_period(tmp_path):
    def glitch(begin):
        def out(time):
            return [0.0 if begin * PERIOD < t < (begin + 0.05) * PERIOD else value
                    for t, value in zip(time, sine(time, 1 / PERIOD))]
        return out

    # counting starts at 8.01 periods
    assert reading_of(tmp_path, out=glitch(7.6)).error == pytest.approx(0, abs=1e-6)
    assert reading_of(tmp_path, out=glitch(8.6)).error > 1


@pytest.mark.parametrize("kind", ["missing", "header", "number", "time"])
def test_path_reading_of_an_unreadable_wave_fails(tmp_path, kind):
    ring, stages = pn_inv_path()
    path = path_wave(tmp_path / "wave.txt", ring, stages)
    assert path_reading(path, ring, stages, PERIOD, VDD).error == pytest.approx(0, abs=1e-6)
    garble(path, kind)
    with pytest.raises(ReadoutError):
        path_reading(path, ring, stages, PERIOD, VDD)


def test_path_reading_wants_the_selected_rings_tap_and_path(tmp_path):
    macro, ports, rings = structures(TWO)
    ring, stages = pn_inv_path()
    path = path_wave(tmp_path / "wave.txt", ring, stages)
    other = rings["ring_cm_nand2"]
    with pytest.raises(ReadoutError, match="header"):
        path_reading(path, other, readout_stages(macro, ports, other), PERIOD, VDD)


def test_path_reading_of_a_clean_path(tmp_path):
    reading = reading_of(tmp_path, delay=PERIOD / 50)
    assert reading.error == pytest.approx(0, abs=1e-6)
    assert reading.swing == pytest.approx(0, abs=1e-6)
    assert reading.tap.half_period == pytest.approx(PERIOD / 2, rel=1e-4)
    assert reading.slowest.delay == pytest.approx(PERIOD / 50, rel=1e-3)


@pytest.mark.parametrize("net", ["mux_ring_pn_inv", "mux_l4_0", "taper_4", "out"])
def test_path_reading_finds_a_short_swing_on_any_node(tmp_path, net):
    # the node swings 0.04 to 0.35992 V: 10.02% short of the high rail, 10% from the low one
    def short(time):
        return [0.04 + 0.7998 * value for value in sine(time, 1 / PERIOD)]

    reading = reading_of(tmp_path, nodes={net: short})
    assert reading.swing == pytest.approx(10.02) and reading.node == net


def test_path_reading_counts_the_swing_after_the_settling_period(tmp_path):
    # a node that starts stuck and swings in full from the counting window on
    def late(time):
        return [0.2 if t < 7.9 * PERIOD else value for t, value in zip(time, sine(time, 1 / PERIOD))]

    assert reading_of(tmp_path, nodes={"mux_l1_0": late}).swing == pytest.approx(0, abs=1e-6)


def test_the_tap_is_not_a_readout_node(tmp_path):
    ring, stages = pn_inv_path()
    assert ring.output not in [net for _, _, net in stages]
    assert path_probes(ring, stages) == ["v(out)", f"v({ring.output})", "v(mux_ring_pn_inv)", "v(mux_l3_1)", "v(mux_l4_0)",
                                         "v(taper_1)", "v(taper_4)"]


def pulses(rises, stop, width=PERIOD / 2, step=PERIOD / 1000):
    """High for a width from each rise, with linear edges of four steps centred on each time."""
    time = [k * step for k in range(int(stop / step) + 1)]

    def level(t):
        for at in rises:
            if at - 2 * step <= t < at + width + 2 * step:
                rise = min(1.0, (t - at + 2 * step) / (4 * step))
                fall = min(1.0, (at + width + 2 * step - t) / (4 * step))
                return VDD * min(rise, fall)
        return 0.0

    return time, [level(t) for t in time]


@pytest.mark.parametrize("spread, fails", [(0.0201, True), (0.0199, False)])
def test_a_tap_period_just_past_two_percent_from_the_mean_fails(spread, fails):
    # periods of 1, 1, 1 + s and 1: the long one lies 3s / (4 + s) from their mean
    share = 4 * spread / (3 - spread)
    rises = [k * PERIOD for k in range(1, 4)] + [(4 + share) * PERIOD, (5 + share) * PERIOD]
    time, values = pulses(rises, 6.5 * PERIOD)
    if fails:
        with pytest.raises(ReadoutError, match="not settled to one wave"):
            settled(time, values, VDD, 0, "ring_pn_nor2")
    else:
        settled(time, values, VDD, 0, "ring_pn_nor2")


@pytest.mark.parametrize("first, second", [(0.5, 1.0), (1.0, 0.5)])
def test_unequal_tap_periods_in_both_orders_fail(first, second):
    # waves that have not merged give short periods, before or after the full ones
    rises = [PERIOD]
    for gap in [first] * 3 + [second] * 3:
        rises.append(rises[-1] + gap * PERIOD)
    time, values = pulses(rises, rises[-1] + PERIOD, PERIOD / 4)
    with pytest.raises(ReadoutError, match="not settled"):
        settled(time, values, VDD, 0, "ring_pn_nor2")


def test_path_reading_of_a_ring_with_several_waves_fails(tmp_path):
    # three waves run round the ring until 10 periods, two into the counting window
    ring, stages = pn_inv_path()
    path = path_wave(tmp_path / "wave.txt", ring, stages)
    rows = path.read_text().splitlines()
    for k, row in enumerate(rows[1:], 1):
        words = row.split()
        moment = float(words[0])
        if moment < 10 * PERIOD:
            words[2] = f"{sine([moment], 3 / PERIOD)[0]:.12g}"
        rows[k] = " ".join(words)
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ReadoutError, match="not settled"):
        path_reading(path, ring, stages, PERIOD, VDD)


# the swing rule

@pytest.mark.parametrize("high, fails", [(0.8999, True), (0.9001, False)])
def test_a_node_just_short_of_ninety_percent(high, fails):
    distance = distance_pct([0.0, high * VDD, 0.0], VDD)
    assert distance == pytest.approx(100 * (1 - high)) and (distance > 10) == fails


@pytest.mark.parametrize("low, fails", [(0.1001, True), (0.0999, False)])
def test_a_node_just_past_ten_percent_at_its_low_end(low, fails):
    distance = distance_pct([VDD, low * VDD, VDD], VDD)
    assert distance == pytest.approx(100 * low) and (distance > 10) == fails


def test_a_node_takes_the_farther_of_its_two_rails():
    assert distance_pct([0.02, 0.37], VDD) == pytest.approx(7.5)
    assert distance_pct([0.03, 0.39], VDD) == pytest.approx(7.5)


def test_a_node_beyond_its_rails_is_at_them():
    assert distance_pct([-0.001, 0.401], VDD) == 0.0


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_among_nodes_beyond_their_rails_the_least_overshoot_is_named(first, second):
    waves = {first: [-0.002, 0.402], second: [-0.001, 0.4004]}        # -0.5% and -0.1% of VDD
    assert swing_pct(waves, VDD) == (0.0, second)


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_the_worst_node_in_both_orders(first, second):
    waves = {first: [0.0, 0.37], second: [0.02, 0.4]}       # 7.5 and 5
    assert swing_pct(waves, VDD) == (pytest.approx(7.5), first)
    waves = {first: [0.02, 0.4], second: [0.0, 0.37]}
    assert swing_pct(waves, VDD) == (pytest.approx(7.5), second)


@pytest.mark.parametrize("values", [[], [0.0, math.nan, 0.4], [0.0, math.inf]])
def test_an_empty_or_garbled_node_fails(values):
    with pytest.raises(ReadoutError):
        swing_pct({"a": [0.0, 0.4], "b": values}, VDD)


def test_no_node_fails():
    with pytest.raises(ReadoutError, match="no readout node"):
        swing_pct({}, VDD)


# stage delays

def edges(step, rises, falls, stop, high_first=False):
    """A sampled logic wave that rises and falls at the given times, with edges of one step."""
    time = [k * step for k in range(int(stop / step) + 1)]
    changes = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    values = []
    for t in time:
        level = int(high_first)
        for at, to in changes:
            if at <= t:
                level = to
        values.append(level * VDD)
    return time, values


def inverted(rises, falls, rise_delay, fall_delay):
    """An inverter's output: it falls after its input rises and rises after its input falls."""
    return [t + rise_delay for t in falls], [t + fall_delay for t in rises]


def test_delay_of_each_edge():
    step = 1e-9
    rises, falls = [k * 1e-6 for k in range(1, 9)], [k * 1e-6 + 0.5e-6 for k in range(1, 9)]
    time, before = edges(step, rises, falls, 9e-6)
    out_rises, out_falls = inverted(rises, falls, 30e-9, 70e-9)
    _, after = edges(step, out_rises, out_falls, 9e-6, high_first=True)
    rising, falling = stage_delay("s", time, before, after, VDD, 2e-6)
    assert rising.rising and rising.delay == pytest.approx(70e-9, abs=2 * step)
    assert not falling.rising and falling.delay == pytest.approx(30e-9, abs=2 * step)


def test_the_last_input_edge_has_no_bound_and_is_left_out():
    time = [k * 1e-9 for k in range(4001)]
    before = [VDD if 1e-6 <= t < 2e-6 or t >= 3e-6 else 0.0 for t in time]
    after = [0.0 if 1.01e-6 <= t < 2.01e-6 or t >= 3.01e-6 else VDD for t in time]
    assert edge_delays(time, before, after, VDD, 0, True) == [pytest.approx(10e-9, abs=2e-9)]


def test_an_output_that_misses_an_edge_has_no_delay():
    time = [k * 1e-9 for k in range(6001)]
    before = [VDD if (t % 1e-6) >= 0.5e-6 else 0.0 for t in time]
    after = [VDD - value if t < 3e-6 else 0.3 for t, value in zip(time, before)]
    found = stage_delay("s", time, before, after, VDD, 0)
    assert [one.delay for one in found] == [None, None]


def test_a_stage_whose_input_never_moves_is_left_out():
    time = [k * 1e-9 for k in range(2001)]
    assert stage_delay("s", time, [0.1] * len(time), [0.3] * len(time), VDD, 0) == []


@pytest.mark.parametrize("first, second", [(2e-6, 5e-6), (5e-6, 2e-6)])
def test_slowest_stage_in_both_orders(first, second):
    found = slowest([Delay("a", True, first), Delay("a", False, 1e-6), Delay("b", False, second)])
    assert found.delay == 5e-6 and found.stage == ("b" if second > first else "a")


def test_a_missed_edge_is_slower_than_any_delay():
    found = slowest([Delay("a", True, 1.0), Delay("b", False, None)])
    assert found.stage == "b" and found.delay is None
    with pytest.raises(ReadoutError, match="no readout stage"):
        slowest([])


def test_tap_phases_of_an_unequal_wave():
    time = [k * 1e-8 for k in range(1001)]
    values = [VDD if (t % 1e-6) < 0.3e-6 else 0.0 for t in time]
    tap = tap_phases(time, values, VDD, 0)
    assert tap.half_period == pytest.approx(0.5e-6, rel=1e-3)
    assert tap.high == pytest.approx(0.3e-6, rel=1e-2) and tap.low == pytest.approx(0.7e-6, rel=1e-2)
    with pytest.raises(ReadoutError, match="fewer than two periods"):
        tap_phases(time, values, VDD, 8.5e-6)


# the whole macro's wave

WHOLE = 1e-5                      # the selected ring's predicted period
SLOWEST = Edge(1e-6, "ring_pn_nand2_s03", True)


def chosen(selected="ring_cm_inv", cells=THREE):
    """The macro, the selected ring, its readout stages and the window."""
    macro, ports, rings = structures(cells)
    return macro, rings[selected], readout_stages(macro, ports, rings[selected]), window(WHOLE, SLOWEST)


def whole_wave(path, macro, ring, stages, span, tap=None, moves=None, nodes=None, names=None):
    """out, the selected tap and its readout nodes at 1/WHOLE in full swing, and every deselected
    ring net at its stopped level, moved towards the other rail by moves[net] = (from, share of VDD).
    nodes[net](time) replaces a readout node or out."""
    time = [k * WHOLE / 100 for k in range(int(span.stop / (WHOLE / 100)) + 2)]
    waves = {net: sine(time, 1 / WHOLE) for _, _, net in stages} | {net: wave(time) for net, wave in (nodes or {}).items()}
    columns = [time, waves["out"], tap(time) if tap else sine(time, 1 / WHOLE)]
    for net, level in ring_nets(macro, ring):
        start, share = (moves or {}).get(net, (math.inf, 0.0))
        towards = -1 if level else 1
        columns.append([level * VDD + (towards * share * VDD if t >= start else 0.0) for t in time])
    columns += [waves[net] for _, _, net in stages if net != "out"]
    return write_wave(path, names or ["time", *probes(macro, ring, stages)], columns)


def whole(tmp_path, selected="ring_cm_inv", **options):
    macro, ring, stages, span = chosen(selected)
    return judge(whole_wave(tmp_path / "macro.txt", macro, ring, stages, span, **options), macro, ring, stages, span, VDD)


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
    macro, ring, stages, span = chosen()
    path = whole_wave(tmp_path / "macro.txt", macro, ring, stages, span)
    rows = path.read_text().splitlines()
    rows[1:] = [" ".join([row.split()[0], "0.4", *row.split()[2:]]) for row in rows[1:]]
    path.write_text("\n".join(rows) + "\n")
    assert judge(path, macro, ring, stages, span, VDD).error == 100


def test_a_deselected_ring_whose_first_stage_moves_fails(tmp_path):
    macro, _, _, span = chosen()
    first = next(one for one in macro.structures if one.name == "ring_pn_inv").loop[0][0].pins["Y"]
    reading = whole(tmp_path, moves={first: (2 * span.start + SLOWEST.delay, 0.5)})
    assert reading.drift == pytest.approx(50) and reading.net == first


def test_a_deselected_ring_enabled_from_the_start_at_its_switching_point_fails(tmp_path):
    # every net sits at mid-supply from the first time point and never moves from there
    macro, _, _, _ = chosen()
    moves = {net: (0.0, 0.5) for net in next(one for one in macro.structures if one.name == "ring_cm_nand2").stopped}
    reading = whole(tmp_path, moves=moves)
    assert reading.drift == pytest.approx(50) and reading.net.startswith("ring_cm_nand2_n")


@pytest.mark.parametrize("share, fails", [(0.1001, True), (0.0999, False)])
def test_a_ring_net_just_past_ten_percent(tmp_path, share, fails):
    reading = whole(tmp_path, moves={"ring_cm_nand2_n05": (3 * WHOLE, share)})
    assert reading.drift == pytest.approx(100 * share) and (reading.drift > 10) == fails


def test_only_ring_nets_and_the_selected_path_are_probed():
    # an inner node of a series stack has no stopped level, so nothing inside a cell is probed
    macro, ring, stages, _ = chosen()
    rings = {one.name: one for one in macro.structures}
    names = probes(macro, ring, stages)
    deselected = [f"v(xm.{name}_n{k:02d})" for name in ("ring_pn_inv", "ring_cm_nand2") for k in range(block.LEAST_RING_STAGES)]
    assert names[:2] == ["v(out)", f"v(xm.{ring.output})"] and ring.output == f"ring_cm_inv_n{block.ring_stages('mustick_cm_inv_1') - 1}"
    assert names[2:2 + len(deselected)] == deselected
    assert names[2 + len(deselected):] == [f"v(xm.{net})" for _, _, net in stages[:-1]]
    assert [net for _, _, net in stages][-3:] == ["taper_1", "taper_4", "out"]
    assert dict(ring_nets(macro, ring)) == rings["ring_pn_inv"].stopped | rings["ring_cm_nand2"].stopped


@pytest.mark.parametrize("high, fails", [(0.8999, True), (0.9001, False)])
def test_a_selected_path_node_just_short_of_ninety_percent(tmp_path, high, fails):
    _, _, stages, _ = chosen()
    net = stages[1][2]

    def short(time):
        return [high * value for value in sine(time, 1 / WHOLE)]

    reading = whole(tmp_path, nodes={net: short})
    assert reading.swing == pytest.approx(100 * (1 - high)) and reading.node == net and (reading.swing > 10) == fails


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_worst_selected_path_node_in_both_orders(tmp_path, first, second):
    _, _, stages, _ = chosen()
    nets = [stages[first][2], stages[second][2]]
    waves = {nets[0]: lambda time: [0.03 * VDD + 0.97 * value for value in sine(time, 1 / WHOLE)],
             nets[1]: lambda time: [0.92 * value for value in sine(time, 1 / WHOLE)]}
    reading = whole(tmp_path, nodes=waves)
    assert reading.swing == pytest.approx(8) and reading.node == nets[1]


@pytest.mark.parametrize("moves, expected, net", [
    ({"ring_pn_inv_n03": (0.0, 0.07), "ring_cm_nand2_n08": (0.0, 0.03)}, 7.0, "ring_pn_inv_n03"),
    ({"ring_pn_inv_n03": (0.0, 0.03), "ring_cm_nand2_n08": (0.0, 0.09)}, 9.0, "ring_cm_nand2_n08"),
])
def test_greatest_deselected_drift_in_both_orders(tmp_path, moves, expected, net):
    reading = whole(tmp_path, moves=moves)
    assert reading.drift == pytest.approx(expected) and reading.net == net


def test_a_wave_missing_one_rings_nets_fails(tmp_path):
    macro, ring, stages, span = chosen()
    path = whole_wave(tmp_path / "macro.txt", macro, ring, stages, span)
    keep = [k for k, name in enumerate(path.read_text().splitlines()[0].split()) if "ring_cm_nand2" not in name]
    path.write_text("\n".join(" ".join(row.split()[k] for k in keep) for row in path.read_text().splitlines()) + "\n")
    with pytest.raises(ReadoutError, match="header"):
        judge(path, macro, ring, stages, span, VDD)


@pytest.mark.parametrize("kind", ["missing", "header", "number", "time"])
def test_an_unreadable_whole_wave_fails(tmp_path, kind):
    macro, ring, stages, span = chosen()
    path = whole_wave(tmp_path / "macro.txt", macro, ring, stages, span)
    garble(path, kind)
    with pytest.raises(ReadoutError):
        judge(path, macro, ring, stages, span, VDD)


def test_a_wave_that_ends_before_the_window_fails(tmp_path):
    macro, ring, stages, span = chosen()
    path = whole_wave(tmp_path / "macro.txt", macro, ring, stages, span)
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[:-3]) + "\n")
    with pytest.raises(ReadoutError, match="before the window"):
        judge(path, macro, ring, stages, span, VDD)


def test_a_wave_that_ends_at_the_window_in_nine_digits_passes(tmp_path):
    # wrdata writes its times in nine digits, so the last one may fall a few parts in 1e9 short
    macro, ring, stages, _ = chosen()
    span = window(WHOLE, Edge(3.326666683e-5, "a", True))
    path = whole_wave(tmp_path / "macro.txt", macro, ring, stages, span)
    rows = path.read_text().splitlines()
    end = float(f"{span.stop:.8e}")
    kept = [row for row in rows[1:] if float(row.split()[0]) < end]
    path.write_text("\n".join([rows[0], *kept, " ".join([f"{end:.8e}", *kept[-1].split()[1:]])]) + "\n")
    assert end < span.stop * (1 - 4e-9)
    assert judge(path, macro, ring, stages, span, VDD).drift == pytest.approx(0, abs=1e-9)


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
    readout = readout_stages(macro, ports, ring)
    text = path_deck(macro, ports, ring, every_net(macro), PERIOD, VDD, "header.spice", "cells.spice", "wave.txt", readout)
    instances = deck_lines(text, "x")
    stages = {stage.name for stage, _ in ring.loop}
    path = readout_path(macro, "mux_ring_pn_inv")
    assert len(stages) == block.LEAST_RING_STAGES and stages <= set(instances)
    assert path == ["mux_ring_pn_inv", "mux_l3_1", "mux_l4_0", "taper_1", "taper_4", "taper_16"]
    assert readout == [("mux_ring_pn_inv", "ring_pn_inv_n10", "mux_ring_pn_inv"), ("mux_l3_1", "mux_ring_pn_inv", "mux_l3_1"),
                       ("mux_l4_0", "mux_l3_1", "mux_l4_0"), ("taper_1", "mux_l4_0", "taper_1"),
                       ("taper_4", "taper_1", "taper_4"), ("taper_16", "taper_4", "out")]
    assert set(instances) == stages | set(path)
    assert not [name for name in instances if name.startswith(("ring_cm_nand2", "chain_", "bank_"))]

    # the enable steps up after the operating point; every other input is held at its code's level
    enable = ring.loop[0][0].pins["B"]
    sources = deck_lines(text, "v_")
    assert sources[enable] == f"v_{enable} {enable} 0 pwl(0 0 1e-07 0 2e-07 {{vdd}})"
    held = {"read_0": "{vdd}", "mux_ring_cm_nand2": "{vdd}", "mux_l3_0": "0"}
    assert {name: line for name, line in sources.items() if name != enable} == {
        name: f"v_{name} {name} 0 {level}" for name, level in held.items()}

    # routed loads, with 100 fF more on out
    loads = deck_lines(text, "cw_")
    assert OUT_LOAD == 100e-15 and loads["out"] == f"cw_out out 0 {1e-15 + OUT_LOAD:.6g}"
    assert loads["taper_4"] == "cw_taper_4 taper_4 0 1e-15"
    assert set(loads) == {f"ring_pn_inv_n{k:02d}" for k in range(block.LEAST_RING_STAGES)} | {
        "mux_ring_pn_inv", "mux_l3_1", "mux_l4_0", "taper_1", "taper_4", "out"}
    assert ("wrdata wave.txt v(out) v(ring_pn_inv_n10) v(mux_ring_pn_inv) v(mux_l3_1) v(mux_l4_0) v(taper_1) "
            "v(taper_4)\n") in text


def test_path_deck_fails_when_the_tap_cannot_reach_out():
    macro, ports, rings = structures(TWO)
    broken = copy.deepcopy(macro)
    leaf = next(one for one in broken.logic if one.name == "mux_ring_pn_inv")
    assert leaf.pins["B"] == "read_0"
    leaf.pins["B"] = "read_1"             # low while code 0 is selected
    ring = next(one for one in broken.structures if one.name == "ring_pn_inv")
    with pytest.raises(ReadoutError, match="does not let its tap reach out"):
        path_deck(broken, ports, ring, every_net(broken), PERIOD, VDD, "header.spice", "cells.spice", "wave.txt", [])


def test_readout_stages_end_at_out_for_every_ring():
    macro, ports, rings = structures(THREE)
    for ring in rings.values():
        stages = readout_stages(macro, ports, ring)
        assert stages[0][1] == ring.output and stages[-1][2] == "out"
        assert all(before[2] == after[1] for before, after in zip(stages, stages[1:]))


def test_a_tap_that_feeds_two_moving_gates_fails():
    macro, ports, rings = structures(TWO)
    forked = copy.deepcopy(macro)
    ring = next(one for one in forked.structures if one.name == "ring_pn_inv")
    forked.logic.append(block.Instance("spare", block.INV, {"A": ring.output, "Y": "spare_y"}))
    with pytest.raises(ReadoutError, match="2 gates"):
        readout_stages(forked, ports, ring)


def test_a_tap_that_reaches_no_gate_fails():
    macro, ports, rings = structures(TWO)
    broken = copy.deepcopy(macro)
    leaf = next(one for one in broken.logic if one.name == "mux_ring_pn_inv")
    leaf.pins["B"] = "read_1"
    ring = next(one for one in broken.structures if one.name == "ring_pn_inv")
    with pytest.raises(ReadoutError, match="0 gates"):
        readout_stages(broken, ports, ring)


@pytest.mark.parametrize("line", ["* nothing", ".subckt other a b", ".subckt mustick_macro"])
def test_a_subcircuit_that_does_not_open_with_the_macro_fails(line):
    with pytest.raises(ReadoutError, match="opens with"):
        ports_line([line, ".ends"])


def test_a_macro_port_with_no_level_fails(monkeypatch):
    macro, ports, rings = structures(THREE)
    ring = rings["ring_cm_inv"]
    stages = readout_stages(macro, ports, ring)
    real = views.spice_subckt

    def extra(*args):
        lines = real(*args).splitlines()
        lines[0] = lines[0].replace(" out ", " test_mode out ")
        return "\n".join(lines) + "\n"

    monkeypatch.setattr(views, "spice_subckt", extra)
    with pytest.raises(ReadoutError, match="test_mode"):
        macro_deck(macro, ports, ring, every_net(macro), window(WHOLE, SLOWEST), VDD, "h", "c", "w", stages)


def test_read_en_is_high_while_the_ring_is_read():
    macro, ports, rings = structures(THREE)
    assert given(rings["ring_cm_inv"], 1)["read_en"] == 1 and given(rings["ring_cm_inv"], 0)["read_en"] == 1


@pytest.mark.parametrize("selected", ["ring_pn_inv", "ring_cm_inv", "ring_cm_nand2"])
def test_macro_deck_starts_with_en_low_and_probes_every_deselected_ring_net(selected):
    macro, ports, rings = structures(THREE)
    ring, span = rings[selected], window(WHOLE, SLOWEST)
    stages = readout_stages(macro, ports, ring)
    text = macro_deck(macro, ports, ring, every_net(macro), span, VDD, "header.spice", "cells.spice", "wave.txt", stages)
    assert f"code {ring.code}" in text
    sources = deck_lines(text, "vsel")
    assert sources == {f"{bit}": f"vsel{bit} sel{bit} 0 {'{vdd}' if ring.code >> bit & 1 else 0}"
                       for bit in range(block.SEL_BITS)}
    assert f"ven en 0 pwl(0 0 {span.start:.6g} 0 {2 * span.start:.6g} {{vdd}})" in text
    assert f"tran {span.step:.12g} {span.stop:.12g} 0 {span.step:.12g}" in text
    assert f"wrdata wave.txt {' '.join(probes(macro, ring, stages))}\n" in text
    pins = views.spice_subckt(macro, ports).splitlines()[0].split()[2:]
    assert f"xm {' '.join('0' if pin == 'vgnd' else pin for pin in pins)} {block.TOP}" in text
    assert f"cw_out out vgnd {1e-15 + OUT_LOAD:.6g}" in text

    # the operating point is the stopped macro's, the selected ring's nets included
    for name in rings:
        for net, level in rings[name].stopped.items():
            assert f".nodeset v(xm.{net})={level * VDD:g}" in text


# a deselected ring enabled from the start, simulated at every corner

PLANTED = Path(__file__).parent / "cases" / "readout" / "nor2_ring_on_the_active_high_enable.patch"
SMALL = ["mustick_cm_inv_1", "mustick_cm_nor2_1"]
READOUT_CELLS = list(block.READOUT)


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


def test_simulated_small_macro_holds_its_deselected_ring_at_every_corner(tmp_path, monkeypatch):
    # both rings at the least length, so the cm_inv ring is the faster one
    monkeypatch.setattr(block, "RING_STAGES", {})
    macro, ports = block.build(SMALL, CELLS), block.read_cells(SMALL, CELLS)
    for corner, found in both_corners(tmp_path, macro, ports, "good").items():
        assert not isinstance(found, ReadoutError), f"{corner.name}: {found}"
        ring, _, reading = found
        assert ring.name == "ring_cm_inv" and reading.error < 1 and reading.drift < 1, corner.name
        assert reading.swing < 10 and reading.node in {net for _, _, net in readout_stages(macro, ports, ring)}, corner.name


def test_simulated_nor2_ring_enabled_from_the_start_fails_at_every_corner(tmp_path, monkeypatch):
    planted = planted_block(tmp_path)
    monkeypatch.setattr(planted, "RING_STAGES", {})
    macro, ports = planted.build(SMALL, CELLS), block.read_cells(SMALL, CELLS)
    deselected = next(one for one in macro.structures if one.name == "ring_cm_nor2")
    assert deselected.loop[0][0].pins["B"] == "en_2" and set(deselected.stopped.values()) == {0}
    for corner, found in both_corners(tmp_path, macro, ports, "planted").items():
        # Whether or not the operating point converges, the ring has no stopped state, and its nets
        # leave their level. A failed operating point still leaves a wave to judge.
        if isinstance(found, ReadoutError):
            assert "did not converge" in str(found), corner.name
            predicted = small_predictions(corner, macro, ports)
            span = window(predicted["ring_cm_inv"].period, slowest_edge(list(predicted.values())))
            ring = next(one for one in macro.structures if one.name == "ring_cm_inv")
            stages = readout_stages(macro, ports, ring)
            reading = judge(tmp_path / f"planted_{corner.name}" / "macro.txt", macro, ring, stages, span, corner.vdd)
        else:
            _, _, reading = found
        assert reading.drift > 10 and reading.net.startswith("ring_cm_nor2_n"), corner.name


# longer rings

def test_a_longer_ring_takes_the_routed_tap_and_the_least_stage_load(monkeypatch):
    routed = block.build(TWO, CELLS)
    loads = {net: 2e-15 for one in routed.instances for net in one.pins.values()}
    ring = next(one for one in routed.structures if one.name == "ring_pn_inv")
    loads[ring.output] = 9e-15
    loads["ring_pn_inv_n03"] = 0.5e-15
    loads["ring_pn_inv_n07"] = 3e-15
    monkeypatch.setattr(block, "RING_STAGES", {"mustick_pn_inv_1": block.LEAST_RING_STAGES + 4})
    longer = block.build(TWO, CELLS)
    found = stretched(loads, routed, longer)
    tap = next(one for one in longer.structures if one.name == "ring_pn_inv").output
    assert tap != ring.output and found[tap] == 9e-15
    # the routed tap's name is an ordinary stage net of the longer ring
    added = [f"ring_pn_inv_n{k:02d}" for k in range(block.LEAST_RING_STAGES - 1, block.LEAST_RING_STAGES + 3)]
    assert added[0] == ring.output and [found[net] for net in added] == [0.5e-15] * 4
    assert found["ring_pn_inv_n07"] == 3e-15 and found["mux_ring_pn_inv"] == loads["mux_ring_pn_inv"]


@pytest.mark.parametrize("least", ["10", "9"])
def test_a_length_search_from_an_even_or_short_ring_is_refused(least):
    with pytest.raises(SystemExit):
        lengths_main(["--ring", "ring_pn_inv", "--least", least, "mustick_pn_inv_1"])


def test_a_length_search_outside_signoff_fails(monkeypatch, tmp_path, capsys):
    signoff(monkeypatch, tmp_path, "HEADER")
    assert lengths_main(["--ring", "ring_pn_inv", "--cells", str(CELLS), "mustick_pn_inv_1"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# the run folder's table

def test_duration_picks_its_unit():
    assert [duration(value) for value in (2.5e-3, 1.85e-6, 96e-9, None)] == ["2.5 ms", "1.85 us", "96 ns", "no edge"]


def test_table_has_a_row_for_each_ring():
    one = PathReading(0.01, 4.2, "mux_l1_0", Tap(1.85e-6, 1.2e-6, 2.5e-6), Delay("mux_ring_cm_inv", True, 0.96e-6))
    missed = PathReading(100.0, 35.0, "mux_l1_0", Tap(10e-6, 10e-6, 10e-6), Delay("mux_l1_0", False, None))
    whole = type("Whole", (), {"error": 0.02, "swing": 5.0, "node": "out"})()
    text = table("tt_025C_0v40", {"ring_cm_inv": one, "ring_pn_inv": missed}, "ring_cm_inv", whole)
    rows = [line for line in text.splitlines() if line.startswith("| ring_")]
    assert text.splitlines()[0].startswith("<!-- Generated by")
    assert rows == ["| ring_cm_inv | 1.85 us | mux_ring_cm_inv | 960 ns (rising input) | 4.2% of VDD (mux_l1_0) | 0.01% |",
                    "| ring_pn_inv | 10 us | mux_l1_0 | no edge (falling input) | 35% of VDD (mux_l1_0) | 100% |"]
    assert "ring_cm_inv selected reads 0.02% at out" in text


def test_table_of_named_rings_has_no_whole_macro_line():
    one = PathReading(0.01, 4.2, "mux_l1_0", Tap(1.85e-6, 1.2e-6, 2.5e-6), Delay("mux_ring_cm_inv", True, 0.96e-6))
    text = table("ss_n40C_0v40", {"ring_cm_inv": one})
    assert "| ring_cm_inv | 1.85 us |" in text and "whole-macro" not in text and text.endswith("|\n")


# the rings run

@pytest.mark.parametrize("named", [["ring_cm_nand2", "ring_pn_inv"], ["ring_pn_inv", "ring_cm_nand2"]])
def test_named_rings_run_in_the_macros_order(named):
    macro = block.build(THREE, CELLS)
    assert [one.name for one in named_rings(macro, named)] == ["ring_pn_inv", "ring_cm_nand2"]
    assert [one.name for one in named_rings(macro, None)] == ["ring_pn_inv", "ring_cm_inv", "ring_cm_nand2"]


def test_an_unknown_ring_fails():
    with pytest.raises(block.BlockError, match="the macro has no ring ring_nokit"):
        named_rings(block.build(THREE, CELLS), ["ring_cm_inv", "ring_nokit"])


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


def test_main_with_an_unknown_ring_fails(monkeypatch, tmp_path, capsys):
    signoff(monkeypatch, tmp_path)
    spef = tmp_path / "block.spef"
    spef.write_text("*SPEF \"IEEE 1481-1998\"\n")
    code = main(["--ring", "ring_cm_invx", "--spef", str(spef), "--cells", str(CELLS), "mustick_cm_inv_1"])
    captured = capsys.readouterr()
    assert code == 1 and "ring_cm_invx" in captured.err and "readout_" not in captured.out


@pytest.mark.parametrize("missing", ["DIR", "CORNER", "VDD", "HEADER", "NETLIST"])
def test_main_outside_signoff_fails(monkeypatch, tmp_path, capsys, missing):
    signoff(monkeypatch, tmp_path, missing)
    assert main(["--lib-dir", str(tmp_path), "--cells", str(CELLS), "mustick_cm_inv_1"]) == 2
    assert f"SIGNOFF_{missing}" in capsys.readouterr().err
