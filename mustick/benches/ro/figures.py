"""Figures of an ro run: the period from the tap's rising mid-supply crossings after start-up, the
error against Liberty's prediction, and how far the stopped ring sat from its fixed levels."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from mustick.benches.ro import RoError
from mustick.benches.ro.deck import wave_names
from mustick.benches.ro.predict import predict
from mustick.macro.rings import Ring
from mustick.spice import SpiceError, crossings, read_wave
from mustick.views.tables import Library

# The first rising tap crossing ends the edge that the enable's step launched, and the second
# the first whole period of a ring started from its stopped levels, so both are dropped.
START_CROSSINGS = 2
NO_RING_ERROR = 100.0
VDD_TOLERANCE = 1e-6              # V, between the run's supply and the library's nom_voltage


@dataclass(frozen=True)
class Figures:
    ring: Ring
    rises: int                    # rising tap crossings after the start-up ones
    period: float | None          # None where fewer than two whole periods occurred
    predicted: float
    stopped: float                # % of VDD

    @property
    def error(self) -> float:
        if self.period is None:
            return NO_RING_ERROR
        return 100 * abs(self.predicted / self.period - 1)

    def lines(self) -> list:
        short = self.ring.short
        found = [f"{short}_ro_error_pct = {self.error:.6g}"]
        if self.period is None:
            found.append(f"* {short}: {self.rises} rising crossings of {self.ring.tap} after the {START_CROSSINGS} "
                         f"start-up ones, so no period and an error of {NO_RING_ERROR:g}")
        else:
            found.append(f"{short}_ro_period_us = {self.period * 1e6:.6g}")
        found += [f"{short}_ro_predicted_us = {self.predicted * 1e6:.6g}", f"{short}_ro_stopped_pct = {self.stopped:.6g}"]
        return found


def whole_period(rises: list) -> float | None:
    """(last - first) / (count - 1) of rising crossings, or None under two whole periods."""
    if len(rises) < 3:
        return None
    return (rises[-1] - rises[0]) / (len(rises) - 1)


def measured_period(rises: list) -> float | None:
    """The period of the crossings after start-up."""
    return whole_period(rises[START_CROSSINGS:])


def figures(found: list, wire: dict, stop: float, folder: Path, library: Library, vdd: float, prefix: str = "") -> list:
    if abs(library.voltage - vdd) > VDD_TOLERANCE:
        raise RoError(f"{library.path} is for {library.voltage:g} V, and the run for {vdd:g} V")
    result = []
    for ring in found:
        prediction = predict(library, ring.stages, wire)
        path = folder / f"{prefix}{ring.name}.txt"
        try:
            time, *nodes = read_wave(path, wave_names(ring))
        except SpiceError as error:
            raise RoError(str(error)) from None
        if time[0] != 0:
            raise RoError(f"{path}: starts at {time[0]:g} s, not at 0")
        if time[-1] < stop * (1 - 1e-9):
            raise RoError(f"{path}: ends at {time[-1]:g} s, before the window's {stop:g} s")
        stopped = max(abs(values[0] - ring.stopped[net] * vdd) for net, values in zip(ring.nets, nodes)) / vdd * 100
        rises = crossings(time, nodes[ring.nets.index(ring.tap)], vdd / 2, rising=True)
        result.append(Figures(ring, max(0, len(rises) - START_CROSSINGS), measured_period(rises), prediction.period, stopped))
    return result
