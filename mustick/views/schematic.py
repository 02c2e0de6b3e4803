"""Writes a cell's SPICE view from its Hdl21 module. Runs in .venv-hdl21 only.

The subcircuit's ports must be the cell's own, in the order of its cell.toml (the kit's order:
inputs, VGND VNB VPB VPWR, outputs); a schematic that drops, adds or reorders a port fails here.
"""

import importlib.util
import io
import sys
from pathlib import Path

import hdl21 as h

from mustick import cell as cell_format
from mustick.netlist import NetlistError, read_ports

HEADER = "* Generated from {source} by `python -m mustick.views.schematic` with Hdl21; do not edit.\n"


class SchematicError(ValueError):
    pass


def load(source, name):
    spec = importlib.util.spec_from_file_location(name + "_schematic", source)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return getattr(module, name)


def netlist(source, name):
    text = io.StringIO()
    h.netlist(load(source, name), text, fmt="spice")
    lines = [line for line in text.getvalue().splitlines() if not line.startswith("*")]
    return HEADER.format(source=source) + "\n".join(lines).strip() + "\n"


def check_ports(out, source, name):
    """The written subcircuit's ports against cell.toml beside the schematic."""
    cell = cell_format.read(Path(source).parent / "cell.toml")
    if cell.name != name:
        raise SchematicError(f"{source}: {cell.path} is cell {cell.name}, not {name}")
    found = list(read_ports(Path(out), name))
    if found != cell.ports:
        raise SchematicError(f"{source}: subcircuit {name} has ports {' '.join(found)}; {cell.path} gives "
                             f"{' '.join(cell.ports)} (inputs, {' '.join(cell_format.SUPPLIES)}, outputs)")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m mustick.views.schematic cells/NAME/schematic.py NAME OUT.spice", file=sys.stderr)
        return 2
    source, name, out = argv
    text = netlist(source, name)
    with open(out, "w") as handle:
        handle.write(text)
    try:
        check_ports(out, source, name)
    except (SchematicError, NetlistError, cell_format.CellError) as error:
        Path(out).unlink()
        print(f"python -m mustick.views.schematic FAIL: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
