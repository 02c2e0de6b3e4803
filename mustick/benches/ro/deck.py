"""ro bench deck: the macro's rings from the extracted cells, a wire load on every ring node, en
rising after the operating point, and a window of the corner's own predicted periods."""

from __future__ import annotations

import math

from mustick.benches.ro.predict import predict
from mustick.views.tables import Library

WIRE = 1e-15                      # stated wire load on every ring node
WIRE_PARAMETER = "cwire"
WINDOW_PERIODS = 8                # the slowest ring's predicted periods in the window
STEPS_PER_PERIOD = 100            # largest time step, as a share of the fastest ring's period
# ngspice's default trtol of 7 let the tt steps grow as long as a whole edge, and the tt periods
# scattered by 14%. At 0.5 the steps follow the edges at both corners.
TRUNCATION_TOLERANCE = 0.5
STEP_COUNT = 100000               # time points
ENABLE_RISE = 10e-9


def wave_names(ring) -> tuple:
    return ("time", *(f"v({net})" for net in ring.nets))


def _two_figures_up(value: float) -> float:
    scale = 10 ** math.floor(math.log10(value) - 1)
    return math.ceil(value / scale) * scale


def window(library: Library, found: list, wire: dict, finer: int = 1) -> tuple[float, float]:
    """Stop time from the slowest ring's predicted period, rounded up to two figures, and the
    largest step from the fastest ring's, divided by finer."""
    periods = [predict(library, ring.stages, wire).period for ring in found]
    stop = _two_figures_up(WINDOW_PERIODS * max(periods))
    return stop, float(f"{min(periods) / (STEPS_PER_PERIOD * finer):.2g}")


def body(found: list, wire: float | dict, stop: float, step: float, prefix: str = "") -> list:
    """Sources, rings, wire loads and the transient. A number for wire is the one parameter on
    every node, and a mapping gives each net its own capacitance."""
    lines = [f".param {WIRE_PARAMETER}={wire:g}"] if not isinstance(wire, dict) else []
    lines += ["", "VPWR vpwr 0 {vdd}"]
    if any(ring.enable == "en" for ring in found):
        lines.append(f"VEN en 0 pwl(0 0 {ENABLE_RISE:g} {{vdd}})")
    if any(ring.enable == "enb" for ring in found):
        lines.append(f"VENB enb 0 pwl(0 {{vdd}} {ENABLE_RISE:g} 0)")
    for ring in found:
        stages = {}
        for stage in ring.stages:
            stages[stage.cell] = stages.get(stage.cell, 0) + 1
        lines += ["", f"* {ring.name}: " + ", ".join(f"{count} {cell}" for cell, count in stages.items())
                  + f"; the readout's first gate on {ring.tap}", *ring.lines]
        for net in ring.nets:
            load = f"{{{WIRE_PARAMETER}}}" if not isinstance(wire, dict) else f"{wire[net]:.6g}"
            lines.append(f"cw_{net} {net} 0 {load}")
    lines += ["", f".option trtol={TRUNCATION_TOLERANCE:g}", ".control", f"stop after {STEP_COUNT}",
              f"tran {step:g} {stop:g} 0 {step:g}", "set wr_singlescale", "set wr_vecnames"]
    for ring in found:
        lines.append(f"wrdata {prefix}{ring.name}.txt {' '.join(wave_names(ring)[1:])}")
    return lines + [".endc"]


def text(title: str, includes: list, found: list, wire: float | dict, stop: float, step: float, prefix: str = "") -> str:
    """The whole deck: title, the models and cells, then the body."""
    lines = [f"* {title}", *includes,
             "* en is low at the operating point, so each ring starts from its stopped levels.",
             f"* The window is {WINDOW_PERIODS} predicted periods of the slowest ring, the largest step "
             f"1/{STEPS_PER_PERIOD} of the fastest ring's.",
             *body(found, wire, stop, step, prefix), ".end", ""]
    return "\n".join(lines)
