import shlex
import subprocess
from pathlib import Path

import pytest

from mustick.benches import ro
from mustick.benches.ro import RoError
from mustick.benches.ro import __main__ as command
from mustick.benches.ro import deck as ro_deck
from mustick.benches.ro.figures import figures, measured_period
from mustick.benches.ro.predict import predict
from mustick.characterise.corners import read as read_corners
from mustick.macro.block import BlockError
from mustick.macro.rings import Ring, Stage, rings
from mustick.views.tables import Library, Table, TableError

CASES = Path(__file__).parent / "cases" / "ro"
ROOT = Path(__file__).parents[1]
CELLS = ROOT / "cells"
HAND = CASES / "hand.lib"
TT = ROOT / "views" / "lib" / "mustick__tt_025C_0v40.lib"
SS = ROOT / "views" / "lib" / "mustick__ss_n40C_0v40.lib"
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
    assert predict(Library(HAND), stages, wires(stages)).period == pytest.approx(3 * (10 + 4) * NS)


def test_slews_and_loads_reach_the_tables():
    stages = ring_of(["hand_plane"] * 3)
    prediction = predict(Library(HAND), stages, wires(stages))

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

    assert predict(Library(HAND), stages, wires(stages)).period == pytest.approx((14 + 2 * 42) * NS)


def test_arc_chosen_by_the_other_input():
    high = ring_of(["hand_nand2", "hand_inv", "hand_inv"], {"B": 1})
    low = ring_of(["hand_nand2", "hand_inv", "hand_inv"], {"B": 0})

    assert predict(Library(HAND), high, wires(high)).period == pytest.approx(3 * 14 * NS)
    assert predict(Library(HAND), low, wires(low)).period == pytest.approx((200 + 2 * 14) * NS)


@pytest.mark.parametrize("old, new, message", [
    ('when : "!B"', 'when : "B"', "2 of its 2 timing groups hold"),
    ('when : "B"', 'when : "!B"', "0 of its 2 timing groups hold"),
    ('when : "!B"', 'when : "!C"', "names C, which the stage does not hold"),
])
def test_arc_that_is_not_one_fails(tmp_path, old, new, message):
    stages = ring_of(["hand_nand2", "hand_inv", "hand_inv"], {"B": 1})

    with pytest.raises(TableError, match=message):
        predict(hand_library(tmp_path, old, new), stages, wires(stages))


def test_loop_that_does_not_invert_fails():
    stages = ring_of(["hand_buf", "hand_inv", "hand_inv"])

    with pytest.raises(RoError, match="does not invert"):
        predict(Library(HAND), stages, wires(stages))


# the tables' ranges

@pytest.mark.parametrize("slew", ["51", "1"])
def test_slew_at_either_end_of_the_index_passes(tmp_path, slew):
    stages = ring_of(["hand_edge"] * 3)

    library = hand_library(tmp_path, "49.5, 49.5", f"{slew}, {slew}")
    assert predict(library, stages, wires(stages)).period == pytest.approx(42 * NS)


@pytest.mark.parametrize("slew, shown", [("51.001", "51.001 ns"), ("0.999", "0.999 ns")])
def test_slew_just_past_the_index_fails(tmp_path, slew, shown):
    stages = ring_of(["hand_edge"] * 3)

    with pytest.raises(TableError, match=f"hand_edge A to Y cell_fall: input slew {shown} lies outside the table's 1 to 51 ns"):
        predict(hand_library(tmp_path, "49.5, 49.5", f"{slew}, {slew}"), stages, wires(stages))


def test_load_at_the_end_of_the_index_passes():
    stages = ring_of(["hand_inv"] * 3)

    # 9 fF of wire and the next input's 1 fF
    assert predict(Library(HAND), stages, wires(stages, 9 * FF)).period == pytest.approx(42 * NS)


