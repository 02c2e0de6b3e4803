import math
from pathlib import Path

import pytest

from mustick.draw import layout, stick
from mustick.sizing import judged
from mustick.sizing import pn as sizing
from mustick import spice
from mustick.sizing import pn_cells as cells
from mustick.sizing import pn_decks as decks
from mustick.sizing.judged import Corner
from mustick.sizing.pn import Draw, Result
from mustick.sizing.pn_cells import Candidate, Device
from mustick.spice import SpiceError

TT, SS, FF, SF, TT050 = sizing.JUDGED
FS = judged.SKEW[0]
INVERTER = cells.CELLS[cells.INVERTER]
CHOSEN = Candidate(Device("nfet_01v8_lvt", 0.5, 0.25, fingers=2), Device("pfet_01v8", 0.42, 0.2))


def test_corners_are_the_judged_ones():
    assert set(sizing.JUDGED) == {Corner("tt", 0.4), Corner("ss", 0.4), Corner("ff", 0.4), Corner("sf", 0.4),
                                  Corner("tt", 0.5)}
    assert FS not in sizing.JUDGED and FS in sizing.NOMINAL
    assert decks.TYPICAL == TT and decks.SLOW == SS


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
        ss[decks.level_name("vol", temp)] = vol[temp]
        ss[decks.level_name("voh", temp)] = voh[temp]
    result = Result(CHOSEN, {SS: ss})

    assert result.worst_vol(SS) == (100, pytest.approx(32.0))
    assert result.worst_voh(SS) == (-40, pytest.approx(93.0))


def test_levels_are_in_percent_of_the_corners_own_supply():
    measures = {decks.level_name(side, t): volts for t in judged.TEMPS for side, volts in (("vol", 0.04), ("voh", 0.45))}
    result = Result(CHOSEN, {TT050: measures})
    assert result.worst_vol(TT050)[1] == pytest.approx(8.0)
    assert result.worst_voh(TT050)[1] == pytest.approx(90.0)


def test_a_missing_corner_or_level_fails():
    with pytest.raises(sizing.SizingError, match="no figures at ff 0.40 V"):
        Result(CHOSEN, {}).worst_vol(FF)
    with pytest.raises(sizing.SizingError, match="no vol_100 at tt 0.40 V"):
        Result(CHOSEN, {TT: {"vol_m40": 0.001, "vol_25": 0.001}}).worst_vol(TT)


# layout limits

def test_sites_and_layout_limits():
    assert CHOSEN.sites == 5
    assert Candidate(Device("nfet_01v8_lvt", 0.5, 0.25), Device("pfet_01v8", 0.42, 0.2)).sites == 4
    assert Candidate(Device("nfet_01v8_lvt", 0.5, 0.25, 2), Device("pfet_01v8", 0.42, 1.0)).sites == 7
    assert CHOSEN.area == pytest.approx(5 * 0.46 * 2.72)

    with pytest.raises(ValueError, match="N finger"):
        Candidate(Device("nfet_01v8_lvt", 1.0, 0.15), Device("pfet_01v8", 0.42, 0.2))
    with pytest.raises(ValueError, match="load"):
        Candidate(Device("nfet_01v8_lvt", 0.5, 0.15), Device("pfet_01v8", 1.3, 0.2))

    # a pfet_01v8 load in the hvtp hole, and an hvt load in the band
    Candidate(Device("nfet_01v8_lvt", 0.5, 0.35, 2), Device("pfet_01v8", 0.675, 0.2))
    Candidate(Device("nfet_01v8_lvt", 0.5, 0.35, 2), Device("pfet_01v8_hvt", 1.0, 0.2))
    with pytest.raises(ValueError, match="load"):
        Candidate(Device("nfet_01v8_lvt", 0.5, 0.35, 2), Device("pfet_01v8", 0.68, 0.2))
    with pytest.raises(ValueError, match="load"):
        Candidate(Device("nfet_01v8_lvt", 0.5, 0.35, 2), Device("pfet_01v8_hvt", 1.005, 0.2))


def stick_text(candidate):
    """The pull-down fingers and then the load, placed as in the committed cell's stick diagram."""
    fingers = candidate.pulldown.fingers
    n = ["VGND"] + [t for k in range(fingers) for t in (f"MN{k + 1}", ("Y", "VGND")[k % 2])]
    p = ["."] * (2 * fingers) + ["Y", "MP", "VPWR"]
    lines = ["cell mustick_pn_inv_1", "sites 1", "ports A VGND VNB VPB VPWR Y"]
    lines += [f"device MN{k + 1} {candidate.pulldown.model} A w={candidate.pulldown.w:g} l={candidate.pulldown.l:g}"
              for k in range(fingers)]
    lines += [f"device MP {candidate.load.model} VGND w={candidate.load.w:g} l={candidate.load.l:g}"]
    return "\n".join(lines + ["n " + " ".join(n), "p " + " ".join(p), ""])


def test_sites_match_the_stick_compiler_over_the_grid():
    grid = cells.candidates()
    assert {c.pulldown.l for c in grid} >= {0.5}
    for candidate in grid:
        width = layout.needed_width(stick.parse(stick_text(candidate), candidate.name))
        assert candidate.sites == math.ceil(round(width / cells.SITE, 6)), candidate.name


