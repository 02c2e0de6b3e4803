"""Delays of the readout stages and the tap's half-period, from one reduced deck's wave."""

from __future__ import annotations

from dataclasses import dataclass

from mustick.benches.readout import ReadoutError
from mustick.benches.ro.figures import whole_period
from mustick.spice import crossings


@dataclass(frozen=True)
class Delay:
    stage: str
    rising: bool                  # input edge
    delay: float | None           # s, None where the output missed an edge of its input


@dataclass(frozen=True)
class Tap:
    half_period: float            # s
    high: float                   # s, mean time above mid-supply
    low: float


def edge_delays(time: list, before: list, after: list, vdd: float, start: float, rising: bool) -> list:
    """Each input crossing after start to the output's next opposite crossing, None where the
    output makes none before the input's next crossing the same way. The last input crossing has
    no such bound, so it is left out."""
    inputs = [t for t in crossings(time, before, vdd / 2, rising) if t >= start]
    outputs = crossings(time, after, vdd / 2, not rising)
    found = []
    for t, limit in zip(inputs, inputs[1:]):
        answer = next((u for u in outputs if t <= u < limit), None)
        found.append(None if answer is None else answer - t)
    return found


def stage_delay(stage: str, time: list, before: list, after: list, vdd: float, start: float) -> list:
    """The longest delay of each input edge over the window; none for an edge that the input
    itself does not make twice, since then the stage before it has missed its edges."""
    found = []
    for rising in (True, False):
        delays = edge_delays(time, before, after, vdd, start, rising)
        if delays:
            found.append(Delay(stage, rising, None if None in delays else max(delays)))
    return found


def slowest(delays: list) -> Delay:
    """A stage that missed an edge counts as slower than any measured delay."""
    if not delays:
        raise ReadoutError("no readout stage")
    return max(delays, key=lambda one: (one.delay is None, one.delay or 0.0))


def tap_phases(time: list, values: list, vdd: float, start: float) -> Tap:
    rises = [t for t in crossings(time, values, vdd / 2, True) if t >= start]
    falls = [t for t in crossings(time, values, vdd / 2, False) if t >= start]
    period = whole_period(rises)
    if period is None:
        raise ReadoutError(f"the tap makes fewer than two periods after {start:g} s")
    highs = [next(u for u in falls if u > t) - t for t in rises if any(u > t for u in falls)]
    lows = [next(t for t in rises if t > u) - u for u in falls if any(t > u for t in rises)]
    if not highs or not lows:
        raise ReadoutError(f"the tap has no whole high or low phase after {start:g} s")
    return Tap(period / 2, sum(highs) / len(highs), sum(lows) / len(lows))
