import math
import re
import subprocess
from pathlib import Path

import pytest

from mustick import spice
from mustick.benches.readout import COUNT_PERIODS, PATH_SETTLE_PERIODS, START, readout_stages
from mustick.benches.readout import sweep
from mustick.benches.readout.delays import Delay, Tap
from mustick.benches.readout.path import PathReading, probes
from mustick.benches.readout.sweep import (LONGER, MOST_DECKS, OUT_STOPPED, RAIL, READOUT_FREQUENCY, READOUT_SWING,
                                           SHORTER, STILL, TAP_STOPPED, Condition, Nominal, Row, Sample, Setup,
                                           SweepError, counting_start, judge, limits, main, outcome, search,
                                           seed_list, table, worst)
from mustick.macro import block

VDD = 0.4
ROOT = Path(__file__).parents[1]
CELLS = ROOT / "cells"
ONE = ["mustick_cm_inv_1"]
PERIOD = 1e-5
POINTS = 6000


def sine(time, period, delay=0.0):
    return [VDD / 2 * (1 - math.cos(2 * math.pi * (t - delay) / period)) for t in time]


def write_wave(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.12g}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")
    return path


def cm_inv():
    macro, ports = block.build(ONE, CELLS), block.read_cells(ONE, CELLS)
    ring = next(one for one in macro.structures if one.name == "ring_cm_inv")
    return macro, ports, ring, readout_stages(macro, ports, ring)


def window(period):
    """The stop of a reduced deck at this period."""
    return (START + PATH_SETTLE_PERIODS + COUNT_PERIODS) * period


def ring_wave(path, ring, stages, stop, true_period=PERIOD, out=None, tap=None, nodes=None, names=None):
    """The tap at its true period, each readout node inverting the one before it; out, the tap or a
    node replaced by a function of time where given."""
    time = [stop * k / POINTS for k in range(POINTS + 1)]
    waves = {}
    for k, (_, _, net) in enumerate(stages):
        shifted = sine(time, true_period, (k + 1) * true_period / 50)
        waves[net] = [VDD - value for value in shifted] if k % 2 == 0 else shifted
    waves[ring.output] = tap(time) if tap else sine(time, true_period)
    if out:
        waves["out"] = out(time)
    for net, wave in (nodes or {}).items():
        waves[net] = wave(time)
    columns = [time, waves["out"], waves[ring.output], *(waves[net] for _, _, net in stages if net != "out")]
    return write_wave(path, names or ("time", *probes(ring, stages)), columns)


def reading(error=0.0, swing=0.0, node="mux_l1_0"):
    tap = Tap(PERIOD / 2, PERIOD / 2, PERIOD / 2)
    return PathReading(error, swing, node, tap, Delay("mux_ring_cm_inv", True, 1e-7))


def flat(level):
    return lambda time: [level] * len(time)


def short_swing(time):
    """0.08 to 0.32 V: 20% from each rail."""
    return [0.08 + 0.6 * value for value in sine(time, PERIOD)]


# limits

@pytest.mark.parametrize("error, lost", [(READOUT_FREQUENCY + 1e-4, True), (READOUT_FREQUENCY - 1e-4, False)])
def test_error_just_past_and_just_inside_its_limit(error, lost):
    assert bool(limits(reading(error=error))) == lost


@pytest.mark.parametrize("swing, lost", [(READOUT_SWING + 1e-4, True), (READOUT_SWING - 1e-4, False)])
def test_swing_just_past_and_just_inside_its_limit(swing, lost):
    assert bool(limits(reading(swing=swing))) == lost


def test_the_limits_are_the_rows_own():
    assert (READOUT_FREQUENCY, READOUT_SWING) == (1.0, 10.0)


