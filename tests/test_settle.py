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
    monkeypatch.setattr(settle, "measure_mismatch", lambda benches, count, jobs, out: fake_samples(benches[0], count))

    code = settle.main(["--cells", str(CELLS), "--extracted", str(EXTRACTED), "--out", str(tmp_path), INV])
    out = capsys.readouterr().out

    assert code == 1
    assert "FAIL: hand_inv at sf 100 C: A=1 ends 12.5% of VDD" in out
    assert "settle bench FAIL: 1 failures" in out
    assert f"figures from {EXTRACTED / (INV + '.spice')}" in out


# verdict against the gate

def fake_clean_run(monkeypatch):
    monkeypatch.setattr(settle, "measure", lambda benches, processes, temps, jobs, out:
                        [fake_run(benches[0], p, t, (1.0, 1.0)) for p in processes for t in temps])
    monkeypatch.setattr(settle, "measure_mismatch", lambda benches, count, jobs, out:
                        fake_samples(benches[0], count))


def run_command(capsys, tmp_path, *options):
    code = settle.main(["--cells", str(CELLS), "--extracted", str(EXTRACTED), "--out", str(tmp_path),
                        *options, INV])
    return code, capsys.readouterr().out


def test_full_gate_passes(monkeypatch, capsys, tmp_path):
    fake_clean_run(monkeypatch)

    code, out = run_command(capsys, tmp_path)

    assert code == 0, out
    assert "settle bench PASS: 0 failures" in out and "short of the gate" not in out
    assert "| hand_inv | fs | 100 | 200 | 0 | 0 |" in out


@pytest.mark.parametrize("options, short", [
    (["--samples", "15"], "15 mismatch samples, not the gate's 200"),
    (["--samples", "199"], "199 mismatch samples, not the gate's 200"),
    (["--temp", "100"], "no run at -40 25 C of the gate's -40 25 100 C"),
    (["--temp", "-40", "--temp", "25"], "no run at 100 C of the gate's -40 25 100 C"),
])
def test_run_short_of_the_gate_does_not_pass(monkeypatch, capsys, tmp_path, options, short):
    fake_clean_run(monkeypatch)

    code, out = run_command(capsys, tmp_path, *options)

    assert code != 0 and code == settle.SHORT_CODE, out
    assert "PASS" not in out
    assert f"short of the gate: {short}" in out and f"settle bench SHORT: {short}; 0 failures" in out


def test_run_short_of_the_gate_with_failures_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(settle, "measure", lambda benches, processes, temps, jobs, out:
                        [fake_run(benches[0], p, t, (1.0, 12.5)) for p in processes for t in temps])
    monkeypatch.setattr(settle, "measure_mismatch", lambda benches, count, jobs, out:
                        fake_samples(benches[0], count))

    code, out = run_command(capsys, tmp_path, "--samples", "15", "--temp", "100")

    assert code == 1, out
    assert "PASS" not in out and "settle bench SHORT" not in out
    assert "settle bench FAIL: 2 failures" in out
    assert "short of the gate: 15 mismatch samples, not the gate's 200" in out


def test_extra_temperatures_and_corners_are_not_short(monkeypatch, capsys, tmp_path):
    fake_clean_run(monkeypatch)

    code, out = run_command(capsys, tmp_path, "--samples", "201", "--process", "tt",
                            *("--temp 125 --temp 100 --temp 25 --temp -40".split()))

    assert code == 0, out
    assert "settle bench PASS" in out and "short of the gate" not in out
    assert "at sf fs tt and 125 100 25 -40 C" in out


# real runs of the hand inverter

def test_real_run_settles_at_100(tmp_path, capsys):
    # seed 15 is the hand inverter's worst of signoff's 200 at fs, 9.73% of VDD
    code = settle.main(["--cells", str(CELLS), "--extracted", str(EXTRACTED), "--out", str(tmp_path),
                        "--temp", "100", "--jobs", "2", "--samples", "15", INV])
    out = capsys.readouterr().out

    assert code == settle.SHORT_CODE, out
    assert "settle bench SHORT: 15 mismatch samples, not the gate's 200; no run at -40 25 C" in out
    rows = [line.split("|") for line in out.splitlines() if line.startswith("| hand_inv | ")]
    nominal, mismatch = rows[:2], rows[2:]
    assert [row[2].strip() for row in nominal] == ["sf", "fs"]
    assert all(float(row[5]) <= settle.LIMIT for row in nominal)
    assert [(row[2].strip(), row[3].strip(), row[4].strip(), row[5].strip(), row[6].strip()) for row in mismatch] == [
        ("sf", "100", "15", "0", "0"), ("fs", "100", "15", "0", "0")]
    assert mismatch[1][7].strip() == "15" and 9.5 < float(mismatch[1][9]) <= settle.LIMIT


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


# operating points under mismatch

def fake_sample(bench, process, seed, levels):
    return settle.Sample(bench.name, process, seed, dict(zip(bench.vectors, levels)))


