import math
import subprocess
from pathlib import Path

import pytest

from mustick.draw import layout, stick
from mustick.sizing import cm, cm_cells, cm_decks, cm_rule, cm_report
from mustick.sizing import judged
from mustick import spice
from mustick.sizing.cm_cells import Candidate, Device
from mustick.sizing.cm_decks import Draw
from mustick.sizing.cm_rule import Result
from mustick.sizing.judged import Corner
from mustick.sizing.pn_cells import SizingError
from mustick.spice import SpiceError

INV = "mustick_cm_inv_1"
NAND2 = "mustick_cm_nand2_1"
NOR2 = "mustick_cm_nor2_1"
VDD = cm_cells.VDD
TT, SS, SF, FS = Corner("tt", 0.40), Corner("ss", 0.40), Corner("sf", 0.40), Corner("fs", 0.40)
TT50 = Corner("tt", 0.50)


def n(w=0.42, l=0.15, fingers=1):
    return Device("nfet_01v8_lvt", w, l, fingers)


def p(w=0.42, l=0.15, fingers=1):
    return Device("pfet_01v8", w, l, fingers)


NARROW = Candidate(INV, n(), p())                       # 3 sites
WIDER = Candidate(INV, n(), p(fingers=2))               # 4 sites
TOO_WIDE = Candidate(INV, n(), p(l=0.25, fingers=2))    # 5 sites


def level(topology, corner, vector, off):
    """The level off% of the corner's VDD from the rail that the vector drives Y to."""
    vdd = corner.vdd
    return vdd - off * vdd / 100 if topology.output(vector) else off * vdd / 100


def fake_draw(topology, corner, samples=3, offsets=None, seed=1):
    """Every sample 0.5% of VDD off its rail, and offsets {(sample, vector, temp): %}."""
    levels = {(v, t): [level(topology, corner, v, (offsets or {}).get((k, v, t), 0.5)) for k in range(samples)]
              for v in topology.vectors for t in cm_decks.TEMPS}
    return Draw(corner, seed, samples, levels)


def fake_draws(topology, offsets=None, samples=3):
    """A draw at every judged corner, with offsets {(corner, sample, vector, temp): %}."""
    return {c: fake_draw(topology, c, samples, {key[1:]: v for key, v in (offsets or {}).items() if key[0] == c})
            for c in cm_decks.CORNERS}


def fake_result(candidate=NARROW, tt=(1e-7, 1e-7), ss=(3e-5, 3e-5), offsets=None, drop=None,
                mismatch=None, confirmation=None):
    """Levels 0.5% of VDD off their rails, delays per input as given, offsets {(corner, vector, temp): %},
    and mismatch and confirmation draws that pass, with offsets {(corner, sample, vector, temp): %}."""
    topology = candidate.topology
    measures = {}
    for corner in cm_decks.CORNERS:
        measures[corner] = {cm_decks.level_name(v, t): level(topology, corner, v, (offsets or {}).get((corner, v, t), 0.5))
                            for v in topology.vectors for t in cm_decks.TEMPS}
    measures[TT] |= {cm_decks.leakage_name(v): 1e-12 for v in topology.vectors}
    for corner, (rise, fall) in ((TT, tt), (SS, ss)):
        for pin in topology.inputs:
            measures[corner] |= {f"tpd_rise_{pin.lower()}": rise, f"tpd_fall_{pin.lower()}": fall}
    if drop:
        corner, name = drop
        del measures[corner][name]
    return Result(candidate, measures, mismatch=fake_draws(topology, mismatch),
                  confirmation=fake_draws(topology, confirmation, samples=5))


# cells and candidates

def test_vectors_and_expected_outputs():
    inv, nand2, nor2 = (cm_cells.CELLS[cell] for cell in (INV, NAND2, NOR2))
    assert [inv.output(v) for v in inv.vectors] == [1, 0]
    assert [nand2.output(v) for v in nand2.vectors] == [1, 1, 1, 0]
    assert [nor2.output(v) for v in nor2.vectors] == [1, 0, 0, 0]

    # the delay bench's vectors: NAND2 with the other input high, NOR2 with it low
    assert sorted(nand2.edge_vectors(1)) == ["01", "10"] and nand2.edge_vectors(0) == ["11"]
    assert nor2.edge_vectors(1) == ["00"] and sorted(nor2.edge_vectors(0)) == ["01", "10"]


@pytest.mark.parametrize("cell, nfet, pfet, message", [
    (INV, n(w=0.505), p(), "width 0.505 outside"),
    (INV, n(), p(w=0.68), "width 0.68 outside"),
    (INV, n(w=0.415), p(), "width 0.415 outside"),
    (INV, n(l=0.1), p(), "length 0.1 under"),
    (INV, n(w=0.453), p(), "grid"),
    (INV, n(fingers=3), p(), "3 nfet_01v8_lvt fingers"),
    (INV, n(), p(fingers=4), "4 pfet_01v8 fingers"),
    (NAND2, n(fingers=2), p(), "2 nfet_01v8_lvt fingers"),
    (NOR2, Device("nfet_01v8", 0.42, 0.15), p(), "nfet_01v8 where nfet_01v8_lvt"),
    (INV, n(), Device("pfet_01v8_hvt", 0.42, 0.15), "pfet_01v8_hvt where pfet_01v8"),
    ("nokit", n(), p(), "unknown cell"),
])
def test_device_limits(cell, nfet, pfet, message):
    with pytest.raises(ValueError, match=message):
        Candidate(cell, nfet, pfet)


def test_widest_devices_are_taken():
    Candidate(INV, n(w=0.5, fingers=2), p(w=0.675, fingers=3))


CASES = Path(__file__).parent / "cases" / "sizing_cm"