@pytest.mark.parametrize("ratio, lost", [(1.0101, True), (1.0099, False), (0.9899, True), (0.9901, False)])
def test_a_wave_with_out_just_past_and_just_inside_one_percent(tmp_path, ratio, lost):
    _, _, ring, stages = cm_inv()
    path = ring_wave(tmp_path / "wave.txt", ring, stages, window(PERIOD), out=lambda time: sine(time, PERIOD / ratio))
    found, reasons = judge(path, ring, stages, PERIOD, VDD)
    assert bool(reasons) == lost and (found.error > 1) == lost


@pytest.mark.parametrize("scale, lost", [(0.8496, True), (0.8504, False)])
def test_a_wave_with_a_node_just_past_and_just_inside_ten_percent(tmp_path, scale, lost):
    # from 5% of VDD up to 10.04% or 9.96% short of VDD
    _, _, ring, stages = cm_inv()

    def node(time):
        return [VDD / 20 + scale * value for value in sine(time, PERIOD)]

    path = ring_wave(tmp_path / "wave.txt", ring, stages, window(PERIOD), nodes={"mux_l1_0": node})
    found, reasons = judge(path, ring, stages, PERIOD, VDD)
    assert bool(reasons) == lost and found.node == "mux_l1_0"


def test_a_stopped_tap_is_lost(tmp_path):
    _, _, ring, stages = cm_inv()
    path = ring_wave(tmp_path / "wave.txt", ring, stages, window(PERIOD), tap=flat(VDD))
    assert judge(path, ring, stages, PERIOD, VDD) == (None, (TAP_STOPPED,))


def test_a_tap_that_stops_in_the_counting_window_is_lost(tmp_path):
    _, _, ring, stages = cm_inv()

    def stops(time):
        return [value if t < 9.5 * PERIOD else 0.0 for t, value in zip(time, sine(time, PERIOD))]

    path = ring_wave(tmp_path / "wave.txt", ring, stages, window(PERIOD), tap=stops)
    assert judge(path, ring, stages, PERIOD, VDD) == (None, (TAP_STOPPED,))


def test_a_stopped_out_is_lost_and_named(tmp_path):
    _, _, ring, stages = cm_inv()
    path = ring_wave(tmp_path / "wave.txt", ring, stages, window(PERIOD), out=flat(0.0))
    found, reasons = judge(path, ring, stages, PERIOD, VDD)
    assert found.error == 100 and reasons[0] == OUT_STOPPED
    assert not any(reason.startswith("error") for reason in reasons)


def test_a_clean_wave_keeps_the_ring(tmp_path):
    _, _, ring, stages = cm_inv()
    found, reasons = judge(ring_wave(tmp_path / "wave.txt", ring, stages, window(PERIOD)), ring, stages, PERIOD, VDD)
    assert reasons == () and found.error == pytest.approx(0, abs=1e-5) and found.swing == pytest.approx(0, abs=1e-3)


# unreadable waves

