import re
from pathlib import Path

import pytest

from mustick import ro
from mustick.ro import Library, RoError, Stage

CASES = Path(__file__).parent / "cases" / "ro"
ROOT = Path(__file__).parents[1]
CELLS = ROOT / "cells"
HAND = CASES / "hand.lib"
TT = ROOT / ro.LIBRARY.format(corner="tt_025C_0v40")
SS = ROOT / ro.LIBRARY.format(corner=ro.SLOW_CORNER)
NS, FF = 1e-9, 1e-15


def ring_of(cells: list, levels: dict | None = None) -> list:
    """Stage k drives net n<k>, which is the next stage's A alone."""
    count = len(cells)
    return [Stage(f"s{k}", cell, "A", "Y", f"n{k}", dict(levels or {}) if cell == "hand_nand2" else {},
                  ((cells[(k + 1) % count], "A"),)) for k, cell in enumerate(cells)]


def wires(stages: list, value: float = 1 * FF) -> dict:
    return {stage.net: value for stage in stages}


def hand_library(tmp_path, old: str, new: str) -> Library:
    text = HAND.read_text()
    assert old in text
    path = tmp_path / "hand.lib"
    path.write_text(text.replace(old, new))
    return Library(path)


# prediction from hand-made tables

def test_three_stage_ring_of_constant_delays():
    stages = ring_of(["hand_inv"] * 3)

    # every stage rises in 10 ns and falls in 4 ns, once each per period
    assert ro.predict(Library(HAND), stages, wires(stages)).period == pytest.approx(3 * (10 + 4) * NS)


def test_slews_and_loads_reach_the_tables():
    stages = ring_of(["hand_plane"] * 3)
    prediction = ro.predict(Library(HAND), stages, wires(stages))

    # A rising input has the 20 ns rising slew and a falling output into 1 + 3 fF: 2 + 0.1 * 20 + 0.5 * 4 = 6 ns.
    # A falling input has the 8 ns falling slew and a rising output into 1 + 2 fF: 5 + 0.2 * 8 + 1.0 * 3 = 9.6 ns.
    assert prediction.period == pytest.approx(3 * (6 + 9.6) * NS)
    first = prediction.steps[0]
    assert (first.rising, first.slew, first.load, first.delay) == (True, pytest.approx(20 * NS), pytest.approx(4 * FF),
                                                                   pytest.approx(6 * NS))


@pytest.mark.parametrize("cells", [["hand_inv", "hand_slow", "hand_slow"], ["hand_slow", "hand_slow", "hand_inv"],
                                   ["hand_slow", "hand_inv", "hand_slow"]])
def test_unequal_stage_delays_in_every_order(cells):
    stages = ring_of(cells)

    assert ro.predict(Library(HAND), stages, wires(stages)).period == pytest.approx((14 + 2 * 42) * NS)


def test_arc_chosen_by_the_other_input():
    high = ring_of(["hand_nand2", "hand_inv", "hand_inv"], {"B": 1})
    low = ring_of(["hand_nand2", "hand_inv", "hand_inv"], {"B": 0})

    assert ro.predict(Library(HAND), high, wires(high)).period == pytest.approx(3 * 14 * NS)
    assert ro.predict(Library(HAND), low, wires(low)).period == pytest.approx((200 + 2 * 14) * NS)


@pytest.mark.parametrize("old, new, message", [
    ('when : "!B"', 'when : "B"', "2 of its 2 timing groups hold"),
    ('when : "B"', 'when : "!B"', "0 of its 2 timing groups hold"),
    ('when : "!B"', 'when : "!C"', "names C, which the stage does not hold"),
])
def test_arc_that_is_not_one_fails(tmp_path, old, new, message):
    stages = ring_of(["hand_nand2", "hand_inv", "hand_inv"], {"B": 1})

    with pytest.raises(RoError, match=message):
        ro.predict(hand_library(tmp_path, old, new), stages, wires(stages))


def test_loop_that_does_not_invert_fails():
    stages = ring_of(["hand_buf", "hand_inv", "hand_inv"])

    with pytest.raises(RoError, match="does not invert"):
        ro.predict(Library(HAND), stages, wires(stages))


# the tables' ranges

@pytest.mark.parametrize("slew", ["51", "1"])
def test_slew_at_either_end_of_the_index_passes(tmp_path, slew):
    stages = ring_of(["hand_edge"] * 3)

    library = hand_library(tmp_path, "49.5, 49.5", f"{slew}, {slew}")
    assert ro.predict(library, stages, wires(stages)).period == pytest.approx(42 * NS)


