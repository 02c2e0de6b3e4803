"""Readout bench: each ring's frequency at out against its own, and the deselected rings stopped.

signoff runs this once per corner, with the extracted cells in $SIGNOFF_NETLIST and the corner's
models in $SIGNOFF_HEADER. Each ring gets a reduced deck: the ring, its readout path to out and every
gate that loads those nets, with the other inputs held at the levels that its select code gives and
every net at its routed capacitance. One run of the whole macro per corner then selects the fastest
ring and holds every other ring's tap to its stopped level. Figures: readout_error_pct once per ring,
and readout_deselected_pct.
"""

from __future__ import annotations

import argparse
import sys
import time as clock
from pathlib import Path

from mustick.benches.ro import RoError
from mustick.benches.ro.figures import whole_period
from mustick.benches.ro.predict import predict
from mustick.macro import block, views
from mustick.macro.rings import macro_ring
from mustick.macro.spef import SpefError, net_loads, read_spef
from mustick.spice import STEP_LIMIT, SpiceError, crossings, prepare_folder, read_wave, run_deck, signoff_environment
from mustick.views.tables import Library, TableError

OUT_LOAD = 2e-15                  # a bare pin, on top of the routed net
SETTLE_PERIODS = 1                # predicted periods before counting
COUNT_PERIODS = 5                 # predicted periods counted
SLOWEST_PERIODS = 2               # the whole-macro window holds this many of the slowest ring's periods
STEPS_PER_PERIOD = 200            # largest time step, as a share of the selected ring's predicted period
START = 0.01                      # en rises after this share of a period
OP_ITERATIONS = 500
INPUTS = {f"sel[{bit}]" for bit in range(block.SEL_BITS)} | {"en", "chain_in"}
SPEF = Path("build/block/mustick_macro.spef")


class ReadoutError(SpiceError):
    pass


def given(ring: block.Structure, enable: int) -> dict:
    return {f"sel[{bit}]": ring.code >> bit & 1 for bit in range(block.SEL_BITS)} | {"en": enable, "chain_in": 0}


def source(level: int) -> str:
    return "{vdd}" if level else "0"