def fake_samples(bench, count, levels=(1.0, 2.0), changes=None):
    changes = changes or {}
    return [fake_sample(bench, process, seed, changes.get((process, seed), levels))
            for process in settle.JUDGED for seed in range(1, count + 1)]


def spread_of(spreads, process):
    return next(spread for spread in spreads if spread.process == process)


def test_mismatch_constants():
    assert (settle.MISMATCH_SAMPLES, settle.MISMATCH_TEMP) == (200, 100)
    assert settle.seeds(3) == [1, 2, 3]


def test_mismatch_deck(tmp_path):
    bench = settle.load_bench(INV, CELLS, EXTRACTED)
    text = settle.write_mismatch(bench, "fs", 37, tmp_path).read_text()
    lines = text.splitlines()

    assert any(line.startswith(".option ") and line.endswith(" seed=37") for line in lines)
    assert any(line.startswith(".param MC_MM_SWITCH=1 ") for line in lines)
    assert ".temp 100" in lines and "parameters_fet_fs.spice" in text
    assert "VIN_A in_A 0 0" in lines
    assert [line for line in lines if line.startswith(("op", "alter"))] == ["op", "alter vin_a dc = 0.4", "op"]
    assert "XLOAD y 0 0 vpwr vpwr xload_out hand_inv" in lines and "CXLOAD y 0 1e-15" in lines


def nand2_folder(folder):
    (folder / "hand_nand2.spice").write_text(
        ".subckt hand_nand2 A B VGND VNB VPB VPWR Y\n"
        "X0 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35\n"
        "X1 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35\n"
        "X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15\n"
        "X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15\n"
        ".ends hand_nand2\n")
    return folder


def test_mismatch_deck_alters_each_vector_in_turn(tmp_path):
    bench = settle.load_bench("hand_nand2", CELLS, nand2_folder(tmp_path))
    lines = settle.write_mismatch(bench, "sf", 1, tmp_path).read_text().splitlines()
    steps = [line for line in lines if line.startswith(("op", "alter"))]

    assert "VIN_A in_A 0 0" in lines and "VIN_B in_B 0 0" in lines
    assert steps == ["op",
                     "alter vin_a dc = 0", "alter vin_b dc = 0.4", "op",
                     "alter vin_a dc = 0.4", "alter vin_b dc = 0", "op",
                     "alter vin_a dc = 0.4", "alter vin_b dc = 0.4", "op"]
    assert [line for line in lines if line.startswith("X")] == [
        "XDUT in_A in_B 0 0 vpwr vpwr y hand_nand2", "XLOAD y vpwr 0 0 vpwr vpwr xload_out hand_nand2"]


@pytest.mark.parametrize("figure, fails", [(10.01, True), (9.99, False), (10.0, False)])
def test_mismatch_limit(inverter, figure, fails):
    samples = fake_samples(inverter, 5, changes={("fs", 3): (1.0, figure)})

    spreads, failures = settle.judge_mismatch([inverter], samples, 5)
    spread = spread_of(spreads, "fs")

    assert (spread.seed, spread.vector, spread.figure) == (3, "A=1", figure)
    if fails:
        assert spread.over == [3] and len(failures) == 1
        assert "hand_inv at fs 100 C under mismatch: 1 of 5 samples end over 10% of VDD" in failures[0]
        assert "worst seed 3 with A=1 at 10%" in failures[0]
    else:
        assert spread.over == [] and failures == []


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_either_order(inverter, order):
    figures = (6.0, 8.5)[::order]
    samples = fake_samples(inverter, 4, changes={("sf", 2): (figures[0], 1.0), ("sf", 4): (1.0, figures[1])})

    spreads, failures = settle.judge_mismatch([inverter], samples, 4)
    spread = spread_of(spreads, "sf")

    worst = (4, "A=1", 8.5) if order == 1 else (2, "A=0", 8.5)
    assert failures == [] and (spread.seed, spread.vector, spread.figure) == worst
    assert spread_of(spreads, "fs").figure == 2.0


def test_count_over_the_limit_and_seeds(inverter):
    samples = fake_samples(inverter, 6, changes={("fs", 2): (12.0, 1.0), ("fs", 5): (1.0, 30.0),
                                                 ("sf", 6): (10.5, 1.0)})

    spreads, failures = settle.judge_mismatch([inverter], samples, 6)

    assert spread_of(spreads, "fs").over == [2, 5] and spread_of(spreads, "sf").over == [6]
    assert len(failures) == 2
    assert "fs 100 C under mismatch: 2 of 6 samples" in " ".join(failures)
    assert "worst seed 5 with A=1 at 30%" in " ".join(failures) and "(seeds over: 2 5)" in " ".join(failures)