def test_load_just_past_the_index_fails():
    stages = ring_of(["hand_inv"] * 3)

    with pytest.raises(TableError, match="load 10.001 fF lies outside the table's 1 to 10 fF"):
        predict(Library(HAND), stages, wires(stages, 9.001 * FF))


def test_lookup_interpolates_between_points():
    table = Table("t", [1.0, 3.0], [10.0, 20.0], [[0.0, 10.0], [20.0, 30.0]])

    assert table.at(2.0, 15.0) == pytest.approx(15.0)
    assert table.at(1.0, 20.0) == pytest.approx(10.0)
    assert table.at(3.5, 20.0, strict=False) == pytest.approx(35.0)


# Liberty that cannot be used

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(TableError, match="no such file"):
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

    with pytest.raises(TableError, match=message):
        predict(hand_library(tmp_path, old, new), stages, wires(stages))


def test_missing_table_fails(tmp_path):
    text = HAND.read_text()
    start = text.index('cell_fall ("delay_2x2")', text.index('cell ("hand_plane")'))
    path = tmp_path / "hand.lib"
    path.write_text(text[:start] + text[text.index("}", start) + 1:])

    stages = ring_of(["hand_plane"] * 3)
    with pytest.raises(TableError, match="hand_plane A to Y cell_fall: 0 tables"):
        predict(Library(path), stages, wires(stages))


# the macro's ring in the deck

def test_ring_is_the_macros():
    ring = rings(["mustick_pn_inv_1", "mustick_cm_inv_1"], CELLS)[0]

    assert [stage.cell for stage in ring.stages] == ["mustick_cm_nand2_1"] + ["mustick_pn_inv_1"] * 10
    assert ring.stages[0].levels == {"B": 1}
    assert ring.tap == "ring_pn_inv_n10"
    # the tap carries the enable stage and the readout's first gate
    assert ring.stages[-1].loads == (("mustick_cm_nand2_1", "A"), ("mustick_cm_nand2_1", "A"))
    assert ring.lines[-1] == "xmux_ring_pn_inv ring_pn_inv_n10 vpwr 0 0 vpwr vpwr mux_ring_pn_inv mustick_cm_nand2_1"


def test_cells_without_a_pseudo_nmos_ring_fail():
    with pytest.raises(BlockError, match="none of mustick_cm_inv_1 is a pseudo-NMOS cell"):
        rings(["mustick_cm_inv_1"], CELLS)


def run_of(library: Path = TT) -> tuple:
    """The inverter's ring, its stated wire loads and the corner's window."""
    found = rings(["mustick_pn_inv_1"], CELLS)
    wire = {net: ro_deck.WIRE for ring in found for net in ring.nets}
    stop, _ = ro_deck.window(Library(library), found, wire)
    return found, wire, stop


def test_deck_holds_the_ring_its_loads_and_the_window():
    found, wire, stop = run_of()
    _, step = ro_deck.window(Library(TT), found, wire)
    text = ro_deck.text("ro bench at tt", ['.include "header.spice"', '.include "cells.spice"'], found,
                        ro_deck.WIRE, stop, step)
    lines = text.splitlines()

    assert lines[:3] == ["* ro bench at tt", '.include "header.spice"', '.include "cells.spice"']
    assert all(line in lines for line in found[0].lines)
    assert ".param cwire=1e-15" in lines
    assert [line for line in lines if line.startswith("cw_")] == [f"cw_ring_pn_inv_n{k:02d} ring_pn_inv_n{k:02d} 0 {{cwire}}"
                                                                 for k in range(11)]
    assert f"tran {step:g} {stop:g} 0 {step:g}" in lines
    assert lines[-2:] == [".endc", ".end"]
    assert "wrdata ring_pn_inv.txt " + " ".join(f"v(ring_pn_inv_n{k:02d})" for k in range(11)) in lines


