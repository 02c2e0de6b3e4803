"""Readout bench: each ring read at out, its readout nodes swinging to the rails, and the deselected rings stopped."""

from __future__ import annotations

from mustick.benches.ro.figures import whole_period
from mustick.macro import block
from mustick.spice import STEP_LIMIT, SpiceError, crossings

OUT_LOAD = 100e-15                # the chip-level wire and a level shifter, on top of the routed net
SETTLE_PERIODS = 1                # predicted periods before counting in the whole-macro run
# A NOR2 ring's enable releases every stage at once, so several waves run until they merge. In one
# routed block the pn_nor2 ring's reduced deck took 3.3 predicted periods at ss and 4.2 at tt to
# settle to one wave, so reduced decks settle for longer, and a counted tap must hold one period.
PATH_SETTLE_PERIODS = 8
SETTLED_SPREAD = 0.02             # largest distance of a counted tap period from their mean, as a share
COUNT_PERIODS = 5                 # predicted periods counted
STEPS_PER_PERIOD = 200            # largest time step, as a share of the selected ring's predicted period
START = 0.01                      # en rises after this share of a period
OP_ITERATIONS = 3000              # the whole macro at ss needs 1,720 from its logic levels
INPUTS = {f"sel[{bit}]" for bit in range(block.SEL_BITS)} | {"en", "read_en", "chain_in"}


class ReadoutError(SpiceError):
    pass


def given(ring: block.Structure, enable: int) -> dict:
    return ({f"sel[{bit}]": ring.code >> bit & 1 for bit in range(block.SEL_BITS)}
            | {"en": enable, "read_en": 1, "chain_in": 0})


def moving(macro: block.Macro, ports: dict, ring: block.Structure) -> set:
    """Nets that no level fixes while the ring is selected and enabled."""
    fixed = block.static_levels(macro, ports, given(ring, 1))
    return {net for one in macro.instances for net in one.pins.values()} - set(fixed)


def readout_stages(macro: block.Macro, ports: dict, ring: block.Structure) -> list:
    """(instance, input net, output net) of each gate from the ring's tap to out, in signal order."""
    free = moving(macro, ports, ring)
    loop = {one.name for one, _ in ring.loop}
    stages, net = [], ring.output
    while net != "out":
        found = [one for one in macro.instances if one.name not in loop
                 and net in (one.pins[pin] for pin in ports[one.cell][0])
                 and one.pins[ports[one.cell][1][0]] in free]
        if len(found) != 1:
            raise ReadoutError(f"{ring.name}: {net} passes its edges to {len(found)} gates, not one "
                               f"({', '.join(one.name for one in found) or 'none'})")
        stage = found[0]
        stages.append((stage.name, net, stage.pins[ports[stage.cell][1][0]]))
        net = stages[-1][2]
        if len(stages) > len(macro.instances):
            raise ReadoutError(f"{ring.name}: its readout path loops")
    return stages


def source(level: int) -> str:
    return "{vdd}" if level else "0"


def control(step: float, stop: float, wave: str, probes: list) -> list:
    return ["", ".control", f"stop after {STEP_LIMIT}", f"tran {step:.12g} {stop:.12g} 0 {step:.12g}",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {wave} {' '.join(probes)}", ".endc", ".end", ""]


def frequency(time: list, values: list, vdd: float, after: float) -> float | None:
    """From the rising mid-supply crossings after a time; None with fewer than two periods."""
    period = whole_period([t for t in crossings(time, values, vdd / 2, True) if t >= after])
    return None if period is None else 1 / period


def settled(time: list, values: list, vdd: float, after: float, name: str) -> None:
    """Fails unless every whole period of the rising mid-supply crossings after a time lies within
    SETTLED_SPREAD of their mean, as one wave round the ring gives. Fewer than two periods are left
    to the frequency."""
    rises = [t for t in crossings(time, values, vdd / 2, True) if t >= after]
    periods = [later - earlier for earlier, later in zip(rises, rises[1:])]
    if len(periods) < 2:
        return
    mean = sum(periods) / len(periods)
    spread = max(abs(period - mean) for period in periods) / mean
    if spread > SETTLED_SPREAD:
        raise ReadoutError(f"{name}: a period at the tap after {after:g} s lies {100 * spread:.3g}% from their mean, "
                           f"so the ring has not settled to one wave")


def error_pct(at_out: float | None, own: float | None) -> float:
    if own is None:
        raise ReadoutError("the selected ring did not oscillate at its tap")
    if at_out is None:
        return 100.0
    return 100 * abs(at_out - own) / own