@pytest.mark.parametrize("slew, shown", [("51.001", "51.001 ns"), ("0.999", "0.999 ns")])
def test_slew_just_past_the_index_fails(tmp_path, slew, shown):
    stages = ring_of(["hand_edge"] * 3)

    with pytest.raises(RoError, match=f"hand_edge A to Y cell_fall: input slew {shown} lies outside the table's 1 to 51 ns"):
        ro.predict(hand_library(tmp_path, "49.5, 49.5", f"{slew}, {slew}"), stages, wires(stages))


def test_load_at_the_end_of_the_index_passes():
    stages = ring_of(["hand_inv"] * 3)

    # 9 fF of wire and the next input's 1 fF
    assert ro.predict(Library(HAND), stages, wires(stages, 9 * FF)).period == pytest.approx(42 * NS)


def test_load_just_past_the_index_fails():
    stages = ring_of(["hand_inv"] * 3)

    with pytest.raises(RoError, match="load 10.001 fF lies outside the table's 1 to 10 fF"):
        ro.predict(Library(HAND), stages, wires(stages, 9.001 * FF))


def test_lookup_interpolates_between_points():
    table = ro.Table("t", [1.0, 3.0], [10.0, 20.0], [[0.0, 10.0], [20.0, 30.0]])

    assert table.at(2.0, 15.0) == pytest.approx(15.0)
    assert table.at(1.0, 20.0) == pytest.approx(10.0)
    assert table.at(3.5, 20.0, strict=False) == pytest.approx(35.0)


# Liberty that cannot be used

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(RoError, match="no such file"):
        Library(tmp_path / "absent.lib")


@pytest.mark.parametrize("old, new, message", [
    ('library ("hand") {', 'library ("hand") {{', "hand.lib:2: expected"),
    ('values ("10, 10", \\', 'values ("10, x", \\', "not a list of numbers"),
    ('values ("6.2, 15.2", \\', 'values ("6.2", \\', "values are not 2 rows of 2"),
    ('index_1 ("1, 51");', 'index_1 ("51, 1");', "index_1 does not rise strictly"),
    ('capacitive_load_unit (1, "ff");', "", "cannot read capacitive_load_unit"),
    ('time_unit : "1ns";', 'time_unit : "1 fortnight";', "cannot read time_unit"),
    ('variable_2 : "total_output_net_capacitance";', 'variable_2 : "output_pin_transition";', "has variables"),
    ('cell_fall ("delay_2x2") {', 'cell_fall ("delay_9x9") {', "no lu_table_template delay_9x9"),
    ('cell ("hand_plane")', 'cell ("hand_flat")', "no cell hand_plane"),
    ('rise_capacitance : 2;', 'rise_capacitance : two;', "'two' is not a number"),
    ('timing_sense : "negative_unate";', 'timing_sense : "non_unate";', "gives no edge direction"),
])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    stages = ring_of(["hand_plane", "hand_inv", "hand_inv"])

    with pytest.raises(RoError, match=message):
        ro.predict(hand_library(tmp_path, old, new), stages, wires(stages))


def test_missing_table_fails(tmp_path):
    text = HAND.read_text()
    start = text.index('cell_fall ("delay_2x2")', text.index('cell ("hand_plane")'))
    path = tmp_path / "hand.lib"
    path.write_text(text[:start] + text[text.index("}", start) + 1:])

    stages = ring_of(["hand_plane"] * 3)
    with pytest.raises(RoError, match="hand_plane A to Y cell_fall: 0 tables"):
        ro.predict(Library(path), stages, wires(stages))


# the macro's ring in the deck

def test_ring_is_the_macros():
    ring = ro.rings(["mustick_pn_inv_1", "mustick_cm_inv_1"], CELLS)[0]

    assert [stage.cell for stage in ring.stages] == ["mustick_cm_nand2_1"] + ["mustick_pn_inv_1"] * 12
    assert ring.stages[0].levels == {"B": 1}
    assert ring.tap == "ring_pn_inv_n12"
    # the tap carries the enable stage and the readout's first gate
    assert ring.stages[-1].loads == (("mustick_cm_nand2_1", "A"), ("mustick_cm_nand2_1", "A"))
    assert ring.lines[-1] == "xmux_ring_pn_inv ring_pn_inv_n12 vpwr 0 0 vpwr vpwr mux_ring_pn_inv mustick_cm_nand2_1"


def test_cells_without_a_pseudo_nmos_ring_fail():
    with pytest.raises(RoError, match="none of mustick_cm_inv_1 is a pseudo-NMOS cell"):
        ro.rings(["mustick_cm_inv_1"], CELLS)


