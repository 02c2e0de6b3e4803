"""Streams a routed DEF to GDS. The DEF gives the routing, the pins and the placements. Every
placed cell is filled from the GDS that holds it, so each cell appears once, as drawn.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db


class StreamError(Exception):
    pass


def def_options(technology: Path, lefs: list) -> db.LoadLayoutOptions:
    tech = db.Technology()
    tech.load(str(technology))
    options = tech.load_layout_options
    config = options.lefdef_config
    config.lef_files = [str(path.resolve()) for path in lefs]
    config.read_all_layers = False
    # The cells come empty and take their drawing from the GDS files alone.
    config.macro_resolution_mode = 2
    config.produce_lef_pins = False
    config.produce_lef_labels = False
    config.produce_obstructions = False
    options.lefdef_config = config
    return options


def stream(def_file: Path, out: Path, technology: Path, lefs: list, layouts: list) -> dict:
    """Writes out and returns {cell: GDS file it came from} for the cells placed in the DEF."""
    for path in [def_file, technology, *lefs, *layouts]:
        if not path.is_file():
            raise StreamError(f"{path}: no such file")
    # KLayout reads a DEF cut off between two sections without a word, so its end is looked for here.
    if not def_file.read_text(errors="replace").rstrip().endswith("END DESIGN"):
        raise StreamError(f"{def_file} does not end with END DESIGN")
    layout = db.Layout()
    try:
        layout.read(str(def_file), def_options(technology, lefs))
    except RuntimeError as error:
        raise StreamError(f"{def_file}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StreamError(f"{def_file} gives {len(tops)} top cells")
    top = tops[0]
    wanted = {layout.cell(index).name for index in top.called_cells() if layout.cell(index).is_ghost_cell()}
    if not wanted:
        raise StreamError(f"{def_file} places no cell")

    # each placed cell from the first file that holds it
    sources = {}
    for path in layouts:
        source = db.Layout()
        try:
            source.read(str(path))
        except RuntimeError as error:
            raise StreamError(f"{path}: {error}") from None
        if abs(source.dbu - layout.dbu) > 1e-12:
            raise StreamError(f"{path} has a database unit of {source.dbu} um, the DEF {layout.dbu} um")
        for name in sorted(wanted - set(sources)):
            if source.has_cell(name):
                target = layout.cell(name)
                target.clear()
                target.ghost_cell = False
                target.copy_tree(source.cell(name))
                sources[name] = path
    if missing := sorted(wanted - set(sources)):
        raise StreamError(f"no GDS holds {', '.join(missing)}")

    names = [layout.cell(index).name for index in top.called_cells()]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise StreamError(f"cells named twice: {', '.join(twice)}")
    if ghosts := sorted(name for name in names if layout.cell(name).is_ghost_cell()):
        raise StreamError(f"cells with no drawing: {', '.join(ghosts)}")
    for other in [cell for cell in layout.top_cells() if cell.cell_index() != top.cell_index()]:
        layout.prune_cell(other.cell_index(), -1)

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out), options)
    return sources


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="flow/stream.py", description="Stream a routed DEF to GDS.")
    parser.add_argument("def_file", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--tech", type=Path, required=True, help="KLayout technology (.lyt) with the LEF/DEF layer map")
    parser.add_argument("--lef", type=Path, action="append", required=True, help="tech LEF first, then cell LEFs")
    parser.add_argument("--gds", type=Path, action="append", required=True, help="cell GDS, searched in order")
    args = parser.parse_args(argv)
    try:
        sources = stream(args.def_file, args.out, args.tech, args.lef, args.gds)
    except StreamError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, path in sorted(sources.items()):
        print(f"{name}: {path}")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
