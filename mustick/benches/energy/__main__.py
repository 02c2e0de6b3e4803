"""Energy bench command: each named ring's energy per cycle by the silicon method and directly, at one corner."""

from __future__ import annotations

import argparse
import sys
import time as clock
from pathlib import Path

from mustick.benches.energy import AGREEMENT, CORNER, EnergyBenchError
from mustick.benches.energy.deck import Timeline, bank_deck, extent, ring_deck
from mustick.benches.energy.figures import energy, read_bank, read_ring
from mustick.benches.energy.hand import HAND_RANGE, switched_energy, within
from mustick.benches.readout.whole import converged
from mustick.benches.ro import RoError
from mustick.benches.ro.predict import predict
from mustick.characterise.corners import Corner, CornerError
from mustick.characterise.corners import read as read_corners
from mustick.macro import block
from mustick.macro.rings import macro_ring
from mustick.macro.spef import SpefError, net_loads, read_spef
from mustick.spice import SpiceError, prepare_folder, run_deck
from mustick.views.tables import Library, TableError

SPEF = Path("build/block/mustick_macro.spef")
NETLISTS = Path("build/extracted")


def includes(cells: list, netlists: Path) -> list:
    lines = []
    for cell in dict.fromkeys(cells):
        path = netlists / f"{cell}.spice"
        if not path.is_file():
            raise EnergyBenchError(f"{path}: no extracted netlist")
        lines.append(f".include {path.resolve()}")
    return lines


def measure(macro: block.Macro, ports: dict, ring: block.Structure, loads: dict, library: Library, corner: Corner,
            netlists: Path, folder: Path) -> list:
    """One ring's decks run and its figures as printed lines."""
    began = clock.monotonic()
    vdd = corner.vdd
    found = extent(macro, ports, ring)
    stages = macro_ring(macro, ring, ports).stages
    predicted = predict(library, stages, {stage.net: loads[stage.net] for stage in stages}).period
    span = Timeline(predicted)
    header = [*corner.header(f"energy bench: {ring.name} at {corner.name}"),
              *includes([one.cell for one in found.instances], netlists)]

    path = folder / f"{ring.name}.spice"
    path.write_text(ring_deck(found, ports, loads, span, vdd, header, f"{ring.name}.txt"))
    converged(run_deck(path), path)
    reading = read_ring(folder / f"{ring.name}.txt", span, vdd)

    conducting, load = block.conducting_loads(ring), 0.0
    if found.bank is not None:
        path = folder / f"{found.bank.name}.spice"
        path.write_text(bank_deck(found, ports, loads, vdd, header))
        log = run_deck(path)
        converged(log, path)
        load = read_bank(log)
    elif conducting:
        raise EnergyBenchError(f"{ring.name}: {conducting} loads conduct in the stopped ring, and it has no bank")
    result = energy(reading, vdd, conducting, load)

    name = ring.name
    lines = [
        f"* {name} at {corner.name}: predicted period {predicted * 1e6:.4g} us; {reading.running_periods.count} whole "
        f"periods of {reading.running_periods.period * 1e6:.5g} us at the tap with read_en low, "
        f"{reading.read_periods.count} of {reading.read_periods.period * 1e6:.5g} us at out with read_en high; "
        f"{clock.monotonic() - began:.1f} s",
        f"{name}_frequency_khz = {reading.frequency * 1e-3:.6g}",
        f"{name}_running_na = {reading.running * 1e9:.6g}",
        f"{name}_stopped_na = {reading.stopped * 1e9:.6g}",
        f"{name}_conducting_loads = {conducting}",
        f"{name}_load_na = {load * 1e9:.6g}",
        f"{name}_energy_silicon_fj = {result.silicon * 1e15:.6g}",
        f"{name}_energy_direct_fj = {result.direct * 1e15:.6g}",
        f"{name}_energy_difference_pct = {100 * result.difference:.4g}",
        f"{name}_readout_fj = {result.readout * 1e15:.6g}",
        f"{name}_readout_pct = {100 * result.readout_share:.4g}",
    ]
    if found.bank is None:
        hand = switched_energy(macro, ports, ring, loads, library, vdd)
        lines += [f"* {name}: C VDD^2 over its nets (routed and Liberty input capacitance) {hand * 1e15:.4g} fJ, "
                  f"direct figure {result.direct / hand:.3g} times that",
                  f"{name}_energy_hand_fj = {hand * 1e15:.6g}"]
        if not within(result.direct, hand):
            lines.append(f"* FAIL {name}: the direct figure is {result.direct / hand:.3g} times the hand figure, "
                         f"outside {HAND_RANGE[0]:g} to {HAND_RANGE[1]:g}")
    if not result.agrees:
        lines.append(f"* FAIL {name}: the silicon method is {100 * result.difference:+.3g}% off the direct figure, "
                     f"past {100 * AGREEMENT:g}%")
    return lines


def bench(names: list, rings: list, cells_dir: str, library: Library, spef: Path, corner: Corner, netlists: Path,
          folder: Path) -> tuple:
    macro, ports = block.build(names, cells_dir), block.read_cells(names, cells_dir)
    known = {one.name: one for one in macro.structures if one.kind == "ring"}
    if unknown := [name for name in rings if name not in known]:
        raise EnergyBenchError(f"the macro has no ring {', '.join(unknown)}")
    nets = [net for one in macro.instances for net in one.pins.values()]
    inputs = {name if width == 1 else f"{name}[{bit}]" for name, width in macro.inputs for bit in range(width)}
    loads = net_loads(read_spef(spef), [net for net in nets if net not in inputs], spef)
    lines = []
    for name in rings:
        lines += measure(macro, ports, known[name], loads, library, corner, netlists, folder)
    return lines, not any(line.startswith("* FAIL") for line in lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m mustick.benches.energy", description=__doc__.splitlines()[0])
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--lib-dir", default="views/lib", help="folder of the corners' Liberty (default views/lib)")
    parser.add_argument("--spef", type=Path, default=SPEF, help=f"the routed block's SPEF (default {SPEF})")
    parser.add_argument("--netlists", type=Path, default=NETLISTS, help=f"extracted cells (default {NETLISTS})")
    parser.add_argument("--corner", default=CORNER, help=f"a corner of the limits file (default {CORNER})")
    parser.add_argument("--out", type=Path, default=Path("build/energy"), help="run folder")
    parser.add_argument("--report", type=Path, help="file for the printed figures")
    parser.add_argument("--ring", action="append", required=True, dest="rings", help="a ring of the macro, repeatable")
    parser.add_argument("names", nargs="+", metavar="CELL", help="the macro's cells, in its order")
    options = parser.parse_args(argv)
    try:
        corners = read_corners()
        if options.corner not in corners:
            raise EnergyBenchError(f"no corner {options.corner} in the limits file")
        corner = corners[options.corner]
        library = Library(Path(options.lib_dir) / f"mustick__{corner.name}.lib")
        lines, passed = bench(options.names, options.rings, options.cells_dir, library, options.spef, corner,
                              options.netlists, prepare_folder(options.out))
    except (block.BlockError, CornerError, RoError, TableError, SpefError, SpiceError) as error:
        print(f"energy bench FAIL: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if options.report:
        options.report.parent.mkdir(parents=True, exist_ok=True)
        options.report.write_text(text)
    if not passed:
        print("energy bench FAIL: " + "; ".join(line[len("* FAIL "):] for line in lines if line.startswith("* FAIL")),
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
