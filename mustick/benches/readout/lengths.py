"""The smallest odd ring length at which each named ring's readout meets the swing rule with a margin.

Each length rebuilds the macro with that many stages in the named ring and runs only its
reduced deck, at the corner that $SIGNOFF_* gives, as the readout bench does, with the window from
that ring's own Liberty prediction. The readout path keeps
its routed loads and the tap the routed load of the macro's own tap. A ring net that the routed
block does not have takes the least routed load of that ring's other nets, so a longer ring is
never estimated slower than it would be routed.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from mustick.benches.readout import INPUTS, readout_stages
from mustick.benches.readout.__main__ import SPEF, duration, edge
from mustick.benches.readout.path import path_deck, path_reading
from mustick.benches.ro import RoError
from mustick.benches.ro.predict import predict
from mustick.macro import block
from mustick.macro.rings import macro_ring
from mustick.macro.spef import SpefError, net_loads, read_spef
from mustick.spice import SpiceError, prepare_folder, run_deck, signoff_environment
from mustick.views.tables import Library, TableError

LIMIT = 10.0                      # % of VDD, the swing rule


def routed_loads(names: list, cells_dir: str, spef: Path) -> dict:
    """Every net of the macro as routed, with the routed stage count."""
    macro = block.build(names, cells_dir)
    return net_loads(read_spef(spef), [net for one in macro.instances for net in one.pins.values() if net not in INPUTS],
                     spef)


def stretched(loads: dict, routed: block.Macro, macro: block.Macro) -> dict:
    """The routed loads with each ring's tap and stage nets mapped onto a macro of another length."""
    found = dict(loads)
    rings = {one.name: one for one in routed.structures if one.kind == "ring"}
    for ring in (one for one in macro.structures if one.kind == "ring"):
        own = rings[ring.name]
        inner = {net: loads[net] for net in own.stopped if net != own.output}
        for net in ring.stopped:
            found[net] = loads[own.output] if net == ring.output else inner.get(net, min(inner.values()))
    return found


def run_length(names: list, cells_dir: str, library: Library, loads: dict, count: int, ring_name: str, vdd: float,
               folder: Path, header: str, netlist: str):
    routed = block.build(names, cells_dir)
    cell = next((one.cell for one in routed.structures if one.name == ring_name), None)
    if cell is None:
        raise block.BlockError(f"the macro has no {ring_name}")
    saved = block.RING_STAGES
    block.RING_STAGES = saved | {cell: count}
    try:
        macro = block.build(names, cells_dir)
    finally:
        block.RING_STAGES = saved
    ports = block.read_cells(names, cells_dir)
    every = stretched(loads, routed, macro)
    ring = next(one for one in macro.structures if one.name == ring_name)
    loop = macro_ring(macro, ring, ports).stages
    period = predict(library, loop, {stage.net: every[stage.net] for stage in loop}).period
    readout = readout_stages(macro, ports, ring)
    wave = f"length_{ring_name}_{count}.txt"
    deck = folder / f"length_{ring_name}_{count}.spice"
    deck.write_text(path_deck(macro, ports, ring, every, period, vdd, header, netlist, wave, readout))
    run_deck(deck)
    return period, path_reading(folder / wave, ring, readout, period, vdd)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m mustick.benches.readout.lengths", description=__doc__.splitlines()[0])
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--lib-dir", default="views/lib")
    parser.add_argument("--spef", type=Path, default=SPEF)
    parser.add_argument("--ring", action="append", required=True, help="a ring to lengthen, such as ring_pn_inv")
    parser.add_argument("--margin", type=float, default=2.0, help="%% of VDD under the rule's 10 (default 2)")
    parser.add_argument("--least", type=int, default=block.LEAST_RING_STAGES,
                        help=f"the shortest ring tried (default {block.LEAST_RING_STAGES})")
    parser.add_argument("--most", type=int, default=41, help="the longest ring tried (default 41)")
    parser.add_argument("names", nargs="+", metavar="CELL")
    options = parser.parse_args(argv)
    if options.least < block.LEAST_RING_STAGES or options.least % 2 == 0:
        parser.error(f"--least takes an odd count of at least {block.LEAST_RING_STAGES}")
    try:
        environment = signoff_environment()
        library = Library(Path(options.lib_dir) / f"mustick__{environment['CORNER']}.lib")
        folder = prepare_folder(Path(environment["DIR"]) / "lengths")
        loads = routed_loads(options.names, options.cells, options.spef)
        for ring in options.ring:
            for count in range(options.least, options.most + 1, 2):
                period, reading = run_length(options.names, options.cells, library, loads, count, ring,
                                             environment["VDD"], folder, environment["HEADER"], environment["NETLIST"])
                print(f"* {ring}: {count} stages, predicted period {duration(period)}, half-period at its tap "
                      f"{duration(reading.tap.half_period)}, worst swing distance {reading.swing:.3g}% of VDD "
                      f"({reading.node}), slowest stage {reading.slowest.stage} at {duration(reading.slowest.delay)} "
                      f"({edge(reading.slowest.rising)}), "
                      f"error at out {reading.error:.3g}%", flush=True)
                if reading.swing <= LIMIT - options.margin:
                    print(f"{ring} {count}")
                    break
            else:
                print(f"{ring} none up to {options.most}")
    except (block.BlockError, RoError, TableError, SpefError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