@pytest.mark.parametrize("case, candidate, sites", [
    ("inv_n1x0.42_0.15_p3x0.42_0.15", Candidate(INV, n(), p(fingers=3)), 5),
    ("nand2_n0.5_0.25_p0.675_0.2", Candidate(NAND2, n(0.5, 0.25), p(0.675, 0.2)), 5),
    ("nor2_n0.42_0.15_p0.55_0.2", Candidate(NOR2, n(), p(0.55, 0.2)), 4),
])
def test_sites_against_the_stick_compiler(case, candidate, sites):
    width = layout.needed_width(stick.read(CASES / f"{case}.stick"))
    assert math.ceil(round(width / 0.46, 6)) == sites
    assert candidate.sites == sites


def test_sites_of_the_fake_candidates():
    assert (NARROW.sites, WIDER.sites, TOO_WIDE.sites) == (3, 4, 5)


# worst figures, in either order

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_over_vectors(reverse):
    offsets = {(FS, "11", 100): 3.0, (FS, "01", 100): 4.0}
    result = fake_result(Candidate(NAND2, n(), p()), offsets=offsets)
    if reverse:
        result.measures[FS] = dict(reversed(list(result.measures[FS].items())))

    vector, temp, value = result.worst_level(FS)
    assert (vector, temp) == ("01", 100) and value == pytest.approx(4.0)


@pytest.mark.parametrize("cold, hot", [(4.0, 3.0), (3.0, 4.0)])
def test_worst_over_temperatures(cold, hot):
    offsets = {(SF, "0", -40): cold, (SF, "0", 100): hot}
    vector, temp, value = fake_result(offsets=offsets).worst_level(SF)
    assert (vector, temp) == ("0", -40 if cold > hot else 100) and value == pytest.approx(4.0)


@pytest.mark.parametrize("corner, volts, distance", [(TT, 0.38, 5.0), (TT, 0.02, 95.0), (TT50, 0.475, 5.0), (TT50, 0.45, 10.0)])
def test_a_high_level_is_judged_from_vdd(corner, volts, distance):
    # A=0 drives Y high: 95% of VDD is 5% from its rail, and 5% of VDD is 95% from it
    result = fake_result()
    result.measures[corner]["y0_25"] = volts
    assert result.levels(corner)[("0", 25)] == pytest.approx(distance)

    draw = fake_draw(NARROW.topology, corner)
    draw.levels[("0", 25)][1] = volts
    assert cm_rule.worst_sample(cm_rule.distances(draw, NARROW.topology)).distance == pytest.approx(distance)


@pytest.mark.parametrize("slower", ["a", "b"])
def test_delays_take_the_slowest_input(slower):
    result = fake_result(Candidate(NOR2, n(), p()))
    result.measures[SS][f"tpd_rise_{slower}"] = 5e-5
    result.measures[SS][f"tpd_fall_{slower}"] = 4e-5
    assert result.delays(SS) == (5e-5, 4e-5)
    assert result.slower_delay() == 5e-5


@pytest.mark.parametrize("low, high", [(1e-12, 3e-12), (3e-12, 1e-12)])
def test_on_currents_take_the_least(low, high):
    nand2 = cm_cells.CELLS[NAND2]
    currents = cm_decks.on_currents(nand2, {"up01": low, "up10": high, "dn11": 2e-10})
    assert currents == (min(low, high), 2e-10)


def test_window_needs_positive_currents():
    with pytest.raises(SizingError, match="no swing"):
        cm_decks.transient_window(NARROW, 0.0, 1e-9)


# selection

def test_a_sound_candidate_qualifies():
    assert cm_rule.shortfalls(fake_result()) == []


def test_the_judged_corners():
    assert [c.label for c in cm_decks.CORNERS] == ["tt 0.40 V", "ss 0.40 V", "ff 0.40 V", "sf 0.40 V", "tt 0.50 V", "fs 0.40 V"]
    assert cm_decks.TEMPS == (-40, 25, 100)


@pytest.mark.parametrize("corner", cm_decks.CORNERS)
@pytest.mark.parametrize("offset, fails", [(4.99, False), (5.01, True)])
def test_level_limit(corner, offset, fails):
    result = fake_result(Candidate(NAND2, n(), p()), offsets={(corner, "10", 25): offset})
    reasons = cm_rule.shortfalls(result)
    assert bool(reasons) == fails
    if fails:
        assert reasons == [f"level 5.01% off its rail at {corner.label} 25 C, AB=10"]


def test_sites_limit():
    assert cm_rule.shortfalls(fake_result(WIDER)) == []
    assert cm_rule.shortfalls(fake_result(TOO_WIDE)) == ["5 sites"]


def test_a_two_input_cell_may_take_a_fifth_site():
    five = Candidate(NAND2, n(0.5, 0.25), p(0.675, 0.2))
    six = Candidate(NAND2, n(0.5, 0.5), p(0.675, 0.5))
    assert (five.sites, six.sites) == (5, 6)
    assert cm_rule.static_shortfalls(fake_result(five)) == []
    assert cm_rule.static_shortfalls(fake_result(six)) == ["6 sites"]


@pytest.mark.parametrize("tt, ok", [
    ((1.1988e-7, 1e-7), True),
    ((1.2012e-7, 1e-7), False),
    ((1e-7, 1.1988e-7), True),
    ((1e-7, 1.2012e-7), False),
])
def test_balance_limit_both_ways(tt, ok):
    good = fake_result(WIDER, ss=(4e-5, 4e-5))
    result = fake_result(NARROW, tt=tt)
    assert cm_rule.shortfalls(result) == []
    assert cm_rule.choose([result, good]).candidate == (NARROW if ok else WIDER)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("wider_delay, chosen", [(29.71e-6, NARROW), (29.69e-6, WIDER)])
