import json
import math
import re
from pathlib import Path

import pytest

from mustick import spice
from mustick.characterise import compare, corners, decks, grid, measure
from mustick.characterise.corners import Corner, CornerError
from mustick.characterise.decks import Arc, Cell, DeckError
from mustick.characterise.grid import GridError
from mustick.characterise.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "characterise"
TT = Corner("tt_025C_0v40", "tt", 0.4, 25.0)
INVERTING = Arc("A", "Y", "negative_unate")


# one grid point of a resistor-and-switch inverter against its closed form

RC = {"r": 1e6, "ron": 1e5, "cint": 2e-15, "cgate": 1e-15}


def rc_hand(load, vdd):
    """Delays, slews and energies of the switch inverter, with the switch at the input's 50%."""
    c = RC["cint"] + load
    vol = vdd * RC["ron"] / (RC["r"] + RC["ron"])
    tau_rise = RC["r"] * c
    tau_fall = RC["r"] * RC["ron"] / (RC["r"] + RC["ron"]) * c
    delay_rise = tau_rise * math.log((vdd - vol) / (vdd / 2))
    delay_fall = tau_fall * math.log((vdd - vol) / (vdd / 2 - vol))
    slew_rise = tau_rise * math.log(4)
    slew_fall = tau_fall * math.log((0.8 * vdd - vol) / (0.2 * vdd - vol))

    # rise: once the switch opens the supply charges both capacitors from vol, and the high
    # state draws nothing; the load's C VDD^2 is taken off
    static = vdd * (vdd - vol) / RC["r"]
    rise = vdd * (vdd - vol) * c - load * vdd ** 2
    # fall: from the switch on, the pull-up current only grows towards the static one
    fall = -static * tau_fall
    return {"delay": {"rise": delay_rise, "fall": delay_fall}, "slew": {"rise": slew_rise, "fall": slew_fall},
            "energy": {"rise": rise, "fall": fall}}


@pytest.fixture(scope="module")
def rc_point(tmp_path_factory):
    """One table point of the fixture, characterised, and its closed form."""
    folder = spice.prepare_folder(tmp_path_factory.mktemp("rc") / "worker0")
    cell = Cell("rc_inv", ("A",), ("Y",), (INVERTING,), CASES / "rc_inv.spice")
    decks.check_ports(cell)
    static = spice.parse_measures(spice.run_deck(decks.write_static(cell, TT, folder)), decks.static_names(cell))

    slew, load = 1e-10, 4e-15
    points = decks.table_points([slew], [load], static["cnode0"], TT.vdd, INVERTING, static["iup0"], static["idown0"])
    deck = decks.write_table(cell, TT, INVERTING, points, folder)
    measures = spice.parse_measures(spice.run_deck(deck), decks.table_names([slew], [load]))
    p = points[0][0]
    own = {name: measures[f"{name}_0_0"] for name in decks.TABLE_MEASURES}
    result = measure.figures(own, vdd=TT.vdd, load=load, second_start=p.second_start, end=p.end, first_rises=False,
                             steps=p.edge_steps, start=p.start)
    return result, rc_hand(load, TT.vdd)


@pytest.mark.parametrize("kind, edge", [(k, e) for k in ("delay", "slew", "energy") for e in ("rise", "fall")])
def test_rc_fixture_against_hand_calculation(rc_point, kind, edge):
    result, hand = rc_point
    assert getattr(result, kind)[edge] == pytest.approx(hand[kind][edge], rel=0.02)


def test_rc_fixture_input_capacitance(rc_point):
    result, hand = rc_point
    assert result.input_capacitance["rise"] == pytest.approx(RC["cgate"], rel=0.02)
    assert result.input_capacitance["fall"] == pytest.approx(RC["cgate"], rel=0.02)

    # the two edges differ by far more than the tolerance, and their energies in sign, so a
    # swapped edge shows
    assert hand["delay"]["rise"] > 4 * hand["delay"]["fall"]
    assert hand["energy"]["rise"] > 0 > hand["energy"]["fall"]


# figures of one point