def garble(path, kind):
    rows = path.read_text().splitlines()
    words = rows[5].split()
    if kind == "missing":
        path.unlink()
        return
    if kind == "header":
        rows[0] = " ".join(rows[0].split()[:-1] + ["v(elsewhere)"])
    elif kind == "number":
        rows[5] = " ".join(words[:-1] + ["0.4V"])
    elif kind == "time":
        rows[5] = " ".join([rows[4].split()[0]] + words[1:])
    elif kind == "short":
        rows = rows[:len(rows) // 2]
    elif kind == "empty":
        rows = []
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("kind", ["missing", "header", "number", "time", "short", "empty"])
def test_an_unreadable_wave_fails(tmp_path, kind):
    _, _, ring, stages = cm_inv()
    path = ring_wave(tmp_path / "wave.txt", ring, stages, window(PERIOD))
    garble(path, kind)
    with pytest.raises(SweepError):
        judge(path, ring, stages, PERIOD, VDD)


def test_a_tap_of_several_waves_fails_rather_than_counting(tmp_path):
    _, _, ring, stages = cm_inv()

    def waves(time):
        return [sine([t], PERIOD / 3)[0] if t < 10 * PERIOD else value for t, value in zip(time, sine(time, PERIOD))]

    path = ring_wave(tmp_path / "wave.txt", ring, stages, window(PERIOD), tap=waves)
    with pytest.raises(SweepError, match="not settled"):
        judge(path, ring, stages, PERIOD, VDD)


# period search

class Runs:
    """A fake nominal deck: the tap at true(assumed) or still, the assumed periods kept in order. A deck
    that limited(assumed) stops writes a partial wave of partial(assumed) seconds, and one that
    coarse(assumed) makes too coarse holds the tap at rest(time)."""

    def __init__(self, folder, true=None, limited=None, partial=None, coarse=None, rest=None):
        self.folder, self.true, self.limited, self.partial, self.periods = folder, true, limited, partial, []
        self.coarse, self.rest = coarse, rest
        _, _, self.ring, self.stages = cm_inv()

    def __call__(self, period, deck):
        self.periods.append(period)
        path = self.folder / f"nominal{deck}.txt"
        stopped = bool(self.limited and self.limited(period))
        stop = self.partial(period) if stopped else window(period)
        if self.coarse and self.coarse(period):
            return ring_wave(path, self.ring, self.stages, stop, tap=self.rest), stopped
        if self.true is None:
            return ring_wave(path, self.ring, self.stages, stop, tap=flat(0.0)), stopped
        return ring_wave(path, self.ring, self.stages, stop, self.true(period)), stopped

    def search(self, predicted=PERIOD):
        return search(self, predicted, self.ring, self.stages, VDD)


def test_the_search_converges_on_the_second_deck(tmp_path):
    runs = Runs(tmp_path, lambda period: 1.3 * PERIOD)
    period, measured, _, decks = runs.search()
    assert decks == 2 and runs.periods[1] == pytest.approx(1.3 * PERIOD, rel=1e-4)
    assert period == runs.periods[1] and measured == pytest.approx(1.3 * PERIOD, rel=1e-4)


@pytest.mark.parametrize("share, decks", [(1.0101, 2), (1.0099, 1), (0.9899, 2), (0.9901, 1)])
def test_a_period_just_past_and_just_inside_the_tolerance(tmp_path, share, decks):
    runs = Runs(tmp_path, lambda period: share * PERIOD)
    assert runs.search()[3] == decks


def test_too_few_periods_lengthen_the_window(tmp_path):
    runs = Runs(tmp_path, lambda period: 5 * PERIOD)
    period, _, _, decks = runs.search()
    assert runs.periods[:2] == [PERIOD, LONGER * PERIOD]
    assert decks == 3 and period == pytest.approx(5 * PERIOD, rel=1e-4)


def test_a_deck_past_the_step_limit_takes_the_period_of_its_partial_wave(tmp_path):
    runs = Runs(tmp_path, lambda period: PERIOD / 100, limited=lambda period: period > PERIOD / 2,
                partial=lambda period: 30 * PERIOD / 100)
    period, _, _, decks = runs.search()
    assert runs.periods[1] == pytest.approx(PERIOD / 100, rel=1e-4)
    assert decks == 2 and period == pytest.approx(PERIOD / 100, rel=1e-4)


def test_a_partial_wave_without_a_period_shortens_the_window(tmp_path):
    # the partial wave holds 2.5 of the tap's periods, so its later half holds no whole one
    runs = Runs(tmp_path, lambda period: PERIOD / 10, limited=lambda period: period > PERIOD / 2,
                partial=lambda period: 2.5 * PERIOD / 10)
    period, _, _, decks = runs.search()
    assert runs.periods[:2] == [PERIOD, PERIOD / SHORTER]
    assert decks == 3 and period == pytest.approx(PERIOD / 10, rel=1e-4)


def test_a_tap_at_rest_between_the_rails_at_a_coarse_step_shortens_the_window(tmp_path):
    # a step of many ring periods holds the tap at the ring's equilibrium, 73.8% of VDD
    true = PERIOD / 1000
    runs = Runs(tmp_path, lambda period: true, coarse=lambda period: period > 20 * true, rest=flat(0.738 * VDD))
    period, _, _, decks = runs.search()
    assert runs.periods[:3] == [PERIOD, PERIOD / SHORTER, PERIOD / SHORTER ** 2]
    assert decks == 4 and period == pytest.approx(true, rel=1e-4)


def drift(low, high):
    """From low to high % of VDD, straight, over the counting window of the assumed PERIOD."""
    start, stop = counting_start(PERIOD), window(PERIOD)
    return lambda time: [VDD / 100 * (low + (high - low) * min(max((t - start) / (stop - start), 0), 1)) for t in time]


@pytest.mark.parametrize("low, high, shorter", [
    (73.0, 73.0 + STILL - 0.01, True), (73.0, 73.0 + STILL + 0.01, False),
    (RAIL + 0.01, RAIL + 0.5, True), (RAIL - 0.01, RAIL + 0.5, False),
    (100 - RAIL - 0.5, 100 - RAIL - 0.01, True), (100 - RAIL - 0.5, 100 - RAIL + 0.01, False)])
def test_a_tap_at_rest_just_inside_and_just_past_each_bound(tmp_path, low, high, shorter):
    # only the first deck holds the tap; every later one runs at its own period
    runs = Runs(tmp_path, lambda period: period, coarse=lambda period: period == PERIOD, rest=drift(low, high))
    assert runs.search()[3] == 2
    assert runs.periods[1] == (PERIOD / SHORTER if shorter else LONGER * PERIOD)


def test_a_tap_falling_just_past_the_still_bound_lengthens_the_window(tmp_path):
    runs = Runs(tmp_path, lambda period: period, coarse=lambda period: period == PERIOD,
                rest=drift(73.0 + STILL + 0.01, 73.0))
    assert runs.search()[3] == 2 and runs.periods[1] == LONGER * PERIOD


def test_a_deck_past_the_step_limit_without_a_wave_fails(tmp_path):
    def stopped(period, deck):
        return tmp_path / "none.txt", True

    _, _, ring, stages = cm_inv()
    with pytest.raises(SweepError, match="none.txt"):
        search(stopped, PERIOD, ring, stages, VDD)


def test_a_tap_that_never_moves_fails_after_the_most_decks(tmp_path):
    runs = Runs(tmp_path)
    with pytest.raises(SweepError, match=f"in {MOST_DECKS} decks"):
        runs.search()
    assert len(runs.periods) == MOST_DECKS


def test_decks_always_past_the_step_limit_fail_after_the_most_decks(tmp_path):
    runs = Runs(tmp_path, limited=lambda period: True, partial=window)
    with pytest.raises(SweepError, match="no nominal deck"):
        runs.search()
    assert len(runs.periods) == MOST_DECKS


def test_a_period_that_never_settles_fails_after_the_most_decks(tmp_path):
    runs = Runs(tmp_path, lambda period: 1.5 * period)
    with pytest.raises(SweepError, match="no nominal deck"):
        runs.search()
    assert len(runs.periods) == MOST_DECKS


def test_a_deck_that_fails_otherwise_stops_the_search(tmp_path):
    def broken(period, deck):
        raise spice.SpiceError("ngspice exited with 1")

    _, _, ring, stages = cm_inv()
    with pytest.raises(spice.SpiceError, match="exited"):
        search(broken, PERIOD, ring, stages, VDD)


def test_run_deck_names_a_step_limit_of_its_own(tmp_path, monkeypatch):
    deck = tmp_path / "deck.spice"
    deck.write_text("* deck\n")
    done = subprocess.CompletedProcess([], 0, "condition met: stop after 20000\n", "")
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **options: done)
    with pytest.raises(spice.StepLimitError):
        spice.run_deck(deck)