def test_routed_loads_give_each_net_its_own_capacitor():
    found, _, stop = run_of()
    wire = {net: (k + 1) * FF for k, net in enumerate(found[0].nets)}
    text = ro_deck.text("t", [], found, wire, stop, 1e-8)

    assert "cwire" not in text
    assert "cw_ring_pn_inv_n10 ring_pn_inv_n10 0 1.1e-14" in text.splitlines()


@pytest.mark.parametrize("corner", [TT, SS])
def test_each_corner_takes_its_own_window(corner):
    found, wire, stop = run_of(corner)
    period = predict(Library(corner), found[0].stages, wire).period

    # eight of the corner's own predicted periods, rounded up by less than a tenth, and 1/100 of one per step
    assert 8 * period <= stop < 8 * period * 1.1
    _, step = ro_deck.window(Library(corner), found, wire)
    assert step == pytest.approx(period / 100, rel=0.05)
    _, finer = ro_deck.window(Library(corner), found, wire, finer=2)
    assert finer == pytest.approx(step / 2, rel=0.05)


def test_window_takes_the_slowest_ring_and_the_step_the_fastest_in_either_order():
    stages_fast, stages_slow = ring_of(["hand_inv"] * 3), ring_of(["hand_slow"] * 3)
    fast = Ring("fast", "mustick_fast_1", tuple(stages_fast), "n2", {}, "en", ())
    slow = Ring("slow", "mustick_slow_1", tuple(stages_slow), "n2", {}, "en", ())

    # 3 * 42 ns is the slowest period, and 8 of them are 1008 ns, rounded up to two figures;
    # 3 * 14 ns is the fastest, and the step is a hundredth of it
    for order in ([fast, slow], [slow, fast]):
        stop, step = ro_deck.window(Library(HAND), order, wires(stages_slow))
        assert stop == pytest.approx(1.1e-6)
        assert step == pytest.approx(4.2e-10)


# measured period

def test_period_drops_the_start_up_crossings():
    # the two start-up crossings come early, then 4 us periods
    assert measured_period([1.0, 5.5, 10.0, 14.0, 18.0]) == pytest.approx(4.0)


@pytest.mark.parametrize("gaps", [[3, 5, 3, 5], [5, 3, 5, 3], [3, 3, 5, 5], [5, 5, 3, 3]])
def test_period_of_unequal_periods_in_both_orders(gaps):
    rises = [0.0, 2.0, 10.0]
    for gap in gaps:
        rises.append(rises[-1] + gap)

    assert measured_period(rises) == pytest.approx(4.0)


@pytest.mark.parametrize("count", [0, 1, 2, 3, 4])
def test_under_two_whole_periods_after_start_up_gives_none(count):
    assert measured_period([float(k) for k in range(count)]) is None


