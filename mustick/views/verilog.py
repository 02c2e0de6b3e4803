"""Behavioural Verilog model of a cell, from its cell.toml, with path delays read back from our Liberty files.

Each arc's rise and fall delay is the entry of its cell_rise and cell_fall tables at the middle
index of both axes (the lower middle for an even count). The typical value comes from the first
library given, and the minimum and maximum are the least and greatest over all of them.
"""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

from mustick import cell as cell_format
from mustick.views import liberty

POLARITY = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}


class VerilogError(ValueError):
    pass


@dataclass(frozen=True)
class Delay:
    slew_ns: float
    load_ff: float
    ns: float


def middle(count: int) -> int:
    return (count - 1) // 2


def arc_delays(library: liberty.Group, path: str, cell: cell_format.Cell) -> dict:
    """{(related, pin, sense, when): {"rise": Delay, "fall": Delay}} of one library, in ns."""
    group = library.first("cell", cell.name)
    if group is None:
        raise VerilogError(f"{path}: no cell {cell.name}")
    scale = liberty.time_scale(library) * 1e9
    found = {}
    for pin in group.all("pin"):
        for timing in pin.all("timing"):
            when = timing.attributes.get("when", "")
            if when:
                try:
                    when = cell_format.spell(cell_format.parse_expression(when), "liberty")
                except ValueError as error:
                    raise VerilogError(f"{path}: {cell.name} pin {pin.name}: when: {error}") from None
            key = (timing.attributes.get("related_pin", ""), pin.name, timing.attributes.get("timing_sense", ""), when)
            where = f"{path}: {cell.name} {key[0]} to {key[1]}"
            if key in found:
                raise VerilogError(f"{where}: the arc is given twice")
            delays = {}
            for edge in ("rise", "fall"):
                table = timing.first(f"cell_{edge}")
                if table is None:
                    raise VerilogError(f"{where}: no cell_{edge} table")
                try:
                    slews, loads, rows = liberty.lookup(table, f"{where} cell_{edge}")
                except liberty.LibertyError as error:
                    raise VerilogError(str(error)) from None
                k, j = middle(len(slews)), middle(len(loads))
                if not rows[k][j] > 0:
                    raise VerilogError(f"{where}: cell_{edge} at the middle of its table is {rows[k][j]!r}, "
                                       f"and a specify delay must be positive")
                delays[edge] = Delay(slews[k] * scale, loads[j], rows[k][j] * scale)
            found[key] = delays

    # arcs against cell.toml
    stated = {arc.key for arc in cell.arcs}
    if stated != set(found):
        lines = [f"{describe(key)} is in {cell.path} and not in the library" for key in sorted(stated - set(found))]
        lines += [f"{describe(key)} is in the library and not in {cell.path}" for key in sorted(set(found) - stated)]
        raise VerilogError(f"{path}: arcs of {cell.name} do not match: " + "; ".join(lines))
    return found


def describe(key: tuple) -> str:
    related, pin, sense, when = key
    return f"{related} to {pin} ({sense}" + (f", when {when})" if when else ")")


def triple(values: list) -> str:
    typical, least, greatest = values[0], min(values), max(values)
    return ":".join(f"{value:.3f}" for value in (least, typical, greatest))


def write(cell: cell_format.Cell, libraries: list, generated: str) -> str:
    """Module text; libraries are (path, its delays from arc_delays), the typical one first."""
    supplies = cell.supplies
    lines = [f"// {generated}", "`timescale 1ns / 1ps", "`default_nettype none", "", "`celldefine", f"module {cell.name} ("]

    # ports in the kit's order, supplies only with USE_POWER_PINS
    lines += [f"    {name}," for name in cell.inputs]
    lines += ["`ifdef USE_POWER_PINS"] + [f"    {name}," for name in supplies] + ["`endif"]
    lines += [f"    {name}," for name in cell.outputs]
    lines[-1] = lines[-1].rstrip(",")
    lines += [");"]
    lines += [f"    input {name};" for name in cell.inputs]
    lines += ["`ifdef USE_POWER_PINS"] + [f"    input {name};" for name in supplies] + ["`endif"]
    lines += [f"    output {name};" for name in cell.outputs]
    lines.append("")

    # function
    for name in cell.outputs:
        _, tree = cell.functions[name]
        lines += [f"    wire {name}_function;",
                  f"    assign {name}_function = {cell_format.spell(tree, 'verilog')};",
                  f"    buf {name}_buffer ({name}, {name}_function);"]
    lines.append("")

    # path delays
    first = libraries[0][1]
    lines.append("    specify")
    for arc in cell.arcs:
        key = arc.key
        rise = [delays[key]["rise"].ns for _, delays in libraries]
        fall = [delays[key]["fall"].ns for _, delays in libraries]
        point = first[key]["rise"]
        lines.append(f"        // {arc.related} to {arc.pin}: cell_rise and cell_fall at {point.slew_ns:.4g} ns and {point.load_ff:.4g} fF"
                     + (" in the first library, at the same index in the others" if len(libraries) > 1 else ""))
        condition = f"if ({cell_format.spell(arc.when_tree, 'verilog')}) " if arc.when_tree else ""
        lines.append(f"        {condition}({arc.related} {POLARITY[arc.sense]} {arc.pin}) = ({triple(rise)}, {triple(fall)});")
    lines += ["    endspecify", "endmodule", "`endcelldefine", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    found = cell_format.cells_option(argv, "python -m mustick.views.verilog [--cells DIR] CELL OUT.v LIB...", 3)
    if found is None:
        return 2
    cells, words = found
    name, output, paths = words[0], Path(words[1]), words[2:]
    try:
        cell = cell_format.find(name, cells)
        libraries = [(path, arc_delays(liberty.read(path), path, cell)) for path in paths]
        generated = (f"Generated by `python -m mustick.views.verilog {' '.join(argv)}` "
                     f"from {cell.path} and {' '.join(paths)}; do not edit.")
        text = write(cell, libraries, generated)
    except (VerilogError, liberty.LibertyError, cell_format.CellError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
