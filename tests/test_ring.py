from pathlib import Path

import pytest

from mustick.benches import ring
from mustick.benches.ring import Result, Ring, RingError, Settings
from mustick import spice
from mustick.spice import SpiceError, prepare_folder

CASES = Path(__file__).parent / "cases" / "ring"
BROKEN = Path(__file__).parent / "cases" / "netlist"
ROOT = Path(__file__).parents[1]
KIT = "sky130_fd_sc_hd__inv_1"
# stage delay of the kit's 11-stage ring at tt, 25 C, 0.40 V and 1 fF, from doc/cm_inv_vs_kit.md
KIT_STAGE_DELAY_11 = 11.09e-6


# the bench's view of an extracted netlist

def test_hand_netlist_switched_capacitance():
    netlist = ring.load_netlist(CASES / "hand_inv.spice", "hand_inv")

    # the rail-to-rail capacitor stays out, the A-to-Y one counts twice
    assert ring.switched_capacitance(netlist) == pytest.approx(0.65e-15)


@pytest.mark.parametrize("case, message", [
    ("absent", "No such file"),
    ("garbled_value", "'0.1.5f' is not a number"),
    ("internal_net", "internal nets mid"),
    ("wrong_ports", "expected A VGND VNB VPB VPWR Y"),
    ("unknown_element", "cannot read 'R7 VGND VNB 10'"),
])
def test_bench_refuses_what_it_cannot_use(case, message):
    with pytest.raises(RingError, match=message):
        ring.load_netlist(BROKEN / f"{case}.spice", "hand_inv")


def test_other_transistor_model_fails(tmp_path):
    path = tmp_path / "hand_inv.spice"
    path.write_text((CASES / "hand_inv.spice").read_text().replace("pfet_01v8 ", "pfet_g5v0d10v5 "))

    with pytest.raises(RingError, match="model pfet_g5v0d10v5 is not one of"):
        ring.load_netlist(path, "hand_inv")


# crossings, periods and charge from hand-made waveforms

def test_crossings_interpolate_both_directions():
    time, values = [0, 1, 2, 3, 4], [0, 0.4, 0, 0.4, 0]

    assert spice.crossings(time, values, 0.2, rising=True) == pytest.approx([0.5, 2.5])
    assert spice.crossings(time, values, 0.1, rising=False) == pytest.approx([1.75, 3.75])


@pytest.mark.parametrize("gaps", [[3, 5] * 6, [5, 3] * 6, [3] * 6 + [5] * 6, [5] * 6 + [3] * 6])
def test_period_of_unequal_periods_in_both_orders(gaps):
    rises = [10.0]
    for gap in gaps:
        rises.append(rises[-1] + gap)

    assert ring.whole_periods(rises) == 12
    assert ring.period(rises) == pytest.approx(4.0)


@pytest.mark.parametrize("count, message", [
    (0, "did not oscillate: 0 rising"),
    (1, "did not oscillate: 1 rising"),
    (2, "did not oscillate: 2 rising"),
    (3, "holds 2 periods"),
    (10, "holds 9 periods"),
])
def test_too_few_periods_fail(count, message):
    with pytest.raises(RingError, match=message):
        ring.whole_periods([float(k) for k in range(count)])
    with pytest.raises(RingError, match=message):
        ring.period([float(k) for k in range(count)])


def test_least_periods_pass():
    assert ring.whole_periods([float(k) for k in range(11)]) == 10


@pytest.mark.parametrize("current", [[1, 1, 3, 3], [3, 3, 1, 1]])
def test_charge_of_unequal_currents_in_both_orders(current):
    # 1 from 0 to 1, a ramp from 1 to 2, 3 from 2 to 3, or the same backwards
    assert ring.charge([0, 1, 2, 3], current, 0, 3) == pytest.approx(6.0)


def test_charge_interpolates_at_both_ends():
    # from 0.5 to 1 the current ramps from 1 to 2 (0.75), then holds 2 until 1.5 (1.0)
    assert ring.charge([0, 1, 2], [0, 2, 2], 0.5, 1.5) == pytest.approx(1.75)


def test_charge_outside_the_waveform_fails():
    with pytest.raises(RingError, match="outside the waveform"):
        ring.charge([0, 1, 2], [1, 1, 1], 0.5, 2.5)


def test_slews_of_straight_edges():
    # rising over 1 us, falling over 0.5 us, between 0 and 0.4 V
    time = [0, 1e-6, 2e-6, 2.5e-6, 4e-6, 5e-6]
    values = [0, 0.4, 0.4, 0, 0, 0.4]

    assert ring.slews(time, values, 0.4, rising=True) == pytest.approx([0.6e-6, 0.6e-6])
    assert ring.slews(time, values, 0.4, rising=False) == pytest.approx([0.3e-6])