def good_measures():
    return {"delay1": 1e-7, "slew1": 2e-7, "delay2": 5e-7, "slew2": 8e-7, "input1": 1.9e-6, "input2": 11.5e-6,
            "cross1": 2e-6, "cross2": 12e-6,
            "q1": -4e-15, "q2": -3e-15, "qin1": -4e-16, "qin2": 4e-16, "ilead": -1e-13, "isecond": -1e-9,
            "iend": -1e-13, "ymid1": 0.01, "yend1": 0.01, "ymid2": 0.4, "yend2": 0.4}


def figures(m, steps=(1e-8, 1e-8)):
    return measure.figures(m, vdd=0.4, load=1e-15, second_start=10e-6, end=30e-6, first_rises=False, steps=steps,
                           where="here", start=1e-6)


def test_energy_by_definition():
    m = good_measures()
    result = figures(m)

    fall = 0.4 * 4e-15 - 0.4e-13 * 0.9e-6 - 0.4e-9 * 8.1e-6
    rise = 0.4 * 3e-15 - 0.4e-9 * 1.5e-6 - 0.4e-13 * 18.5e-6 - 1e-15 * 0.16
    assert result.energy["fall"] == pytest.approx(fall)
    assert result.energy["rise"] == pytest.approx(rise)
    assert result.delay == {"fall": 1e-7, "rise": 5e-7}
    assert result.input_capacitance == {"rise": pytest.approx(1e-15), "fall": pytest.approx(1e-15)}


@pytest.mark.parametrize("change, message", [
    ({"yend1": 0.01 + 0.0009}, "not settled in window 1"),
    ({"ymid2": 0.4 - 0.0009}, "not settled in window 2"),
    ({"cross2": 9.9e-6}, "outside their windows"),
    ({"cross1": 10.1e-6}, "outside their windows"),
    ({"input2": 30.1e-6}, "input crossings"),
    ({"input1": 0.99e-6}, "input crossings"),
    ({"cross1": 0.99e-6}, "outside their windows"),
    ({"slew2": 0.0}, "slew2"),
    ({"qin2": -1e-18}, "fall capacitance"),
    ({"iend": -1.3e-12}, "static current"),
])
def test_point_just_past_each_limit_fails(change, message):
    with pytest.raises(MeasureError, match=message):
        figures(good_measures() | change)


def test_point_within_limits_passes():
    m = good_measures() | {"yend1": 0.01 + 0.0007, "iend": -1.2e-12}
    figures(m)


# slew1 2e-7 s and slew2 8e-7 s span whole edges of 3.33e-7 and 1.33e-6 s
@pytest.mark.parametrize("steps, message", [
    ((2e-7 / 0.6 / 20 * 1.001, 1e-8), "slew1"), ((1e-8, 8e-7 / 0.6 / 20 * 1.001), "slew2"),
    ((2e-7 / 0.6 / 20 * 0.999, 8e-7 / 0.6 / 20 * 0.999), None)])
def test_a_step_just_past_and_just_inside_a_twentieth_of_each_edge(steps, message):
    if message:
        with pytest.raises(MeasureError, match=f"{message} of .* fewer than 20"):
            figures(good_measures(), steps)
    else:
        figures(good_measures(), steps)


def test_a_missing_edge_step_fails():
    with pytest.raises(ValueError):
        figures(good_measures(), (1e-8,))


def test_missing_measure_fails():
    m = good_measures()
    del m["q2"]
    with pytest.raises(MeasureError, match="missing measures q2"):
        figures(m)


# grid

@pytest.mark.parametrize("rise_first", [False, True])
def test_slew_grid_holds_unequal_slews_in_either_order(rise_first):
    rise, fall = [2e-4, 1.5e-3], [4e-5, 2.5e-4]
    measured = {"cell rise": rise, "cell fall": fall} if rise_first else {"cell fall": fall[::-1], "cell rise": rise[::-1]}

    slews = grid.slew_grid(measured)

    assert slews[0] == pytest.approx(2e-5) and slews[-1] == pytest.approx(3e-3)
    assert len(slews) == grid.POINTS and slews == sorted(slews)


