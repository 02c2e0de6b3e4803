import math
from pathlib import Path

import pytest

from mustick.benches.energy import AGREEMENT, EnergyBenchError
from mustick.benches.energy.__main__ import main
from mustick.benches.energy.deck import RING_RAIL, WAVE, Timeline, bank_deck, extent, ring_deck, states
from mustick.benches.energy.figures import (Energy, Periods, Reading, average, energy, integral, read_bank, read_ring,
                                            whole_periods)
from mustick.benches.energy.hand import switched_energy, within
from mustick.benches.readout import OUT_LOAD
from mustick.macro import block
from mustick.macro.block import build, conducting_loads
from mustick.macro.energy import EnergyError, energy_per_cycle, load_current
from mustick.views.tables import Library

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "energy"

# The design review's five-stage ring (one cm_nand2_1 enable stage and four pn_inv_1, 1 fF a node)
# at tt, 25 C and 0.40 V, from `.venv/bin/python doc/design_review/dr1_ring.py` at source commit
# 2e7066d: the running and stopped supply currents, the frequency, and
# one pn_inv stage's static current with its output low. Stopped, two pn_inv stages are low.
VDD = 0.40
RUNNING, STOPPED = 11.5485e-9, 9.1452e-9
FREQUENCY = 320.6815e3
LOAD = 4.5719e-9


def test_hand_calculation():
    # A bank of 16 stages with their outputs low steps by 16 load currents.
    load = load_current(16 * LOAD)
    assert load == pytest.approx(4.5719e-9)
    energy = energy_per_cycle(VDD, FREQUENCY, RUNNING, STOPPED, 2, load)
    # by hand: 0.40 V * (11.5485 - 9.1452 + 2 * 4.5719) nA / 320.6815 kHz
    #        = 0.40 V * 11.5471 nA / 320.6815 kHz = 4.61884 nW / 320.6815 kHz = 14.403 fJ
    assert energy == pytest.approx(14.403e-15, rel=1e-3)
    # the whole supply energy, 0.40 V * 11.5485 nA / 320.6815 kHz = 14.405 fJ
    assert energy == pytest.approx(VDD * RUNNING / FREQUENCY, rel=1e-3)
    # running less stopped alone, 0.40 V * 2.4033 nA / 320.6815 kHz = 2.998 fJ, is 4.80x too low
    assert energy / ((RUNNING - STOPPED) * VDD / FREQUENCY) == pytest.approx(4.80, rel=1e-2)


def test_each_conducting_load_adds_one_load_current():
    one = energy_per_cycle(VDD, FREQUENCY, RUNNING, STOPPED, 1, 1e-9)
    three = energy_per_cycle(VDD, FREQUENCY, RUNNING, STOPPED, 3, 1e-9)
    assert three - one == pytest.approx(2 * 1e-9 * VDD / FREQUENCY)


def test_running_and_stopped_are_not_interchangeable():
    forward = energy_per_cycle(VDD, FREQUENCY, RUNNING, STOPPED, 2, LOAD)
    backward = energy_per_cycle(VDD, FREQUENCY, STOPPED, RUNNING, 2, LOAD)
    assert forward - backward == pytest.approx(2 * (RUNNING - STOPPED) * VDD / FREQUENCY)


@pytest.mark.parametrize("arguments", [
    (0, FREQUENCY, RUNNING, STOPPED, 2, 1e-9),
    (VDD, 0, RUNNING, STOPPED, 2, 1e-9),
    (VDD, float("nan"), RUNNING, STOPPED, 2, 1e-9),
    (VDD, FREQUENCY, -1e-12, STOPPED, 2, 1e-9),
    (VDD, FREQUENCY, RUNNING, STOPPED, -1, 1e-9),
    (VDD, FREQUENCY, RUNNING, STOPPED, 2, -1e-12),
    (VDD, FREQUENCY, 1e-9, 5e-9, 1, 1e-9),
])
def test_bad_inputs_fail(arguments):
    with pytest.raises(EnergyError):
        energy_per_cycle(*arguments)


@pytest.mark.parametrize("step, loads", [(0.0, 16), (-1e-9, 16), (float("inf"), 16), (1e-9, 0)])
def test_bad_bank_fails(step, loads):
    with pytest.raises(EnergyError):
        load_current(step, loads)


