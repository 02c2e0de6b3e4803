"""Energy bench figures: supply currents averaged over whole periods, the silicon method's energy
per cycle against the ring's own, and the readout's share."""

from __future__ import annotations

import bisect
from dataclasses import dataclass
from pathlib import Path

from mustick.benches.energy import AGREEMENT, EnergyBenchError
from mustick.benches.energy.deck import BANK_STATES, WAVE, Timeline
from mustick.macro.energy import EnergyError, energy_per_cycle, load_current
from mustick.spice import SpiceError, crossings, parse_measures, read_wave

# ngspice gives a source's current into its positive node, so the supply's is negative while it
# delivers and the ring's 0 V source, placed from the supply to the ring's rail, positive.
SUPPLY_SIGN = -1
RING_SIGN = 1
TIME_TOLERANCE = 1e-8             # relative: wrdata writes nine digits


@dataclass(frozen=True)
class Periods:
    rises: list                   # rising mid-supply crossings that bound whole periods

    @property
    def count(self) -> int:
        return len(self.rises) - 1

    @property
    def period(self) -> float:
        return (self.rises[-1] - self.rises[0]) / self.count


@dataclass(frozen=True)
class Reading:
    frequency: float              # at out, read_en high
    running: float                # the one supply, read_en low, A
    stopped: float                # the one supply at the operating point with en low, A
    read: float                   # the one supply, read_en high, A
    direct: float                 # the ring's own supply energy per period, J
    running_periods: Periods      # at the tap, read_en low
    read_periods: Periods         # at out, read_en high


@dataclass(frozen=True)
class Energy:
    silicon: float                # J
    direct: float                 # J
    readout: float                # J per cycle, read_en high less low

    @property
    def difference(self) -> float:
        """Silicon less direct, as a share of the direct figure."""
        return (self.silicon - self.direct) / self.direct

    @property
    def agrees(self) -> bool:
        return abs(self.difference) <= AGREEMENT

    @property
    def readout_share(self) -> float:
        return self.readout / self.direct


def whole_periods(time: list, values: list, vdd: float, start: float, stop: float, what: str) -> Periods:
    """The rising mid-supply crossings between start and stop; at least two whole periods."""
    rises = [t for t in crossings(time, values, vdd / 2, True) if start <= t <= stop]
    if len(rises) < 3:
        raise EnergyBenchError(f"{what}: {max(len(rises) - 1, 0)} whole periods between {start:g} and {stop:g} s, "
                               "fewer than two")
    return Periods(rises)


def _at(time: list, values: list, when: float) -> float:
    k = bisect.bisect_left(time, when)
    if k == 0:
        return values[0]
    share = (when - time[k - 1]) / (time[k] - time[k - 1])
    return values[k - 1] + share * (values[k] - values[k - 1])


def integral(time: list, values: list, start: float, stop: float) -> float:
    """Trapezoidal integral of the piecewise-linear wave from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise EnergyBenchError(f"cannot integrate from {start:g} to {stop:g} s over a wave of {time[0]:g} to {time[-1]:g} s")
    inside = [(t, v) for t, v in zip(time, values) if start < t < stop]
    points = [(start, _at(time, values, start)), *inside, (stop, _at(time, values, stop))]
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))


def average(time: list, values: list, periods: Periods) -> float:
    """Mean over the whole periods."""
    return integral(time, values, periods.rises[0], periods.rises[-1]) / (periods.rises[-1] - periods.rises[0])


def read_ring(path: Path, span: Timeline, vdd: float) -> Reading:
    try:
        time, tap, out, supply, ring = read_wave(path, WAVE)
    except SpiceError as error:
        raise EnergyBenchError(str(error)) from None
    if time[0] != 0:
        raise EnergyBenchError(f"{path}: starts at {time[0]:g} s, not at the operating point")
    if time[-1] < span.stop * (1 - TIME_TOLERANCE):
        raise EnergyBenchError(f"{path}: ends at {time[-1]:g} s, before the window's {span.stop:g} s")
    supply = [SUPPLY_SIGN * value for value in supply]
    ring = [RING_SIGN * value for value in ring]

    running = whole_periods(time, tap, vdd, span.counted, span.read, f"{path}: the tap with read_en low")
    read = whole_periods(time, out, vdd, span.read_counted, span.stop, f"{path}: out with read_en high")
    direct = vdd * integral(time, ring, running.rises[0], running.rises[-1]) / running.count
    return Reading(1 / read.period, average(time, supply, running), supply[0], average(time, supply, read), direct,
                   running, read)


def read_bank(log: str) -> float:
    """One load's static current: the bank's supply step with chain_in high against low, over its loads."""
    low, high = BANK_STATES
    try:
        measures = parse_measures(log, BANK_STATES)
        return load_current(SUPPLY_SIGN * (measures[high] - measures[low]))
    except (SpiceError, EnergyError) as error:
        raise EnergyBenchError(f"bank: {error}") from None


def energy(reading: Reading, vdd: float, conducting: int, load: float) -> Energy:
    try:
        silicon = energy_per_cycle(vdd, reading.frequency, reading.running, reading.stopped, conducting, load)
    except EnergyError as error:
        raise EnergyBenchError(str(error)) from None
    if not reading.direct > 0:
        raise EnergyBenchError(f"the ring's own supply energy per period is {reading.direct:g} J")
    return Energy(silicon, reading.direct, vdd * (reading.read - reading.running) / reading.frequency)