@pytest.mark.parametrize("measured, message", [
    ({}, "no measured slews"),
    ({"cell rise": []}, "no measured slews"),
    ({"cell rise": [1e-6, 0.0]}, "not a positive number"),
    ({"cell rise": [1e-6, float("nan")]}, "not a positive number"),
])
def test_slew_grid_refuses_bad_input(measured, message):
    with pytest.raises(GridError, match=message):
        grid.slew_grid(measured)


def test_log_points_refuses_reversed_or_equal_ends():
    with pytest.raises(GridError):
        grid.log_points(1e-6, 1e-6)
    with pytest.raises(GridError):
        grid.log_points(2e-6, 1e-6)


def test_load_grid_scales_with_drive():
    assert grid.load_grid(1)[-1] == pytest.approx(20e-15)
    assert grid.load_grid(4)[0] == grid.load_grid(1)[0] == pytest.approx(0.5e-15)


def test_load_grid_of_the_drivers():
    assert (grid.load_grid(4)[0], grid.load_grid(4)[-1]) == (pytest.approx(0.5e-15), pytest.approx(80e-15))
    assert (grid.load_grid(16)[0], grid.load_grid(16)[-1]) == (pytest.approx(0.5e-15), pytest.approx(150e-15))


def test_load_grid_cap_bites_just_past_its_drive():
    assert grid.load_grid(7.5)[-1] == pytest.approx(150e-15)
    assert grid.load_grid(7.4)[-1] == pytest.approx(148e-15)
    assert grid.load_grid(7.6)[-1] == pytest.approx(150e-15)
    assert grid.load_grid(7.6)[0] == pytest.approx(0.5e-15)


@pytest.mark.parametrize("drive", [0, -1, float("nan")])
def test_load_grid_refuses_a_drive_that_is_not_positive(drive):
    with pytest.raises(GridError, match="must be positive"):
        grid.load_grid(drive)


def characterised_root(tmp_path, drive_line):
    """A tree with one inverter's cell.toml, extracted netlist and LEF, as load_cell reads them."""
    folder = tmp_path / "cells" / "cm_inv"
    folder.mkdir(parents=True)
    source = (Path(__file__).parents[1] / "cells" / "mustick_cm_inv_1" / "cell.toml").read_text()
    (folder / "cell.toml").write_text(source.replace('name = "mustick_cm_inv_1"', 'name = "cm_inv"' + drive_line))
    for kind, text in (("extracted", (CASES / "cm_inv.spice").read_text()), ("lef", "  SIZE 1.38 BY 2.72 ;\n")):
        (tmp_path / "build" / kind).mkdir(parents=True)
        (tmp_path / "build" / kind / f"cm_inv.{'spice' if kind == 'extracted' else 'lef'}").write_text(text)
    return tmp_path


@pytest.mark.parametrize("drive_line, drive", [("", 1.0), ("\ndrive = 4", 4.0), ("\ndrive = 16", 16.0)])
def test_load_cell_reads_the_drive(tmp_path, drive_line, drive):
    from mustick.characterise.__main__ import load_cell
    cell, area = load_cell("cm_inv", characterised_root(tmp_path, drive_line))
    assert cell.drive == drive and area == pytest.approx(3.7536)


@pytest.mark.parametrize("drive_line", ["\ndrive = 0", "\ndrive = -4", '\ndrive = "sixteen"'])
def test_load_cell_refuses_a_bad_drive(tmp_path, drive_line):
    from mustick.cell import CellError
    from mustick.characterise.__main__ import load_cell
    root = characterised_root(tmp_path, drive_line)
    with pytest.raises(CellError, match="drive must be a positive number") as error:
        load_cell("cm_inv", root)
    assert str(root / "cells" / "cm_inv" / "cell.toml") in str(error.value)


# decks

def nand(when):
    return Cell("nand", ("A", "B"), ("Y",), (Arc("A", "Y", "negative_unate", when),), CASES / "rc_inv.spice")


def test_side_levels():
    assert decks.side_levels(nand("B"), nand("B").arcs[0]) == {"B": True}
    assert decks.side_levels(nand("!B"), nand("!B").arcs[0]) == {"B": False}
    for when in ("", "C", "A&B", "B&!B&B", "B|C"):
        with pytest.raises(DeckError):
            decks.side_levels(nand(when), nand(when).arcs[0])


