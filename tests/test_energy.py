import pytest

from mustick.macro.block import build, conducting_loads
from mustick.macro.energy import EnergyError, energy_per_cycle, load_current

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


def test_stopped_pn_inv_ring_has_six_conducting_loads():
    ring = next(one for one in build(["mustick_pn_inv_1"]).structures if one.name == "ring_pn_inv")
    assert sum(stage.cell == "mustick_pn_inv_1" for stage, _ in ring.loop) == 12
    assert conducting_loads(ring) == 6