def test_committed_sites_match_its_stick():
    path = Path("cells") / cells.INVERTER / f"{cells.INVERTER}.stick"
    assert cells.committed(stick_path=path).sites == stick.read(path).sites == 6


# decks at the corner's own supply

def test_the_050_deck_runs_supply_and_input_at_050(tmp_path):
    folder = spice.prepare_folder(tmp_path / "worker0")
    lines = decks.write_dc_deck(CHOSEN, TT050, folder).read_text().splitlines()

    # input-high copy: input and supply on sl; input-low copy: supply on sh
    assert "VSl sl 0 0.5" in lines and "VSh sh 0 0.5" in lines
    assert f"Xl sl 0 0 sl sl yl {cells.INVERTER}" in lines
    assert f"Xh 0 0 0 sh sh yh {cells.INVERTER}" in lines
    assert "VPL pl 0 0.5" in lines and "VNG ng 0 0.5" in lines
    assert not [line for line in lines if " 0.4" in line]

    lines = decks.write_mismatch_deck(CHOSEN, TT050, 3, 7, folder).read_text().splitlines()
    assert "VH vh 0 0.5" in lines and "VIN_A in_a 0 0.5" in lines
    assert [line for line in lines if line.startswith("X") and " vh " in line] == [
        f"X{k} in_a 0 0 vh vh y{k} {cells.INVERTER}" for k in range(3)]
    assert any(line.startswith(".option") and "seed=7" in line for line in lines)


def test_the_050_corner_runs_at_050(tmp_path):
    folder = spice.prepare_folder(tmp_path / "worker0")
    low, high = (decks.simulate(CHOSEN, corner, folder)["voh_25"] for corner in (TT, TT050))
    assert low == pytest.approx(0.4, abs=0.005)
    assert high == pytest.approx(0.5, abs=0.005)


# one real run against the devices' own currents

def probe(folder, load_drain, pulldown_drain):
    lines = spice.header("each device alone", "tt")
    lines += decks.probe_lines(CHOSEN, TT.vdd, load_drain, pulldown_drain)
    lines += [".control", "option temp=25", "op", *decks.probe_measures(), ".endc", ".end", ""]
    deck = folder / "probe.spice"
    deck.write_text("\n".join(lines))
    return spice.parse_measures(spice.run_deck(deck), ["iload", "ipd"])


def test_vol_matches_the_device_currents(tmp_path):
    """At the output-low level the saturated load and the pull-down in triode carry equal current."""
    folder = spice.prepare_folder(tmp_path / "worker0")
    dc = decks.simulate(CHOSEN, TT, folder)
    vol = dc["vol_25"]
    assert 0 < vol < 0.1 * TT.vdd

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
    folder = spice.prepare_folder(tmp_path / "worker0")
    deck = decks.write_transient_deck(CHOSEN, TT, 1e-5, folder)

    with pytest.raises(SpiceError, match="limit of 50 time points"):
        spice.run_deck(deck)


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

    folder = spice.prepare_folder(tmp_path / "worker0")
    dc = decks.simulate(CHOSEN, TT, folder)
    deck = decks.write_transient_deck(CHOSEN, TT, decks.transient_window(CHOSEN, TT, dc), folder)
    text = deck.read_text().replace(".endc", "wrdata wave.txt v(a) v(y)\n.endc")
    deck.write_text(text)
    measures = spice.parse_measures(spice.run_deck(deck), decks.delay_names(CHOSEN.topology))

    data = numpy.loadtxt(folder / "wave.txt")
    time, a, y = data[:, 0], data[:, 1], data[:, 3]
    half = TT.vdd / 2
    rise = crossing(time, y, half, True) - crossing(time, a, half, False)
    fall = crossing(time, y, half, False) - crossing(time, a, half, True)
    assert measures["tpd_rise"] == pytest.approx(rise, rel=0.01)
    assert measures["tpd_fall"] == pytest.approx(fall, rel=0.01)
    assert measures["tpd_rise"] == pytest.approx(dc["tpd_rise"], rel=0.01)
    assert rise > fall > 0