def test_a_tie_goes_to_fewer_sites(reverse, wider_delay, chosen):
    # within 1% of the fastest the narrower cell wins, just past 1% the faster one
    results = [fake_result(NARROW, ss=(30e-6, 20e-6)), fake_result(WIDER, ss=(20e-6, wider_delay))]
    results = results[::-1] if reverse else results
    order = cm_rule.ranking(results)
    assert order[0].candidate == chosen
    assert cm_rule.choose(results).candidate == chosen
    assert ("tie" if chosen == NARROW else "longer") in cm_rule.why(order[0], order[1])


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_sites_tie_goes_to_the_smaller_gate_area(reverse):
    smaller, larger = Candidate(INV, n(), p()), Candidate(INV, n(w=0.5), p(w=0.55))
    assert smaller.sites == larger.sites and smaller.gate_area < larger.gate_area
    results = [fake_result(smaller, ss=(30e-6, 1e-6)), fake_result(larger, ss=(29.9e-6, 1e-6))]
    results = results[::-1] if reverse else results
    assert cm_rule.choose(results).candidate == smaller


def test_no_balanced_candidate_is_said():
    results = [fake_result(tt=(2e-7, 1e-7)), fake_result(WIDER, tt=(1e-7, 1.5e-7))]
    with pytest.raises(cm_rule.Unbalanced, match="best-balanced has 1.5"):
        cm_rule.choose(results)
    text = cm_report.report(cm_rule.CellRun(INV, results, results[0], 3, mismatch_pool=results))
    assert "no sizing chosen" in text
    # the best-balanced that passes mismatch and confirmation is reported, not chosen
    assert "best-balanced candidate that passes mismatch and confirmation (not chosen): n nfet_01v8_lvt 0.42/0.15, p pfet_01v8 2x0.42/0.15" in text


def test_none_qualifies():
    with pytest.raises(SizingError, match="none of 2 candidates qualifies"):
        cm_rule.choose([fake_result(TOO_WIDE), fake_result(offsets={(FS, "1", 100): 48.8})])


# missing, garbled and failed figures fail the candidate

@pytest.mark.parametrize("drop", [(FS, "y1_100"), (TT50, "y0_m40"), (SS, "tpd_fall_a"), (TT, "tpd_rise_a")])
def test_a_missing_measure_fails_the_candidate(drop):
    broken = fake_result(drop=drop)
    reasons = cm_rule.shortfalls(broken)
    assert len(reasons) == 1 and f"measure {drop[1]} at {drop[0].label} is missing" in reasons[0]
    assert cm_rule.choose([broken, fake_result(WIDER)]).candidate == WIDER


@pytest.mark.parametrize("value", [float("nan"), "0.4x", None])
def test_a_garbled_measure_fails_the_candidate(value):
    broken = fake_result()
    broken.measures[SF]["y0_m40"] = value
    assert "figures incomplete" in cm_rule.shortfalls(broken)[0]


def static_output(cell, corner, count, skip=None, replace=None):
    lines = []
    for k in range(count):
        for name in cm_decks.static_names(cm_cells.CELLS[cell], corner):
            full = f"c{k}_{name}"
            if full != skip:
                lines.append(f"mustick {full} {replace if full == 'c1_y0_25' and replace else 0.2}")
    return "\n".join(lines) + "\n"


def test_static_measures_per_candidate():
    measures = cm_decks.static_measures(static_output(INV, TT, 2), INV, TT, 2)
    assert len(measures) == 2
    assert set(measures[1]) == {"y0_m40", "y0_25", "y0_100", "y1_m40", "y1_25", "y1_100", "i0", "i1", "up0", "dn1"}


def test_static_measures_missing_fails():
    with pytest.raises(SpiceError, match="missing measures: c1_dn11"):
        cm_decks.static_measures(static_output(NAND2, SS, 2, skip="c1_dn11"), NAND2, SS, 2)


def test_static_measures_garbled_fails():
    with pytest.raises(SpiceError, match="c1_y0_25"):
        cm_decks.static_measures(static_output(INV, SF, 2, replace="0.0x1"), INV, SF, 2)


FAILURE = "deck.spice: line 12: ngspice reported 'Error: no such vector tpd_rise_a'"


def failing_run(folder):
    raise SizingError(FAILURE)


def test_attempt_returns_the_error():
    assert cm.attempt(failing_run, Path("worker0")) == (None, FAILURE)
    assert cm.attempt(lambda folder: 3, Path("worker0")) == (3, None)


@pytest.mark.parametrize("reverse", [False, True])
def test_a_failed_candidate_cannot_be_chosen(reverse):
    broken = fake_result(WIDER, ss=(1e-6, 1e-6))
    broken.errors.append(FAILURE)
    results = [fake_result(NARROW), broken]
    results = results[::-1] if reverse else results

    assert cm_rule.shortfalls(broken) == [f"run failed: {FAILURE}"]
    assert cm_rule.choose(results).candidate == NARROW
    rows = cm_report.table(results).splitlines()[2:]
    assert "run failed" in rows[results.index(broken)]
    assert "run failed" not in rows[1 - results.index(broken)]


# mismatch and confirmation

NAND = Candidate(NAND2, n(), p())


@pytest.mark.parametrize("corner", cm_decks.CORNERS)
@pytest.mark.parametrize("offset, fails", [(7.99, False), (8.01, True)])
def test_mismatch_margin(corner, offset, fails):
    result = fake_result(NAND, mismatch={(corner, 2, "01", 100): offset})
    reasons = cm_rule.shortfalls(result)
    assert bool(reasons) == fails
    if fails:
        assert reasons == [f"mismatch: 1 of 3 samples over 8%, worst 8.01% at {corner.label} 100 C, AB=01, sample 2"]


@pytest.mark.parametrize("corner", cm_decks.CORNERS)
@pytest.mark.parametrize("offset, fails", [(9.99, False), (10.01, True)])
def test_confirmation_limit(corner, offset, fails):
    result = fake_result(NAND, confirmation={(corner, 4, "11", -40): offset})
    reasons = cm_rule.confirmation_shortfalls(result)
    assert bool(reasons) == fails
    if fails:
        assert reasons == [f"confirmation: 1 of 5 samples over 10%, worst 10% at {corner.label} -40 C, AB=11, sample 4"]


