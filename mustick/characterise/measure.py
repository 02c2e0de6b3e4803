"""Table figures of one grid point, from the measures of its transient.

Energy follows the arcs check's definition: the supply energy over an edge's window, less
each input state's static power for the part of the window that the cell spends in it (the
state changes where the input crosses mid-supply), less the load's C VDD^2 on the edge that
charges it. A pseudo-NMOS load keeps charging the output after the input has fallen, so that
current counts as the rising edge's energy and not as static power.
"""

from __future__ import annotations

from dataclasses import dataclass

SETTLE_SHARE = 0.002              # of VDD, over the static-current average at the end of a window
STATIC_AGREE = 0.02               # share of an edge's energy that the end state's unsettled current may move
ENERGY_FLOOR = 1e-19              # J, below which that share does not matter
EDGE_STEPS = 20                   # least time steps across an output edge
SLEW_SHARE = 0.6                  # of an edge that its 20-80% slew spans, as for a straight ramp


def edge_too_short(slew: float, step: float) -> bool:
    """Whether an output edge, its 20-80% slew over SLEW_SHARE, spans fewer than EDGE_STEPS steps."""
    return slew / SLEW_SHARE < EDGE_STEPS * step


NAMES = ("delay1", "slew1", "delay2", "slew2", "input1", "input2", "cross1", "cross2", "q1", "q2", "qin1", "qin2",
         "ilead", "isecond", "iend", "ymid1", "yend1", "ymid2", "yend2")


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Figures:
    delay: dict[str, float]       # by output edge, rise or fall
    slew: dict[str, float]
    energy: dict[str, float]
    input_capacitance: dict[str, float]   # by input edge


def figures(m: dict[str, float], *, vdd: float, load: float, second_start: float, end: float,
            first_rises: bool, steps: tuple, where: str = "", start: float = 0.0) -> Figures:
    """Figures of one point; m holds the deck's TABLE_MEASURES for it, without the point's tag, and
    steps the longest time step across its first and second edge."""
    if missing := [name for name in NAMES if name not in m]:
        raise MeasureError(f"{where}: missing measures {', '.join(missing)}")
    # a slow input can move the output past mid-supply before itself, so delays may be negative
    for name, step in zip(("slew1", "slew2"), steps, strict=True):
        if not m[name] > 0:
            raise MeasureError(f"{where}: {name} is {m[name]:g} s, not positive")
        if edge_too_short(m[name], step):
            raise MeasureError(f"{where}: {name} of {m[name]:.6g} s spans fewer than {EDGE_STEPS} of its "
                               f"{step:.6g} s steps over its whole edge")
    for window, (mid, last) in enumerate((("ymid1", "yend1"), ("ymid2", "yend2")), 1):
        if abs(m[mid] - m[last]) > SETTLE_SHARE * vdd:
            raise MeasureError(f"{where}: output not settled in window {window} "
                               f"({m[mid]:.6g} V where the static average starts, {m[last]:.6g} V at the end)")
    for kind in ("input", "cross"):
        if not start < m[f"{kind}1"] < second_start < m[f"{kind}2"] < end:
            raise MeasureError(f"{where}: {kind} crossings {m[f'{kind}1']:g} and {m[f'{kind}2']:g} s "
                               f"lie outside their windows")

    # supply current is negative into the source's positive node
    power_first, power_second, power_end = (-vdd * m[k] for k in ("ilead", "isecond", "iend"))
    charge_energy = load * vdd * vdd
    first = (-vdd * m["q1"] - power_first * (m["input1"] - start) - power_second * (second_start - m["input1"])
             - (charge_energy if first_rises else 0.0))
    second = (-vdd * m["q2"] - power_second * (m["input2"] - second_start) - power_end * (end - m["input2"])
              - (0.0 if first_rises else charge_energy))

    # the end state is the lead state again; a current still moving there would tilt the energy
    drift = abs(m["iend"] - m["ilead"]) * vdd * (end - m["input2"])
    if drift > max(STATIC_AGREE * abs(second), ENERGY_FLOOR):
        raise MeasureError(f"{where}: static current {-m['ilead']:.6g} A before the first edge but "
                           f"{-m['iend']:.6g} A in the same state at the end, {drift:.3g} J over the window")

    one, two = ("rise", "fall") if first_rises else ("fall", "rise")
    capacitance = {"rise": -m["qin1"] / vdd, "fall": m["qin2"] / vdd}
    for edge, value in capacitance.items():
        if not value > 0:
            raise MeasureError(f"{where}: input {edge} capacitance {value:g} F is not positive")
    return Figures(
        delay={one: m["delay1"], two: m["delay2"]},
        slew={one: m["slew1"], two: m["slew2"]},
        energy={one: first, two: second},
        input_capacitance=capacitance,
    )