def test_rise_delay_against_charge_over_current(tmp_path):
    """A step on the input against the integral of C dV / I over the output's swing from 0.025 V to VDD/2."""
    folder = spice.prepare_folder(tmp_path / "worker0")
    cell = CHOSEN.subckt()
    load = [f"X3 y 0 0 vpwr vpwr z {cells.INVERTER}", f"CL y 0 {cells.LOAD_CAP:g}"]

    # step response: the input falls at 1 ns and the load alone charges the node; timing starts at
    # 0.025 V, past the kick that the input's overlap capacitance gives the node
    lines = spice.header("step", "tt") + cell + ["VDD vpwr 0 0.4", "VIN in 0 pulse(0.4 0 1n 1p 1p 1 2)",
                                                   f"X2 in 0 0 vpwr vpwr y {cells.INVERTER}", *load]
    lines += [".control", "option temp=25", "tran 2n 3u 0 2n", "meas tran t0 when v(y)=0.025 rise=1",
              "meas tran t50 when v(y)=0.2 rise=1", "let tstep = t50 - t0", "echo mustick tstep $&tstep", ".endc", ".end", ""]
    (folder / "step.spice").write_text("\n".join(lines))
    step = spice.parse_measures(spice.run_deck(folder / "step.spice"), ["tstep"])["tstep"]

    # the node held at points of its swing: charging current from DC, capacitance from AC
    # (the AC figure holds the next stage's Miller gain at that point)
    points = [0.0375 + 0.025 * k for k in range(7)]
    lines = spice.header("node", "tt") + cell + ["VDD vpwr 0 0.4", "VIN in 0 0",
                                                  f"X2 in 0 0 vpwr vpwr y {cells.INVERTER}", *load, "VY y 0 dc 0 ac 1"]
    lines += [".control", "option temp=25"]
    for k, volts in enumerate(points):
        lines += [f"alter vy dc = {volts}", "op", f"let i{k} = i(vy)", f"echo mustick i{k} $&i{k}",
                  "ac lin 1 1k 1k", f"let c{k} = real(abs(imag(i(vy))) / (2 * pi * 1k))", f"echo mustick c{k} $&c{k}"]
    lines += [".endc", ".end", ""]
    (folder / "node.spice").write_text("\n".join(lines))
    names = [f"{kind}{k}" for k in range(len(points)) for kind in "ic"]
    node = spice.parse_measures(spice.run_deck(folder / "node.spice"), names)

    # t = integral of C dV / I from 0.025 V to VDD/2, by midpoints
    hand = sum(node[f"c{k}"] / node[f"i{k}"] * 0.025 for k in range(len(points)))
    assert all(node[f"c{k}"] > cells.LOAD_CAP for k in range(len(points)))
    assert step == pytest.approx(hand, rel=0.05)


# mismatch levels from a run

def mismatch_output(samples, skip=None, replace=None):
    lines = []
    for temp in judged.TEMPS:
        for k in range(samples):
            name = decks.sample_name(temp, k)
            if name != skip:
                lines.append(f"mustick {name} {replace if name == 'vol_100_1' and replace else 0.001 * (k + 1)}")
    return "\n".join(lines) + "\n"


def test_mismatch_levels_from_output():
    levels = decks.mismatch_levels(mismatch_output(3), 3, INVERTER)
    assert levels[100] == pytest.approx([0.001, 0.002, 0.003])
    assert set(levels) == set(judged.TEMPS)


def test_mismatch_levels_missing_sample_fails():
    with pytest.raises(SpiceError, match="missing measures: vol_m40_2"):
        decks.mismatch_levels(mismatch_output(3, skip="vol_m40_2"), 3, INVERTER)


def test_mismatch_levels_missing_temperature_fails():
    text = "".join(line + "\n" for line in mismatch_output(3).splitlines() if not line.startswith("mustick vol_25_"))
    with pytest.raises(SpiceError, match="missing measures: vol_25_0"):
        decks.mismatch_levels(text, 3, INVERTER)


def test_mismatch_levels_garbled_sample_fails():
    with pytest.raises(SpiceError, match="vol_100_1"):
        decks.mismatch_levels(mismatch_output(3, replace="0.00x2"), 3, INVERTER)


def test_mismatch_levels_garbled_line_fails():
    with pytest.raises(SpiceError, match="garbled measure line"):
        decks.mismatch_levels(mismatch_output(3).replace("mustick vol_25_1 ", "mustick vol_25_1: "), 3, INVERTER)


# draws

def fake_draw(peaks=(), base=1.0, samples=4, seed=1, corners=sizing.JUDGED):
    """A draw of `base` % everywhere but at the peaks, each (corner, temp, index, value)."""
    levels = {c: {t: [base] * samples for t in judged.TEMPS} for c in corners}
    for corner, temp, index, value in peaks:
        levels[corner][temp][index] = value
    return Draw(samples, seed, levels)


def test_draw_from_volts_uses_each_corners_supply():
    volts = {c: {t: [0.02, 0.04] for t in judged.TEMPS} for c in sizing.JUDGED}
    draw = Draw.from_volts(2, 1, volts)
    assert draw.worst(TT050).value == pytest.approx(8.0)
    assert draw.worst(SF).value == pytest.approx(10.0)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("high, low", [((FF, 100, 3), (TT050, -40, 0)), ((TT050, -40, 0), (FF, 100, 3))])
def test_draw_worst_across_corners_and_temperatures(reverse, high, low):
    peaks = [(*high, 9.0), (*low, 7.0)]
    draw = fake_draw(peaks[::-1] if reverse else peaks)
    if reverse:
        draw = Draw(draw.samples, draw.seed, dict(reversed(list(draw.levels.items()))))

    worst = draw.worst()
    assert (worst.corner, worst.temp, worst.index, worst.value) == (*high, 9.0)
    assert draw.worst(low[0]).value == 7.0
    assert draw.worst(high[0], low[1]).value == 1.0
    assert str(worst) == f"9% at {high[0].label} {high[1]} C, sample X{high[2]}"


def test_draw_counts_over_the_limit():
    draw = fake_draw([(FF, 100, 1, 10.01), (FF, 25, 1, 10.5), (FF, 100, 2, 10.0), (FF, -40, 3, 12.0)])
    assert draw.over(judged.LIMIT, FF) == 2
    assert draw.over(judged.LIMIT, FF, 100) == 1
    assert draw.over(judged.LIMIT, TT) == 0


