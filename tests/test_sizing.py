import math
from pathlib import Path

import pytest

from mustick.sizing import pn as sizing
from mustick import spice
from mustick.sizing.pn import Candidate, Corner, Device, Result
from mustick.spice import SpiceError

TT = next(corner for corner in sizing.CORNERS if corner.process == "tt")
CHOSEN = Candidate(Device("nfet_01v8_lvt", 0.5, 0.25, fingers=2), Device("pfet_01v8", 0.42, 0.2))


# worst over temperature

@pytest.mark.parametrize("cold, hot", [(2.6, 32.0), (32.0, 2.6)])
@pytest.mark.parametrize("hot_first", [False, True])
def test_worst_picks_the_extreme_in_either_order(cold, hot, hot_first):
    items = [(-40, cold), (25, 9.0), (100, hot)]
    values = dict(reversed(items) if hot_first else items)
    high, low = max(items, key=lambda item: item[1]), min(items, key=lambda item: item[1])

    assert sizing.worst(values) == high
    assert sizing.worst(values, highest=False) == low


@pytest.mark.parametrize("hot_first", [False, True])
def test_result_takes_highest_vol_and_lowest_voh(hot_first):
    temps = [100, 25, -40] if hot_first else [-40, 25, 100]
    vol = {-40: 0.0104, 25: 0.002, 100: 0.128}
    voh = {-40: 0.372, 25: 0.399, 100: 0.4}
    ss = {}
    for temp in temps:
        ss[sizing.level_name("vol", temp)] = vol[temp]
        ss[sizing.level_name("voh", temp)] = voh[temp]
    result = Result(CHOSEN, {"ss": ss})

    assert result.worst_vol("ss") == (100, pytest.approx(32.0))
    assert result.worst_voh("ss") == (-40, pytest.approx(93.0))


# layout limits

def test_sites_and_layout_limits():
    assert CHOSEN.sites == 5
    assert Candidate(Device("nfet_01v8_lvt", 0.5, 0.25), Device("pfet_01v8", 0.42, 0.2)).sites == 4
    assert Candidate(Device("nfet_01v8_lvt", 0.5, 0.25, 2), Device("pfet_01v8", 0.42, 1.0)).sites == 7

    with pytest.raises(ValueError, match="N finger"):
        Candidate(Device("nfet_01v8_lvt", 1.0, 0.15), Device("pfet_01v8", 0.42, 0.2))
    with pytest.raises(ValueError, match="load"):
        Candidate(Device("nfet_01v8_lvt", 0.5, 0.15), Device("pfet_01v8", 1.3, 0.2))


# one real run against the devices' own currents

def probe(folder, load_drain, pulldown_drain):
    lines = sizing.header("each device alone", "tt")
    lines += sizing.probe_lines(CHOSEN, load_drain, pulldown_drain)
    lines += [".control", "option temp=25", "op", *sizing.probe_measures(), ".endc", ".end", ""]
    deck = folder / "probe.spice"
    deck.write_text("\n".join(lines))
    return sizing.parse_measures(sizing.run_deck(deck), ["iload", "ipd"])


def test_vol_matches_the_device_currents(tmp_path):
    """At the output-low level the saturated load and the pull-down in triode carry equal current."""
    folder = sizing.prepare_folder(tmp_path / "worker0")
    dc = sizing.simulate(CHOSEN, Corner("tt", (25,), 25, transient=False), folder)
    vol = dc["vol_25"]
    assert 0 < vol < 0.1 * sizing.VDD

    at_vol = probe(folder, vol, vol)

    # the load is saturated, so it delivers its saturation current at Vol
    assert at_vol["iload"] == pytest.approx(dc["iload"], rel=0.02)

    # the pull-down sinks that current in triode, far below its own saturation current
    assert at_vol["ipd"] == pytest.approx(dc["iload"], rel=0.02)
    assert at_vol["ipd"] < 0.2 * dc["ipd"]

    # and that current is the cell's static current
    assert dc["istatic"] == pytest.approx(at_vol["ipd"], rel=0.02)

    # half or twice the level moves the pull-down's current far outside the 2% band
    for factor in (0.5, 2.0):
        off_vol = probe(folder, vol, factor * vol)
        assert abs(off_vol["ipd"] / dc["iload"] - 1) > 0.2


def test_transient_stops_at_the_step_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "STEP_LIMIT", 50)
    folder = sizing.prepare_folder(tmp_path / "worker0")
    deck = sizing.write_transient_deck(CHOSEN, TT, 1e-5, folder)

    with pytest.raises(SpiceError, match="limit of 50 time points"):
        sizing.run_deck(deck)


