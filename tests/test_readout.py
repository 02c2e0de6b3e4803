import math

import pytest

from mustick import block
from mustick.readout import ReadoutError, deck, drift_pct, error_pct, frequency

VDD = 0.4


def square(period, cycles, step=None, delay=0.0):
    """A sampled square wave at VDD with 1% edges."""
    step = step or period / 100
    time = [k * step for k in range(int(cycles * period / step) + 1)]
    return time, [VDD if ((t - delay) % period) < period / 2 and t >= delay else 0.0 for t in time]


def test_frequency_of_a_square_wave():
    time, values = square(2e-6, 10)
    assert frequency(time, values, VDD, 0) == pytest.approx(5e5, rel=1e-3)


def test_fewer_than_two_periods_is_none():
    time, values = square(2e-6, 2.4)
    assert frequency(time, values, VDD, 0) is None
    time, values = square(2e-6, 3.4)
    assert frequency(time, values, VDD, 0) == pytest.approx(5e5, rel=1e-3)
    flat = [0.18] * len(time)
    assert frequency(time, flat, VDD, 0) is None


def test_crossings_before_the_settling_time_are_left_out():
    time, values = square(2e-6, 6)        # rises at 2, 4, ... 12 us
    assert frequency(time, values, VDD, 9e-6) is None
    assert frequency(time, values, VDD, 3e-6) == pytest.approx(5e5, rel=1e-3)


def test_error_in_both_orders():
    assert error_pct(1.01e6, 1e6) == pytest.approx(1.0)
    assert error_pct(0.99e6, 1e6) == pytest.approx(1.0)
    assert error_pct(1e6, 1.01e6) == pytest.approx(100 * 0.01 / 1.01)


def test_a_stopped_out_reads_100_and_a_stopped_tap_fails():
    assert error_pct(None, 1e6) == 100
    with pytest.raises(ReadoutError):
        error_pct(1e6, None)


def test_drift_takes_the_farthest_sample_from_the_level():
    assert drift_pct([0.40, 0.39, 0.37], 1, VDD) == pytest.approx(7.5)
    assert drift_pct([0.37, 0.39, 0.40], 1, VDD) == pytest.approx(7.5)
    assert drift_pct([0.0, 0.041, 0.0], 0, VDD) == pytest.approx(10.25)
    with pytest.raises(ReadoutError):
        drift_pct([], 0, VDD)


def test_deck_selects_the_ring_and_stops_the_others():
    cells = ["mustick_pn_inv_1", "mustick_cm_nand2_1"]
    macro = block.build(cells)
    ports = block.read_cells(cells, "cells")
    ring = next(one for one in macro.structures if one.name == "ring_cm_nand2")
    text = deck(macro, ports, ring, 1e-5, VDD, "header.spice", "cells.spice", "wave.txt")
    assert f"code {ring.code}" in text
    for bit in range(block.SEL_BITS):
        assert f"vsel{bit} sel{bit} 0 {'{vdd}' if ring.code >> bit & 1 else 0}" in text
    assert "wrdata wave.txt v(out) v(xm.ring_cm_nand2_n12) v(xm.ring_pn_inv_n12)" in text
    assert "cw_ring_pn_inv_n00 ring_pn_inv_n00 vgnd 1e-15" in text
    # the stopped rings start from their stopped levels, the selected one from its own
    assert ".nodeset v(xm.ring_pn_inv_n00)=0.4" in text and ".nodeset v(xm.ring_pn_inv_n01)=0" in text
    assert ".nodeset v(xm.ring_cm_nand2_n05)=0.4" in text and ".nodeset v(out)=0.4\n" in text
    assert math.isclose(float(text.split("\ntran ")[1].split()[1]), 6.01e-5)