def test_draw_missing_a_corner_fails():
    with pytest.raises(sizing.SizingError, match="no figures at tt 0.50 V"):
        fake_draw(corners=sizing.JUDGED[:-1])


def test_draw_missing_a_temperature_or_sample_fails():
    levels = {c: {t: [1.0] * 4 for t in judged.TEMPS} for c in sizing.JUDGED}
    del levels[SS][25]
    with pytest.raises(sizing.SizingError, match="ss 0.40 V has temperatures"):
        Draw(4, 1, levels)
    levels[SS][25] = [1.0] * 3
    with pytest.raises(sizing.SizingError, match="ss 0.40 V 25 C has 3 samples"):
        Draw(4, 1, levels)


# selection

FASTER = Candidate(Device("nfet_01v8_lvt", 0.5, 0.25, 3), Device("pfet_01v8", 0.42, 0.2))
LARGER = Candidate(Device("nfet_01v8_lvt", 0.5, 0.35, 3), Device("pfet_01v8", 0.675, 0.3))
SMALL = Candidate(Device("nfet_01v8_lvt", 0.5, 0.25), Device("pfet_01v8", 0.42, 0.2))


def fake_result(candidate=CHOSEN, vol=3.0, voh=99.0, mismatch=(), slower=100e-6, draw=True, corner=TT):
    """A result with levels in % of VDD (the worst VOL and the lowest VOH at 100 C of `corner`),
    a draw of 1% with the given peaks, and the ss delays."""
    measures = {}
    for each in sizing.NOMINAL:
        levels = {}
        for temp in judged.TEMPS:
            hot = each == corner and temp == 100
            levels[decks.level_name("vol", temp)] = (vol if hot else 1.0) * each.vdd / 100
            levels[decks.level_name("voh", temp)] = (voh if hot else 99.5) * each.vdd / 100
        measures[each] = levels | {"iload": 1e-12, "ipd": 1e-10, "istatic": 1e-12}
    measures[TT] |= {"tpd_rise": 1e-6, "tpd_fall": 5e-7}
    measures[SS] |= {"tpd_rise": slower, "tpd_fall": slower / 2}
    return Result(candidate, measures, fake_draw(mismatch, samples=judged.SAMPLES) if draw else None)


def test_a_sound_candidate_qualifies():
    assert sizing.shortfalls(fake_result()) == []


@pytest.mark.parametrize("changes, reason", [
    ({"mismatch": [(SF, 100, 5, 8.0)]}, None),
    ({"mismatch": [(SF, 100, 5, 8.01)]}, "mismatch VOL 8.01% at sf 0.40 V 100 C, sample X5"),
    ({"mismatch": [(TT050, -40, 199, 8.01)]}, "mismatch VOL 8.01% at tt 0.50 V -40 C, sample X199"),
    ({"voh": 90.0, "corner": FF}, None),
    ({"voh": 89.99, "corner": FF}, "VOH 89.99% at ff 0.40 V 100 C"),
    ({"vol": 10.0, "corner": TT050}, None),
    ({"vol": 10.01, "corner": TT050}, "VOL 10.01% at tt 0.50 V 100 C"),
    ({"vol": 10.01, "corner": SF}, "VOL 10.01% at sf 0.40 V 100 C"),
])
def test_limits_just_past(changes, reason):
    reasons = sizing.shortfalls(fake_result(**changes))

    if reason is None:
        assert reasons == []
    else:
        assert reasons == [reason]


def test_fs_is_reported_but_not_judged():
    result = fake_result(vol=60.0, corner=FS)
    assert result.worst_vol(FS)[1] == pytest.approx(60.0)
    assert sizing.shortfalls(result) == []


def test_nominal_pass_without_mismatch_figures_fails():
    with pytest.raises(sizing.SizingError, match="no mismatch figures"):
        sizing.shortfalls(fake_result(draw=False))


def test_nominal_fail_needs_no_mismatch_figures():
    assert sizing.shortfalls(fake_result(vol=12.0, draw=False))


def test_a_missing_nominal_corner_fails():
    result = fake_result()
    del result.measures[SF]
    with pytest.raises(sizing.SizingError, match="no figures at sf 0.40 V"):
        sizing.shortfalls(result)


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_takes_the_faster_in_either_order(reverse):
    results = [fake_result(CHOSEN, slower=150e-6), fake_result(FASTER, slower=120e-6)]
    results = results[::-1] if reverse else results
    assert sizing.choose(results).candidate == FASTER


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_skips_a_faster_candidate_that_misses(reverse):
    results = [fake_result(CHOSEN, slower=150e-6), fake_result(FASTER, slower=120e-6, mismatch=[(FF, 100, 0, 9.0)])]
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


@pytest.mark.parametrize("reverse", [False, True])
def test_selection_order_repeats_the_rule(reverse):
    # LARGER is fastest, CHOSEN ties it within 1% and is smaller, SMALL is slower still
    results = [fake_result(LARGER, slower=100e-6), fake_result(CHOSEN, slower=100.5e-6),
               fake_result(SMALL, slower=130e-6), fake_result(FASTER, slower=90e-6, vol=11.0)]
    results = results[::-1] if reverse else results
    assert [r.candidate for r in sizing.selection_order(results)] == [CHOSEN, LARGER, SMALL]