def _control(step: float, stop: float, wave: str, probes: list) -> list:
    return ["", ".control", f"stop after {STEP_LIMIT}", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {wave} {' '.join(probes)}", ".endc", ".end", ""]


# one ring and its path to out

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
    return "\n".join(lines + _control(period / STEPS_PER_PERIOD, stop, wave, ["v(out)", f"v({views.spice_name(ring.output)})"]))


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


def path_error(path: Path, ring: block.Structure, period: float, vdd: float) -> float:
    """Frequency at out against the tap's, counted after the settling periods."""
    try:
        time, out, tap = read_wave(path, ("time", "v(out)", f"v({views.spice_name(ring.output)})"))
    except SpiceError as error:
        raise ReadoutError(str(error)) from None
    after = (START + SETTLE_PERIODS) * period
    return error_pct(frequency(time, out, vdd, after), frequency(time, tap, vdd, after))


# the whole macro, one ring running

def macro_deck(macro: block.Macro, ports: dict, ring: block.Structure, loads: dict, stop: float, step: float,
               start: float, vdd: float, header: str, netlist: str, wave: str) -> str:
    subckt = views.spice_subckt(macro, ports).splitlines()
    nets = sorted({net for one in macro.instances for net in one.pins.values()} - INPUTS)
    subckt[-1:-1] = [f"cw_{views.spice_name(net)} {views.spice_name(net)} vgnd "
                     f"{loads[net] + (OUT_LOAD if net == 'out' else 0):.6g}" for net in nets]
    lines = [f"* readout bench: the whole macro, {ring.name} selected (code {ring.code})", f'.include "{header}"',
             f'.include "{netlist}"', *subckt, "",
             f"xm {' '.join(f'sel{bit}' for bit in range(block.SEL_BITS))} en chain_in out vpwr 0 {block.TOP}",
             "vpwr vpwr 0 {vdd}", "vchain chain_in 0 0", f"ven en 0 pwl(0 0 {start:.6g} 0 {2 * start:.6g} {{vdd}})"]
    lines += [f"vsel{bit} sel{bit} 0 {source(ring.code >> bit & 1)}" for bit in range(block.SEL_BITS)]
    # At ss and -40 C ngspice's 100 operating-point iterations ran out, and its fallbacks left nets
    # between the rails that took a millisecond to settle. Every net starts at its logic level, and
    # from there Newton's method converges within 500 iterations.
    levels = block.static_levels(macro, ports, given(ring, 0))
    lines += ["", f".option itl1={OP_ITERATIONS}",
              *(f".nodeset v({'out' if net == 'out' else f'xm.{views.spice_name(net)}'})={level * vdd:g}"
                for net, level in sorted(levels.items()) if net not in INPUTS)]
    return "\n".join(lines + _control(step, stop, wave, probes(macro, ring)))


def probes(macro: block.Macro, ring: block.Structure) -> list:
    return [f"v(xm.{views.spice_name(one.output)})" for one in macro.structures if one.kind == "ring" and one is not ring]


def drift_pct(values: list, level: int, vdd: float) -> float:
    """Largest distance from a logic level, in % of VDD."""
    if not values:
        raise ReadoutError("no samples")
    return max(abs(value - level * vdd) for value in values) / vdd * 100


def deselected_drift(path: Path, macro: block.Macro, ring: block.Structure, vdd: float) -> float:
    """The farthest any deselected ring's tap moved from its stopped level."""
    others = [one for one in macro.structures if one.kind == "ring" and one is not ring]
    if not others:
        raise ReadoutError(f"{ring.name} is the macro's only ring, so no deselected tap is measured")
    try:
        _, *taps = read_wave(path, ("time", *probes(macro, ring)))
    except SpiceError as error:
        raise ReadoutError(str(error)) from None
    return max(drift_pct(values, one.stopped[one.output], vdd) for one, values in zip(others, taps))


# runs

def bench(names: list, cells_dir: str, library: Library, spef: Path, vdd: float, folder: Path, header: str,
          netlist: str) -> list:
    macro, ports = block.build(names, cells_dir), block.read_cells(names, cells_dir)
    loads = net_loads(read_spef(spef), [net for one in macro.instances for net in one.pins.values() if net not in INPUTS], spef)
    rings = [one for one in macro.structures if one.kind == "ring"]
    periods = {}
    for ring in rings:
        stages = macro_ring(macro, ring, ports).stages
        periods[ring.name] = predict(library, stages, {stage.net: loads[stage.net] for stage in stages}).period

    lines = []
    for ring in rings:
        began = clock.monotonic()
        wave = f"path_{ring.name}.txt"
        path = folder / f"path_{ring.name}.spice"
        path.write_text(path_deck(macro, ports, ring, loads, periods[ring.name], vdd, header, netlist, wave))
        run_deck(path)
        error = path_error(folder / wave, ring, periods[ring.name], vdd)
        lines += [f"* {ring.name}: predicted period {periods[ring.name] * 1e6:.4g} us, reduced deck "
                  f"{clock.monotonic() - began:.1f} s", f"readout_error_pct = {error:.4g}"]

    began = clock.monotonic()
    fastest = min(rings, key=lambda one: periods[one.name])
    period = periods[fastest.name]
    start = START * period
    stop = max((START + SETTLE_PERIODS + COUNT_PERIODS) * period, SLOWEST_PERIODS * max(periods.values()))
    path = folder / "macro.spice"
    path.write_text(macro_deck(macro, ports, fastest, loads, stop, period / STEPS_PER_PERIOD, start, vdd,
                               header, netlist, "macro.txt"))
    run_deck(path)
    drift = deselected_drift(folder / "macro.txt", macro, fastest, vdd)
    return lines + [f"* whole macro with {fastest.name} running: {clock.monotonic() - began:.1f} s",
                    f"readout_deselected_pct = {drift:.4g}"]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m mustick.benches.readout", description=__doc__.splitlines()[0])
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--lib-dir", default="views/lib")
    parser.add_argument("--spef", type=Path, default=SPEF, help=f"the routed block's SPEF (default {SPEF})")
    parser.add_argument("names", nargs="+", metavar="CELL")
    options = parser.parse_args(argv)
    try:
        environment = signoff_environment()
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    folder, corner, vdd = Path(environment["DIR"]) / "readout", environment["CORNER"], environment["VDD"]
    header, netlist = environment["HEADER"], environment["NETLIST"]
    try:
        library = Library(Path(options.lib_dir) / f"mustick__{corner}.lib")
        lines = bench(options.names, options.cells, library, options.spef, vdd, prepare_folder(folder), header, netlist)
    except (block.BlockError, RoError, TableError, SpefError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
