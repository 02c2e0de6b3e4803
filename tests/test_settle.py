import math
from pathlib import Path

import pytest

from mustick import cell as cell_format
from mustick.benches import settle
from mustick.benches.settle import Run, SettleError
from mustick.spice import echo, header, parse_measures, prepare_folder, run_deck

CASES = Path(__file__).parent / "cases" / "settle"
CELLS = CASES / "cells"
EXTRACTED = CASES / "extracted"
INV = "hand_inv"


@pytest.fixture(scope="module")
def inverter():
    return settle.load_bench(INV, CELLS, EXTRACTED)


def fake_run(bench, process, temp, settled, op=0.1, window=1e-6):
    return Run(bench.name, process, temp, window, {v: 1e-9 for v in bench.vectors},
               {v: op for v in bench.vectors}, dict(zip(bench.vectors, settled)))


def fake_runs(bench, processes=("sf", "fs"), temps=(-40, 25, 100), settled=(1.0, 2.0)):
    return [fake_run(bench, p, t, settled) for p in processes for t in temps]


# expected levels, load and walk

def test_nand2_and_nor2_levels():
    nand2 = settle.expected_levels(cell_format.find("hand_nand2", CELLS))
    nor2 = settle.expected_levels(cell_format.find("hand_nor2", CELLS))

    assert nand2 == {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}
    assert nor2 == {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 0}


def test_load_copy_side_lets_its_input_move_it():
    assert settle.load_side(cell_format.find("hand_nand2", CELLS)) == {"B": 1}
    assert settle.load_side(cell_format.find("hand_nor2", CELLS)) == {"B": 0}
    assert settle.load_side(cell_format.find(INV, CELLS)) == {}


@pytest.mark.parametrize("count", [1, 2, 3])
def test_walk_takes_every_single_input_change_both_ways(count):
    steps = settle.walk(count)
    changes = list(zip(steps, steps[1:]))

    assert steps[0] == steps[-1] == (0,) * count
    assert all(sum(a != b for a, b in zip(u, v)) == 1 for u, v in changes)
    assert len(set(changes)) == len(changes) == count * 2 ** count


def test_walk_has_both_nor2_edges_of_each_input():
    steps = settle.walk(2)
    changes = set(zip(steps, steps[1:]))

    for pair in (((0, 0), (1, 0)), ((1, 0), (0, 0)), ((0, 0), (0, 1)), ((0, 1), (0, 0))):
        assert pair in changes


# netlist

def test_capacitance_of_the_hand_inverter(inverter):
    c = settle.node_capacitance(inverter)

    assert c.wiring == pytest.approx(0.4e-15)
    assert c.junction == pytest.approx((0.42 + 0.675) * 1e-15)
    assert c.load_wiring == pytest.approx(0.1e-15)
    assert c.load_gates == pytest.approx((0.42 * 0.35 + 0.675 * 0.15) * 8.3e-15)
    assert c.total == pytest.approx(4.655e-15, rel=1e-3)


def write_netlist(folder, body):
    (folder / f"{INV}.spice").write_text(body)
    return folder


GOOD_NETLIST = (EXTRACTED / f"{INV}.spice").read_text()


@pytest.mark.parametrize("change, error", [
    (("A VGND VNB VPB VPWR Y\n", "VGND A VNB VPB VPWR Y\n"), "ports VGND A"),
    (("A VGND VNB VPB VPWR Y\n", "A VGND VNB VPB VPWR\n"), "expected A VGND VNB VPB VPWR Y"),
    (("C0 Y VGND 0.3f", "C0 Y VGND 0.3x"), "not a number"),
    (("C0 Y VGND 0.3f", "L0 Y VGND 1n"), "cannot read"),
])
def test_garbled_netlist_fails(tmp_path, change, error):
    old, new = change
    assert old in GOOD_NETLIST
    write_netlist(tmp_path, GOOD_NETLIST.replace(old, new))

    with pytest.raises(SettleError, match=error):
        settle.load_bench(INV, CELLS, tmp_path)


def test_resistor_is_read_but_adds_no_capacitance(tmp_path):
    write_netlist(tmp_path, GOOD_NETLIST.replace("C1 A Y 0.1f", "C1 A Y 0.1f\nR0 Y VGND 10meg"))

    bench = settle.load_bench(INV, CELLS, tmp_path)

    assert bench.netlist.resistors == (("Y", "VGND", pytest.approx(1e7)),)
    assert settle.node_capacitance(bench).total == pytest.approx(4.655e-15, rel=1e-3)


def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(SettleError, match="no extracted netlist"):
        settle.load_bench(INV, CELLS, tmp_path)

    assert settle.main(["--cells", str(CELLS), "--extracted", str(tmp_path), "--out", str(tmp_path / "run"), INV]) == 1
    assert "settle bench FAIL" in capsys.readouterr().err


def test_missing_cell_toml_fails(tmp_path, capsys):
    write_netlist(tmp_path, GOOD_NETLIST)

    assert settle.main(["--cells", str(tmp_path), "--extracted", str(tmp_path), "--out", str(tmp_path / "run"), INV]) == 1
    assert "cell.toml: no such file" in capsys.readouterr().err