def test_choose_fails_when_none_qualifies():
    with pytest.raises(sizing.SizingError, match="none of 2 candidates"):
        sizing.choose([fake_result(mismatch=[(TT, 25, 0, 8.5)]), fake_result(FASTER, voh=85.0)])


# confirmation

def confirmations(draws):
    """A confirmation that hands out the given (draw, error) per candidate and notes each call."""
    calls = []

    def confirmation(candidate):
        calls.append(candidate)
        return draws[candidate]
    return confirmation, calls


def confirm_draw(peaks=()):
    return fake_draw(peaks, samples=judged.CONFIRM_SAMPLES, seed=judged.CONFIRM_SEED), None


@pytest.mark.parametrize("value, confirmed", [(10.0, True), (10.01, False)])
def test_confirmation_limit_just_past(value, confirmed):
    draw, _ = confirm_draw([(TT050, 100, 999, value)])
    assert sizing.Trial(fake_result(), draw).confirmed == confirmed


@pytest.mark.parametrize("reverse", [False, True])
def test_a_finalist_failing_confirmation_is_dropped(reverse):
    results = [fake_result(FASTER, slower=90e-6), fake_result(CHOSEN, slower=100e-6), fake_result(LARGER, slower=120e-6)]
    results = results[::-1] if reverse else results
    confirmation, calls = confirmations({
        FASTER: confirm_draw([(FF, 100, 412, 10.01)]),
        CHOSEN: confirm_draw([(FF, 100, 3, 10.0)]),
        LARGER: confirm_draw(),
    })

    chosen, tried = sizing.confirm(results, confirmation)

    assert chosen.candidate == CHOSEN and calls == [FASTER, CHOSEN]
    assert [t.confirmed for t in tried] == [False, True]
    assert str(tried[0].draw.worst()) == "10.01% at ff 0.40 V 100 C, sample X412"
    assert "| 0 / 0 / 1 / 0 / 0 | no |" in sizing.trial_table(tried)


def test_a_finalist_whose_confirmation_run_fails_is_dropped():
    results = [fake_result(FASTER, slower=90e-6), fake_result(CHOSEN, slower=100e-6)]
    confirmation, _ = confirmations({FASTER: (None, "deck.spice: gmin stepping failed"), CHOSEN: confirm_draw()})

    chosen, tried = sizing.confirm(results, confirmation)

    assert chosen.candidate == CHOSEN and not tried[0].confirmed
    assert "run failed: deck.spice: gmin stepping failed" in sizing.trial_table(tried)


def test_none_confirmed_raises_after_the_finalist_count():
    results = [fake_result(FASTER, slower=90e-6), fake_result(CHOSEN, slower=100e-6), fake_result(LARGER, slower=120e-6)]
    confirmation, calls = confirmations({c: confirm_draw([(SS, -40, 0, 11.0)]) for c in (FASTER, CHOSEN, LARGER)})

    with pytest.raises(sizing.Unconfirmed, match="none of 2 finalists") as error:
        sizing.confirm(results, confirmation, count=2)
    assert calls == [FASTER, CHOSEN]
    assert [t.result.candidate for t in error.value.tried] == [FASTER, CHOSEN]


def test_none_qualified_raises_before_confirmation():
    confirmation, calls = confirmations({})
    with pytest.raises(sizing.SizingError, match="none of 1 candidates"):
        sizing.confirm([fake_result(vol=12.0, draw=False)], confirmation)
    assert calls == []


# the committed sizing from a stick diagram

CASES = Path(__file__).parent / "cases" / "sizing"


def test_committed_sizing_from_stick():
    assert cells.committed(stick_path=CASES / "two_fingers.stick") == CHOSEN


def test_unequal_fingers_are_refused():
    with pytest.raises(sizing.SizingError, match="equal pull-down fingers"):
        cells.committed(stick_path=CASES / "unequal_fingers.stick")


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
    folder = spice.prepare_folder(tmp_path / "worker0")
    deck = decks.simulate_mismatch(CHOSEN, SS, samples, 1, folder)
    runs = {t: [] for t in judged.TEMPS}
    for seed in range(1, samples + 1):
        for temp, levels in decks.simulate_mismatch(CHOSEN, SS, 1, seed, folder).items():
            runs[temp] += levels

    for temp in (-40, 100):
        # the deck's first instance draws exactly what the run with the same seed draws
        assert deck[temp][0] == pytest.approx(runs[temp][0], rel=1e-3)
        assert deck[temp][1] != pytest.approx(runs[temp][1], rel=1e-2)

        deck_mean, deck_sigma = log_stats(deck[temp])
        runs_mean, runs_sigma = log_stats(runs[temp])
        assert abs(deck_mean - runs_mean) < 3 * math.sqrt((deck_sigma ** 2 + runs_sigma ** 2) / samples)
        assert abs(math.log(deck_sigma / runs_sigma)) < 3 / math.sqrt(samples - 1)
        assert deck_sigma > 0.1