def test_two_whole_periods_after_start_up_give_a_period():
    assert measured_period([0.0, 1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.0)


# figures of a run, from hand-made waves

def write_wave(folder: Path, ring: Ring, tap, stop: float, others=None, points: int = 4001) -> None:
    """Every node at its stopped level, or others(net, t), and the tap from tap(t)."""
    rows = [" ".join(ro_deck.wave_names(ring))]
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
    found, wire, stop = run_of()
    ring = found[0]
    write_wave(tmp_path, ring, triangle(stop / 100), stop)

    [one] = figures(found, wire, stop, tmp_path, Library(TT), 0.4)
    predicted = predict(Library(TT), ring.stages, wire).period
    assert one.period == pytest.approx(stop / 100, rel=1e-6)
    assert one.predicted == pytest.approx(predicted)
    assert one.error == pytest.approx(100 * abs(predicted / (stop / 100) - 1), rel=1e-5)
    assert one.stopped == pytest.approx(0.0, abs=1e-6)
    assert one.lines()[0] == f"pn_inv_ro_error_pct = {one.error:.6g}"
    assert [line.split(" = ")[0] for line in one.lines()] == [
        "pn_inv_ro_error_pct", "pn_inv_ro_period_us", "pn_inv_ro_predicted_us", "pn_inv_ro_stopped_pct"]


def test_no_oscillation_prints_100(tmp_path):
    # the fault's ring settles near 0.18 V with no edge
    found, wire, stop = run_of()
    write_wave(tmp_path, found[0], lambda t: 0.18, stop, lambda net, t: 0.18)

    [one] = figures(found, wire, stop, tmp_path, Library(TT), 0.4)
    assert one.period is None
    assert one.error == 100
    assert one.lines()[0] == "pn_inv_ro_error_pct = 100"
    assert not any(line.startswith("pn_inv_ro_period_us") for line in one.lines())


@pytest.mark.parametrize("periods, rises, measured", [(4.0, 2, False), (4.9, 3, True)])
def test_two_whole_periods_after_start_up_are_the_least(tmp_path, periods, rises, measured):
    # rising crossings at 3/4, 7/4, 11/4, 15/4 and 19/4 of the period, as far as the window reaches
    found, wire, stop = run_of()
    write_wave(tmp_path, found[0], triangle(stop / periods), stop)

    [one] = figures(found, wire, stop, tmp_path, Library(TT), 0.4)
    assert one.rises == rises
    assert (one.period is not None) == measured
    assert (one.error == 100) != measured


@pytest.mark.parametrize("far", ["ring_pn_inv_n03", "ring_pn_inv_n09"])
def test_stopped_takes_the_farthest_node_in_either_place(tmp_path, far):
    found, wire, stop = run_of()
    ring = found[0]
    near = "ring_pn_inv_n09" if far == "ring_pn_inv_n03" else "ring_pn_inv_n03"

    def others(net, t):
        # both nodes are low when stopped: 0.04 V is 10% of VDD, 0.02 V is 5%
        return {far: 0.04, near: 0.02}.get(net, ring.stopped[net] * 0.4)

    write_wave(tmp_path, ring, triangle(stop / 100), stop, others)
    [one] = figures(found, wire, stop, tmp_path, Library(TT), 0.4)
    assert one.stopped == pytest.approx(10.0)


def test_missing_wave_fails(tmp_path):
    found, wire, stop = run_of()
    with pytest.raises(RoError, match="No such file"):
        figures(found, wire, stop, tmp_path, Library(TT), 0.4)


@pytest.mark.parametrize("change, message", [
    (lambda rows: ["time v(n0)"] + rows[1:], "header is not"),
    (lambda rows: rows[:5] + [rows[5].rsplit(" ", 1)[0]] + rows[6:], "garbled row"),
    (lambda rows: rows[:5] + [rows[5].replace(rows[5].split()[3], "nan")] + rows[6:], "garbled row"),
    (lambda rows: rows[:-100], "before the window"),
    (lambda rows: rows[:1] + rows[2:], "not at 0"),
])
def test_garbled_wave_fails(tmp_path, change, message):
    found, wire, stop = run_of()
    write_wave(tmp_path, found[0], triangle(stop / 100), stop)
    path = tmp_path / "ring_pn_inv.txt"
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")

    with pytest.raises(RoError, match=message):
        figures(found, wire, stop, tmp_path, Library(TT), 0.4)


def test_library_of_another_supply_fails(tmp_path):
    found, wire, stop = run_of()
    with pytest.raises(RoError, match="is for 0.4 V, and the run for 0.5 V"):
        figures(found, wire, stop, tmp_path, Library(TT), 0.5)


# the bench command under signoff's variables

SIGNOFF = {"CORNER": "tt_025C_0v40", "VDD": "0.4", "HEADER": "header.spice", "NETLIST": "cells.spice"}


def bench(tmp_path, monkeypatch, lib_dir: Path, wave=None, missing: str = "") -> int:
    """The bench command with ngspice replaced by a writer of hand-made waves into the run folder."""
    for name, value in (SIGNOFF | {"DIR": str(tmp_path)}).items():
        if name == missing:
            monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
        else:
            monkeypatch.setenv(f"SIGNOFF_{name}", value)
    written = []

    def simulate(deck: Path) -> str:
        written.append(deck.read_text())
        if wave:
            found, _, stop = run_of()
            write_wave(deck.parent, found[0], wave, stop)
        return ""

    monkeypatch.setattr(command, "run_deck", simulate)
    code = command.main(["--cells-dir", str(CELLS), "--lib-dir", str(lib_dir), "bench", "mustick_pn_inv_1"])
    bench.decks = written
    return code


def test_bench_prints_the_figures(tmp_path, monkeypatch, capsys):
    _, _, stop = run_of()

    assert bench(tmp_path, monkeypatch, TT.parent, triangle(stop / 100)) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines() if not line.startswith("*")]
    assert names == ["pn_inv_ro_error_pct", "pn_inv_ro_period_us", "pn_inv_ro_predicted_us", "pn_inv_ro_stopped_pct"]
    [deck] = bench.decks
    assert '.include "header.spice"' in deck and '.include "cells.spice"' in deck
    assert f" {stop:g} 0 " in deck