def test_ports_of_the_netlist(tmp_path):
    cell = Cell("rc_inv", ("A",), ("Y",), (INVERTING,), CASES / "rc_inv.spice")
    decks.check_ports(cell)

    swapped = tmp_path / "swapped.spice"
    swapped.write_text((CASES / "rc_inv.spice").read_text().replace("VPB VPWR Y", "VPWR VPB Y"))
    with pytest.raises(DeckError, match="expected A VGND VNB VPB VPWR Y"):
        decks.check_ports(Cell("rc_inv", ("A",), ("Y",), (INVERTING,), swapped))
    with pytest.raises(DeckError, match="no extracted netlist"):
        decks.check_ports(Cell("rc_inv", ("A",), ("Y",), (INVERTING,), tmp_path / "none.spice"))


# corners

def test_corners_of_the_limits_file():
    found = corners.read()
    assert found["ss_n40C_0v40"] == Corner("ss_n40C_0v40", "ss", 0.4, -40.0)
    assert set(found) == {"tt_025C_0v40", "ss_n40C_0v40"}


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "a"\nprocess = "nokit"\nvdd = 0.4\ntemp = 25\n', "unknown process"),
    ('[[corner]]\nname = "a"\nprocess = "tt"\ntemp = 25\n', "missing or bad"),
    ('[[corner]]\nname = "a"\nprocess = "tt"\nvdd = 4\ntemp = 25\n', "out of range"),
    ('kind = "cells"\n', "no \\[\\[corner\\]\\]"),
    ('[[corner\n', "mustick"),
])
def test_bad_limits_file_fails(tmp_path, text, message):
    path = tmp_path / "mustick.limits.toml"
    path.write_text(text)
    with pytest.raises(CornerError, match=message):
        corners.read(path)


# comparison of two characterisations

def characterisation(delay):
    arc = {"related_pin": "A", "pin": "Y", "when": "", "slews_s": [1e-6, 2e-6], "loads_f": [1e-15],
           "cell_rise_s": [[delay], [2e-6]], "cell_fall_s": [[1e-6], [-1e-9]]}
    return {"cell": "c", "arcs": [arc]}


@pytest.mark.parametrize("delay, passes", [(1.0099e-6, True), (1.0101e-6, False), (0.9899e-6, False)])
def test_compare_limit(tmp_path, delay, passes):
    for name, data in (("base", characterisation(1e-6)), ("other", characterisation(delay))):
        (tmp_path / name / "tt").mkdir(parents=True)
        (tmp_path / name / "tt" / "c.json").write_text(json.dumps(data))
    assert (compare.main([str(tmp_path / "base"), str(tmp_path / "other")]) == 0) is passes


def test_compare_refuses_another_grid_or_a_missing_arc():
    other = characterisation(1e-6)
    other["arcs"][0]["slews_s"] = [1e-6, 3e-6]
    with pytest.raises(compare.CompareError, match="another grid"):
        compare.changes(characterisation(1e-6), other)
    with pytest.raises(compare.CompareError, match="missing"):
        compare.changes(characterisation(1e-6), {"cell": "c", "arcs": []})


# static-current averages beside a coarse step

def test_average_takes_the_last_tenth_of_a_long_tail():
    assert decks.average_start(1.0, 0.5, 1e-3) == pytest.approx(0.95)


def test_average_widens_to_its_least_steps_on_a_short_tail():
    # the pn_inv ss arc whose tenth of 42.8 us held one step of 3.7 us
    start = decks.average_start(7.44483e-3, 42.8e-6, 3.68e-6)
    assert 7.44483e-3 - start == pytest.approx(decks.AVERAGE_STEPS * 3.68e-6)


@pytest.mark.parametrize("tail, ok", [(4.01e-6, True), (4.0e-6, False), (1e-6, False)])
def test_average_fails_where_the_tail_holds_too_few_steps(tail, ok):
    if ok:
        assert decks.average_start(1.0, tail, 1e-6) == pytest.approx(1.0 - 4e-6)
    else:
        with pytest.raises(decks.DeckError, match="fewer than 4 steps"):
            decks.average_start(1.0, tail, 1e-6)