def test_samples_over_the_limit_are_counted_once_per_sample():
    offsets = {(FS, 1, "11", 100): 12.0, (FS, 1, "11", 25): 11.0, (FS, 3, "00", -40): 30.0, (SF, 0, "10", 25): 10.5}
    result = fake_result(NAND, confirmation=offsets)
    figures = cm_rule.draw_figures(result.confirmation, NAND.topology, judged.LIMIT, "confirmation")
    assert [figures[c].over for c in cm_decks.CORNERS] == [0, 0, 0, 1, 0, 2]
    assert (figures[FS].worst.distance, figures[FS].worst.index, figures[FS].worst.vector) == (pytest.approx(30.0), 3, "00")


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("first, second", [(9.0, 9.5), (9.5, 9.0)])
def test_worst_sample_in_either_order(reverse, first, second):
    result = fake_result(NAND, confirmation={(SF, 0, "01", 25): first, (FS, 3, "10", 100): second})
    samples = [s for c in cm_decks.CORNERS for s in cm_rule.distances(result.confirmation[c], NAND.topology)]
    samples = samples[::-1] if reverse else samples
    found = cm_rule.worst_sample(samples)
    assert found.distance == pytest.approx(max(first, second))
    assert (found.corner, found.index) == ((SF, 0) if first > second else (FS, 3))


@pytest.mark.parametrize("cold, hot", [(6.0, 7.0), (7.0, 6.0)])
def test_worst_per_temperature(cold, hot):
    draw = fake_draw(NAND.topology, FS, offsets={(0, "11", -40): cold, (2, "00", -40): hot, (1, "01", 100): 3.0})
    found = cm_rule.worst_per_temp(draw, NAND.topology)
    assert found[-40].distance == pytest.approx(7.0) and found[-40].index == (2 if hot > cold else 0)
    assert found[100].distance == pytest.approx(3.0) and found[25].distance == pytest.approx(0.5)


@pytest.mark.parametrize("what", ["mismatch", "confirmation"])
@pytest.mark.parametrize("corner", [FS, TT50])
def test_a_missing_corner_fails(what, corner):
    result = fake_result(NAND)
    del getattr(result, what)[corner]
    reasons = cm_rule.mismatch_shortfalls(result) if what == "mismatch" else cm_rule.confirmation_shortfalls(result)
    assert reasons == [f"{what} figures incomplete: no {what} figures at {corner.label}"]


@pytest.mark.parametrize("damage", ["drop vector", "short", "nan", "text"])
def test_a_damaged_draw_fails(damage):
    result = fake_result(NAND)
    levels = result.mismatch[SF].levels
    if damage == "drop vector":
        del levels[("10", 100)]
    elif damage == "short":
        levels[("10", 100)].pop()
    else:
        levels[("10", 100)][1] = float("nan") if damage == "nan" else "0.01x"
    reasons = cm_rule.shortfalls(result)
    assert len(reasons) == 1 and reasons[0].startswith("mismatch figures incomplete")


def test_no_mismatch_run_does_not_qualify():
    result = fake_result(NAND)
    result.mismatch = {}
    assert cm_rule.shortfalls(result) == ["no mismatch run"]
    result.mismatch_errors.append(FAILURE)
    assert cm_rule.shortfalls(result) == [f"mismatch run failed: {FAILURE}"]


def mismatch_output(topology, samples, skip=None, replace=None):
    lines = []
    for vector in topology.vectors:
        for temp in cm_decks.TEMPS:
            for k in range(samples):
                name = cm_decks.sample_name(k, vector, temp)
                if name != skip:
                    lines.append(f"mustick {name} {replace if replace and name == 's1_01_100' else 0.01}")
    return "\n".join(lines) + "\n"


def test_mismatch_measures_read_back():
    draw = cm_decks.mismatch_draw(mismatch_output(NAND.topology, 3), NAND.topology, FS, 3, 7)
    assert (draw.corner, draw.seed, draw.samples) == (FS, 7, 3)
    assert set(draw.levels) == {(v, t) for v in ("00", "01", "10", "11") for t in (-40, 25, 100)}
    assert all(values == [0.01] * 3 for values in draw.levels.values())


def test_mismatch_measure_missing_fails():
    with pytest.raises(SpiceError, match="missing measures: s2_11_m40"):
        cm_decks.mismatch_draw(mismatch_output(NAND.topology, 3, skip="s2_11_m40"), NAND.topology, FS, 3, 1)


@pytest.mark.parametrize("value", ["0.0x1", "nan"])
def test_mismatch_measure_garbled_fails(value):
    with pytest.raises(SpiceError, match="s1_01_100"):
        cm_decks.mismatch_draw(mismatch_output(NAND.topology, 3, replace=value), NAND.topology, FS, 3, 1)


def control(deck):
    text = deck.read_text()
    return text[:text.index(".control")].splitlines(), text[text.index(".control"):].splitlines()


def test_the_050_decks_use_050(tmp_path):
    body, commands = control(cm_decks.write_mismatch_deck(NAND, TT50, 3, 1, tmp_path))
    assert "VPWR vpwr 0 0.5" in body and "VIN_A in_a 0 0" in body and "VIN_B in_b 0 0" in body
    assert [line for line in commands if line.startswith("alter")] == [
        "alter vin_a dc = 0", "alter vin_b dc = 0", "alter vin_a dc = 0", "alter vin_b dc = 0.5",
        "alter vin_a dc = 0.5", "alter vin_b dc = 0", "alter vin_a dc = 0.5", "alter vin_b dc = 0.5"]
    assert not any("0.4" in line for line in body if line.startswith("V"))

    body = cm_decks.write_static_deck(NAND2, TT50, [NAND], tmp_path).read_text().splitlines()
    sources = [line for line in body if line.startswith("V")]
    assert "VHI hi 0 0.5" in sources and "VPWR vpwr 0 0.5" in sources
    assert all(line.endswith(" 0.5") for line in sources)
    assert [line for line in cm_decks.write_static_deck(NAND2, TT, [NAND], tmp_path).read_text().splitlines()
            if line.startswith("VHI")] == ["VHI hi 0 0.4"]