# worst figures

def seeded(seed, **figures):
    return Sample(seed, reading(**figures))


@pytest.mark.parametrize("first, second", [(5.0, 20.0), (20.0, 5.0)])
def test_worst_swing_in_both_orders(first, second):
    samples = [seeded(1, swing=first), Sample(2, None, (TAP_STOPPED,)), seeded(3, swing=second)]
    assert worst(samples, lambda one: one.swing).seed == (1 if first > second else 3)


@pytest.mark.parametrize("first, second", [(0.2, 100.0), (100.0, 0.2)])
def test_worst_error_in_both_orders(first, second):
    samples = [seeded(1, error=first), seeded(2, error=second)]
    assert worst(samples, lambda one: one.error).seed == (1 if first > second else 2)


def test_worst_of_equal_figures_is_the_first_seed():
    assert worst([seeded(4, swing=3.0), seeded(2, swing=3.0)], lambda one: one.swing).seed == 4


def test_no_reading_has_no_worst():
    assert worst([Sample(1, None, (TAP_STOPPED,))], lambda one: one.swing) is None


# outcome and table

CONDITION = Condition("ff", 0.5, -40)


def row(samples, first=None):
    first = first or Sample(None, reading())
    return Row(CONDITION, "ring_cm_inv", Nominal(PERIOD, PERIOD, PERIOD, 2, first), tuple(samples), 1.0)


