"""Characterises cells from their extracted netlists at every corner of the specification.

First each cell's static states and its output slews, driving a copy of itself through each
load, are simulated; the slews of all cells set each corner's slew index. Then one deck per
cell, corner and arc sweeps its whole table. Runs share a pool of workers, one run folder
and one ngspice thread each. The result is one JSON file per cell and corner, which the
Liberty writer reads.
"""

from __future__ import annotations

import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

from mustick import cell as cell_format
from mustick import spice
from mustick.characterise import corners as corner_file
from mustick.characterise import decks, grid, measure
from mustick.characterise.corners import Corner
from mustick.characterise.decks import Arc, Cell

COMMAND = "python -m mustick.characterise"


class CharacteriseError(RuntimeError):
    pass


def load_cell(name: str, root: Path = Path(".")) -> tuple[Cell, float]:
    """The deck's view of a cell and its area from the LEF."""
    source = cell_format.read(root / "cells" / name / "cell.toml")
    arcs = tuple(Arc(a.related, a.pin, a.sense, a.when) for a in source.arcs)
    cell = Cell(name, tuple(source.inputs), tuple(source.outputs), arcs, root / "build" / "extracted" / f"{name}.spice",
                source.drive)
    decks.check_ports(cell)
    lef = root / "build" / "lef" / f"{name}.lef"
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", lef.read_text() if lef.exists() else "", re.M)
    if not match:
        raise CharacteriseError(f"{lef}: no SIZE line")
    return cell, round(float(match.group(1)) * float(match.group(2)), 6)


# first pass: static states and output slews

def first_pass(cell: Cell, corner: Corner, options: str, folder: Path) -> dict:
    deck = decks.write_static(cell, corner, folder, options)
    static = spice.parse_measures(spice.run_deck(deck), decks.static_names(cell))
    loads = grid.load_grid(cell.drive)
    node, up, down = static["cnode0"], static["iup0"], static["idown0"]
    deck = decks.write_slew_sweep(cell, corner, loads, node, up, down, folder, options)
    slews = spice.parse_measures(spice.run_deck(deck), decks.slew_names(cell, loads))
    return {
        "static": static,
        "loads": loads,
        "rise": [slews[f"srise{j}"] for j in range(len(loads))],
        "fall": [slews[f"sfall{j}"] for j in range(len(loads))],
    }


# second pass: one table per arc

def table(cell: Cell, corner: Corner, index: int, slews: list[float], loads: list[float],
          static: dict, options: str, folder: Path) -> dict:
    arc = cell.arcs[index]
    node, up, down = static[f"cnode{index}"], static[f"iup{index}"], static[f"idown{index}"]
    points = decks.table_points(slews, loads, node, corner.vdd, arc, up, down)
    deck = decks.write_table(cell, corner, arc, points, folder, options)
    measures = spice.parse_measures(spice.run_deck(deck), decks.table_names(slews, loads))
    # an edge shorter than its estimate runs again at a twentieth of what it measured
    narrowed = decks.narrowed(points, measures)
    if narrowed != points:
        points = narrowed
        deck = decks.write_table(cell, corner, arc, points, folder, options)
        measures = spice.parse_measures(spice.run_deck(deck), decks.table_names(slews, loads))

    rises = decks.first_output_rises(arc)
    tables = {key: [[0.0] * len(loads) for _ in slews] for key in
              ("cell_rise_s", "rise_transition_s", "cell_fall_s", "fall_transition_s", "rise_energy_j", "fall_energy_j")}
    capacitance = {"rise": [], "fall": []}
    for i, row in enumerate(points):
        for j, p in enumerate(row):
            tag = f"_{i}_{j}"
            own = {name: measures[name + tag] for name in decks.TABLE_MEASURES}
            where = f"{deck.name} slew {p.slew:g} s load {p.load:g} F"
            result = measure.figures(own, vdd=corner.vdd, load=p.load, second_start=p.second_start,
                                     end=p.end, first_rises=rises, steps=p.edge_steps, where=where, start=p.start)
            for edge in ("rise", "fall"):
                tables[f"cell_{edge}_s"][i][j] = result.delay[edge]
                tables[f"{edge}_transition_s"][i][j] = result.slew[edge]
                tables[f"{edge}_energy_j"][i][j] = result.energy[edge]
                capacitance[edge].append(result.input_capacitance[edge])
    arc_data = {"pin": arc.pin, "related_pin": arc.related, "sense": arc.sense, "when": arc.when,
                "slews_s": slews, "loads_f": loads, **tables}
    return {"arc": arc_data, "capacitance": capacitance}