# judgement from fake figures

@pytest.mark.parametrize("settled, fails", [(10.01, True), (9.99, False), (10.0, False)])
def test_settled_limit(inverter, settled, fails):
    runs = fake_runs(inverter)
    runs[4] = fake_run(inverter, "fs", 25, (1.0, settled))

    rows, failures, reported = settle.judge([inverter], runs, ("sf", "fs"), (-40, 25, 100))

    assert reported == [] and len(rows) == 6
    if fails:
        assert len(failures) == 1 and "hand_inv at fs 25 C: A=1 ends 10% of VDD" in failures[0]
    else:
        assert failures == []


def test_miss_at_a_reported_corner_is_reported(inverter):
    runs = [fake_run(inverter, "tt", 25, (10.01, 1.0))]

    rows, failures, reported = settle.judge([inverter], runs, ("tt",), (25,))

    assert failures == [] and len(reported) == 1 and "at tt 25 C: A=0" in reported[0]


@pytest.mark.parametrize("settled, worst", [((3.0, 7.0), "A=1"), ((7.0, 3.0), "A=0")])
def test_worst_vector_either_order(inverter, settled, worst):
    rows, failures, _ = settle.judge([inverter], [fake_run(inverter, "fs", 100, settled)], ("fs",), (100,))

    assert failures == []
    assert rows[0].vector == worst and rows[0].settled == 7.0


@pytest.mark.parametrize("temps", [(-40, 100), (100, -40)])
def test_worst_over_temperatures_either_order(inverter, temps):
    runs = [fake_run(inverter, "fs", -40, (2.0, 1.0)), fake_run(inverter, "fs", 100, (5.0, 1.0))]

    rows, _, _ = settle.judge([inverter], runs, ("fs",), temps)
    worst = settle.worst_rows(rows)[INV]

    assert (worst.temp, worst.settled) == (100, 5.0)


@pytest.mark.parametrize("spoil, error", [
    (lambda run: run.settled.pop((1,)), "no settled or op figure for A=1"),
    (lambda run: run.op.pop((0,)), "no settled or op figure for A=0"),
    (lambda run: run.settled.update({(1,): math.nan}), "no settled or op figure for A=1"),
    (lambda run: setattr(run, "error", "deck.spice: missing measures: y1"), "missing measures: y1"),
    (lambda run: setattr(run, "window", math.nan), "no window"),
])
def test_missing_figure_fails(inverter, spoil, error):
    runs = fake_runs(inverter)
    spoil(runs[0])

    rows, failures, _ = settle.judge([inverter], runs, ("sf", "fs"), (-40, 25, 100))

    assert len(failures) == 1 and error in failures[0] and "hand_inv at sf -40 C" in failures[0]
    assert [row.vector for row in rows].count("run failed") == 1 and rows[0].vector == "run failed"


@pytest.mark.parametrize("order", [1, -1])
def test_failed_run_is_never_the_worst(inverter, order):
    runs = [fake_run(inverter, "fs", 25, (4.0, 1.0)), fake_run(inverter, "fs", 100, (1.0, 2.0))]
    runs[1].error = "deck.spice: ngspice exited with 1"

    rows, failures, _ = settle.judge([inverter], runs, ("fs",), (25, 100)[::order])
    worst = settle.worst_rows(rows)[INV]

    assert len(failures) == 1 and (worst.temp, worst.settled) == (25, 4.0)
    assert "| hand_inv | fs | 100 | run failed | - | - |" in settle.table(rows)


def test_missing_run_fails(inverter):
    _, failures, _ = settle.judge([inverter], fake_runs(inverter)[1:], ("sf", "fs"), (-40, 25, 100))

    assert failures == ["hand_inv at sf -40 C: no run"]


def test_pull_away_from_the_rail_fails(inverter):
    with pytest.raises(SettleError, match="A=1 pulls the output away"):
        settle.window_from(inverter, 1e-15, {(0,): 1e-9, (1,): -1e-12})
    with pytest.raises(SettleError, match=r"\(0 A at VDD/2\) and rests 60\.6% of VDD from it"):
        settle.window_from(inverter, 1e-15, {(0,): 0.0, (1,): 1e-9}, {(0,): 60.6, (1,): 0.1})


@pytest.mark.parametrize("pulls", [(1e-9, 4e-9), (4e-9, 1e-9)])
def test_window_from_the_weakest_pull_either_order(inverter, pulls):
    window = settle.window_from(inverter, 2e-15, dict(zip(inverter.vectors, pulls)))

    assert window == pytest.approx(20 * 2e-15 * 0.40 / 1e-9)


