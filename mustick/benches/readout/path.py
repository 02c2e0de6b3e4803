"""One ring and its readout path to out, in a deck of its own."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from mustick.benches.readout import (COUNT_PERIODS, OP_ITERATIONS, OUT_LOAD, PATH_SETTLE_PERIODS, START,
                                     STEPS_PER_PERIOD, ReadoutError, control, error_pct, frequency, given, moving,
                                     settled, source)
from mustick.benches.readout.delays import Delay, Tap, slowest, stage_delay, tap_phases
from mustick.benches.readout.swing import swing_pct
from mustick.macro import block, views
from mustick.spice import SpiceError, read_wave


@dataclass(frozen=True)
class PathReading:
    error: float                  # % at out against the tap
    swing: float                  # % of VDD, the readout node farthest from a rail
    node: str                     # that node
    tap: Tap
    slowest: Delay                # of the readout stages


def path_deck(macro: block.Macro, ports: dict, ring: block.Structure, loads: dict, period: float, vdd: float,
              header: str, netlist: str, wave: str, stages: list) -> str:
    """The nets that move while the ring runs, every gate on them, each other input from a source at
    the level its code gives, and the enable from a step that starts the ring after the operating point."""
    off, on = (block.static_levels(macro, ports, given(ring, level)) for level in (0, 1))
    free = moving(macro, ports, ring)
    chosen = [one for one in macro.instances if free & set(one.pins.values())]
    driven = {one.pins[ports[one.cell][1][0]] for one in chosen}
    held = sorted({net for one in chosen for net in one.pins.values()} - driven)
    if not free or ring.output not in free or "out" not in free:
        raise ReadoutError(f"{ring.name}: selecting code {ring.code} with en high does not let its tap reach out")

    start, stop = START * period, (START + PATH_SETTLE_PERIODS + COUNT_PERIODS) * period
    lines = [f"* readout bench: {ring.name} (code {ring.code}) and its path to out", f'.include "{header}"',
             f'.include "{netlist}"', "", "vpwr vpwr 0 {vdd}"]
    for net in held:
        name = views.spice_name(net)
        if off.get(net, on[net]) != on[net]:
            lines.append(f"v_{name} {name} 0 pwl(0 {source(off[net])} {start:.6g} {source(off[net])} "
                         f"{2 * start:.6g} {source(on[net])})")
        else:
            lines.append(f"v_{name} {name} 0 {source(on[net])}")
    for one in chosen:
        inputs, outputs, _ = ports[one.cell]
        nodes = [views.spice_name(one.pins[pin]) for pin in inputs] + ["0", "0", "vpwr", "vpwr"]
        lines.append(f"x{one.name} {' '.join(nodes + [views.spice_name(one.pins[outputs[0]])])} {one.cell}")
    for net in sorted(driven):
        load = loads[net] + (OUT_LOAD if net == "out" else 0)
        lines.append(f"cw_{views.spice_name(net)} {views.spice_name(net)} 0 {load:.6g}")
    lines += ["", f".option itl1={OP_ITERATIONS}",
              *(f".nodeset v({views.spice_name(net)})={off[net] * vdd:g}" for net in sorted(driven) if net in off)]
    return "\n".join(lines + control(period / STEPS_PER_PERIOD, stop, wave, probes(ring, stages)))


def probes(ring: block.Structure, stages: list) -> list:
    """out, the tap, then every readout node before out."""
    return ["v(out)", f"v({views.spice_name(ring.output)})",
            *(f"v({views.spice_name(net)})" for _, _, net in stages if net != "out")]


def path_reading(path: Path, ring: block.Structure, stages: list, period: float, vdd: float) -> PathReading:
    """Over the counting window: the frequency at out against the tap's, the readout node farthest
    from a rail, each readout stage's delay and the tap's half-period."""
    names = probes(ring, stages)
    try:
        time, *columns = read_wave(path, ("time", *names))
    except SpiceError as error:
        raise ReadoutError(str(error)) from None
    inner = [net for _, _, net in stages if net != "out"]
    waves = {"out": columns[0], ring.output: columns[1]} | dict(zip(inner, columns[2:]))
    after = (START + PATH_SETTLE_PERIODS) * period
    counted = [k for k, t in enumerate(time) if t >= after]
    if not counted:
        raise ReadoutError(f"{path}: ends at {time[-1]:g} s, before the counting window at {after:g} s")

    error = error_pct(frequency(time, waves["out"], vdd, after), frequency(time, waves[ring.output], vdd, after))
    settled(time, waves[ring.output], vdd, after, ring.name)
    swing, node = swing_pct({net: waves[net][counted[0]:] for _, _, net in stages}, vdd)
    delays = [delay for name, before, net in stages
              for delay in stage_delay(name, time, waves[before], waves[net], vdd, after)]
    return PathReading(error, swing, node, tap_phases(time, waves[ring.output], vdd, after), slowest(delays))
