"""Ring period from Liberty: the delays of two passes of an edge round the loop, each stage at its
load and with the previous stage's output slew, once the slews repeat."""

from __future__ import annotations

import math
from dataclasses import dataclass

from mustick.benches.ro import RoError
from mustick.views.tables import Library

SLEW_TOLERANCE = 1e-9             # relative change of both slews between passes
MOST_PASSES = 500


@dataclass(frozen=True)
class Step:
    instance: str
    rising: bool                  # input edge
    slew: float                   # input slew, s
    load: float                   # F
    delay: float                  # s
    output_slew: float            # s


@dataclass(frozen=True)
class Prediction:
    period: float
    steps: tuple                  # both passes, the rising input edge's first


def predict(library: Library, stages, wire: dict) -> Prediction:
    """Period of the odd ring: the delays of two passes of an edge round the loop, at the slews that repeat."""
    if not stages:
        raise RoError("a ring needs stages")
    arcs = [library.arc(stage.cell, stage.output, stage.pin, stage.levels) for stage in stages]
    loads = []
    for stage in stages:
        if stage.net not in wire:
            raise RoError(f"{stage.instance}: no wire load on {stage.net}")
        loads.append({rising: wire[stage.net] + sum(library.pin_capacitance(cell, pin, rising) for cell, pin in stage.loads)
                      for rising in (True, False)})

    def round_trip(rising: bool, slew: float, strict: bool):
        steps, total = [], 0.0
        for stage, arc, load in zip(stages, arcs, loads):
            out = rising if arc.sense == "positive_unate" else not rising
            delay = arc.delay[out].at(slew, load[out], strict)
            output_slew = arc.slew[out].at(slew, load[out], strict)
            if not output_slew > 0:
                raise RoError(f"{stage.instance}: output slew {output_slew * 1e9:.6g} ns is not above zero")
            steps.append(Step(stage.instance, rising, slew, load[out], delay, output_slew))
            total += delay
            rising, slew = out, output_slew
        return rising, slew, total, steps

    first = arcs[0].slew[True].slews
    slews = {True: math.sqrt(first[0] * first[-1]), False: math.sqrt(first[0] * first[-1])}
    for _ in range(MOST_PASSES):
        before = dict(slews)
        for rising in (True, False):
            back, slew, _, _ = round_trip(rising, slews[rising], strict=False)
            if back == rising:
                raise RoError(f"the loop from {stages[0].instance} does not invert, so it cannot oscillate")
            slews[back] = slew
        if all(abs(slews[edge] - before[edge]) <= SLEW_TOLERANCE * before[edge] for edge in slews):
            break
    else:
        raise RoError(f"the slews round the loop from {stages[0].instance} did not repeat in {MOST_PASSES} passes")

    _, _, up, rising_steps = round_trip(True, slews[True], strict=True)
    _, _, down, falling_steps = round_trip(False, slews[False], strict=True)
    return Prediction(up + down, tuple(rising_steps + falling_steps))
