import math
from pathlib import Path

import pytest

from mustick.draw import layout, stick
from mustick.sizing import cm as sizing_cm
from mustick import spice
from mustick.sizing.cm import Candidate, Device, Result, SizingError
from mustick.spice import SpiceError

INV = "mustick_cm_inv_1"
NAND2 = "mustick_cm_nand2_1"
NOR2 = "mustick_cm_nor2_1"
VDD = sizing_cm.VDD


def n(w=0.42, l=0.15, fingers=1):
    return Device("nfet_01v8_lvt", w, l, fingers)


def p(w=0.42, l=0.15, fingers=1):
    return Device("pfet_01v8", w, l, fingers)


NARROW = Candidate(INV, n(), p())                       # 3 sites
WIDER = Candidate(INV, n(), p(fingers=2))               # 4 sites
TOO_WIDE = Candidate(INV, n(), p(l=0.25, fingers=2))    # 5 sites


def fake_result(candidate=NARROW, tt=(1e-7, 1e-7), ss=(3e-5, 3e-5), offsets=None, drop=None):
    """Levels 0.5% of VDD off their rails, delays per input as given, and offsets {(process, vector, temp): %}."""
    topology = candidate.topology
    measures = {}
    for process in sizing_cm.PROCESSES:
        values = {}
        for vector in topology.vectors:
            high = topology.output(vector)
            for temp in sizing_cm.TEMPS:
                off = (offsets or {}).get((process, vector, temp), 0.5) * VDD / 100
                values[sizing_cm.level_name(vector, temp)] = VDD - off if high else off
        measures[process] = values
    measures["tt"] |= {sizing_cm.leakage_name(v): 1e-12 for v in topology.vectors}
    for process, (rise, fall) in (("tt", tt), ("ss", ss)):
        for pin in topology.inputs:
            measures[process] |= {f"tpd_rise_{pin.lower()}": rise, f"tpd_fall_{pin.lower()}": fall}
    if drop:
        process, name = drop
        del measures[process][name]
    return Result(candidate, measures)


# cells and candidates

def test_vectors_and_expected_outputs():
    inv, nand2, nor2 = (sizing_cm.CELLS[cell] for cell in (INV, NAND2, NOR2))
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
    offsets = {("fs", "11", 100): 3.0, ("fs", "01", 100): 4.0}
    result = fake_result(Candidate(NAND2, n(), p()), offsets=offsets)
    if reverse:
        result.measures["fs"] = dict(reversed(list(result.measures["fs"].items())))

    vector, temp, value = result.worst_level("fs")
    assert (vector, temp) == ("01", 100) and value == pytest.approx(4.0)


@pytest.mark.parametrize("cold, hot", [(4.0, 3.0), (3.0, 4.0)])
def test_worst_over_temperatures(cold, hot):
    offsets = {("sf", "0", -40): cold, ("sf", "0", 100): hot}
    vector, temp, value = fake_result(offsets=offsets).worst_level("sf")
    assert (vector, temp) == ("0", -40 if cold > hot else 100) and value == pytest.approx(4.0)


@pytest.mark.parametrize("slower", ["a", "b"])
def test_delays_take_the_slowest_input(slower):
    result = fake_result(Candidate(NOR2, n(), p()))
    result.measures["ss"][f"tpd_rise_{slower}"] = 5e-5
    result.measures["ss"][f"tpd_fall_{slower}"] = 4e-5
    assert result.delays("ss") == (5e-5, 4e-5)
    assert result.slower_delay() == 5e-5


@pytest.mark.parametrize("low, high", [(1e-12, 3e-12), (3e-12, 1e-12)])
def test_on_currents_take_the_least(low, high):
    nand2 = sizing_cm.CELLS[NAND2]
    currents = sizing_cm.on_currents(nand2, {"up01": low, "up10": high, "dn11": 2e-10})
    assert currents == (min(low, high), 2e-10)


def test_window_needs_positive_currents():
    with pytest.raises(SizingError, match="no swing"):
        sizing_cm.transient_window(NARROW, 0.0, 1e-9)


# selection