# time step beside a short edge

def test_step_follows_the_shorter_edge_down_to_the_floor():
    # slow rise, fast fall: 38.5 us ramp, windows of 80 us and 7.28 ms
    long = decks.Point(23.1e-6, 3.16e-15, 80e-6, 7.28e-3)
    assert long.max_step == pytest.approx((long.stop - long.start) / 2000)
    short = decks.Point(23.1e-6, 3.16e-15, 80e-6, 7.28e-3, first_edge=4e-6)
    cycle = short.stop - short.start
    assert short.max_step == pytest.approx(cycle / (2 * decks.POINTS_PER_WINDOW))
    assert short.max_step < long.max_step / 4


@pytest.mark.parametrize("edge, expected", [(1e-6, 1e-6 / 20), (2e-5, 1e-5 / 10)])
def test_step_takes_the_least_bound(edge, expected):
    # ramp 1e-5 / 0.6, cycle about 2e-3
    point = decks.Point(0.6e-5, 1e-15, 1e-3, 1e-3, first_edge=edge)
    assert point.max_step == pytest.approx(max(expected, (point.stop - point.start) / 10000))


def test_point_takes_the_shorter_edge():
    point = decks.point(1e-6, 1e-15, 1e-15, 0.4, first_current=1e-9, second_current=1e-10)
    assert point.edge == pytest.approx(2e-15 * 0.4 / 1e-9)
    assert (point.first_edge, point.second_edge) == (pytest.approx(8e-16 / 1e-9), pytest.approx(8e-16 / 1e-10))


# time-point corners across a fast edge

# the NOR2's first slew index into the least load at ss: a fall of 0.78 us beside a rise of 0.43 ms
NOR2_FALL = decks.Point(1.59e-6, 0.5e-15, 18.327e-6, 8.5195e-3, first_edge=7.8386e-7, second_edge=4.25e-4)


def test_a_fast_edge_beside_a_slow_one_gets_corners_at_a_twentieth_of_its_edge():
    p = NOR2_FALL
    assert p.max_step == pytest.approx((p.stop - p.start) / 10000)
    start, spacing, count = p.corners[0]
    assert start == p.origin and spacing == pytest.approx(p.first_edge / 20)
    assert count * spacing == pytest.approx(p.ramp + 4 * p.first_edge, abs=spacing)
    assert p.corners[1] is None
    assert p.edge_steps == (pytest.approx(p.first_edge / 20), p.max_step)


@pytest.mark.parametrize("share, corners", [(0.999, True), (1.001, False)])
def test_corners_only_where_the_step_is_just_longer_than_the_edge_asks(share, corners):
    floor = (1.02 * 18.327e-6 + 8.5195e-3) / 10000
    # a ramp of 10 us, so that its tenth does not bind
    p = decks.Point(6e-6, 0.5e-15, 18.327e-6, 8.5195e-3, first_edge=20 * floor * share, second_edge=4.25e-4)
    assert (p.corners[0] is not None) is corners
    assert p.edge_steps[0] <= p.first_edge / 20 * (1 + 1e-9)


@pytest.mark.parametrize("first_edge", [7.8386e-7, 4.25e-4])
def test_the_second_edge_gets_its_own_corners_in_either_order(first_edge):
    second_edge = 4.25e-4 if first_edge < 1e-5 else 7.8386e-7
    windows = (18.327e-6, 8.5195e-3) if first_edge < 1e-5 else (8.5195e-3, 18.327e-6)
    p = decks.Point(1.59e-6, 0.5e-15, *windows, first_edge=first_edge, second_edge=second_edge)
    fast = 0 if first_edge < second_edge else 1
    assert p.corners[fast][0] == (p.origin, p.second_start)[fast] and p.corners[1 - fast] is None


