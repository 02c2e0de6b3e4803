from pathlib import Path

import pytest

from mustick import sizing, spice
from mustick.sizing import Candidate, Corner, Device, Result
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