def test_bench_of_a_stopped_ring_prints_100(tmp_path, monkeypatch, capsys):
    assert bench(tmp_path, monkeypatch, TT.parent, lambda t: 0.18) == 0
    assert "pn_inv_ro_error_pct = 100" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("library", ["absent", "garbled"])
def test_bench_with_a_missing_or_garbled_liberty_exits_non_zero(tmp_path, monkeypatch, capsys, library):
    folder = tmp_path / "lib"
    folder.mkdir()
    if library == "garbled":
        (folder / TT.name).write_text(TT.read_text()[:5000])
    _, _, stop = run_of()

    assert bench(tmp_path, monkeypatch, folder, triangle(stop / 100)) == 1
    assert "ro bench FAIL" in capsys.readouterr().err


def test_bench_with_a_missing_wave_exits_non_zero(tmp_path, monkeypatch, capsys):
    assert bench(tmp_path, monkeypatch, TT.parent) == 1
    assert "No such file" in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["CORNER", "DIR", "VDD", "HEADER", "NETLIST"])
def test_bench_outside_signoff_exits_2(tmp_path, monkeypatch, capsys, missing):
    assert bench(tmp_path, monkeypatch, TT.parent, missing=missing) == 2
    assert f"SIGNOFF_{missing}" in capsys.readouterr().err


# the Makefile's routed-rings rule reads only files it depends on

def make_output(*words):
    run = subprocess.run(["make", *words], cwd=ROOT, capture_output=True, text=True, timeout=120)
    return run.stdout


def report_rule():
    """The ro run command of the rule and the rule's prerequisites, from make's dry run and database."""
    lines = make_output("-n", "-B", "build/ro/report.md").replace("\\\n", " ").splitlines()
    found = [line for line in lines if "-m mustick.benches.ro " in line]
    assert len(found) == 1, "the rule runs no ro command"
    words = shlex.split(found[0])
    database = [line for line in make_output("-p", "-n", "-q", "build/ro/report.md").splitlines()
                if line.startswith("build/ro/report.md:")]
    assert database, "make's database holds no rule for build/ro/report.md"
    return words[words.index("mustick.benches.ro") + 1:], set(database[-1].split(":", 1)[1].split())


def test_routed_rings_rule_depends_on_what_it_reads():
    words, prerequisites = report_rule()
    args = command.arguments().parse_args(words)
    read = [command.LIBRARY.format(lib_dir=args.lib_dir, corner=name) for name in read_corners(command.LIMITS)]
    read += [f"{args.netlists}/{cell}.spice" for cell in args.cells]
    read += [f"{args.cells_dir}/{cell}/cell.toml" for cell in args.cells]
    read.append(str(command.LIMITS))

    assert [path for path in read if path not in prerequisites] == []