# delays against the waveform and a hand calculation

def crossing(time, wave, level, rising):
    """First time the waveform crosses the level in the given sense, interpolated."""
    for k in range(1, len(time)):
        a, b = wave[k - 1] - level, wave[k] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            return time[k - 1] + (time[k] - time[k - 1]) * a / (a - b)
    raise AssertionError("no crossing")


def test_delay_measures_match_the_waveform(tmp_path):
    """The deck's measures against crossings read from the same run's waveform, so a swapped edge shows."""
    import numpy

    folder = sizing.prepare_folder(tmp_path / "worker0")
    dc = sizing.simulate(CHOSEN, Corner("tt", (25,), 25, transient=False), folder)
    deck = sizing.write_transient_deck(CHOSEN, TT, sizing.transient_window(CHOSEN, dc), folder)
    text = deck.read_text().replace(".endc", "wrdata wave.txt v(a) v(y)\n.endc")
    deck.write_text(text)
    measures = sizing.parse_measures(sizing.run_deck(deck), sizing.TRANSIENT_NAMES)

    data = numpy.loadtxt(folder / "wave.txt")
    time, a, y = data[:, 0], data[:, 1], data[:, 3]
    half = sizing.VDD / 2
    rise = crossing(time, y, half, True) - crossing(time, a, half, False)
    fall = crossing(time, y, half, False) - crossing(time, a, half, True)
    assert measures["tpd_rise"] == pytest.approx(rise, rel=0.01)
    assert measures["tpd_fall"] == pytest.approx(fall, rel=0.01)
    assert rise > fall > 0


def test_rise_delay_against_charge_over_current(tmp_path):
    """A step on the input against the integral of C dV / I over the output's swing from 0.025 V to VDD/2."""
    folder = sizing.prepare_folder(tmp_path / "worker0")
    cell = CHOSEN.subckt()
    load = [f"X3 y 0 0 vpwr vpwr z {sizing.CELL}", f"CL y 0 {sizing.LOAD_CAP:g}"]

    # step response: the input falls at 1 ns and the load alone charges the node; timing starts at
    # 0.025 V, past the kick that the input's overlap capacitance gives the node
    lines = sizing.header("step", "tt") + cell + ["VDD vpwr 0 0.4", "VIN in 0 pulse(0.4 0 1n 1p 1p 1 2)",
                                                   f"X2 in 0 0 vpwr vpwr y {sizing.CELL}", *load]
    lines += [".control", "option temp=25", "tran 2n 3u 0 2n", "meas tran t0 when v(y)=0.025 rise=1",
              "meas tran t50 when v(y)=0.2 rise=1", "let tstep = t50 - t0", "echo mustick tstep $&tstep", ".endc", ".end", ""]
    (folder / "step.spice").write_text("\n".join(lines))
    step = sizing.parse_measures(sizing.run_deck(folder / "step.spice"), ["tstep"])["tstep"]

    # the node held at points of its swing: charging current from DC, capacitance from AC
    # (the AC figure holds the next stage's Miller gain at that point)
    points = [0.0375 + 0.025 * k for k in range(7)]
    lines = sizing.header("node", "tt") + cell + ["VDD vpwr 0 0.4", "VIN in 0 0",
                                                  f"X2 in 0 0 vpwr vpwr y {sizing.CELL}", *load, "VY y 0 dc 0 ac 1"]
    lines += [".control", "option temp=25"]
    for k, volts in enumerate(points):
        lines += [f"alter vy dc = {volts}", "op", f"let i{k} = i(vy)", f"echo mustick i{k} $&i{k}",
                  "ac lin 1 1k 1k", f"let c{k} = real(abs(imag(i(vy))) / (2 * pi * 1k))", f"echo mustick c{k} $&c{k}"]
    lines += [".endc", ".end", ""]
    (folder / "node.spice").write_text("\n".join(lines))
    names = [f"{kind}{k}" for k in range(len(points)) for kind in "ic"]
    node = sizing.parse_measures(sizing.run_deck(folder / "node.spice"), names)

    # t = integral of C dV / I from 0.025 V to VDD/2, by midpoints
    hand = sum(node[f"c{k}"] / node[f"i{k}"] * 0.025 for k in range(len(points)))
    assert all(node[f"c{k}"] > sizing.LOAD_CAP for k in range(len(points)))
    assert step == pytest.approx(hand, rel=0.05)


# mismatch spread

def test_spread_figures():
    levels = [0.004, 0.012, 0.008]

    figures = sizing.spread(levels, first_sample=5)

    assert figures.worst == pytest.approx(3.0)
    assert figures.worst_sample == 6
    assert figures.mean == pytest.approx(2.0)
    assert figures.sigma == pytest.approx(1.0)
    assert figures.count == 3


