"""Readout bench: each ring's frequency at out against its own, and the deselected rings stopped."""

from __future__ import annotations

from mustick.benches.ro.figures import whole_period
from mustick.macro import block
from mustick.spice import STEP_LIMIT, SpiceError, crossings

OUT_LOAD = 2e-15                  # a bare pin, on top of the routed net
SETTLE_PERIODS = 1                # predicted periods before counting
COUNT_PERIODS = 5                 # predicted periods counted
STEPS_PER_PERIOD = 200            # largest time step, as a share of the selected ring's predicted period
START = 0.01                      # en rises after this share of a period
OP_ITERATIONS = 500
INPUTS = {f"sel[{bit}]" for bit in range(block.SEL_BITS)} | {"en", "chain_in"}


class ReadoutError(SpiceError):
    pass


def given(ring: block.Structure, enable: int) -> dict:
    return {f"sel[{bit}]": ring.code >> bit & 1 for bit in range(block.SEL_BITS)} | {"en": enable, "chain_in": 0}


def source(level: int) -> str:
    return "{vdd}" if level else "0"


def control(step: float, stop: float, wave: str, probes: list) -> list:
    return ["", ".control", f"stop after {STEP_LIMIT}", f"tran {step:.12g} {stop:.12g} 0 {step:.12g}",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {wave} {' '.join(probes)}", ".endc", ".end", ""]


def frequency(time: list, values: list, vdd: float, after: float) -> float | None:
    """From the rising mid-supply crossings after a time; None with fewer than two periods."""
    period = whole_period([t for t in crossings(time, values, vdd / 2, True) if t >= after])
    return None if period is None else 1 / period


def error_pct(at_out: float | None, own: float | None) -> float:
    if own is None:
        raise ReadoutError("the selected ring did not oscillate at its tap")
    if at_out is None:
        return 100.0
    return 100 * abs(at_out - own) / own