def test_klu_gives_the_levels_of_the_default_solver(tmp_path, monkeypatch):
    folder = spice.prepare_folder(tmp_path / "worker0")
    klu = decks.simulate_mismatch(CHOSEN, FF, 20, 5, folder)
    log = folder / f"{CHOSEN.name}_{FF.name}_mismatch_20_seed5.log"
    assert "Using KLU" in log.read_text()
    monkeypatch.setattr(judged, "MISMATCH_OPTIONS", spice.OPTIONS)
    sparse = decks.simulate_mismatch(CHOSEN, FF, 20, 5, folder)
    assert "Using SPARSE" in log.read_text()
    for temp in judged.TEMPS:
        assert klu[temp] == pytest.approx(sparse[temp], rel=1e-6)
        assert len(set(klu[temp])) == 20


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
    assert not sizing.nominal_passes(broken)
    assert sizing.choose(results).candidate == CHOSEN
    rows = sizing.table(results).splitlines()[2:]
    assert "run failed" in rows[results.index(broken)]
    assert "run failed" not in rows[1 - results.index(broken)]


def test_a_failed_mismatch_corner_fails_the_candidate(tmp_path, monkeypatch):
    def simulate_mismatch(candidate, corner, samples, seed, folder):
        if corner == SF:
            raise sizing.SizingError("sf deck: missing measures: vol_100_3")
        return {t: [0.001] * samples for t in judged.TEMPS}

    monkeypatch.setattr(sizing, "simulate_mismatch", simulate_mismatch)
    monkeypatch.setattr(sizing, "run_pool", lambda function, jobs, workers, out: [function(*args, out) for args in jobs])
    draws = sizing.draw_runs([CHOSEN], 4, 1, 1, tmp_path)
    assert draws[CHOSEN] == (None, "sf deck: missing measures: vol_100_3")


# two-input cells

NAND2 = Candidate(Device("nfet_01v8_lvt", 0.5, 0.35), Device("pfet_01v8", 0.42, 0.25), "mustick_pn_nand2_1")
NOR2 = Candidate(Device("nfet_01v8_lvt", 0.5, 0.35), Device("pfet_01v8", 0.42, 0.3), "mustick_pn_nor2_1")


def test_two_input_vectors():
    assert NAND2.topology.low == ["11"] and NAND2.topology.high == ["00", "01", "10"]
    assert NOR2.topology.low == ["01", "10", "11"] and NOR2.topology.high == ["00"]
    assert decks.level_name("vol", -40, "01") == "vol_01_m40" and decks.level_name("vol", -40) == "vol_m40"


def compiles(text, sites):
    parsed = stick.parse(text.replace("sites 1", f"sites {sites}"), "<case>")
    try:
        layout.compile_stick(parsed)
    except stick.StickError:
        return False
    return True


@pytest.mark.parametrize("cell", ["mustick_pn_nand2_1", "mustick_pn_nor2_1"])
def test_two_input_sites_are_the_least_that_the_compiler_draws(cell):
    for candidate in cells.candidates(cell)[::9]:
        texts = candidate.stick_texts()
        assert any(compiles(text, candidate.sites) for text in texts), candidate.name
        assert not any(compiles(text, candidate.sites - 1) for text in texts), candidate.name


def test_nand2_crosses_over_a_long_load_only():
    short = Candidate(Device("nfet_01v8_lvt", 0.5, 0.35), Device("pfet_01v8", 0.42, 0.3), "mustick_pn_nand2_1")
    long = Candidate(Device("nfet_01v8_lvt", 0.5, 0.35), Device("pfet_01v8", 0.42, 0.4), "mustick_pn_nand2_1")
    assert short.sites == 7 and long.sites == 6
    assert not compiles(short.stick_texts()[0], 6) and compiles(long.stick_texts()[0], 6)


def test_an_arrangement_that_cannot_be_drawn_is_refused(monkeypatch):
    broken = {"nor": [cells.ARRANGEMENTS["nor"][0].replace("li Y 2:n 2:p 6:p", "li Y 2:n 2:p 6:p\nli VGND 2:band 4:band")]}
    monkeypatch.setattr(cells, "ARRANGEMENTS", broken)
    with pytest.raises(ValueError, match="no stick diagram"):
        Candidate(Device("nfet_01v8_lvt", 0.5, 0.35), Device("pfet_01v8", 0.42, 0.3), "mustick_pn_nor2_1")


@pytest.mark.parametrize("cell", ["mustick_pn_nand2_1", "mustick_pn_nor2_1"])
def test_two_input_committed_stick_is_an_arrangement(cell):
    path = Path("cells") / cell / f"{cell}.stick"
    drawn = stick.read(path)
    candidate = cells.committed(cell)
    assert candidate.sites == drawn.sites

    def shape(parsed):
        routes = [(r.net, [(n.column, n.level) for n in r.nodes], r.pin) for r in parsed.routes]
        return ({k: tokens for k, (tokens, _) in parsed.strips.items()}, {k: c for k, (c, _) in parsed.pads.items()},
                routes, {k: (d.model, d.gate, d.w, d.l) for k, d in parsed.devices.items()})

    assert any(shape(stick.parse(text, "<arrangement>")) == shape(drawn) for text in candidate.stick_texts())


