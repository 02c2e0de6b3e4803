"""Writes a cell's SPICE view from its Hdl21 module. Runs in .venv-hdl21 only."""

import importlib.util
import io
import sys

import hdl21 as h

HEADER = "* Generated from {source} by `python -m mustick.views.schematic` with Hdl21; do not edit.\n"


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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m mustick.views.schematic cells/NAME/schematic.py NAME OUT.spice", file=sys.stderr)
        return 2
    source, name, out = argv
    text = netlist(source, name)
    with open(out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