def test_stopped_pn_inv_ring_conducting_loads():
    stages = block.ring_stages("mustick_pn_inv_1")
    ring = next(one for one in build(["mustick_pn_inv_1"]).structures if one.name == "ring_pn_inv")
    assert sum(stage.cell == "mustick_pn_inv_1" for stage, _ in ring.loop) == stages - 1
    # The NAND2 enable stage stops high, so every second pn_inv stage after it stops low.
    assert conducting_loads(ring) == (stages - 1) // 2


def test_just_past_zero_own_current_fails():
    assert energy_per_cycle(VDD, FREQUENCY, 5e-9 + 1e-15, 5e-9, 0, 0.0) > 0
    with pytest.raises(EnergyError):
        energy_per_cycle(VDD, FREQUENCY, 5e-9, 5e-9, 0, 0.0)
    with pytest.raises(EnergyError):
        energy_per_cycle(VDD, FREQUENCY, 5e-9 - 1e-15, 5e-9, 0, 0.0)


@pytest.mark.parametrize("arguments", [
    ("0.4", FREQUENCY, RUNNING, STOPPED, 2, 1e-9),
    (VDD, FREQUENCY, None, STOPPED, 2, 1e-9),
    (VDD, FREQUENCY, RUNNING, STOPPED, 2.5, 1e-9),
    (VDD, FREQUENCY, RUNNING, STOPPED, True, 1e-9),
    (VDD, FREQUENCY, RUNNING, float("inf"), 2, 1e-9),
])
def test_garbled_inputs_fail(arguments):
    with pytest.raises(EnergyError):
        energy_per_cycle(*arguments)


@pytest.mark.parametrize("step, loads", [("16e-9", 16), (16e-9, 16.0), (None, 16)])
def test_garbled_bank_fails(step, loads):
    with pytest.raises(EnergyError):
        load_current(step, loads)


# whole-period averages

def sawtooth(time, period):
    """0 to VDD over each period, so the rising mid-supply crossing is at half a period."""
    return [VDD * ((t / period) % 1) for t in time]


def test_whole_period_average_by_hand():
    # 1 nA with a triangle of 10 nA peak and 0.2 us base in every 2 us period:
    # (1 nA * 2 us + 10 nA * 0.2 us / 2) / 2 us = 1.5 nA. A 50 nA spike before the
    # counted periods must not count.
    period, step = 2e-6, 1e-8
    time = [k * step for k in range(1001)]
    current = []
    for t in time:
        phase = round((t % period) / step)
        triangle = max(0.0, 10e-9 * (1 - abs(phase - 20) / 10))
        current.append(1e-9 + triangle + (50e-9 if round(t / step) == 50 else 0.0))
    found = whole_periods(time, sawtooth(time, period), VDD, 0.8e-6, 10e-6, "test")
    assert found.rises[0] == pytest.approx(1e-6) and found.count == 4
    assert found.period == pytest.approx(2e-6)
    assert average(time, current, found) == pytest.approx(1.5e-9, rel=1e-9)


def test_integral_interpolates_its_ends():
    # 0 to 10 nA over 0 to 1 us, integrated from 0.25 to 0.75 us: 5 nA * 0.5 us
    assert integral([0, 1e-6], [0, 10e-9], 0.25e-6, 0.75e-6) == pytest.approx(2.5e-15)
    with pytest.raises(EnergyBenchError):
        integral([0, 1e-6], [0, 10e-9], 0.5e-6, 1.5e-6)


def test_fewer_than_two_whole_periods_fails():
    time = [k * 1e-8 for k in range(601)]
    assert whole_periods(time, sawtooth(time, 2e-6), VDD, 0, 6e-6, "test").count == 2
    with pytest.raises(EnergyBenchError, match="fewer than two"):
        whole_periods(time, sawtooth(time, 2e-6), VDD, 0, 4.9e-6, "test")


# the silicon method against the direct figure