def test_two_input_cell_takes_one_finger_per_input():
    with pytest.raises(ValueError, match="one pull-down finger per input"):
        Candidate(Device("nfet_01v8_lvt", 0.5, 0.35, 2), Device("pfet_01v8", 0.42, 0.3), "mustick_pn_nor2_1")
    with pytest.raises(ValueError, match="unknown cell"):
        Candidate(Device("nfet_01v8_lvt", 0.5, 0.35), Device("pfet_01v8", 0.42, 0.3), "mustick_pn_xor2_1")


def test_two_input_committed_needs_a_finger_on_each_input(tmp_path):
    text = Path("cells/mustick_pn_nor2_1/mustick_pn_nor2_1.stick").read_text()
    path = tmp_path / "both_on_a.stick"
    path.write_text(text.replace("device MNB nfet_01v8_lvt B", "device MNB nfet_01v8_lvt A"))
    with pytest.raises(sizing.SizingError, match="each of A, B"):
        cells.committed("mustick_pn_nor2_1", path)


def nor2_measures(levels, temps=judged.TEMPS):
    """DC measures of a NOR2 with the given output-low level per vector, in volts, at every temperature."""
    found = {decks.level_name("voh", t, "00"): 0.399 for t in temps}
    found |= {decks.level_name("vol", t, vector): volts for t in temps for vector, volts in levels.items()}
    return found


@pytest.mark.parametrize("levels", [{"01": 0.004, "10": 0.03, "11": 0.002}, {"01": 0.03, "10": 0.004, "11": 0.002}])
def test_vol_is_the_highest_over_the_low_vectors(levels):
    result = Result(NOR2, {TT: nor2_measures(levels)})
    assert result.worst_vol(TT)[1] == pytest.approx(7.5)


@pytest.mark.parametrize("low_first", [False, True])
def test_voh_is_the_lowest_over_the_high_vectors(low_first):
    levels = [("00", 0.398), ("01", 0.35), ("10", 0.396)]
    levels = levels[::-1] if low_first else levels
    measures = {decks.level_name("vol", t, "11"): 0.001 for t in judged.TEMPS}
    measures |= {decks.level_name("voh", t, vector): volts for t in judged.TEMPS for vector, volts in levels}
    assert Result(NAND2, {TT: measures}).worst_voh(TT)[1] == pytest.approx(87.5)


def test_a_missing_vector_fails():
    measures = nor2_measures({"01": 0.004, "11": 0.002})
    with pytest.raises(sizing.SizingError, match="no vol_10_m40"):
        Result(NOR2, {TT: measures}).worst_vol(TT)


@pytest.mark.parametrize("a_slower", [False, True])
def test_delays_take_the_slower_input(a_slower):
    slow, fast = (2e-6, 1e-6), (1.5e-6, 0.5e-6)
    a, b = (slow, fast) if a_slower else (fast, slow)
    measures = {"tpd_rise_a": a[0], "tpd_fall_a": a[1], "tpd_rise_b": b[0], "tpd_fall_b": b[1]}
    assert decks.delays(measures, NAND2.topology) == slow
    assert decks.delays({}, NAND2.topology) is None


def nor2_output(samples, values):
    """A NOR2 mismatch run with values[vector][index] at every temperature."""
    lines = [f"mustick {decks.sample_name(t, k, vector)} {values[vector][k]}"
             for vector in NOR2.topology.low for t in judged.TEMPS for k in range(samples)]
    return "\n".join(lines) + "\n"


def test_mismatch_level_is_each_samples_highest_vector():
    values = {"01": [0.004, 0.03], "10": [0.02, 0.005], "11": [0.002, 0.0025]}
    levels = decks.mismatch_levels(nor2_output(2, values), 2, NOR2.topology)
    assert levels[100] == pytest.approx([0.02, 0.03])


def test_mismatch_level_missing_vector_fails():
    text = "".join(line + "\n" for line in nor2_output(2, {v: [0.001, 0.002] for v in NOR2.topology.low}).splitlines()
                   if "vol_10_" not in line)
    with pytest.raises(SpiceError, match="missing measures: vol_10_100_0, .*vol_10_m40_1"):
        decks.mismatch_levels(text, 2, NOR2.topology)


def test_alter_keeps_each_instances_mismatch(tmp_path):
    """The NOR2 deck with its later vectors replaced by the first: every instance reads the same
    level each time, so alter changes the inputs and draws no new mismatch."""
    folder = spice.prepare_folder(tmp_path / "worker0")
    deck = decks.write_mismatch_deck(NOR2, TT, 6, 3, folder)
    text = deck.read_text()
    assert "alter vin_a dc = 0.4" in text and "alter vin_b dc = 0" in text
    deck.write_text(text.replace("alter vin_a dc = 0.4", "alter vin_a dc = 0").replace("alter vin_b dc = 0\n", "alter vin_b dc = 0.4\n"))
    names = [decks.sample_name(t, k, v) for v in NOR2.topology.low for t in judged.TEMPS for k in range(6)]
    measures = spice.parse_measures(spice.run_deck(deck), names)
    for k in range(6):
        first = measures[decks.sample_name(100, k, "01")]
        assert measures[decks.sample_name(100, k, "10")] == first == measures[decks.sample_name(100, k, "11")]
    assert len({measures[decks.sample_name(100, k, "01")] for k in range(6)}) == 6


