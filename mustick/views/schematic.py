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


def subcircuit_ports(text, name):
    """Ports of .SUBCKT name, with its continuation lines."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".SUBCKT", name]]
    if len(starts) != 1:
        raise SchematicError(f"the netlist holds {len(starts)} subcircuits named {name}")
    ports = lines[starts[0]].split()[2:]
    for line in lines[starts[0] + 1:]:
        if not line.startswith("+"):
            break
        ports += line[1:].split()
    return ports


def check_ports(text, source, name):
    cell = cell_format.read(Path(source).parent / "cell.toml")
    if cell.name != name:
        raise SchematicError(f"{source}: {cell.path} is cell {cell.name}, not {name}")
    found = subcircuit_ports(text, name)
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
    try:
        check_ports(text, source, name)
    except (SchematicError, cell_format.CellError) as error:
        print(f"python -m mustick.views.schematic FAIL: {error}", file=sys.stderr)
        return 1
    with open(out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
