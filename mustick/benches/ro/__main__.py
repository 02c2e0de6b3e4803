"""ro bench commands. `bench` runs under signoff once per corner with signoff's models and extracted
cells, and prints each ring's figures. `run` simulates the same rings outside signoff at every corner
of the limits file, once with the stated wire load and once with the routed block's ring-net loads."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from mustick.benches.ro import RoError
from mustick.benches.ro import deck as ro_deck
from mustick.benches.ro.figures import figures
from mustick.characterise.corners import Corner, CornerError
from mustick.characterise.corners import read as read_corners
from mustick.macro.block import NAND, BlockError
from mustick.macro.rings import rings
from mustick.macro.spef import SpefError, net_loads, read_spef
from mustick.spice import SpiceError, prepare_folder, run_deck, run_pool, signoff_environment
from mustick.views.tables import Library, TableError

LIBRARY = "{lib_dir}/mustick__{corner}.lib"
LIMITS = Path("signoff/mustick.limits.toml")
NETLISTS = Path("build/extracted")


def signoff_bench(cells: list, cells_dir: str, lib_dir: str, environment: dict) -> list:
    """One corner under signoff: the deck in $SIGNOFF_DIR/ro, its figures as printed lines."""
    corner, folder, vdd = environment["CORNER"], Path(environment["DIR"]), environment["VDD"]
    library = Library(LIBRARY.format(lib_dir=lib_dir, corner=corner))
    found = rings(cells, cells_dir)
    wire = {net: ro_deck.WIRE for ring in found for net in ring.nets}
    stop, step = ro_deck.window(library, found, wire)
    folder = prepare_folder(folder / "ro")
    includes = [f'.include "{environment["HEADER"]}"', f'.include "{environment["NETLIST"]}"']
    path = folder / "ro.sp"
    path.write_text(ro_deck.text(f"ro bench at {corner}", includes, found, ro_deck.WIRE, stop, step))
    run_deck(path)
    lines = [f"* window {stop:g} s, largest step {step:g} s, from {library.path.name}"]
    for one in figures(found, wire, stop, folder, library, vdd):
        lines += one.lines()
    return lines


def run_one(cells: list, corner: Corner, kind: str, wire: float | dict, cells_dir: str, netlists: str, lib_dir: str,
            finer: int, folder: Path) -> list:
    name, vdd = corner.name, corner.vdd
    library = Library(LIBRARY.format(lib_dir=lib_dir, corner=name))
    found = rings(cells, cells_dir)
    loads = wire if isinstance(wire, dict) else {net: wire for ring in found for net in ring.nets}
    stop, step = ro_deck.window(library, found, loads, finer)
    used = dict.fromkeys([NAND, *(stage.cell for ring in found for stage in ring.stages)])
    includes = corner.header(f"ro bench at {name}, {kind} wire loads")[1:]
    for cell in used:
        path = Path(netlists) / f"{cell}.spice"
        if not path.is_file():
            raise RoError(f"{path}: no extracted netlist")
        includes.append(f".include {path.resolve()}")
    prefix = f"{name}_{kind}_"
    path = folder / f"ro_{name}_{kind}.sp"
    path.write_text(ro_deck.text(f"ro bench at {name}, {kind} wire loads", includes, found, wire, stop, step, prefix))
    run_deck(path)
    return figures(found, loads, stop, folder, library, vdd, prefix)


def table(results: dict, found: list, names: list, kinds: list) -> str:
    head = ["ring", "corner"]
    for kind in kinds:
        head += [f"period, {kind} (us)", f"Liberty, {kind} (us)", f"error, {kind} (%)"]
    rows = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for index, ring in enumerate(found):
        for name in names:
            cells = [ring.name, name]
            for kind in kinds:
                one = results[name, kind][index]
                cells += ["none" if one.period is None else f"{one.period * 1e6:.4g}", f"{one.predicted * 1e6:.4g}", f"{one.error:.3g}"]
            rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows) + "\n"


def _bench_command(args) -> int:
    try:
        environment = signoff_environment()
    except SpiceError as error:
        print(f"ro bench FAIL: the bench runs under signoff, which sets SIGNOFF_*: {error}", file=sys.stderr)
        return 2
    print("\n".join(signoff_bench(args.cells, args.cells_dir, args.lib_dir, environment)))
    return 0


def _run_command(args) -> int:
    if args.jobs < 1 or args.finer < 1:
        raise RoError("--jobs and --finer take a whole number of at least 1")
    found = rings(args.cells, args.cells_dir)
    kinds, jobs = ["stated"], []
    routed = net_loads(read_spef(args.spef), [net for ring in found for net in ring.nets], args.spef) if args.spef else None
    if routed:
        kinds.append("routed")
    names = []
    for corner in read_corners(LIMITS).values():
        names.append(corner.name)
        common = (str(args.cells_dir), str(args.netlists), args.lib_dir, args.finer)
        jobs.append((args.cells, corner, "stated", ro_deck.WIRE, *common))
        if routed:
            jobs.append((args.cells, corner, "routed", routed, *common))
    results = dict(zip([(job[1].name, job[2]) for job in jobs], run_pool(run_one, jobs, args.jobs, args.out)))
    text = f"Stated wire load {ro_deck.WIRE * 1e15:g} fF on every ring node"
    if routed:
        text += f", routed loads the total capacitance of each ring net in {args.spef}"
    else:
        text += ". The routed loads were not run, since no --spef was given"
    text += f"; the largest time step is 1/{ro_deck.STEPS_PER_PERIOD * args.finer} of the fastest ring's predicted period.\n\n"
    text += table(results, found, names, kinds)
    print(text, end="")
    if args.report:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(text)
    return 0


def arguments() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="python -m mustick.benches.ro", description=__doc__.splitlines()[0])
    parser.add_argument("--cells-dir", default="cells", help="folder of the cells' cell.toml (default cells)")
    parser.add_argument("--lib-dir", default="views/lib", help="folder of the corners' Liberty (default views/lib)")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="one corner under signoff, from its SIGNOFF_* variables")
    bench.add_argument("cells", nargs="+", metavar="CELL")
    run = commands.add_parser("run", help="every corner with the stated and the routed wire loads")
    run.add_argument("cells", nargs="+", metavar="CELL")
    run.add_argument("--out", type=Path, default=Path("build/ro"), help="run folder root")
    run.add_argument("--spef", type=Path, help="the routed block's SPEF")
    run.add_argument("--report", type=Path, help="markdown file for the table")
    run.add_argument("--netlists", type=Path, default=NETLISTS, help="folder of the extracted netlists")
    run.add_argument("--finer", type=int, default=1, help="divide the largest time step by this (default 1)")
    run.add_argument("--jobs", type=int, default=1, help="worker processes (default 1)")
    return parser


def main(argv: list | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    args = arguments().parse_args(argv)
    try:
        if args.command == "bench":
            return _bench_command(args)
        return _run_command(args)
    except (RoError, TableError, BlockError, SpefError, SpiceError, CornerError) as error:
        print(f"ro {args.command} FAIL: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