@pytest.mark.parametrize("first, last", [(0.38, 0.36), (0.36, 0.38)])
def test_worst_visit_of_a_vector_either_order(inverter, tmp_path, monkeypatch, first, last):
    # the inverter's walk holds A=0, A=1, A=0, whose rail is VDD, VGND, VDD
    texts = iter(["mustick pull0 1e-9\nmustick level0 0.399\nmustick pull1 2e-9\nmustick level1 0.002\n",
                  f"mustick y0 {first}\nmustick y1 0.004\nmustick y2 {last}\n"])
    monkeypatch.setattr(settle, "run_deck", lambda deck: next(texts))

    run = settle.simulate(inverter, "fs", 25, prepare_folder(tmp_path))

    assert run.error is None
    assert run.settled == {(0,): pytest.approx(10.0), (1,): pytest.approx(1.0)}
    assert run.op == {(0,): pytest.approx(0.25), (1,): pytest.approx(0.5)}
    assert run.window == pytest.approx(20 * settle.node_capacitance(inverter).total * 0.40 / 1e-9)


@pytest.mark.parametrize("text", [
    "mustick pull0 1e-9\nmustick level0 0.4\nmustick pull1 1e-9\n",
    "mustick pull0 1e-9\nmustick level0 0.4\nmustick pull1 1e-9\nmustick level1 0.0x\n",
    "mustick pull0 1e-9\nmustick level0 0.4\nmustick pull1 1e-9\nmustick level1\n",
])
def test_garbled_op_output_fails_the_run(inverter, tmp_path, monkeypatch, text):
    monkeypatch.setattr(settle, "run_deck", lambda deck: text)

    run = settle.simulate(inverter, "fs", 25, prepare_folder(tmp_path))

    assert run.error and "_op.spice" in run.error and run.settled == {}
    _, failures, _ = settle.judge([inverter], [run], ("fs",), (25,))
    assert len(failures) == 1


def test_command_prints_failures_and_exits_1(monkeypatch, capsys, tmp_path):
    def fake_measure(benches, processes, temps, jobs, out):
        return [fake_run(benches[0], p, t, (1.0, 12.5 if (p, t) == ("sf", 100) else 1.0))
                for p in processes for t in temps]

    monkeypatch.setattr(settle, "measure", fake_measure)

    code = settle.main(["--cells", str(CELLS), "--extracted", str(EXTRACTED), "--out", str(tmp_path), INV])
    out = capsys.readouterr().out

    assert code == 1
    assert "FAIL: hand_inv at sf 100 C: A=1 ends 12.5% of VDD" in out
    assert "settle bench FAIL: 1 failures" in out
    assert f"figures from {EXTRACTED / (INV + '.spice')}" in out


# real runs of the hand inverter

def test_real_run_settles_at_100(tmp_path, capsys):
    code = settle.main(["--cells", str(CELLS), "--extracted", str(EXTRACTED), "--out", str(tmp_path),
                        "--temp", "100", "--jobs", "1", INV])
    out = capsys.readouterr().out

    assert code == 0, out
    assert "settle bench PASS" in out
    rows = [line for line in out.splitlines() if line.startswith("| hand_inv | ")]
    assert [row.split("|")[2].strip() for row in rows] == ["sf", "fs"]
    assert all(float(row.split("|")[5]) <= settle.LIMIT for row in rows)


def test_window_against_the_time_to_settle(inverter, tmp_path):
    """A second deck steps the input once each way and times the output to within 10% of its
    rail, which must lie within 3x of C*VDD/I from the bench's own estimate and op currents."""
    folder = prepare_folder(tmp_path)
    process, temp, vdd = "fs", 100, settle.VDD
    op = parse_measures(run_deck(settle.write_op(inverter, process, temp, folder)), settle.op_names(inverter))
    capacitance = settle.node_capacitance(inverter).total
    estimate = {vector: capacitance * vdd / op[f"pull{k}"] for k, vector in enumerate(inverter.vectors)}

    # input rises at 1 us and falls at 2.5 us, each in 0.1 ns
    lines = [*header("hand_inv step timing", process), f".temp {temp}",
             f".include {inverter.netlist.path.resolve()}", f"VDD vpwr 0 {vdd:g}",
             f"VIN a 0 pwl(0 0 1u 0 1.0001u {vdd:g} 2.5u {vdd:g} 2.5001u 0)",
             "XDUT a 0 0 vpwr vpwr y hand_inv", "XLOAD y 0 0 vpwr vpwr yl hand_inv", "CL y 0 1f",
             ".control", "stop after 20000", "tran 0.5n 4u 0 0.5n",
             f"meas tran down when v(y)={0.1 * vdd:g} fall=1", f"meas tran up when v(y)={0.9 * vdd:g} rise=1",
             *echo("down", "down - 1u"), *echo("up", "up - 2.5u"), ".endc", ".end", ""]
    deck = folder / "step.spice"
    deck.write_text("\n".join(lines))
    timed = parse_measures(run_deck(deck), ["down", "up"])

    for name, vector in (("down", (1,)), ("up", (0,))):
        ratio = timed[name] / estimate[vector]
        assert 1 / 3 <= ratio <= 3, f"{name}: {timed[name]:.3g} s against {estimate[vector]:.3g} s"