def test_nand2_vol_matches_the_stack_current(tmp_path):
    """At the NAND2's output-low level the saturated load and the series stack carry equal current."""
    folder = spice.prepare_folder(tmp_path / "worker0")
    dc = decks.simulate(NAND2, TT, folder)
    vol = dc["vol_11_25"]
    assert 0 < vol < 0.1 * TT.vdd

    def probe(drain):
        lines = spice.header("each part alone", "tt") + decks.probe_lines(NAND2, TT.vdd, vol, drain)
        lines += [".control", "option temp=25", "op", *decks.probe_measures(), ".endc", ".end", ""]
        (folder / "probe.spice").write_text("\n".join(lines))
        return spice.parse_measures(spice.run_deck(folder / "probe.spice"), ["iload", "ipd"])

    at_vol = probe(vol)
    assert at_vol["iload"] == pytest.approx(dc["iload"], rel=0.02)
    assert at_vol["ipd"] == pytest.approx(dc["iload"], rel=0.02)
    assert dc["istatic"] == pytest.approx(at_vol["ipd"], rel=0.02)
    for factor in (0.5, 2.0):
        assert abs(probe(factor * vol)["ipd"] / dc["iload"] - 1) > 0.2


# output-high levels under mismatch, reported

def nand2_high_output(samples, values):
    lines = [f"mustick {decks.sample_name(t, k, vector, 'voh')} {values[vector][k]}"
             for vector in NAND2.topology.high for t in judged.TEMPS for k in range(samples)]
    return "\n".join(lines) + "\n"


def test_high_level_is_each_samples_lowest_vector():
    values = {"00": [0.399, 0.398], "01": [0.35, 0.397], "10": [0.396, 0.02]}
    levels = decks.mismatch_levels(nand2_high_output(2, values), 2, NAND2.topology, "voh")
    assert levels[-40] == pytest.approx([0.35, 0.02])
    with pytest.raises(SpiceError, match="missing measures: voh_00_100_0"):
        decks.mismatch_levels(nand2_high_output(2, values).replace("mustick voh_00_100_0 ", "mustick other "), 2,
                              NAND2.topology, "voh")


def test_high_draw_holds_the_distance_below_vdd():
    volts = {c: {t: [0.9 * c.vdd, 0.99 * c.vdd] for t in judged.TEMPS} for c in sizing.JUDGED}
    volts[SF][-40] = [0.3, 0.396]
    draw = Draw.from_high_volts(2, 7, volts)
    worst = draw.worst()
    assert (worst.corner, worst.temp, worst.index) == (SF, -40, 0) and worst.value == pytest.approx(25.0)
    assert draw.over(judged.LIMIT, SF) == 1 and draw.over(judged.LIMIT, TT) == 0


def test_high_draw_runs_pass_the_side(tmp_path, monkeypatch):
    seen = []

    def simulate_mismatch(candidate, corner, samples, seed, folder, side="vol"):
        seen.append(side)
        return {t: [0.5 * corner.vdd] * samples for t in judged.TEMPS}

    monkeypatch.setattr(sizing, "simulate_mismatch", simulate_mismatch)
    monkeypatch.setattr(sizing, "run_pool", lambda function, jobs, workers, out: [function(*args, out) for args in jobs])
    draw, error = sizing.draw_runs([NAND2], 3, 1, 1, tmp_path, side="voh")[NAND2]
    assert error is None and set(seen) == {"voh"} and draw.worst().value == pytest.approx(50.0)


def test_the_high_deck_applies_every_high_vector(tmp_path):
    folder = spice.prepare_folder(tmp_path / "worker0")
    lines = decks.write_mismatch_deck(NAND2, TT, 4, 3, folder, "voh").read_text().splitlines()
    assert "VIN_A in_a 0 0" in lines and "VIN_B in_b 0 0" in lines
    assert [line for line in lines if line.startswith("alter")] == [
        "alter vin_a dc = 0", "alter vin_b dc = 0.4", "alter vin_a dc = 0.4", "alter vin_b dc = 0"]
    assert sum(line.startswith("echo mustick voh_10_m40_") for line in lines) == 4


def test_high_draw_against_one_run_per_vector(tmp_path):
    """The high deck's first instance at sf, its lowest level over the three vectors, against three
    one-instance decks of the same seed, each holding one vector."""
    folder = spice.prepare_folder(tmp_path / "worker0")
    deck = decks.simulate_mismatch(NAND2, SF, 3, 5, folder, "voh")
    singles = []
    for vector in NAND2.topology.high:
        lines = spice.header("one vector", "sf", seed=5, options=judged.MISMATCH_OPTIONS) + NAND2.subckt()
        lines += ["VH vh 0 0.4", f"VA a 0 {0.4 * int(vector[0]):g}", f"VB b 0 {0.4 * int(vector[1]):g}",
                  f"X0 a b 0 0 vh vh y0 {NAND2.cell}", ".control", "option temp=-40", "op",
                  "echo mustick level $&v(y0)", ".endc", ".end", ""]
        (folder / "single.spice").write_text("\n".join(lines))
        singles.append(spice.parse_measures(spice.run_deck(folder / "single.spice"), ["level"])["level"])
    assert deck[-40][0] == pytest.approx(min(singles), rel=1e-6)
    assert max(singles) > min(singles)