def test_outcome_of_kept_lost_and_failed_rows():
    kept = row([seeded(1), seeded(2)])
    lost = row([seeded(1), Sample(2, None, (TAP_STOPPED,))])
    failed = row([seeded(1), Sample(2, None, failure="ngspice exited with 1")])
    assert [outcome([kept]), outcome([kept, lost]), outcome([lost, failed])] == [0, 1, 2]


def test_a_nominal_deck_that_loses_the_ring_fails():
    assert outcome([row([], Sample(None, reading(swing=12.0), ("swing distance 12% of VDD at mux_l3_1",)))]) == 1
    assert outcome([row([], Sample(None, None, failure="no nominal deck's tap period"))]) == 2


def test_the_seeds_lost_name_a_stopped_tap_or_out():
    samples = [Sample(3, reading(swing=11.0), ("swing distance 11% of VDD at mux_l3_1",)),
               Sample(9, None, (TAP_STOPPED,)), Sample(17, reading(error=100.0), (OUT_STOPPED,))]
    assert seed_list(samples) == "3, 9 (tap stopped), 17 (out stopped)"


def test_table_rows():
    lost = Sample(9, reading(swing=20.9, node="mux_l3_5"), ("swing distance 20.9% of VDD at mux_l3_5",))
    text = table([row([seeded(1, error=0.07), lost, Sample(12, None, (TAP_STOPPED,))]),
                  row([], Sample(None, None, failure="no nominal deck's tap period"))], 3)
    lines = text.splitlines()
    assert lines[0].startswith("<!-- Generated by python -m mustick.benches.readout.sweep")
    assert ("| ff_n40C_0v50 | ring_cm_inv | 10 us | 2 of 3 | 9, 12 (tap stopped) | 20.9% of VDD (mux_l3_5, seed 9) "
            "| 0.07% (seed 1) |") in lines
    assert "| ff_n40C_0v50 | ring_cm_inv | none | not judged | - | - | - |" in lines
    assert "- ff_n40C_0v50, ring_cm_inv, nominal: no nominal deck's tap period" in lines


# conditions

@pytest.mark.parametrize("process, vdd, temp, name", [
    ("ff", 0.5, -40, "ff_n40C_0v50"), ("tt", 0.4, 25, "tt_025C_0v40"), ("ss", 0.4, 100, "ss_100C_0v40"),
    ("tt", 0.455, 0, "tt_000C_0v455")])
def test_condition_names(process, vdd, temp, name):
    assert Condition(process, vdd, temp).name == name