def test_corners_under_a_slow_ramp_space_out_to_their_most():
    p = decks.Point(38.3e-6, 0.5e-15, 80e-6, 8.6e-3, first_edge=7.8386e-7, second_edge=4.25e-4)
    start, spacing, count = p.corners[0]
    assert spacing == pytest.approx((p.ramp + 4 * p.first_edge) / decks.MOST_CORNERS)
    assert count <= decks.MOST_CORNERS and spacing > p.first_edge / 20


def slews(one, two):
    return {"slew1_0_0": one, "slew2_0_0": two}


@pytest.mark.parametrize("first", [True, False])
def test_an_edge_shorter_than_its_estimate_is_narrowed_in_either_order(first):
    # the NAND2's B input at tt, 55.8 ns into 0.5 fF, whose fall was shorter than its estimate
    p = decks.Point(5.58e-8, 0.5e-15, 3e-6, 3e-6, first_edge=1.102e-7, second_edge=1.102e-7)
    step = p.edge_steps[0 if first else 1]
    short = 19.9 * step * 0.6
    [[q]] = decks.narrowed([[p]], slews(short, 1e-6) if first else slews(1e-6, short))
    narrowed, kept = (q.first_edge, q.second_edge) if first else (q.second_edge, q.first_edge)
    assert narrowed == pytest.approx(decks.NARROWED * short / 0.6) and kept == 1.102e-7
    assert q.edge_steps[0 if first else 1] <= short / 0.6 / 20


def test_an_edge_just_long_enough_is_kept():
    p = decks.Point(5.58e-8, 0.5e-15, 3e-6, 3e-6, first_edge=1.102e-7, second_edge=1.102e-7)
    enough = 20.001 * max(p.edge_steps) * 0.6
    assert decks.narrowed([[p]], slews(enough, enough)) == [[p]]


def test_narrowing_without_a_slew_fails():
    with pytest.raises(KeyError):
        decks.narrowed([[NOR2_FALL]], {"slew1_0_0": 1e-7})


def test_the_deck_sets_and_clears_each_points_corners(tmp_path):
    cell = Cell("rc_inv", ("A",), ("Y",), (INVERTING,), CASES / "rc_inv.spice")
    points = [[NOR2_FALL, decks.Point(1e-6, 1e-15, 1e-3, 1e-3, first_edge=1e-4, second_edge=1e-4)]]
    text = decks.write_table(cell, SS, INVERTING, points, tmp_path).read_text()
    alters = re.findall(r"^alter @vstep(\d)\[pwl\] = \[ (.*) \]$", text, re.MULTILINE)
    assert [k for k, _ in alters] == ["1", "2", "1", "2"]
    times = [[float(t) for t in corners.split()[::2]] for _, corners in alters]
    assert all(b > a for one in times for a, b in zip(one, one[1:]))
    start, spacing, count = NOR2_FALL.corners[0]
    assert times[0][1:] == pytest.approx([start + n * spacing for n in range(count + 1)], rel=1e-11)
    assert [len(one) for one in times[1:]] == [2, 2, 2] and all(one[0] == 0.0 for one in times)
    assert max(len(corners.split()) for _, corners in alters) < 1000 - 5


# table points against the same deck at a twentieth of the step

SS = Corner("ss_n40C_0v40", "ss", 0.4, -40.0)
FAST_FALL = ("pn_nand2", ("A", "B"), Arc("A", "Y", "negative_unate", "B"), 2.4e-6, 3.16e-15, SS)
SLOW_RAMP = ("cm_inv", ("A",), INVERTING, 4.54e-3, 0.5e-15, SS)
DRIVER_FALL = ("cm_inv_4", ("A",), INVERTING, 1.56e-5, 0.5e-15, TT)
# the extracted cell, as the characteriser reads it
NOR2_FIRST_POINT = ("mustick_pn_nor2_1", ("A", "B"), Arc("B", "Y", "negative_unate", "!A"), 1.59e-6, 0.5e-15, SS)
EXTRACTED = Path(__file__).parents[1] / "build" / "extracted"