MEASURES = {"ilow": 1e-12, "ihigh": 3e-12, "iup": 1e-9, "idown": 2e-9, "qglow": 0.0, "qghigh": 1e-16,
            "overlap": 1e-16, "cjlow": 1e-16, "cjhigh": 1e-16, "cnode": 4e-15, "tstage": 1e-7,
            "tsettle": 1e-5, "tstop": 6e-5, "tstep": 1e-8}


def hand_wave(gaps: list[float], first_current: float, second_current: float, vdd: float = 0.4):
    """Rising edges of 1 us and falling edges of 0.5 us, each period 'gap' long, and a supply
    current that the source delivers (negative), first_current for the first half of the
    periods and second_current after."""
    time, voltage, supply = [], [], []
    start = 0.0
    for index, gap in enumerate(gaps):
        current = first_current if index < len(gaps) // 2 else second_current
        for offset, level in ((0, 0), (1e-6, vdd), (gap / 2, vdd), (gap / 2 + 0.5e-6, 0)):
            time.append(start + offset)
            voltage.append(level)
            supply.append(-current)
        start += gap
    time.append(start)
    voltage.append(0)
    supply.append(-second_current)
    return time, voltage, supply


@pytest.mark.parametrize("gaps, currents", [
    ([3e-6, 5e-6] * 6 + [4e-6], (2e-9, 2e-9)),
    ([5e-6, 3e-6] * 6 + [4e-6], (2e-9, 2e-9)),
    ([4e-6] * 13, (1e-9, 3e-9)),
    ([4e-6] * 13, (3e-9, 1e-9)),
])
def test_ring_figures_by_hand(gaps, currents):
    settings = Settings(stages=11)

    figures = ring.ring_figures("hand_inv", settings, MEASURES, hand_wave(gaps, *currents))

    # rising crossings at the middle of each 1 us edge, 12 periods between the first and last
    assert figures.periods == 12
    assert figures.period == pytest.approx(4e-6)
    assert figures.stage_delay == pytest.approx(4e-6 / 22)
    # The window runs from 0.5 to 48.5 us, and the current steps over the last 1.5 us of the
    # sixth period, which ends at 24 us.
    first, second = currents
    drawn = first * 22e-6 + (first + second) / 2 * 1.5e-6 + second * 24.5e-6
    assert figures.energy == pytest.approx(0.4 * drawn / 12)
    assert figures.current == pytest.approx(drawn / 48e-6)
    assert figures.slew_rise == pytest.approx(0.6e-6)
    assert figures.slew_fall == pytest.approx(0.3e-6)
    # 11 nodes of 4 fF at 0.4 V, and 11 stages at 2 pA each for 4 us
    assert figures.hand_energy == pytest.approx(11 * 4e-15 * 0.16 + 0.4 * 11 * 2e-12 * 4e-6)


def test_ring_that_stopped_fails():
    time = [k * 1e-6 for k in range(100)]
    flat = ([*time], [0.18] * 100, [-1e-12] * 100)

    with pytest.raises(RingError, match="did not oscillate: 0 rising"):
        ring.ring_figures("hand_inv", Settings(), MEASURES, flat)


@pytest.mark.parametrize("name", ["ilow", "iup", "cnode"])
def test_non_positive_static_figure_fails(name):
    with pytest.raises(RingError, match=f"{name} is 0"):
        ring.ring_figures("hand_inv", Settings(), MEASURES | {name: 0.0}, hand_wave([4e-6] * 13, 2e-9, 2e-9))


# waveform file

@pytest.mark.parametrize("text, message", [
    ("", "header is not"),
    ("time v(n0)\n0 0\n", "header is not"),
    ("time v(n0) i(vring)\n0 0 0\n1e-6 0.1 nan\n", "garbled row"),
    ("time v(n0) i(vring)\n0 0 0\n1e-6 0.1\n", "garbled row"),
    ("time v(n0) i(vring)\n0 0 0\n1e-6 0.1 x\n", "garbled row"),
    ("time v(n0) i(vring)\n0 0 0\n1e-6 0.1 0\n1e-6 0.2 0\n", "does not increase"),
    ("time v(n0) i(vring)\n0 0 0\n", "fewer than two"),
])
def test_garbled_wave_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)

    with pytest.raises(SpiceError, match=message):
        spice.read_wave(path, ring.WAVE_NAMES)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(SpiceError, match="No such file"):
        spice.read_wave(tmp_path / "wave.txt", ring.WAVE_NAMES)


# measures of a run

def fake_run(text):
    def run_deck(deck):
        return text
    return run_deck


def measure_text(measures):
    return "".join(f"mustick {name} {value:g}\n" for name, value in measures.items())