def test_deck_file_is_the_generators():
    deck = ROOT / "benches" / "ro.sp"
    text = deck.read_text()
    command = re.fullmatch(r"\* Generated by `python -m mustick.ro (.*)`; do not edit\.", text.splitlines()[0])[1]
    words = command.split()
    assert words[:2] == ["deck", "benches/ro.sp"]

    generated = f"Generated by `python -m mustick.ro {command}`; do not edit."
    assert ro.deck_text(words[2:], Library(SS), generated, CELLS) == text


def write_deck(tmp_path, old: str = "", new: str = "") -> Path:
    text = ro.deck_text(["mustick_pn_inv_1"], Library(SS), "test deck", CELLS)
    assert old in text
    path = tmp_path / "run.sp"
    path.write_text(text.replace(old, new, 1))
    return path


def test_deck_as_read_back(tmp_path):
    found, wire, stop = ro.read_deck(write_deck(tmp_path), CELLS)

    assert [ring.name for ring in found] == ["ring_pn_inv"]
    assert wire == {f"ring_pn_inv_n{k:02d}": pytest.approx(1 * FF) for k in range(13)}
    assert stop == pytest.approx(0.012)


@pytest.mark.parametrize("old, new, message", [
    ("ring_pn_inv_n11 0 0 vpwr vpwr ring_pn_inv_n12", "ring_pn_inv_n10 0 0 vpwr vpwr ring_pn_inv_n12", "is not the macro's ring"),
    ("cw_ring_pn_inv_n05 ring_pn_inv_n05 0 {cwire}\n", "", "no wire capacitor on ring_pn_inv_n05"),
    (".param cwire=1e-15", ".param cwire=1x", "'1x' is not a number"),
    (".param cwire=1e-15", "", "no .param cwire"),
    ("\ntran ", "\n* tran ", "exactly one tran line"),
])
def test_deck_that_is_not_the_rings_fails(tmp_path, old, new, message):
    with pytest.raises(RoError, match=message):
        ro.read_deck(write_deck(tmp_path, old, new), CELLS)


def test_window_takes_the_slowest_ring_in_either_order():
    stages_fast, stages_slow = ring_of(["hand_inv"] * 3), ring_of(["hand_slow"] * 3)
    fast = ro.Ring("fast", "mustick_fast_1", tuple(stages_fast), "n2", {}, "en", ())
    slow = ro.Ring("slow", "mustick_slow_1", tuple(stages_slow), "n2", {}, "en", ())

    # 3 * 42 ns is the slowest period; 8 of them are 1008 ns, rounded up to two figures
    for order in ([fast, slow], [slow, fast]):
        stop, step = ro.window(Library(HAND), order, wires(stages_slow))
        assert stop == pytest.approx(1.1e-6)
        assert step == pytest.approx(1.4e-9)


# measured period

def test_period_drops_the_start_up_crossings():
    # the two start-up crossings come early, then 4 us periods
    assert ro.measured_period([1.0, 5.5, 10.0, 14.0, 18.0]) == pytest.approx(4.0)


@pytest.mark.parametrize("gaps", [[3, 5, 3, 5], [5, 3, 5, 3], [3, 3, 5, 5], [5, 5, 3, 3]])
def test_period_of_unequal_periods_in_both_orders(gaps):
    rises = [0.0, 2.0, 10.0]
    for gap in gaps:
        rises.append(rises[-1] + gap)

    assert ro.measured_period(rises) == pytest.approx(4.0)


@pytest.mark.parametrize("count", [0, 1, 2, 3, 4])
def test_under_two_whole_periods_after_start_up_gives_none(count):
    assert ro.measured_period([float(k) for k in range(count)]) is None