def finer_corners(text, share=20, most=400):
    """Each gap between the deck's time-point corners cut into share, spread over sources of at
    most most corners each, since one alter line takes some 1,000 words."""
    sources, alters = [], []
    for line in re.findall(r"^alter @vstep\d\[pwl\] = \[ .* \]$", text, re.MULTILINE):
        times = [float(t) for t in line.split("[ ")[1].removesuffix(" ]").split()[::2]][1:]
        fine = [a + (b - a) * k / share for a, b in zip(times, times[1:]) for k in range(share)] + times[-1:]
        parts = []
        for first in range(0, len(fine), most):
            name = f"vfine{len(sources) + 1}"
            sources.append(f"{name.upper()} {name} 0 pwl(0 0 1 0)")
            parts.append(f"alter @{name}[pwl] = [ 0 0 {' '.join(f'{t:.12g} 0' for t in fine[first:first + most])} ]")
        alters.append((line, parts))
    for line, parts in alters:
        text = text.replace(line, "\n".join(parts), 1)
    return text.replace("\n.control\n", "\n" + "\n".join(sources) + "\n.control\n", 1)


@pytest.mark.parametrize("name, inputs, arc, slew, load, corner", [FAST_FALL, SLOW_RAMP, DRIVER_FALL, NOR2_FIRST_POINT],
                         ids=["pn_nand2_fall", "cm_inv_slow_ramp", "cm_inv_4_fall", "pn_nor2_first_point"])
def test_table_point_against_a_finer_step(tmp_path, name, inputs, arc, slew, load, corner):
    """At ss: the NAND2's fall beside its millisecond rise, where the step floor is a ten-thousandth
    of the cycle and about as long as the fall, and the CMOS inverter under its slowest ramp, the
    point where signoff's arcs check reads 8% off with its looser tolerances. At tt: the drive-4
    inverter's fast fall under the slowest ramp into the least load, where it reads 5.3% off. At ss
    again: the NOR2's first slew index into the least load, its shortest fall beside its slow rise."""
    folder = spice.prepare_folder(tmp_path / "worker0")
    netlist = EXTRACTED / f"{name}.spice" if name.startswith("mustick_") else CASES / f"{name}.spice"
    cell = Cell(name, inputs, ("Y",), (arc,), netlist)
    static = spice.parse_measures(spice.run_deck(decks.write_static(cell, corner, folder)), decks.static_names(cell))
    points = decks.table_points([slew], [load], static["cnode0"], corner.vdd, arc, static["iup0"], static["idown0"])
    p = points[0][0]

    deck = decks.write_table(cell, corner, arc, points, folder)
    names = decks.table_names([slew], [load])
    coarse = spice.parse_measures(spice.run_deck(deck), names)
    fine_step = p.max_step / 20
    coarse_text = deck.read_text()
    tran = f"tran {p.max_step:.6g} {p.stop:.6g} 0 {p.max_step:.6g}"
    assert coarse_text.count(tran) == 1, tran
    text = coarse_text.replace(tran, f"tran {fine_step:.6g} {p.stop:.6g} 0 {fine_step:.6g}")
    text, stops = re.subn(r"stop after (\d+)", lambda m: f"stop after {40 * int(m[1])}", text)
    assert stops == 1
    text = finer_corners(text)
    assert text != coarse_text
    deck.write_text(text)
    fine = spice.parse_measures(spice.run_deck(deck), names)
    for measure in ("delay1_0_0", "slew1_0_0", "delay2_0_0", "slew2_0_0"):
        assert coarse[measure] == pytest.approx(fine[measure], rel=0.02), measure


@pytest.mark.parametrize("drive, copies", [(1, 3), (4, 2), (16, 2)])
def test_slew_sweep_receives_with_a_copy_at_drive_1_only(tmp_path, drive, copies):
    cell = Cell("rc_inv", ("A",), ("Y",), (INVERTING,), CASES / "rc_inv.spice", drive)
    deck = decks.write_slew_sweep(cell, TT, grid.load_grid(drive), 0.2, 1e-9, 1e-9, tmp_path).read_text()
    instances = [line.split()[0] for line in deck.splitlines() if line.startswith("X")]
    assert instances == [f"X{k}" for k in range(1, copies + 1)]
    assert "v(n2)" in deck