def test_the_mismatch_deck_gives_every_vector_to_the_same_instances(tmp_path):
    deck = cm_decks.write_mismatch_deck(NAND, FS, 3, 20261220, tmp_path)
    body, commands = control(deck)
    assert ".option klu abstol=1e-16 gmin=1e-16 reltol=1e-4 seed=20261220" in body
    assert ".param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1" in body
    assert [line.split()[0] for line in body if line.startswith("X")] == ["XNB", "XNA", "XPB", "XPA", "X0", "X1", "X2"]
    assert all(line.split()[1:7] == ["in_a", "in_b", "0", "0", "vpwr", "vpwr"] for line in body if line.startswith(("X0", "X1", "X2")))

    # per vector, both inputs set, then an operating point at each temperature read from y0 to y2
    steps, vector = [], None
    for line in commands:
        if line.startswith("alter vin_a"):
            vector = str(int(float(line.split()[-1]) > 0))
        elif line.startswith("alter vin_b"):
            vector += str(int(float(line.split()[-1]) > 0))
        elif line.startswith("option temp="):
            steps.append((vector, int(line.removeprefix("option temp=")), []))
        elif line.startswith("echo"):
            steps[-1][2].append(line.split()[2:])
    assert [(v, t) for v, t, _ in steps] == [(v, t) for v in ("00", "01", "10", "11") for t in (-40, 25, 100)]
    for v, t, echoes in steps:
        assert echoes == [[cm_decks.sample_name(k, v, t), f"$&v(y{k})"] for k in range(3)]
    assert commands.count("op") == 12 and commands.count("destroy all") == 12


# finalists

def balanced_results(count, confirmation=None):
    """Balanced candidates that pass nominal and mismatch, the first the fastest at ss -40 C."""
    found = []
    for k in range(count):
        result = fake_result(WIDER if k % 2 else NARROW, ss=(30e-6 * 1.1 ** k, 30e-6 * 1.1 ** k),
                             confirmation=(confirmation or {}).get(k))
        found.append(result)
    return found


@pytest.mark.parametrize("reverse", [False, True])
def test_a_finalist_failing_confirmation_is_dropped(reverse):
    results = balanced_results(3, {0: {(FS, 2, "1", 100): 10.01}})
    first, second = results[0], results[1]
    results = results[::-1] if reverse else results
    assert cm_rule.ranking(results)[:2] == [first, second]
    assert cm_rule.choose(results) is second
    assert cm_rule.tried(cm_rule.ranking(results)) == [first, second]


def test_a_finalist_without_a_confirmation_run_fails():
    results = balanced_results(2, {0: {(FS, 2, "1", 100): 12.0}})
    results[1].confirmation = {}
    with pytest.raises(SizingError, match="finalist has no confirmation run"):
        cm_rule.choose(results)
    results[1].confirmation_errors.append(FAILURE)
    with pytest.raises(SizingError, match="none of 2 finalists keeps every one of 1000 samples within 10%"):
        cm_rule.choose(results)


def test_none_confirmed_raises():
    results = balanced_results(3, {k: {(TT50, 0, "0", -40): 40.0} for k in range(3)})
    with pytest.raises(SizingError, match="none of 3 finalists keeps every one of 1000 samples within 10%"):
        cm_rule.choose(results)


def test_the_finalists_stop_at_the_fixed_count():
    count = cm_rule.FINALISTS
    results = balanced_results(count + 1, {k: {(FS, 0, "1", 100): 11.0} for k in range(count)})
    assert not cm_rule.confirmation_shortfalls(results[count])
    with pytest.raises(SizingError, match=f"none of {count} finalists"):
        cm_rule.choose(results)


def test_the_confirmation_rounds(monkeypatch):
    """The first finalist fails and is dropped, the second is confirmed, the third never runs,
    and the committed sizing runs once in the first round."""
    results = balanced_results(3, {0: {(FS, 2, "1", 100): 10.5}})
    committed = fake_result(Candidate(INV, n(l=0.35), p(0.55, fingers=2)), offsets={(FS, "1", 100): 6.0},
                            confirmation={(FS, 1, "1", 100): 20.0})
    planned = {id(r): r.confirmation for r in [*results, committed]}
    for result in [*results, committed]:
        result.confirmation = {}
    calls = []

    def fake_run(runs, samples, seed, jobs, out):
        assert (samples, seed) == (1000, 20261220)
        calls.append([(r, c) for r, c in runs])
        return [(planned[id(r)][c], None) for r, c in runs]

    monkeypatch.setattr(cm, "run_draws", fake_run)
    run = cm_rule.CellRun(INV, results, committed, 4)
    cm.confirm([run], 4, Path("unused"), 0.0)

    assert [[r for r, _ in call[::len(cm_decks.CORNERS)]] for call in calls] == [[results[0], committed], [results[1]]]
    assert cm_rule.choose(results) is results[1] and results[2].confirmation == {}
    text = cm_report.report(run)
    assert "dropped: " + results[0].candidate.name in text and "confirmed: " + results[1].candidate.name in text
    assert "| fs 0.40 V | 20 (100 C, A=1, 1) | 1 |" in text
    assert "misses: level 6% off its rail at fs 0.40 V 100 C, A=1" in text


