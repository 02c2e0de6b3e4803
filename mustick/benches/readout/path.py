"""One ring and its readout path to out, in a deck of its own."""

from __future__ import annotations

from pathlib import Path

from mustick.benches.readout import (COUNT_PERIODS, OP_ITERATIONS, OUT_LOAD, SETTLE_PERIODS, START, STEPS_PER_PERIOD,
                                     ReadoutError, control, error_pct, frequency, given, source)
from mustick.macro import block, views
from mustick.spice import SpiceError, read_wave


def path_deck(macro: block.Macro, ports: dict, ring: block.Structure, loads: dict, period: float, vdd: float,
              header: str, netlist: str, wave: str) -> str:
    """The nets that move while the ring runs, every gate on them, each other input from a source at
    the level its code gives, and the enable from a step that starts the ring after the operating point."""
    off, on = (block.static_levels(macro, ports, given(ring, level)) for level in (0, 1))
    moving = {net for one in macro.instances for net in one.pins.values()} - set(on)
    chosen = [one for one in macro.instances if moving & set(one.pins.values())]
    driven = {one.pins[ports[one.cell][1][0]] for one in chosen}
    held = sorted({net for one in chosen for net in one.pins.values()} - driven)
    if not moving or ring.output not in moving or "out" not in moving:
        raise ReadoutError(f"{ring.name}: selecting code {ring.code} with en high does not let its tap reach out")

    start, stop = START * period, (START + SETTLE_PERIODS + COUNT_PERIODS) * period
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
    return "\n".join(lines + control(period / STEPS_PER_PERIOD, stop, wave, ["v(out)", f"v({views.spice_name(ring.output)})"]))


def path_error(path: Path, ring: block.Structure, period: float, vdd: float) -> float:
    """Frequency at out against the tap's, counted after the settling periods."""
    try:
        time, out, tap = read_wave(path, ("time", "v(out)", f"v({views.spice_name(ring.output)})"))
    except SpiceError as error:
        raise ReadoutError(str(error)) from None
    after = (START + SETTLE_PERIODS) * period
    return error_pct(frequency(time, out, vdd, after), frequency(time, tap, vdd, after))