@pytest.mark.parametrize("levels, sample", [([0.01, 0.03], 2), ([0.03, 0.01], 1)])
def test_spread_takes_the_highest_in_either_order(levels, sample):
    figures = sizing.spread(levels)
    assert figures.worst == pytest.approx(7.5) and figures.worst_sample == sample


@pytest.mark.parametrize("levels", [[], [0.01]])
def test_spread_needs_two_samples(levels):
    with pytest.raises(sizing.SizingError, match="at least two samples"):
        sizing.spread(levels)


def mismatch_output(samples, skip=None, replace=None):
    lines = []
    for temp in sizing.MISMATCH_TEMPS:
        for k in range(samples):
            name = sizing.sample_name(temp, k)
            if name != skip:
                lines.append(f"mustick {name} {replace if name == 'vol_100_1' and replace else 0.001 * (k + 1)}")
    return "\n".join(lines) + "\n"


def test_mismatch_levels_from_output():
    levels = sizing.mismatch_levels(mismatch_output(3), 3)
    assert levels[100] == pytest.approx([0.001, 0.002, 0.003])
    assert set(levels) == set(sizing.MISMATCH_TEMPS)


def test_mismatch_levels_missing_sample_fails():
    with pytest.raises(SpiceError, match="missing measures: vol_m40_2"):
        sizing.mismatch_levels(mismatch_output(3, skip="vol_m40_2"), 3)


def test_mismatch_levels_garbled_sample_fails():
    with pytest.raises(SpiceError, match="vol_100_1"):
        sizing.mismatch_levels(mismatch_output(3, replace="0.00x2"), 3)


# selection

FASTER = Candidate(Device("nfet_01v8_lvt", 0.5, 0.25, 3), Device("pfet_01v8", 0.42, 0.2))
LARGER = Candidate(Device("nfet_01v8_lvt", 0.5, 0.35, 3), Device("pfet_01v8", 0.7, 0.3))


def fake_result(candidate=CHOSEN, vol=3.0, voh=99.0, mismatch=(0.5, 6.0), slower=100e-6, hot_vol=None):
    """A result with levels in % of VDD, the worst mismatch level at -40 and 100 C, and the ss delays."""
    measures = {}
    for corner in sizing.CORNERS:
        levels = {}
        for temp in corner.temps:
            level = vol if temp == 100 else vol / 4
            levels[sizing.level_name("vol", temp)] = level * sizing.VDD / 100
            levels[sizing.level_name("voh", temp)] = voh * sizing.VDD / 100
        measures[corner.process] = levels | {"iload": 1e-12, "ipd": 1e-10, "istatic": 1e-12}
    measures["tt"] |= {"tpd_rise": 1e-6, "tpd_fall": 5e-7}
    measures["ss"] |= {"tpd_rise": slower, "tpd_fall": slower / 2}
    spreads = None
    if mismatch is not None:
        spreads = {t: sizing.Spread(w, 1, w / 3, w / 10, 200) for t, w in zip(sizing.MISMATCH_TEMPS, mismatch)}
    return Result(candidate, measures, spreads)


def test_a_sound_candidate_qualifies():
    assert sizing.shortfalls(fake_result()) == []


@pytest.mark.parametrize("changes, reason", [
    ({"mismatch": (0.5, 8.0)}, None),
    ({"mismatch": (0.5, 8.01)}, "mismatch VOL 8.01% at ss 100 C"),
    ({"mismatch": (8.01, 0.5)}, "mismatch VOL 8.01% at ss -40 C"),
    ({"voh": 90.0}, None),
    ({"voh": 89.99}, "VOH 90% at ss -40 C"),
    ({"vol": 10.0}, None),
    ({"vol": 10.01}, "VOL 10% at tt 100 C"),
])
def test_limits_just_past(changes, reason):
    reasons = sizing.shortfalls(fake_result(**changes))

    if reason is None:
        assert reasons == []
    else:
        assert reason in reasons[0]


def test_nominal_pass_without_mismatch_figures_fails():
    with pytest.raises(sizing.SizingError, match="no mismatch figures"):
        sizing.shortfalls(fake_result(mismatch=None))


