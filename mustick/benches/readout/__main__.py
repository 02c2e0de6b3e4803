"""Readout bench command, run by signoff once per corner with the extracted cells in $SIGNOFF_NETLIST
and the corner's models in $SIGNOFF_HEADER. Each ring gets a reduced deck with its path to out and
every net at its routed capacitance, and one whole-macro run then selects the fastest ring. Figures:
readout_error_pct once per ring and once for the whole macro, and readout_deselected_pct.
"""

from __future__ import annotations

import argparse
import sys
import time as clock
from pathlib import Path

from mustick.benches.readout import INPUTS, whole
from mustick.benches.readout.path import path_deck, path_error
from mustick.benches.ro import RoError
from mustick.benches.ro.predict import predict
from mustick.macro import block
from mustick.macro.rings import macro_ring
from mustick.macro.spef import SpefError, net_loads, read_spef
from mustick.spice import SpiceError, prepare_folder, run_deck, signoff_environment
from mustick.views.tables import Library, TableError

SPEF = Path("build/block/mustick_macro.spef")


def predictions(library: Library, macro: block.Macro, ports: dict, loads: dict) -> dict:
    """Each ring's Liberty prediction at its routed loads."""
    found = {}
    for ring in (one for one in macro.structures if one.kind == "ring"):
        stages = macro_ring(macro, ring, ports).stages
        found[ring.name] = predict(library, stages, {stage.net: loads[stage.net] for stage in stages})
    return found


def bench(names: list, cells_dir: str, library: Library, spef: Path, vdd: float, folder: Path, header: str,
          netlist: str) -> list:
    macro, ports = block.build(names, cells_dir), block.read_cells(names, cells_dir)
    loads = net_loads(read_spef(spef), [net for one in macro.instances for net in one.pins.values() if net not in INPUTS], spef)
    predicted = predictions(library, macro, ports, loads)

    lines = []
    for ring in (one for one in macro.structures if one.kind == "ring"):
        began = clock.monotonic()
        period = predicted[ring.name].period
        wave = f"path_{ring.name}.txt"
        path = folder / f"path_{ring.name}.spice"
        path.write_text(path_deck(macro, ports, ring, loads, period, vdd, header, netlist, wave))
        run_deck(path)
        error = path_error(folder / wave, ring, period, vdd)
        lines += [f"* {ring.name}: predicted period {period * 1e6:.4g} us, reduced deck "
                  f"{clock.monotonic() - began:.1f} s", f"readout_error_pct = {error:.4g}"]

    began = clock.monotonic()
    fastest, span, reading = whole.run(macro, ports, loads, predicted, vdd, folder, header, netlist)
    edge = "rising" if span.edge.rising else "falling"
    return lines + [
        f"* whole macro with {fastest.name} running: window {span.stop * 1e6:.4g} us "
        f"({span.stop / span.period:.3g} of its periods), slowest edge {span.edge.delay * 1e6:.4g} us "
        f"({span.edge.stage}, {edge} input), step {span.step * 1e6:.4g} us, {clock.monotonic() - began:.1f} s",
        f"readout_error_pct = {reading.error:.4g}",
        f"* farthest deselected ring net from its stopped level: {reading.net}",
        f"readout_deselected_pct = {reading.drift:.4g}"]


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