def test_mismatch_runs_for_every_balanced_candidate_at_once():
    results = [fake_result(tt=(1e-7, 1e-7)), fake_result(WIDER, tt=(1.5e-7, 1e-7)), fake_result(TOO_WIDE)]
    assert cm_rule.mismatch_batch(results, []) == [results[0]]
    assert cm_rule.mismatch_batch(results, [results[0]]) == []


def test_without_a_balanced_candidate_mismatch_runs_in_batches_until_one_passes():
    count = cm_rule.FINALISTS
    ratios = [1.3 + 0.01 * k for k in range(2 * count + 3)]
    results = [fake_result(tt=(ratio * 1e-7, 1e-7), mismatch={(FS, 0, "1", 100): 9.0}) for ratio in ratios[::-1]]
    first = cm_rule.mismatch_batch(results, [])
    assert first == results[::-1][:count]
    second = cm_rule.mismatch_batch(results, first)
    assert second == results[::-1][count:2 * count]
    second[4].mismatch = fake_draws(NARROW.topology)
    assert cm_rule.mismatch_batch(results, first + second) == []
    order, is_balanced = cm_rule.finalists(results)
    assert order == [second[4]] and not is_balanced


def test_when_no_balanced_candidate_keeps_the_margin_the_best_balanced_follow():
    failing = {(FS, 0, "1", 100): 8.01}
    balanced_ones = [fake_result(tt=(1.1e-7, 1e-7), mismatch=failing), fake_result(WIDER, tt=(1.15e-7, 1e-7), mismatch=failing)]
    unbalanced = [fake_result(tt=(ratio * 1e-7, 1e-7), mismatch={(FS, 0, "1", 100): 7.99}) for ratio in (1.5, 1.3)]
    results = balanced_ones + unbalanced
    first = cm_rule.mismatch_batch(results, [])
    assert first == balanced_ones
    second = cm_rule.mismatch_batch(results, first)
    assert second == unbalanced[::-1]
    with pytest.raises(cm_rule.Unbalanced, match="none of 2 balanced qualifying candidates keeps"):
        cm_rule.ranking(results)
    order, is_balanced = cm_rule.finalists(results)
    assert order == unbalanced[::-1] and not is_balanced


# committed sizing

COMMITTED = [
    (INV, n(0.42, 0.35), p(0.55, 0.15, fingers=2)),
    (NAND2, n(0.5, 0.25), p(0.675, 0.175)),
    (NOR2, n(0.5, 0.25), p(0.675, 0.15)),
]


def git(root, *args):
    subprocess.run(["git", "-C", str(root), *args], check=True, capture_output=True)


@pytest.fixture
def drawn(tmp_path):
    """The cells as sized before the mismatch resize, committed in a repository of their own, and a new inverter in its working tree."""
    root = tmp_path / "cells"
    for cell, nfet, pfet in COMMITTED:
        (root / cell).mkdir(parents=True)
        (root / cell / f"{cell}.stick").write_text(Candidate(cell, nfet, pfet).stick_text().replace("sites 1", "sites 4"))
    git(root, "init", "-q")
    git(root, "add", ".")
    git(root, "-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-q", "-m", "cells")
    (root / INV / f"{INV}.stick").write_text(Candidate(INV, n(0.42, 0.5), p(0.675)).stick_text().replace("sites 1", "sites 3"))
    return root


@pytest.mark.parametrize("cell, nfet, pfet", COMMITTED)
def test_the_committed_sizing_is_read_from_the_stick(drawn, cell, nfet, pfet):
    assert cm_cells.committed(cell, drawn) == (Candidate(cell, nfet, pfet), 4)


def test_the_working_tree_is_read_when_asked(drawn):
    assert cm_cells.committed(INV, drawn, None) == (Candidate(INV, n(0.42, 0.5), p(0.675)), 3)
    assert cm_cells.committed(NAND2, drawn, None) == (Candidate(NAND2, n(0.5, 0.25), p(0.675, 0.175)), 4)


def test_a_missing_revision_fails(drawn):
    with pytest.raises(SizingError, match="at nosuchrev"):
        cm_cells.committed(INV, drawn, "nosuchrev")


def test_unequal_committed_devices_fail(drawn):
    source = drawn / NAND2 / f"{NAND2}.stick"
    source.write_text(source.read_text().replace("device NB nfet_01v8_lvt B w=0.5 l=0.25", "device NB nfet_01v8_lvt B w=0.5 l=0.35"))
    with pytest.raises(SizingError, match="expected nfet devices of one model and size"):
        cm_cells.committed(NAND2, drawn, None)


# real runs

RISE_SLOW = Candidate(INV, n(), p(0.42, 0.25))
FALL_SLOW = Candidate(INV, n(), p(0.675, 0.15, fingers=3))


@pytest.fixture(scope="module")
def static_tt(tmp_path_factory):
    folder = spice.prepare_folder(tmp_path_factory.mktemp("static") / "worker0")
    return folder, cm_decks.simulate_static(INV, TT, [RISE_SLOW, FALL_SLOW], folder)


def test_static_levels_at_tt(static_tt):
    for measures in static_tt[1]:
        assert measures["y1_25"] < 0.01 * VDD
        assert measures["y0_25"] > 0.99 * VDD


def test_static_current_against_the_off_device_alone(static_tt):
    """With A high the off pfet's current is the cell's static current, and with A low the off nfet's."""
    folder, (measures, _) = static_tt
    lines = spice.header("off devices alone", "tt")
    lines += [f"VP vp 0 {VDD}", f"VYL yl 0 {measures['y1_25']}", f"VYH yh 0 {measures['y0_25']}",
              RISE_SLOW.p.line("P", "yl", "vp", "vp", "vp"), RISE_SLOW.n.line("N", "yh", "0", "0", "0"),
              ".control", "option temp=25", "op",
              *spice.echo("ip", "-i(vp)"), *spice.echo("in", "-i(vyh)"), ".endc", ".end", ""]
    deck = folder / "off.spice"
    deck.write_text("\n".join(lines))
    alone = spice.parse_measures(spice.run_deck(deck), ["ip", "in"])

    assert alone["ip"] > 0 and alone["in"] > 0
    assert measures["i1"] == pytest.approx(alone["ip"], rel=0.02)
    assert measures["i0"] == pytest.approx(alone["in"], rel=0.02)


