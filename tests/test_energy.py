import pytest

from mustick.block import build, conducting_loads
from mustick.energy import EnergyError, energy_per_cycle, load_current

# The design review's five-stage pn_inv ring at tt: 3.04 nA running, 1.93 nA stopped with two
# stages low, and a (I_run - I_stop)/f figure of 3.2 fJ, so f = 1.11 nA * 0.40 V / 3.2 fJ.
VDD = 0.40
RUNNING, STOPPED = 3.04e-9, 1.93e-9
FREQUENCY = 1.11e-9 * VDD / 3.2e-15


def test_hand_calculation():
    # Each of the two low stages draws half the stopped current, so a 16-load bank steps 16 times that.
    load = load_current(16 * STOPPED / 2)
    assert load == pytest.approx(0.965e-9)
    energy = energy_per_cycle(VDD, FREQUENCY, RUNNING, STOPPED, 2, load)
    # by hand: 0.40 V * (3.04 - 1.93 + 2 * 0.965) nA / 138.75 kHz = 8.764 fJ
    assert energy == pytest.approx(8.764e-15, rel=1e-3)
    assert energy / ((RUNNING - STOPPED) * VDD / FREQUENCY) == pytest.approx(2.74, rel=1e-2)


def test_each_conducting_load_adds_one_load_current():
    one = energy_per_cycle(VDD, FREQUENCY, RUNNING, STOPPED, 1, 1e-9)
    three = energy_per_cycle(VDD, FREQUENCY, RUNNING, STOPPED, 3, 1e-9)
    assert three - one == pytest.approx(2 * 1e-9 * VDD / FREQUENCY)


def test_running_and_stopped_are_not_interchangeable():
    forward = energy_per_cycle(VDD, FREQUENCY, RUNNING, STOPPED, 2, 0.965e-9)
    backward = energy_per_cycle(VDD, FREQUENCY, STOPPED, RUNNING, 2, 0.965e-9)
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