def test_a_sound_candidate_qualifies():
    assert sizing_cm.shortfalls(fake_result()) == []


@pytest.mark.parametrize("process", sizing_cm.PROCESSES)
@pytest.mark.parametrize("offset, fails", [(4.99, False), (5.01, True)])
def test_level_limit(process, offset, fails):
    result = fake_result(Candidate(NAND2, n(), p()), offsets={(process, "10", 25): offset})
    reasons = sizing_cm.shortfalls(result)
    assert bool(reasons) == fails
    if fails:
        assert reasons == [f"level 5.01% off its rail at {process} 25 C, AB=10"]


def test_sites_limit():
    assert sizing_cm.shortfalls(fake_result(WIDER)) == []
    assert sizing_cm.shortfalls(fake_result(TOO_WIDE)) == ["5 sites"]


@pytest.mark.parametrize("tt, ok", [
    ((1.1988e-7, 1e-7), True),
    ((1.2012e-7, 1e-7), False),
    ((1e-7, 1.1988e-7), True),
    ((1e-7, 1.2012e-7), False),
])
def test_balance_limit_both_ways(tt, ok):
    good = fake_result(WIDER, ss=(4e-5, 4e-5))
    result = fake_result(NARROW, tt=tt)
    assert sizing_cm.shortfalls(result) == []
    assert sizing_cm.choose([result, good]).candidate == (NARROW if ok else WIDER)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("wider_delay, chosen", [(29.71e-6, NARROW), (29.69e-6, WIDER)])
def test_a_tie_goes_to_fewer_sites(reverse, wider_delay, chosen):
    # within 1% of the fastest the narrower cell wins, just past 1% the faster one
    results = [fake_result(NARROW, ss=(30e-6, 20e-6)), fake_result(WIDER, ss=(20e-6, wider_delay))]
    results = results[::-1] if reverse else results
    order = sizing_cm.ranking(results)
    assert order[0].candidate == chosen
    assert sizing_cm.choose(results).candidate == chosen
    assert ("tie" if chosen == NARROW else "longer") in sizing_cm.why(order[0], order[1])


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_sites_tie_goes_to_the_smaller_gate_area(reverse):
    smaller, larger = Candidate(INV, n(), p()), Candidate(INV, n(w=0.5), p(w=0.55))
    assert smaller.sites == larger.sites and smaller.gate_area < larger.gate_area
    results = [fake_result(smaller, ss=(30e-6, 1e-6)), fake_result(larger, ss=(29.9e-6, 1e-6))]
    results = results[::-1] if reverse else results
    assert sizing_cm.choose(results).candidate == smaller


def test_no_balanced_candidate_is_said():
    results = [fake_result(tt=(2e-7, 1e-7)), fake_result(WIDER, tt=(1e-7, 1.5e-7))]
    with pytest.raises(sizing_cm.Unbalanced, match="best-balanced has 1.5"):
        sizing_cm.choose(results)
    assert "no sizing chosen" in sizing_cm.report(INV, results)


def test_none_qualifies():
    with pytest.raises(SizingError, match="none of 2 candidates qualifies"):
        sizing_cm.choose([fake_result(TOO_WIDE), fake_result(offsets={("fs", "1", 100): 48.8})])


# missing, garbled and failed figures fail the candidate

@pytest.mark.parametrize("drop", [("fs", "y1_100"), ("ss", "tpd_fall_a"), ("tt", "tpd_rise_a")])
def test_a_missing_measure_fails_the_candidate(drop):
    broken = fake_result(drop=drop)
    reasons = sizing_cm.shortfalls(broken)
    assert len(reasons) == 1 and f"measure {drop[1]} at {drop[0]} is missing" in reasons[0]
    assert sizing_cm.choose([broken, fake_result(WIDER)]).candidate == WIDER


@pytest.mark.parametrize("value", [float("nan"), "0.4x", None])
def test_a_garbled_measure_fails_the_candidate(value):
    broken = fake_result()
    broken.measures["sf"]["y0_m40"] = value
    assert "figures incomplete" in sizing_cm.shortfalls(broken)[0]