def test_two_whole_periods_after_start_up_give_a_period():
    assert ro.measured_period([0.0, 1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.0)


# figures of a run, from hand-made waves

def write_wave(folder: Path, ring: ro.Ring, tap, stop: float, others=None, points: int = 4001) -> None:
    """Every node at its stopped level, or others(net, t), and the tap from tap(t)."""
    rows = [" ".join(ro.wave_names(ring))]
    for k in range(points):
        t = stop * k / (points - 1)
        values = [tap(t) if net == ring.tap else (others(net, t) if others else ring.stopped[net] * 0.4) for net in ring.nets]
        rows.append(" ".join(f"{value:.9e}" for value in [t, *values]))
    (folder / f"{ring.name}.txt").write_text("\n".join(rows) + "\n")


def triangle(period: float, start: float = 0.0):
    """0.4 V at start, down to 0 and back once a period."""
    def at(t):
        phase = ((t - start) / period) % 1.0
        return 0.4 * abs(1 - 2 * phase)
    return at


def test_figures_of_a_running_ring(tmp_path):
    deck = write_deck(tmp_path)
    found, wire, stop = ro.read_deck(deck, CELLS)
    ring = found[0]
    write_wave(tmp_path, ring, triangle(stop / 100), stop)

    [one] = ro.figures(deck, tmp_path, Library(TT), 0.4, cells_dir=CELLS)
    predicted = ro.predict(Library(TT), ring.stages, wire).period
    assert one.period == pytest.approx(stop / 100, rel=1e-6)
    assert one.predicted == pytest.approx(predicted)
    assert one.error == pytest.approx(100 * abs(predicted / (stop / 100) - 1), rel=1e-5)
    assert one.stopped == pytest.approx(0.0, abs=1e-6)
    assert one.lines()[0] == f"pn_inv_ro_error_pct = {one.error:.6g}"
    assert [line.split(" = ")[0] for line in one.lines()] == [
        "pn_inv_ro_error_pct", "pn_inv_ro_period_us", "pn_inv_ro_predicted_us", "pn_inv_ro_stopped_pct"]


def test_no_oscillation_prints_100(tmp_path):
    # the fault's ring settles near 0.18 V with no edge
    deck = write_deck(tmp_path)
    found, _, stop = ro.read_deck(deck, CELLS)
    write_wave(tmp_path, found[0], lambda t: 0.18, stop, lambda net, t: 0.18)

    [one] = ro.figures(deck, tmp_path, Library(TT), 0.4, cells_dir=CELLS)
    assert one.period is None
    assert one.error == 100
    assert one.lines()[0] == "pn_inv_ro_error_pct = 100"
    assert not any(line.startswith("pn_inv_ro_period_us") for line in one.lines())


@pytest.mark.parametrize("periods, rises, measured", [(4.0, 2, False), (4.9, 3, True)])
def test_two_whole_periods_after_start_up_are_the_least(tmp_path, periods, rises, measured):
    # rising crossings at 3/4, 7/4, 11/4, 15/4 and 19/4 of the period, as far as the window reaches
    deck = write_deck(tmp_path)
    found, _, stop = ro.read_deck(deck, CELLS)
    write_wave(tmp_path, found[0], triangle(stop / periods), stop)

    [one] = ro.figures(deck, tmp_path, Library(TT), 0.4, cells_dir=CELLS)
    assert one.rises == rises
    assert (one.period is not None) == measured
    assert (one.error == 100) != measured


@pytest.mark.parametrize("far", ["ring_pn_inv_n03", "ring_pn_inv_n09"])
def test_stopped_takes_the_farthest_node_in_either_place(tmp_path, far):
    deck = write_deck(tmp_path)
    found, _, stop = ro.read_deck(deck, CELLS)
    ring = found[0]
    near = "ring_pn_inv_n09" if far == "ring_pn_inv_n03" else "ring_pn_inv_n03"

    def others(net, t):
        # both nodes are low when stopped: 0.04 V is 10% of VDD, 0.02 V is 5%
        return {far: 0.04, near: 0.02}.get(net, ring.stopped[net] * 0.4)

    write_wave(tmp_path, ring, triangle(stop / 100), stop, others)
    [one] = ro.figures(deck, tmp_path, Library(TT), 0.4, cells_dir=CELLS)
    assert one.stopped == pytest.approx(10.0)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(RoError, match="No such file"):
        ro.figures(write_deck(tmp_path), tmp_path, Library(TT), 0.4, cells_dir=CELLS)


@pytest.mark.parametrize("change, message", [
    (lambda rows: ["time v(n0)"] + rows[1:], "header is not"),
    (lambda rows: rows[:5] + [rows[5].rsplit(" ", 1)[0]] + rows[6:], "garbled row"),
    (lambda rows: rows[:5] + [rows[5].replace(rows[5].split()[3], "nan")] + rows[6:], "garbled row"),
    (lambda rows: rows[:-100], "before the window"),
    (lambda rows: rows[:1] + rows[2:], "not at 0"),
])
def test_garbled_wave_fails(tmp_path, change, message):
    deck = write_deck(tmp_path)
    found, _, stop = ro.read_deck(deck, CELLS)
    write_wave(tmp_path, found[0], triangle(stop / 100), stop)
    path = tmp_path / "ring_pn_inv.txt"
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")

    with pytest.raises(RoError, match=message):
        ro.figures(deck, tmp_path, Library(TT), 0.4, cells_dir=CELLS)


def test_library_of_another_supply_fails(tmp_path):
    with pytest.raises(RoError, match="is for 0.4 V, and the run for 0.5 V"):
        ro.figures(write_deck(tmp_path), tmp_path, Library(TT), 0.5, cells_dir=CELLS)


# the post command under signoff's variables

def post(tmp_path, monkeypatch, library: Path, environment=True) -> int:
    if environment:
        monkeypatch.setenv("SIGNOFF_CORNER", "tt_025C_0v40")
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_VDD", "0.4")
    else:
        for name in ("CORNER", "DIR", "VDD"):
            monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    return ro.main(["--cells-dir", str(CELLS), "post", "--lib", str(library)])


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    found, _, stop = ro.read_deck(write_deck(tmp_path), CELLS)
    write_wave(tmp_path, found[0], triangle(stop / 100), stop)

    assert post(tmp_path, monkeypatch, TT) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["pn_inv_ro_error_pct", "pn_inv_ro_period_us", "pn_inv_ro_predicted_us", "pn_inv_ro_stopped_pct"]


@pytest.mark.parametrize("library", ["absent.lib", "garbled.lib"])
def test_post_with_a_missing_or_garbled_liberty_exits_non_zero(tmp_path, monkeypatch, capsys, library):
    found, _, stop = ro.read_deck(write_deck(tmp_path), CELLS)
    write_wave(tmp_path, found[0], triangle(stop / 100), stop)
    (tmp_path / "garbled.lib").write_text(TT.read_text()[:5000])

    assert post(tmp_path, monkeypatch, tmp_path / library) == 1
    assert "ro post FAIL" in capsys.readouterr().err


def test_post_with_a_missing_wave_exits_non_zero(tmp_path, monkeypatch, capsys):
    write_deck(tmp_path)

    assert post(tmp_path, monkeypatch, TT) == 1
    assert "No such file" in capsys.readouterr().err


def test_post_outside_signoff_exits_non_zero(tmp_path, monkeypatch, capsys):
    assert post(tmp_path, monkeypatch, TT, environment=False) == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err


# routed loads from SPEF

def test_spef_total_capacitance_by_mapped_name():
    found = ro.read_spef(CASES / "routed.spef")

    assert found["ring_pn_inv_n00"] == pytest.approx(2.34 * FF)
    assert found["ring_pn_inv_n01"] == pytest.approx(3.1 * FF)
    assert found["sel[0]"] == pytest.approx(0.5 * FF)
    assert found["ring_pn_inv_n02"] == pytest.approx(1.5e-12)


def test_ring_net_missing_from_the_spef_fails():
    found = ro.rings(["mustick_pn_inv_1"], CELLS)

    with pytest.raises(RoError, match="no net ring_pn_inv_n03, ring_pn_inv_n04"):
        ro.routed_loads(ro.read_spef(CASES / "routed.spef"), found, CASES / "routed.spef")


def test_routed_loads_of_every_ring_net(tmp_path):
    found = ro.rings(["mustick_pn_inv_1"], CELLS)
    spef = {f"ring_pn_inv_n{k:02d}": (k + 1) * FF for k in range(13)} | {"other": 1.0}

    assert ro.routed_loads(spef, found, tmp_path) == {f"ring_pn_inv_n{k:02d}": (k + 1) * FF for k in range(13)}


@pytest.mark.parametrize("old, new, message", [
    ("*C_UNIT 1 PF\n", "", "D_NET before \\*C_UNIT"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 PICO", "cannot read"),
    ("*D_NET *2 0.0031", "*D_NET *2", "cannot read"),
    ("*D_NET *2 0.0031", "*D_NET *2 0.0031x", "is not a number"),
    ("*D_NET *2 0.0031", "*D_NET *9 0.0031", "\\*9 is not in the name map"),
    ("*D_NET *2 0.0031", "*D_NET *1 0.0031", "net ring_pn_inv_n00 is given twice"),
    ("*1 ring_pn_inv_n00", "*1 ring_pn_inv_n00 extra", "cannot read the name map entry"),
])
def test_garbled_spef_fails(tmp_path, old, new, message):
    text = (CASES / "routed.spef").read_text()
    assert old in text
    path = tmp_path / "routed.spef"
    path.write_text(text.replace(old, new, 1))

    with pytest.raises(RoError, match=message):
        ro.read_spef(path)


@pytest.mark.parametrize("text, message", [("", "no \\*D_NET"), (None, "No such file")])
def test_empty_or_missing_spef_fails(tmp_path, text, message):
    path = tmp_path / "routed.spef"
    if text is not None:
        path.write_text(text)

    with pytest.raises(RoError, match=message):
        ro.read_spef(path)