@pytest.mark.parametrize("spoil, error", [
    (lambda samples: samples.pop(2), "seed 3: no run"),
    (lambda samples: setattr(samples[2], "error", "deck.spice: ngspice exited with 1"), "seed 3: deck.spice: ngspice exited"),
    (lambda samples: samples[2].levels.pop((1,)), "seed 3: no level for A=1"),
    (lambda samples: samples[2].levels.update({(0,): math.nan}), "seed 3: no level for A=0"),
])
def test_missing_or_failed_sample_fails(inverter, spoil, error):
    samples = fake_samples(inverter, 4)
    spoil(samples)

    spreads, failures = settle.judge_mismatch([inverter], samples, 4)

    assert len(failures) == 1 and "hand_inv at sf 100 C under mismatch" in failures[0] and error in failures[0]
    assert spread_of(spreads, "sf").failed == [3]


def test_no_sample_at_all_fails(inverter):
    spreads, failures = settle.judge_mismatch([inverter], [], 2)

    assert len(failures) == 4 and all(s.seed is None and len(s.failed) == 2 for s in spreads)
    assert "| hand_inv | fs | 100 | 2 | 2 | 0 | - | - | - |" in settle.mismatch_table(spreads)


@pytest.mark.parametrize("text, error", [
    ("mustick level0 0.399\n", "missing measures: level1"),
    ("mustick level0 0.399\nmustick level1 0.0x\n", "not a number"),
    ("mustick level0 0.399\nmustick level1\n", "garbled measure line"),
    ("mustick level0 0.399\nmustick level1 0.002\nError: no convergence\n", "ngspice reported"),
])
def test_garbled_sample_output_fails(inverter, tmp_path, monkeypatch, text, error):
    monkeypatch.setattr(settle, "run_deck", lambda deck: text)

    sample = settle.simulate_sample(inverter, "fs", 1, prepare_folder(tmp_path))

    assert error in sample.error and "_seed1.spice" in sample.error and sample.levels == {}
    _, failures = settle.judge_mismatch([inverter], [sample], 1)
    assert any("fs 100 C under mismatch, seed 1: " in f for f in failures)


def test_failed_ngspice_run_fails_the_sample(inverter, tmp_path, monkeypatch):
    def fail(deck):
        raise settle.SpiceError(f"{deck}: ngspice exited with 1")

    monkeypatch.setattr(settle, "run_deck", fail)

    sample = settle.simulate_sample(inverter, "sf", 4, prepare_folder(tmp_path))

    assert "ngspice exited with 1" in sample.error


def test_sample_levels_from_the_run(inverter, tmp_path, monkeypatch):
    monkeypatch.setattr(settle, "run_deck", lambda deck: "mustick level0 0.36\nmustick level1 0.004\n")

    sample = settle.simulate_sample(inverter, "fs", 1, prepare_folder(tmp_path))

    assert sample.error is None and sample.levels == {(0,): pytest.approx(10.0), (1,): pytest.approx(1.0)}


def test_command_fails_on_mismatch_alone(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(settle, "measure", lambda benches, processes, temps, jobs, out:
                        [fake_run(benches[0], p, t, (1.0, 1.0)) for p in processes for t in temps])
    monkeypatch.setattr(settle, "measure_mismatch", lambda benches, count, jobs, out:
                        fake_samples(benches[0], count, changes={("fs", 7): (1.0, 10.01)}))

    code = settle.main(["--cells", str(CELLS), "--extracted", str(EXTRACTED), "--out", str(tmp_path), INV])
    out = capsys.readouterr().out

    assert code == 1
    assert "| hand_inv | fs | 100 | 200 | 0 | 1 | 7 | A=1 | 10 |" in out
    assert "FAIL: hand_inv at fs 100 C under mismatch: 1 of 200 samples" in out
    assert "settle bench FAIL: 1 failures" in out


@pytest.mark.parametrize("count", ["0", "-3"])
def test_sample_count_below_one_is_refused(count, tmp_path):
    with pytest.raises(SystemExit):
        settle.main(["--cells", str(CELLS), "--extracted", str(EXTRACTED), "--out", str(tmp_path),
                     "--samples", count, INV])


def test_real_samples_keep_their_draw_across_vectors(inverter, tmp_path):
    """The altered deck's level at A=1 equals that of a deck whose source starts at A=1 with
    the same seed, and differs from another seed's."""
    folder = prepare_folder(tmp_path)
    altered = settle.simulate_sample(inverter, "fs", 5, folder)
    deck = settle.write_mismatch(inverter, "fs", 5, folder)
    text = deck.read_text().replace("VIN_A in_A 0 0\n", "VIN_A in_A 0 0.4\n")
    text = text.split(".control")[0] + ".control\nop\nlet level0 = v(y)\necho mustick level0 $&level0\n.endc\n.end\n"
    direct = folder / "direct.spice"
    direct.write_text(text)
    level = parse_measures(run_deck(direct), ["level0"])["level0"]
    other = settle.simulate_sample(inverter, "fs", 6, folder)

    assert altered.error is None and other.error is None
    assert altered.levels[(1,)] == pytest.approx(100 * level / settle.VDD, rel=1e-6)
    assert altered.levels[(1,)] != pytest.approx(other.levels[(1,)], rel=1e-3)