def node_capacitance(candidates, folder):
    """The output node's capacitance between two copies, from AC, averaged over four points of the
    swing, with the cell's input low (rising edge) and high (falling edge)."""
    points = [0.05, 0.15, 0.25, 0.35]
    lines = spice.header("output node capacitance", "tt")
    for k, candidate in enumerate(candidates):
        sub = f"cell{k}"
        lines += [*candidate.subckt(sub), f"VIN{k} in{k} 0 0", f"XT{k} in{k} 0 0 vpwr vpwr y{k} {sub}",
                  f"XL{k} y{k} 0 0 vpwr vpwr z{k} {sub}", f"CL{k} y{k} 0 {cm_cells.LOAD_CAP:g}", f"VY{k} y{k} 0 dc 0 ac 1"]
    lines += ["VDD vpwr 0 0.4", ".control", "option temp=25"]
    names = []
    for side in (0, 1):
        for j, volts in enumerate(points):
            lines += [f"alter vin{k} dc = {side * VDD}" for k in range(len(candidates))]
            lines += [f"alter vy{k} dc = {volts}" for k in range(len(candidates))]
            lines.append("ac lin 1 1k 1k")
            for k in range(len(candidates)):
                name = f"c{k}_{side}_{j}"
                names.append(name)
                lines += spice.echo(name, f"real(abs(imag(i(vy{k}))) / (2 * pi * 1k))")
    lines += [".endc", ".end", ""]
    deck = folder / "node.spice"
    deck.write_text("\n".join(lines))
    node = spice.parse_measures(spice.run_deck(deck), names)
    return [tuple(sum(node[f"c{k}_{side}_{j}"] for j in range(len(points))) / len(points) for side in (0, 1))
            for k in range(len(candidates))]


def test_tt_delays_against_charge_over_current(static_tt):
    """The slow edge within 2x of C VDD/2 / I, with I the probe's on-current and C the node's from AC.

    The fast edge follows the driver's slow edge, so it is held only to be shorter than the slow
    one and no shorter than half its own C VDD/2 / I. The pull-up and pull-down currents differ
    by more than 4x both ways, so swapped probes or swapped edges fall outside.
    """
    folder, measures = static_tt
    capacitances = node_capacitance([RISE_SLOW, FALL_SLOW], folder)
    for candidate, measured, (rising, falling) in zip([RISE_SLOW, FALL_SLOW], measures, capacitances):
        up, down = cm_decks.on_currents(candidate.topology, measured)
        delays = cm_decks.simulate_transient(candidate, TT, up, down, folder)
        hand = {"rise": rising * VDD / 2 / up, "fall": falling * VDD / 2 / down}
        slow, fast = ("rise", "fall") if up < down else ("fall", "rise")
        assert max(up, down) > 4 * min(up, down)
        assert rising > cm_cells.LOAD_CAP and falling > cm_cells.LOAD_CAP

        assert 0.5 < delays[f"tpd_{slow}_a"] / hand[slow] < 2
        assert 0.5 * hand[fast] < delays[f"tpd_{fast}_a"] < delays[f"tpd_{slow}_a"]


def test_transient_stops_at_the_step_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "STEP_LIMIT", 50)
    folder = spice.prepare_folder(tmp_path / "worker0")
    deck = cm_decks.write_transient_deck(NARROW, TT, 1e-5, folder)

    with pytest.raises(SpiceError, match="limit of 50 time points"):
        spice.run_deck(deck)


def test_the_first_sample_of_a_deck_is_the_single_draw_of_its_seed(tmp_path):
    folder = spice.prepare_folder(tmp_path / "worker0")
    one = cm_decks.simulate_mismatch(NARROW, TT, 1, 5, folder)
    three = cm_decks.simulate_mismatch(NARROW, TT, 3, 5, folder)
    nominal = cm_decks.simulate_static(INV, TT, [NARROW], folder)[0]
    for key, values in one.levels.items():
        assert three.levels[key][0] == values[0]
    # the low level at 100 C moves between samples and away from the nominal level
    low = three.levels[("1", 100)]
    assert len(set(low)) == 3 and nominal["y1_100"] not in low


# the out taper's drivers

INV4, INV16 = "mustick_cm_inv_4", "mustick_cm_inv_16"


def driver(cell=INV16, n_length=0.5, p_width=0.675):
    k = cm_cells.CELLS[cell].drive
    return Candidate(cell, n(0.42, n_length, k), p(p_width, 0.15, k))


def test_a_driver_takes_exactly_its_fingers():
    with pytest.raises(ValueError, match="3 nfet_01v8_lvt fingers, the cell takes 4 to 4"):
        Candidate(INV4, n(fingers=3), p(fingers=4))
    with pytest.raises(ValueError, match="4 pfet_01v8 fingers, the cell takes 16 to 16"):
        Candidate(INV16, n(fingers=16), p(fingers=4))
    assert {c.n.fingers for c in cm_cells.candidates(INV4)} == {c.p.fingers for c in cm_cells.candidates(INV4)} == {4}


def test_a_driver_fits_its_committed_sites():
    assert (driver(INV4).sites, driver(INV16).sites) == (8, 29)
    for cell in (INV4, INV16):
        assert cm_cells.committed(cell, revision=None)[0].sites <= cm_rule.SITES_LIMIT[cell]