def median(values: list[float]) -> float:
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def assemble(cell: Cell, area: float, corner: Corner, static: dict, tables: list[dict], generator: str) -> dict:
    leakage = [{"when": decks.when(vector), "power_w": static[f"leak{k}"]}
               for k, vector in enumerate(decks.vectors(cell))]
    pins = {}
    for pin in cell.inputs:
        own = [t["capacitance"] for t, arc in zip(tables, cell.arcs) if arc.related == pin]
        if not own:
            raise CharacteriseError(f"{cell.name}: input {pin} has no arc, so no capacitance")
        pins[pin] = {f"{edge}_capacitance_f": median([c for t in own for c in t[edge]]) for edge in ("rise", "fall")}
    return {
        "generator": generator,
        "cell": cell.name,
        "corner": corner.as_dict(),
        "netlist": str(cell.netlist),
        "area_um2": area,
        "pins": pins,
        "leakage": leakage,
        "arcs": [t["arc"] for t in tables],
    }


def read_grid(folder: Path, corner: Corner) -> list[float]:
    path = folder / corner.name / "grid.json"
    try:
        slews = json.loads(path.read_text())["slews_s"]
    except (OSError, ValueError, KeyError) as error:
        raise CharacteriseError(f"{path}: no slew index ({error})") from None
    if not isinstance(slews, list) or not slews or not all(isinstance(value, float) for value in slews):
        raise CharacteriseError(f"{path}: slews_s is not a list of numbers")
    return slews


def characterise(names: list[str], corners: list[Corner], jobs: int, out: Path, options: str,
                 fixed_grid: Path | None = None) -> dict:
    loaded = {name: load_cell(name) for name in names}
    cells = {name: cell for name, (cell, _) in loaded.items()}
    generator = f"{COMMAND} {' '.join(names)}" + ("" if options == spice.OPTIONS else f" --options '{options}'")
    generator += "" if fixed_grid is None else f" --grid {fixed_grid}"

    work = [(cells[name], corner) for corner in corners for name in names]
    firsts = spice.run_pool(first_pass, [(c, k, options) for c, k in work], jobs, out / "runs")
    first = {(c.name, k.name): result for (c, k), result in zip(work, firsts)}

    # each corner's slew index holds every cell's output slews
    slews = {}
    for corner in corners:
        measured = {f"{name} {edge}": first[(name, corner.name)][edge] for name in names for edge in ("rise", "fall")}
        slews[corner.name] = grid.slew_grid(measured) if fixed_grid is None else read_grid(fixed_grid, corner)
        folder = out / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        record = {"generator": generator, "slews_s": slews[corner.name],
                  "measured": {name: {"loads_f": first[(name, corner.name)]["loads"],
                                      "rise_s": first[(name, corner.name)]["rise"],
                                      "fall_s": first[(name, corner.name)]["fall"]} for name in names}}
        (folder / "grid.json").write_text(json.dumps(record, indent=1) + "\n")

    jobs_list = [(cells[name], corner, index, slews[corner.name], first[(name, corner.name)]["loads"],
                  first[(name, corner.name)]["static"], options)
                 for corner in corners for name in names for index in range(len(cells[name].arcs))]
    left = {(name, corner.name): len(cells[name].arcs) for corner in corners for name in names}
    began = time.monotonic()

    def finished(index: int) -> None:
        key = (jobs_list[index][0].name, jobs_list[index][1].name)
        left[key] -= 1
        if not left[key]:
            done = sum(not count for count in left.values())
            print(f"{COMMAND}: {key[0]} at {key[1]} done, {done} of {len(left)}, "
                  f"{time.monotonic() - began:.0f} s", flush=True)

    print(f"{COMMAND}: slew index of {len(corners)} corners set from {len(work)} static runs; "
          f"{len(jobs_list)} tables to sweep", flush=True)
    results = spice.run_pool(table, jobs_list, jobs, out / "runs", finished)

    written = {}
    for corner in corners:
        for name in names:
            own = [r for r, job in zip(results, jobs_list) if job[0].name == name and job[1] == corner]
            data = assemble(cells[name], loaded[name][1], corner, first[(name, corner.name)]["static"], own, generator)
            path = out / corner.name / f"{name}.json"
            path.write_text(json.dumps(data, indent=1) + "\n")
            written[(name, corner.name)] = path
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+", help="cell names")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="worker processes")
    parser.add_argument("--out", type=Path, default=Path("build/char"), help="output folder")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("--options", default=spice.OPTIONS, help="ngspice .option line")
    parser.add_argument("--grid", type=Path, help="take each corner's slew index from this earlier output")
    parser.add_argument("--limits", type=Path, default=corner_file.LIMITS, help="limits file with the corners")
    args = parser.parse_args(argv)

    try:
        known = corner_file.read(args.limits)
        chosen = args.corner or list(known)
        if unknown := [name for name in chosen if name not in known]:
            raise CharacteriseError(f"unknown corner {', '.join(unknown)}")
        written = characterise(args.cells, [known[name] for name in chosen], args.jobs, args.out, args.options,
                               args.grid)
    except (CharacteriseError, spice.SpiceError, decks.DeckError, measure.MeasureError, grid.GridError,
            corner_file.CornerError, cell_format.CellError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    for path in written.values():
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