def test_nominal_fail_needs_no_mismatch_figures():
    assert sizing.shortfalls(fake_result(vol=12.0, mismatch=None))


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_takes_the_faster_in_either_order(reverse):
    results = [fake_result(CHOSEN, slower=150e-6), fake_result(FASTER, slower=120e-6)]
    results = results[::-1] if reverse else results
    assert sizing.choose(results).candidate == FASTER


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_skips_a_faster_candidate_that_misses(reverse):
    results = [fake_result(CHOSEN, slower=150e-6), fake_result(FASTER, slower=120e-6, mismatch=(0.5, 9.0))]
    results = results[::-1] if reverse else results
    assert sizing.choose(results).candidate == CHOSEN


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("larger_delay, chosen", [(100.9e-6, CHOSEN), (101.1e-6, CHOSEN), (98e-6, LARGER)])
def test_a_tie_goes_to_the_smaller_cell(reverse, larger_delay, chosen):
    # delays within 1% tie and the smaller cell wins; past 1% the faster one wins
    assert CHOSEN.sites < LARGER.sites
    results = [fake_result(CHOSEN, slower=100e-6), fake_result(LARGER, slower=larger_delay)]
    results = results[::-1] if reverse else results
    assert sizing.choose(results).candidate == chosen


def test_choose_fails_when_none_qualifies():
    with pytest.raises(sizing.SizingError, match="none of 2 candidates"):
        sizing.choose([fake_result(mismatch=(0.5, 8.5)), fake_result(FASTER, voh=85.0)])


# the committed sizing from a stick diagram

CASES = Path(__file__).parent / "cases" / "sizing"


def test_committed_sizing_from_stick():
    assert sizing.committed(CASES / "two_fingers.stick") == CHOSEN


def test_unequal_fingers_are_refused():
    with pytest.raises(sizing.SizingError, match="equal pull-down fingers"):
        sizing.committed(CASES / "unequal_fingers.stick")


# one deck of many instances against one run per sample

def log_stats(levels):
    import statistics
    logs = [math.log(v) for v in levels]
    return statistics.mean(logs), statistics.stdev(logs)


def test_instances_in_one_deck_spread_as_one_run_per_sample(tmp_path):
    """One deck of 40 instances (seed 1) against 40 single-instance runs (seeds 1 to 40), at ss.

    The level moves exponentially with the devices' threshold shifts, so its log is close to
    normal and we compare the mean and standard deviation of the log. With n samples each way
    the means differ by a standard error of s*sqrt(2/n), and the log of the ratio of the two
    standard deviations by about 1/sqrt(n-1). Three standard errors at n = 40 allow 28% on
    the median level and a sigma ratio of 0.62 to 1.62, so a factor of two in either shows.
    """
    samples = 40
    folder = sizing.prepare_folder(tmp_path / "worker0")
    deck = sizing.simulate_mismatch(CHOSEN, samples, 1, folder)
    runs = {t: [] for t in sizing.MISMATCH_TEMPS}
    for seed in range(1, samples + 1):
        for temp, levels in sizing.simulate_mismatch(CHOSEN, 1, seed, folder).items():
            runs[temp] += levels

    for temp in sizing.MISMATCH_TEMPS:
        # the deck's first instance draws exactly what the run with the same seed draws
        assert deck[temp][0] == pytest.approx(runs[temp][0], rel=1e-3)
        assert deck[temp][1] != pytest.approx(runs[temp][1], rel=1e-2)

        deck_mean, deck_sigma = log_stats(deck[temp])
        runs_mean, runs_sigma = log_stats(runs[temp])
        assert abs(deck_mean - runs_mean) < 3 * math.sqrt((deck_sigma ** 2 + runs_sigma ** 2) / samples)
        assert abs(math.log(deck_sigma / runs_sigma)) < 3 / math.sqrt(samples - 1)
        assert deck_sigma > 0.1


# a failed run fails its candidate

FAILURE = "deck.spice: line 37: ngspice reported 'Warning: True gmin stepping failed'"


def failing_run(folder):
    raise sizing.SizingError(FAILURE)


def test_attempt_returns_the_error():
    assert sizing.attempt(failing_run, Path("worker0")) == (None, FAILURE)
    assert sizing.attempt(lambda folder: 3, Path("worker0")) == (3, None)


@pytest.mark.parametrize("reverse", [False, True])
def test_a_failed_candidate_cannot_be_chosen(reverse):
    broken = Result(FASTER, {}, errors=["deck.spice: gmin stepping failed"])
    results = [fake_result(CHOSEN, slower=150e-6), broken]
    results = results[::-1] if reverse else results

    assert sizing.shortfalls(broken) == ["run failed: deck.spice: gmin stepping failed"]
    assert not sizing.nominal_vol_passes(broken)
    assert sizing.choose(results).candidate == CHOSEN
    rows = sizing.table(results).splitlines()[2:]
    assert "run failed" in rows[results.index(broken)]
    assert "run failed" not in rows[1 - results.index(broken)]