def static_output(cell, process, count, skip=None, replace=None):
    lines = []
    for k in range(count):
        for name in sizing_cm.static_names(sizing_cm.CELLS[cell], process):
            full = f"c{k}_{name}"
            if full != skip:
                lines.append(f"mustick {full} {replace if full == 'c1_y0_25' and replace else 0.2}")
    return "\n".join(lines) + "\n"


def test_static_measures_per_candidate():
    measures = sizing_cm.static_measures(static_output(INV, "tt", 2), INV, "tt", 2)
    assert len(measures) == 2
    assert set(measures[1]) == {"y0_m40", "y0_25", "y0_100", "y1_m40", "y1_25", "y1_100", "i0", "i1", "up0", "dn1"}


def test_static_measures_missing_fails():
    with pytest.raises(SpiceError, match="missing measures: c1_dn11"):
        sizing_cm.static_measures(static_output(NAND2, "ss", 2, skip="c1_dn11"), NAND2, "ss", 2)


def test_static_measures_garbled_fails():
    with pytest.raises(SpiceError, match="c1_y0_25"):
        sizing_cm.static_measures(static_output(INV, "sf", 2, replace="0.0x1"), INV, "sf", 2)


FAILURE = "deck.spice: line 12: ngspice reported 'Error: no such vector tpd_rise_a'"


def failing_run(folder):
    raise SizingError(FAILURE)


def test_attempt_returns_the_error():
    assert sizing_cm.attempt(failing_run, Path("worker0")) == (None, FAILURE)
    assert sizing_cm.attempt(lambda folder: 3, Path("worker0")) == (3, None)


@pytest.mark.parametrize("reverse", [False, True])
def test_a_failed_candidate_cannot_be_chosen(reverse):
    broken = fake_result(WIDER, ss=(1e-6, 1e-6))
    broken.errors.append(FAILURE)
    results = [fake_result(NARROW), broken]
    results = results[::-1] if reverse else results

    assert sizing_cm.shortfalls(broken) == [f"run failed: {FAILURE}"]
    assert sizing_cm.choose(results).candidate == NARROW
    rows = sizing_cm.table(results).splitlines()[2:]
    assert "run failed" in rows[results.index(broken)]
    assert "run failed" not in rows[1 - results.index(broken)]


# real runs

RISE_SLOW = Candidate(INV, n(), p(0.42, 0.25))
FALL_SLOW = Candidate(INV, n(), p(0.675, 0.15, fingers=3))


@pytest.fixture(scope="module")
def static_tt(tmp_path_factory):
    folder = spice.prepare_folder(tmp_path_factory.mktemp("static") / "worker0")
    return folder, sizing_cm.simulate_static(INV, "tt", [RISE_SLOW, FALL_SLOW], folder)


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
                  f"XL{k} y{k} 0 0 vpwr vpwr z{k} {sub}", f"CL{k} y{k} 0 {sizing_cm.LOAD_CAP:g}", f"VY{k} y{k} 0 dc 0 ac 1"]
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
        up, down = sizing_cm.on_currents(candidate.topology, measured)
        delays = sizing_cm.simulate_transient(candidate, "tt", up, down, folder)
        hand = {"rise": rising * VDD / 2 / up, "fall": falling * VDD / 2 / down}
        slow, fast = ("rise", "fall") if up < down else ("fall", "rise")
        assert max(up, down) > 4 * min(up, down)
        assert rising > sizing_cm.LOAD_CAP and falling > sizing_cm.LOAD_CAP

        assert 0.5 < delays[f"tpd_{slow}_a"] / hand[slow] < 2
        assert 0.5 * hand[fast] < delays[f"tpd_{fast}_a"] < delays[f"tpd_{slow}_a"]


def test_transient_stops_at_the_step_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "STEP_LIMIT", 50)
    folder = spice.prepare_folder(tmp_path / "worker0")
    deck = sizing_cm.write_transient_deck(NARROW, "tt", 1e-5, folder)

    with pytest.raises(SpiceError, match="limit of 50 time points"):
        spice.run_deck(deck)