@pytest.mark.parametrize("share, agrees", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_five_percent_either_way(share, agrees):
    assert AGREEMENT == 0.05
    assert Energy(share * 10e-15, 10e-15, 0.0).agrees is agrees


def test_energy_by_hand():
    periods = Periods([0.0, 20e-6, 40e-6])
    reading = Reading(50e3, 8e-9, 7.2e-9, 9e-9, 60e-15, periods, periods)
    result = energy(reading, VDD, 6, 1.2e-9)
    # 0.40 V * (8 - 7.2 + 6 * 1.2) nA / 50 kHz = 64 fJ, and 0.40 V * (9 - 8) nA / 50 kHz = 8 fJ
    assert result.silicon == pytest.approx(64e-15)
    assert result.difference == pytest.approx(4 / 60)
    assert not result.agrees
    assert result.readout == pytest.approx(8e-15)
    assert result.readout_share == pytest.approx(8 / 60)


def test_no_direct_energy_fails():
    periods = Periods([0.0, 20e-6, 40e-6])
    with pytest.raises(EnergyBenchError):
        energy(Reading(50e3, 8e-9, 7.2e-9, 9e-9, 0.0, periods, periods), VDD, 6, 1.2e-9)


# the ring's wave

SPAN = Timeline(10e-6)
TRUE_PERIOD = 10.4e-6


def ring_wave(path, names=WAVE, stop=SPAN.stop, out_runs=True):
    """The tap running from en, out from read_en, and the supply stepping with each: 0.5 nA
    stopped, 3 nA running and 4 nA read out, of which the ring draws 2 nA."""
    step = TRUE_PERIOD / 200
    time = [k * step for k in range(int(stop / step) + 2)]
    rows = []
    for t in time:
        running = t >= SPAN.running
        read = t >= SPAN.read and out_runs
        tap = VDD / 2 * (1 - math.cos(2 * math.pi * (t - SPAN.running) / TRUE_PERIOD)) if running else 0.0
        out = VDD / 2 * (1 - math.cos(2 * math.pi * (t - SPAN.read) / TRUE_PERIOD)) if read else 0.0
        supply = -4e-9 if t >= SPAN.read else -3e-9 if running else -0.5e-9
        ring = 2e-9 if running else 0.1e-9
        rows.append([t, tap, out, supply, ring])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ring_wave_by_hand(tmp_path):
    reading = read_ring(ring_wave(tmp_path / "wave.txt"), SPAN, VDD)
    assert reading.stopped == pytest.approx(0.5e-9)
    assert reading.running == pytest.approx(3e-9, rel=1e-6)
    assert reading.read == pytest.approx(4e-9, rel=1e-6)
    assert reading.frequency == pytest.approx(1 / TRUE_PERIOD, rel=1e-4)
    # 0.40 V * 2 nA * 10.4 us = 8.32 fJ
    assert reading.direct == pytest.approx(8.32e-15, rel=1e-4)
    assert reading.running_periods.count >= 5 and reading.read_periods.count >= 5


@pytest.mark.parametrize("fault", ["missing", "column", "number", "short", "quiet out"])
def test_bad_ring_wave_fails(tmp_path, fault):
    path = tmp_path / "wave.txt"
    if fault == "column":
        ring_wave(path, names=WAVE[:-1] + ("i(vpwr2)",))
    elif fault == "short":
        ring_wave(path, stop=SPAN.read_counted)
    elif fault == "quiet out":
        ring_wave(path, out_runs=False)
    elif fault != "missing":
        ring_wave(path)
    if fault == "number":
        rows = path.read_text().splitlines()
        rows[40] = rows[40].replace("e-09", "nA", 1)
        path.write_text("\n".join(rows) + "\n")
    with pytest.raises(EnergyBenchError):
        read_ring(path, SPAN, VDD)


# the bank's operating points

def test_bank_by_hand():
    # 17 nA less 1 nA over 16 loads
    assert read_bank("mustick chain_in_low -1e-09\nmustick chain_in_high -1.7e-08\n") == pytest.approx(1e-9)


@pytest.mark.parametrize("log", [
    "mustick chain_in_low -1e-09\n",
    "mustick chain_in_low -1e-09\nmustick chain_in_high -1.7e-08A\n",
    "mustick chain_in_low -1.7e-08\nmustick chain_in_high -1e-09\n",
    "Error: singular matrix\nmustick chain_in_low -1e-09\nmustick chain_in_high -1.7e-08\n",
])
def test_bad_bank_log_fails(log):
    with pytest.raises(EnergyBenchError):
        read_bank(log)


# hand figure of a CMOS ring

def test_hand_figure_by_hand():
    # Three stages and the readout's first gate, 0.5 fF routed on each ring net. n00 and n01 feed
    # an inverter (0.8 and 1.2 fF, so 1 fF), n02 the enable stage's A and the readout's (2 fF each):
    # (1.5 + 1.5 + 4.5) fF * (0.40 V)^2 = 1.2 fJ
    stages = [block.Instance("s00", "mustick_cm_nand2_1", {"A": "n02", "B": "en", "Y": "n00"}),
              block.Instance("s01", "mustick_cm_inv_1", {"A": "n00", "Y": "n01"}),
              block.Instance("s02", "mustick_cm_inv_1", {"A": "n01", "Y": "n02"})]
    readout = block.Instance("mux_ring", "mustick_cm_nand2_1", {"A": "n02", "B": "sel", "Y": "out"})
    ring = block.Structure("ring", "ring", "mustick_cm_inv_1", 0, list(stages), "n02", [(one, "A") for one in stages])
    macro = block.Macro(["mustick_cm_inv_1"], [ring], [readout], [], [])
    ports = {"mustick_cm_inv_1": (["A"], ["Y"], None), "mustick_cm_nand2_1": (["A", "B"], ["Y"], None)}
    loads = {net: 0.5e-15 for net in ("n00", "n01", "n02")}
    library = Library(CASES / "pins.lib")
    assert switched_energy(macro, ports, ring, loads, library, VDD) == pytest.approx(1.2e-15)
    with pytest.raises(EnergyBenchError):
        switched_energy(macro, ports, ring, {"n00": 0.5e-15}, library, VDD)


@pytest.mark.parametrize("direct, inside", [(0.999, False), (1.0, True), (1.999, True), (2.0, False), (2.001, False)])
def test_hand_range(direct, inside):
    assert within(direct * 1e-15, 1e-15) is inside


# the command

def test_macro_without_read_en_fails():
    macro = build(["mustick_pn_inv_1", "mustick_cm_inv_1"], ROOT / "cells")
    macro.inputs = [one for one in macro.inputs if one[0] != "read_en"]
    ring = next(one for one in macro.structures if one.name == "ring_pn_inv")
    with pytest.raises(EnergyBenchError, match="read_en"):
        states(macro, ring, None)


def test_missing_spef_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    code = main(["--spef", str(tmp_path / "none.spef"), "--out", str(tmp_path), "--ring", "ring_cm_inv",
                 "mustick_pn_inv_1", "mustick_cm_inv_1"])
    assert code == 1
    assert "none.spef" in capsys.readouterr().err


# the deck's extent, on a small macro of our own

def small_macro(readout_select="rsel_0"):
    """A three-stage pn_inv ring on code 0 and a two-cell bank on code 1, with read_en on the
    ring's first readout gate. sel[0] alone picks the code."""
    def gate(name, cell, **pins):
        return block.Instance(name, cell, pins)
    nand, nor, inv, pn = block.NAND, block.NOR, block.INV, "mustick_pn_inv_1"
    stages = [gate("s00", nand, A="n02", B="en_0", Y="n00"), gate("s01", pn, A="n00", Y="n01"),
              gate("s02", pn, A="n01", Y="n02")]
    ring = block.Structure("ring_pn_inv", "ring", pn, 0, list(stages), "n02", [(one, "A") for one in stages],
                           {"n00": 1, "n01": 0, "n02": 1})
    bank = block.Structure("bank_pn_inv", "bank", pn, 1, [gate(f"b{k}", pn, A="cin_1", Y="bank_y") for k in range(2)],
                           "bank_y")
    logic = [gate("en_b", inv, A="en", Y="en_b"), gate("en_0", nor, A="en_b", B="sel[0]", Y="en_0"),
             gate("read_b", inv, A="read_en", Y="read_b"), gate("rsel_0", nor, A="read_b", B="sel[0]", Y="rsel_0"),
             gate("sel_0", inv, A="sel[0]", Y="sel_0"),
             gate("chain_b", inv, A="chain_in", Y="chain_b"), gate("selb_1", inv, A="sel[0]", Y="selb_1"),
             gate("cin_1", nor, A="chain_b", B="selb_1", Y="cin_1"),
             gate("m0", nand, A="n02", B=readout_select, Y="m0"), gate("m1", nand, A="bank_y", B="sel[0]", Y="m1"),
             gate("mux", nand, A="m0", B="m1", Y="out")]
    macro = block.Macro([pn], [ring, bank], logic, [("sel", block.SEL_BITS), ("en", 1), ("chain_in", 1), ("read_en", 1)],
                        [("out", 1)])
    return macro, block.read_cells([pn], ROOT / "cells"), ring


def test_extent_of_a_small_macro():
    macro, ports, ring = small_macro()
    found = extent(macro, ports, ring)
    assert [one.name for one in found.stages] == ["s00", "s01", "s02"]
    assert [one.name for one in found.others] == ["en_0", "m0", "mux", "b0", "b1", "cin_1"]
    assert found.bank.name == "bank_pn_inv"
    assert found.held["en_b"] == {"stopped": 1, "running": 0, "read": 0, "chain_in_low": 1, "chain_in_high": 1}
    assert found.held["rsel_0"] == {"stopped": 0, "running": 0, "read": 1, "chain_in_low": 0, "chain_in_high": 0}
    assert found.held["m1"] == {"stopped": 1, "running": 1, "read": 1, "chain_in_low": 0, "chain_in_high": 1}
    assert found.held["chain_b"]["chain_in_high"] == 0 and found.held["chain_b"]["chain_in_low"] == 1
    assert set(found.held) == {"en_b", "sel[0]", "rsel_0", "m1", "chain_b", "selb_1"}
    assert found.starts["stopped"]["n01"] == 0 and found.starts["chain_in_high"]["bank_y"] == 0


def test_readout_gate_that_ignores_read_en_fails():
    macro, ports, ring = small_macro(readout_select="sel_0")
    with pytest.raises(EnergyBenchError, match="read_en low leaves"):
        extent(macro, ports, ring)


def test_ring_deck_starts_stopped_and_keeps_the_ring_on_its_own_source():
    macro, ports, ring = small_macro()
    found = extent(macro, ports, ring)
    loads = {net: 1e-15 for net in found.driven}
    text = ring_deck(found, ports, loads, SPAN, VDD, ["* title"], "wave.txt")
    lines = text.splitlines()
    assert lines[0] == "* title"
    on_ring = sorted(line.split()[0] for line in lines if line.startswith("x") and RING_RAIL in line.split())
    assert on_ring == ["xs00", "xs01", "xs02"]
    en_b = next(line for line in lines if line.startswith("v_en_b "))
    assert en_b.startswith("v_en_b en_b 0 pwl(0 {vdd} ")
    read = next(line for line in lines if line.startswith("v_rsel_0 ")).split("pwl(")[1].rstrip(")").split()
    assert read[0::2][-2:] == [f"{SPAN.read:.6g}", f"{SPAN.read + 0.01 * SPAN.period:.6g}"]
    assert read[1::2] == ["0", "0", "0", "0", "{vdd}"]
    assert "v_m1 m1 0 {vdd}" in lines
    capacitors = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("cw_")}
    assert set(capacitors) == set(found.driven)
    assert capacitors["out"] == pytest.approx(1e-15 + OUT_LOAD)
    assert ".nodeset v(n01)=0" in lines and ".nodeset v(n00)=0.4" in lines