@pytest.mark.parametrize("cell, n_length, sites", [(INV4, 0.5, 8), (INV4, 0.51, 9), (INV16, 0.51, 29), (INV16, 0.52, 30)])
def test_driver_sites_limit(cell, n_length, sites):
    candidate = driver(cell, n_length=n_length)
    assert candidate.sites == sites
    assert cm_rule.static_shortfalls(fake_result(candidate)) == ([] if sites <= cm_rule.SITES_LIMIT[cell] else [f"{sites} sites"])


def test_the_delay_load_scales_with_the_drive(tmp_path):
    assert (NARROW.load, driver(INV4).load, driver(INV16).load) == (1e-15, 4e-15, 16e-15)
    text = cm_decks.write_transient_deck(driver(INV16), TT, 1e-5, tmp_path).read_text()
    assert "CLa ya 0 1.6e-14" in text.splitlines()
    assert text.count("sky130_fd_pr__nfet_01v8_lvt") == 16


@pytest.mark.parametrize("candidate, samples, seed, parts", [
    (Candidate(INV, n(fingers=2), p(fingers=3)), 1000, 20261220, [(1000, 20261220)]),
    (Candidate(INV, n(fingers=2), p(fingers=3)), 1001, 20261220, [(501, 20261220), (500, 20261221)]),
    (driver(INV4), 200, 1, [(200, 1)]),
    (driver(INV16), 200, 1, [(100, 1), (100, 2)]),
])
def test_draw_parts_just_at_and_past_the_deck_limit(candidate, samples, seed, parts):
    assert cm_decks.draw_parts(candidate, samples, seed) == parts


def test_a_large_draw_keeps_every_deck_within_the_limit():
    parts = cm_decks.draw_parts(driver(INV16), 1000, 20261220)
    assert sum(count for count, _ in parts) == 1000
    assert [seed for _, seed in parts] == list(range(20261220, 20261220 + len(parts)))
    assert all(count * 32 <= cm_decks.DECK_DEVICES for count, _ in parts)


def test_merged_draw_numbers_samples_in_deck_order():
    topology = driver(INV4).topology
    first = fake_draw(topology, FS, samples=2, seed=7)
    second = fake_draw(topology, FS, samples=3, offsets={(1, "1", 100): 9.0}, seed=8)
    merged = cm_decks.merge_draws([first, second])
    assert (merged.samples, merged.seed) == (5, 7)
    worst = cm_rule.worst_sample(cm_rule.distances(merged, topology))
    assert worst.index == 3 and worst.distance == pytest.approx(9.0)


def test_merging_refuses_unlike_decks():
    topology = driver(INV4).topology
    with pytest.raises(SizingError, match="no mismatch decks"):
        cm_decks.merge_draws([])
    with pytest.raises(SizingError, match="differ in corner"):
        cm_decks.merge_draws([fake_draw(topology, FS), fake_draw(topology, SF)])
    garbled = fake_draw(topology, FS)
    del garbled.levels[("1", 100)]
    with pytest.raises(SizingError, match="differ in corner"):
        cm_decks.merge_draws([fake_draw(topology, FS), garbled])


def undrawn(candidate, slower, confirmation=None):
    """A driver that qualifies nominally and balances, with no draw run yet."""
    result = fake_result(candidate, ss=(slower, slower / 2))
    result.mismatch, result.confirmation = {}, {}
    return result


def draw(result, offsets=None):
    result.mismatch = fake_draws(result.candidate.topology, offsets)


DRIVERS = [driver(INV16, 0.5), driver(INV16, 0.35), driver(INV16, 0.25)]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("second, settles", [(30.29e-6, False), (30.31e-6, True)])
def test_a_driver_draws_in_order_until_the_tie_band_settles(reverse, second, settles):
    results = [undrawn(DRIVERS[0], 30e-6), undrawn(DRIVERS[1], second), undrawn(DRIVERS[2], 40e-6)]
    listed = results[::-1] if reverse else results
    assert cm_rule.mismatch_batch(listed, []) == [results[0]]

    draw(results[0])
    batch = cm_rule.mismatch_batch(listed, [results[0]])
    assert batch == ([] if settles else [results[1]])
    assert cm_rule.finalists(listed)[0] == ([results[0]] if settles else [])


@pytest.mark.parametrize("reverse", [False, True])
def test_a_driver_draws_the_next_when_the_fastest_fails(reverse):
    results = [undrawn(DRIVERS[0], 30e-6), undrawn(DRIVERS[1], 35e-6), undrawn(DRIVERS[2], 40e-6)]
    listed = results[::-1] if reverse else results
    draw(results[0], {(FS, 1, "1", 100): 8.1})
    assert cm_rule.mismatch_batch(listed, [results[0]]) == [results[1]]
    draw(results[1], {(FS, 1, "1", 100): 7.9})
    assert cm_rule.mismatch_batch(listed, results[:2]) == []
    assert cm_rule.finalists(listed)[0] == [results[1]]


def test_a_driver_draws_again_when_its_settled_finalist_fails_confirmation():
    results = [undrawn(DRIVERS[0], 30e-6), undrawn(DRIVERS[1], 35e-6), undrawn(DRIVERS[2], 40e-6)]
    draw(results[0])
    results[0].confirmation = fake_draws(results[0].candidate.topology, {(FS, 1, "1", 100): 10.1}, samples=5)
    assert cm_rule.mismatch_batch(results, [results[0]]) == [results[1]]
    draw(results[1])
    results[1].confirmation = fake_draws(results[1].candidate.topology, samples=5)
    assert cm_rule.mismatch_batch(results, results[:2]) == []
    assert cm_rule.choose(results) is results[1]


def test_a_driver_with_a_missing_delay_is_never_drawn():
    broken = fake_result(DRIVERS[0], drop=(SS, "tpd_rise_a"))
    broken.mismatch = {}
    sound = undrawn(DRIVERS[1], 35e-6)
    assert cm_rule.mismatch_batch([broken, sound], []) == [sound]