@pytest.mark.parametrize("text, message", [
    (measure_text(MEASURES).replace("mustick ilow 1e-12", "mustick ilow 1e-1x"), "not a number"),
    (measure_text(MEASURES).replace("mustick ilow 1e-12", "mustick ilow"), "garbled measure"),
    (measure_text({k: v for k, v in MEASURES.items() if k != "cnode"}), "missing measures: cnode"),
    (measure_text(MEASURES) + "Error: RHS invalid\n", "ngspice reported"),
])
def test_garbled_or_missing_measure_fails(tmp_path, monkeypatch, text, message):
    monkeypatch.setattr(ring, "run_deck", fake_run(text))

    with pytest.raises(RingError, match=message):
        ring.simulate("hand_inv", Settings(), CASES, prepare_folder(tmp_path))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RingError, match="No such file"):
        ring.simulate("nokit_inv", Settings(), CASES, prepare_folder(tmp_path))


# decks

def test_ring_deck(tmp_path):
    netlist = ring.load_netlist(CASES / "hand_inv.spice", "hand_inv")

    text = ring.write_ring_deck(netlist, Settings(stages=5, wire=2e-15), tmp_path).read_text()

    assert text.startswith("* ring of 5 hand_inv at tt, 25 C, 0.4 V, 2e-15 F wire")
    assert text.count("vring vring") == 5 and text.count("\nVRING ") == 1
    assert all(f"CW{k} n{(k + 1) % 5} 0 2e-15" in text for k in range(5))
    # n0 and n4 both low, so the last stage starts the edge
    assert ".ic v(n0)=0 v(n1)=0.4 v(n2)=0 v(n3)=0.4 v(n4)=0" in text
    assert "stop after 20000" in text and "tran $&tstep $&tstop $&tsettle $&tstep" in text


@pytest.mark.parametrize("stages", [1, 4, 10])
def test_even_or_short_ring_fails(tmp_path, stages):
    netlist = ring.load_netlist(CASES / "hand_inv.spice", "hand_inv")

    with pytest.raises(RingError, match="odd number of stages"):
        ring.write_ring_deck(netlist, Settings(stages=stages), tmp_path)


# cross-checks, just past each limit in both directions

def judged(energy_factor: float, delay_factor: float) -> Result:
    figures = Ring("hand_inv", Settings(stages=11), periods=12, period=22e-6, energy=11 * 2e-15 * 0.16 / energy_factor,
                   current=1e-9, static_low=0.0, static_high=0.0, slew_rise=1e-6, slew_fall=1e-6,
                   node=2e-15, settle=1e-5, window=1e-4)
    return Result(figures, chain_delay=1e-6 * delay_factor)


@pytest.mark.parametrize("factor, fails", [(1.301, True), (1.299, False), (0.699, True), (0.701, False)])
def test_energy_agreement_limit(factor, fails):
    failures = judged(factor, 1.0).failures()

    assert len(failures) == fails
    assert not fails or "hand energy" in failures[0]


@pytest.mark.parametrize("factor, fails", [(1.151, True), (1.149, False), (0.849, True), (0.851, False)])
def test_delay_agreement_limit(factor, fails):
    failures = judged(1.0, factor).failures()

    assert len(failures) == fails
    assert not fails or "chain stage delay" in failures[0]


# real runs

def test_kit_ring_of_five_near_the_eleven_stage_figure(tmp_path):
    result = ring.simulate(KIT, Settings("tt", 25, 0.40, 5, 1e-15), ROOT / "build" / "extracted",
                           prepare_folder(tmp_path))

    assert KIT_STAGE_DELAY_11 / 2 <= result.ring.stage_delay <= 2 * KIT_STAGE_DELAY_11
    assert result.failures() == []


def test_hand_inverter_ring_runs(tmp_path):
    result = ring.simulate("hand_inv", Settings("tt", 25, 0.40, 5, 1e-15), CASES, prepare_folder(tmp_path))

    assert result.ring.periods >= ring.LEAST_PERIODS
    assert result.failures() == []


def test_command_line_with_unknown_corner_fails(tmp_path, capsys):
    code = ring.main(["--out", str(tmp_path), "--process", "nokit", "--netlists", str(CASES), "hand_inv"])

    assert code == 1
    assert "unknown process corner 'nokit'" in capsys.readouterr().err


@pytest.mark.parametrize("wire", ["1x", "1fF"])
def test_command_line_with_garbled_wire_fails(tmp_path, capsys, wire):
    code = ring.main(["--out", str(tmp_path), "--wire", wire, "--netlists", str(CASES), "hand_inv"])

    assert code == 1
    assert f"'{wire}' is not a number" in capsys.readouterr().err


def test_command_line_with_missing_netlist_fails(tmp_path, capsys):
    code = ring.main(["--out", str(tmp_path), "--netlists", str(CASES), "hand_inv", "nokit_inv"])

    assert code == 1
    assert "nokit_inv.spice" in capsys.readouterr().err