def test_bank_deck_steps_chain_in():
    macro, ports, ring = small_macro()
    found = extent(macro, ports, ring)
    text = bank_deck(found, ports, {net: 1e-15 for net in found.driven}, VDD, ["* title"])
    lines = text.splitlines()
    assert "v_chain_b chain_b 0 {vdd}" in lines and "v_m1 m1 0 0" in lines and "v_sel0 sel0 0 {vdd}" in lines
    control = lines[lines.index(".control"):]
    assert control[:2] == [".control", "op"]
    assert sorted(line for line in control if line.startswith("alter")) == ["alter v_chain_b dc = 0",
                                                                               "alter v_m1 dc = 0.4"]
    assert [line.split()[2] for line in control if line.startswith("echo")] == ["chain_in_low", "chain_in_high"]


def test_ngspice_error_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    cells = ["mustick_pn_inv_1", "mustick_cm_inv_1"]
    macro = build(cells, ROOT / "cells")
    nets = sorted({net for one in macro.instances for net in one.pins.values()})
    spef = tmp_path / "block.spef"
    spef.write_text("*C_UNIT 1 FF\n" + "".join(f"*D_NET {net} 1.0\n" for net in nets))
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for cell in block.read_cells(cells, ROOT / "cells"):
        (netlists / f"{cell}.spice").write_text(f".subckt {cell} A\nxbroken A\n")
    code = main(["--spef", str(spef), "--netlists", str(netlists), "--out", str(tmp_path / "run"),
                 "--ring", "ring_cm_inv", *cells])
    assert code == 1
    assert "ngspice exited" in capsys.readouterr().err


def test_unknown_ring_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    code = main(["--out", str(tmp_path), "--ring", "ring_cm_nand2", "mustick_pn_inv_1", "mustick_cm_inv_1"])
    assert code == 1
    assert "ring_cm_nand2" in capsys.readouterr().err