def test_a_sample_header_turns_mismatch_on_with_its_seed(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "models_folder", lambda: tmp_path)
    nominal, seeded_header = CONDITION.header(None), CONDITION.header(7)
    assert nominal[-2:] == seeded_header[-2:] == [".temp -40", ".param vdd=0.5"]
    assert "MC_MM_SWITCH=0" in nominal[1] and "MC_MM_SWITCH=1" in seeded_header[1]
    assert not any("seed=" in line for line in nominal) and seeded_header[-3].endswith(" seed=7")


def test_a_relative_run_folder_gives_includes_that_the_deck_finds(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(spice, "models_folder", lambda: tmp_path)
    (tmp_path / "cells.spice").write_text("* cells\n")
    _, _, ring, stages = cm_inv()
    folder = Path("run") / "worker0"
    folder.mkdir(parents=True)
    found = []

    def run(deck):
        for name in re.findall(r'^\.include "([^"]+)"', deck.read_text(), re.MULTILINE):
            found.append((deck.parent / name).is_file())

    monkeypatch.setattr(sweep, "run_deck", run)
    sweep.run_path(setup(tmp_path), ring, stages, CONDITION, 3, PERIOD, "ring_cm_inv_seed3", folder)
    assert found == [True, True]


# the sweep with a fake ngspice

def fake_ngspice(monkeypatch, tmp_path, shape=None):
    """run_deck writes the wave that shape(stem) gives, the tap at PERIOD, and stops at the time-point
    limit where shape gives a partial span; decks run in this process."""
    monkeypatch.setattr(spice, "models_folder", lambda: tmp_path)
    monkeypatch.setattr(sweep, "run_pool", lambda function, jobs, workers, out:
                        [function(*args, spice.prepare_folder(out)) for args in jobs])
    _, _, ring, stages = cm_inv()
    decks = []

    def run(deck):
        decks.append(deck.stem)
        text = deck.read_text()
        stop = float(re.search(r"^tran \S+ (\S+)", text, re.MULTILINE)[1])
        wave = re.search(r"^wrdata (\S+)", text, re.MULTILINE)[1]
        options = dict(shape(deck.stem) if shape else {})
        partial = options.pop("partial", None)
        ring_wave(deck.parent / wave, ring, stages, partial or stop, **options)
        if partial:
            raise spice.StepLimitError(f"{deck}: transient reached the limit")
        return ""

    monkeypatch.setattr(sweep, "run_deck", run)
    return decks


def setup(tmp_path):
    macro, ports, _, _ = cm_inv()
    loads = {net: 1e-15 for one in macro.instances for net in one.pins.values()}
    return Setup(macro, ports, loads, str(tmp_path / "cells.spice"))


def run_sweep(tmp_path, samples=4):
    condition = Condition("ff", VDD, -40)
    return sweep.sweep(setup(tmp_path), {"ff": {"ring_cm_inv": PERIOD / 2}}, ["ring_cm_inv"], [condition], samples, 1,
                       tmp_path / "run")


def test_the_sweep_counts_lost_samples(monkeypatch, tmp_path, capsys):
    def shape(stem):
        return {"ring_cm_inv_seed2": {"nodes": {"mux_l1_0": short_swing}},
                "ring_cm_inv_seed3": {"tap": flat(0.0)}}.get(stem, {})

    decks = fake_ngspice(monkeypatch, tmp_path, shape)
    rows = run_sweep(tmp_path)
    seeds = [f"ring_cm_inv_seed{seed}" for seed in range(1, 5)]
    assert decks == ["ring_cm_inv_nominal1", "ring_cm_inv_nominal2", *seeds]
    assert rows[0].nominal.measured == pytest.approx(PERIOD, rel=1e-4)
    assert [one.seed for one in rows[0].lost] == [2, 3] and outcome(rows) == 1
    assert "2 of 4 samples lost" in capsys.readouterr().out
    folder = tmp_path / "run" / "ff_n40C_0v40"
    assert not (folder / "ring_cm_inv_seed1.txt").exists() and (folder / "ring_cm_inv_seed2.txt").exists()


def test_a_nominal_deck_at_the_step_limit_restarts_from_its_partial_wave(monkeypatch, tmp_path):
    def shape(stem):
        return {"partial": 30 * PERIOD} if stem.endswith("nominal1") else {}

    decks = fake_ngspice(monkeypatch, tmp_path, shape)
    rows = run_sweep(tmp_path)
    assert decks[:3] == ["ring_cm_inv_nominal1", "ring_cm_inv_nominal2", "ring_cm_inv_seed1"]
    assert rows[0].nominal.measured == pytest.approx(PERIOD, rel=1e-4) and outcome(rows) == 0


def test_a_sweep_that_keeps_the_ring_passes(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path)
    assert outcome(run_sweep(tmp_path)) == 0


def test_a_nominal_deck_that_loses_the_ring_runs_no_samples(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, tmp_path, lambda stem: {"nodes": {"mux_l1_0": short_swing}})
    rows = run_sweep(tmp_path)
    assert not any("seed" in stem for stem in decks) and outcome(rows) == 1 and rows[0].nominal.sample.lost


def test_an_ngspice_error_is_a_failed_run_not_a_lost_sample(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path)
    run = sweep.run_deck

    def failing(deck):
        if deck.stem == "ring_cm_inv_seed2":
            raise spice.SpiceError(f"{deck}: ngspice exited with 1")
        return run(deck)

    monkeypatch.setattr(sweep, "run_deck", failing)
    rows = run_sweep(tmp_path)
    assert not rows[0].lost and [one.seed for one in rows[0].failures] == [2] and outcome(rows) == 2


def test_a_missing_wave_is_a_failed_run(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path)
    run = sweep.run_deck

    def silent(deck):
        return "" if deck.stem == "ring_cm_inv_seed3" else run(deck)

    monkeypatch.setattr(sweep, "run_deck", silent)
    rows = run_sweep(tmp_path)
    assert not rows[0].lost and [one.seed for one in rows[0].failures] == [3] and outcome(rows) == 2


# the command

def test_an_unknown_ring_fails(tmp_path, capsys):
    assert main(["--out", str(tmp_path), "--cells", str(CELLS), "--ring", "ring_nokit", *ONE]) == 2
    assert "no ring ring_nokit" in capsys.readouterr().err


def test_a_ring_of_a_cell_not_given_fails(tmp_path, capsys):
    assert main(["--out", str(tmp_path), "--cells", str(CELLS), *ONE]) == 2
    assert "ring_cm_nand2" in capsys.readouterr().err


@pytest.mark.parametrize("option", [["--process", "nokit"], ["--vdd", "-0.4"], ["--vdd", "nan"], ["--temp", "warm"],
                                    ["--samples", "0"], ["--jobs", "0"]])
def test_a_bad_argument_is_a_usage_error(tmp_path, option):
    with pytest.raises(SystemExit) as exit_code:
        main(["--out", str(tmp_path), *option, *ONE])
    assert exit_code.value.code == 2


def test_a_missing_netlist_fails(tmp_path, capsys):
    options = ["--out", str(tmp_path / "run"), "--cells", str(CELLS), "--netlist-dir", str(tmp_path),
               "--ring", "ring_cm_inv"]
    assert main([*options, *ONE]) == 2
    assert "no extracted netlist" in capsys.readouterr().err


def test_a_missing_spef_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(spice, "models_folder", lambda: tmp_path)
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    for cell in block.READOUT:
        (netlists / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    options = ["--out", str(tmp_path / "run"), "--cells", str(CELLS), "--netlist-dir", str(netlists),
               "--spef", str(tmp_path / "none.spef"), "--ring", "ring_cm_inv"]
    assert main([*options, *ONE]) == 2
    assert "none.spef" in capsys.readouterr().err
