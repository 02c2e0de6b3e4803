"""Liberty library of one corner, written from the characteriser's JSON files and each cell's cell.toml.

The JSON holds SI values; the library states time in ns, capacitance in fF, leakage in pW and
internal energy in fJ (1 V times 1 fF). Every table carries its own index_1 and index_2, since
each corner has its own grid. A small reader of Liberty text serves the Verilog writer and the
tests, which read the tables back from the written file.
"""

from __future__ import annotations

import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from mustick import cell as cell_format

TIME = 1e9            # s to ns
CAPACITANCE = 1e15    # F to fF
POWER = 1e12          # W to pW
ENERGY = 1e15         # J to fJ
SUPPLY_TYPES = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
BIAS = {"VGND": "VNB", "VPWR": "VPB"}

KEYS = {"generator", "cell", "corner", "netlist", "area_um2", "pins", "leakage", "arcs"}
CORNER_KEYS = {"name", "process", "vdd", "temp"}
PIN_KEYS = {"rise_capacitance_f", "fall_capacitance_f"}
LEAKAGE_KEYS = {"when", "power_w"}
DELAYS = ("cell_rise_s", "rise_transition_s", "cell_fall_s", "fall_transition_s")
ENERGIES = ("rise_energy_j", "fall_energy_j")
ARC_KEYS = {"pin", "related_pin", "sense", "when", "slews_s", "loads_f", *DELAYS, *ENERGIES}


class CharError(ValueError):
    pass


# characteriser JSON

@dataclass
class Table:
    values: list          # rows follow slews, columns follow loads, SI units


@dataclass
class CharArc:
    pin: str
    related: str
    sense: str
    when: str
    slews: list
    loads: list
    tables: dict          # key of DELAYS or ENERGIES -> Table

    @property
    def key(self) -> tuple:
        return (self.related, self.pin, self.sense, self.when)


@dataclass
class Char:
    path: Path
    generator: str
    cell: cell_format.Cell
    corner: dict
    area_um2: float
    pins: dict            # input -> (rise F, fall F)
    leakage: list         # (when, W)
    arcs: list = field(default_factory=list)


def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _number(where, value, least=None):
    if not _is_number(value):
        raise CharError(f"{where} is not a finite number: {value!r}")
    if least is not None and value < least:
        raise CharError(f"{where} is negative: {value!r}")
    return float(value)


def _keys(where, data, wanted):
    if not isinstance(data, dict):
        raise CharError(f"{where} must be an object")
    if missing := sorted(wanted - set(data)):
        raise CharError(f"{where}: missing {', '.join(missing)}")
    if unknown := sorted(set(data) - wanted):
        raise CharError(f"{where}: unknown key {', '.join(unknown)}")


def _index(where, values):
    if not isinstance(values, list) or len(values) < 2:
        raise CharError(f"{where} must be a list of at least two numbers")
    found = [_number(f"{where}[{k}]", value, least=0) for k, value in enumerate(values)]
    for k in range(1, len(found)):
        if found[k] <= found[k - 1]:
            raise CharError(f"{where} does not rise strictly: {found[k - 1]!r} then {found[k]!r} at {k}")
    return found


def _table(where, values, rows, columns, kind):
    if not isinstance(values, list) or len(values) != rows:
        size = len(values) if isinstance(values, list) else "no"
        raise CharError(f"{where} has {size} rows, and slews_s has {rows} points")
    for k, row in enumerate(values):
        if not isinstance(row, list) or len(row) != columns:
            size = len(row) if isinstance(row, list) else "no"
            raise CharError(f"{where}[{k}] has {size} columns, and loads_f has {columns} points")
    # a slow input can move the output past mid-supply before itself, so delays may be negative
    found = Table([[_number(f"{where}[{k}][{j}]", value, 0 if kind == "slew" else None) for j, value in enumerate(row)]
                   for k, row in enumerate(values)])

    # a slew of zero is refused too, since signoff's liberty check fails on it
    if kind == "slew":
        for k, row in enumerate(found.values):
            for j, value in enumerate(row):
                if value <= 0:
                    raise CharError(f"{where}[{k}][{j}] is not above zero: {value!r}")
    return found


def _when(where, text, cell, related=None):
    if not isinstance(text, str):
        raise CharError(f"{where} must be a string")
    if not text.strip():
        return ""
    try:
        tree = cell_format.parse_expression(text)
    except ValueError as error:
        raise CharError(f"{where}: {error}") from None
    allowed = set(cell.inputs) - {related}
    if strangers := sorted(cell_format.names(tree) - allowed):
        raise CharError(f"{where} names {', '.join(strangers)}, which is not {'another' if related else 'an'} input of {cell.name}")
    return cell_format.spell(tree, "liberty")


def load(path: str | Path, cells: str | Path = "cells") -> Char:
    """Read and check one characteriser JSON file against its cell.toml."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise CharError(f"{path}: no such file") from None
    except (OSError, ValueError) as error:
        raise CharError(f"{path}: cannot read: {error}") from None
    _keys(str(path), data, KEYS)
    if not isinstance(data["cell"], str) or not cell_format.NAME.fullmatch(data["cell"]):
        raise CharError(f"{path}: cell must be a cell name, not {data['cell']!r}")
    try:
        cell = cell_format.find(data["cell"], cells)
    except cell_format.CellError as error:
        raise CharError(f"{path}: {error}") from None

    # corner and area
    corner = data["corner"]
    _keys(f"{path}: corner", corner, CORNER_KEYS)
    if not isinstance(corner["name"], str) or not isinstance(corner["process"], str):
        raise CharError(f"{path}: corner name and process must be strings")
    corner = {"name": corner["name"], "process": corner["process"],
              "vdd": _number(f"{path}: corner.vdd", corner["vdd"], least=0),
              "temp": _number(f"{path}: corner.temp", corner["temp"])}
    if not corner["vdd"] > 0:
        raise CharError(f"{path}: corner.vdd must be above zero")
    area = _number(f"{path}: area_um2", data["area_um2"], least=0)
    if not area > 0:
        raise CharError(f"{path}: area_um2 must be above zero")
    if not isinstance(data["generator"], str):
        raise CharError(f"{path}: generator must be a string")

    # pins
    pins = data["pins"]
    if not isinstance(pins, dict):
        raise CharError(f"{path}: pins must be an object")
    if missing := [name for name in cell.inputs if name not in pins]:
        raise CharError(f"{path}: pins: no capacitance of input {', '.join(missing)}")
    if extra := sorted(set(pins) - set(cell.inputs)):
        raise CharError(f"{path}: pins: {', '.join(extra)} is not an input of {cell.name} in {cell.path}")
    capacitances = {}
    for name in cell.inputs:
        _keys(f"{path}: pins.{name}", pins[name], PIN_KEYS)
        capacitances[name] = tuple(_number(f"{path}: pins.{name}.{key}", pins[name][key], least=0)
                                   for key in ("rise_capacitance_f", "fall_capacitance_f"))

    # leakage per state
    if not isinstance(data["leakage"], list) or not data["leakage"]:
        raise CharError(f"{path}: leakage must be a list of at least one state")
    leakage = []
    for k, state in enumerate(data["leakage"]):
        _keys(f"{path}: leakage[{k}]", state, LEAKAGE_KEYS)
        when = _when(f"{path}: leakage[{k}].when", state["when"], cell)
        if any(when == other for other, _ in leakage):
            raise CharError(f"{path}: leakage[{k}].when {when!r} is given twice")
        leakage.append((when, _number(f"{path}: leakage[{k}].power_w", state["power_w"])))

    # arcs and their tables
    if not isinstance(data["arcs"], list):
        raise CharError(f"{path}: arcs must be a list")
    arcs = []
    for k, entry in enumerate(data["arcs"]):
        where = f"{path}: arcs[{k}]"
        _keys(where, entry, ARC_KEYS)
        for key in ("pin", "related_pin", "sense"):
            if not isinstance(entry[key], str):
                raise CharError(f"{where}.{key} must be a string")
        when = _when(f"{where}.when", entry["when"], cell, entry["related_pin"])
        slews = _index(f"{where}.slews_s", entry["slews_s"])
        loads = _index(f"{where}.loads_f", entry["loads_f"])
        kinds = {key: "energy" if key in ENERGIES else "slew" if "transition" in key else "delay" for key in (*DELAYS, *ENERGIES)}
        tables = {key: _table(f"{where}.{key}", entry[key], len(slews), len(loads), kind) for key, kind in kinds.items()}
        arcs.append(CharArc(entry["pin"], entry["related_pin"], entry["sense"], when, slews, loads, tables))

    # arcs against cell.toml
    stated = {arc.key for arc in cell.arcs}
    found = [arc.key for arc in arcs]
    if len(set(found)) != len(found):
        raise CharError(f"{path}: arcs holds an arc twice")
    if stated != set(found):
        lines = [f"{_describe(key)} is in {cell.path} and not in the JSON" for key in sorted(stated - set(found))]
        lines += [f"{_describe(key)} is in the JSON and not in {cell.path}" for key in sorted(set(found) - stated)]
        raise CharError(f"{path}: arcs do not match {cell.path}: " + "; ".join(lines))
    order = [arc.key for arc in cell.arcs]
    arcs.sort(key=lambda arc: order.index(arc.key))
    return Char(path, data["generator"], cell, corner, area, capacitances, leakage, arcs)


def _describe(key):
    related, pin, sense, when = key
    return f"{related} to {pin} ({sense}" + (f", when {when})" if when else ")")


# Liberty text

def number(value: float) -> str:
    """Seven significant figures, never in exponent form."""
    return np.format_float_positional(float(value) + 0.0, precision=7, unique=False, fractional=False, trim="-")


def _list(values, scale):
    return '"' + ", ".join(number(value * scale) for value in values) + '"'


def _lookup(indent, kind, template, arc, table, scale):
    pad = " " * indent
    rows = [_list(row, scale) for row in table.values]
    lines = [f"{pad}{kind} (\"{template}\") {{",
             f"{pad}    index_1 ({_list(arc.slews, TIME)});",
             f"{pad}    index_2 ({_list(arc.loads, CAPACITANCE)});",
             f"{pad}    values ({rows[0]}" + (", \\" if len(rows) > 1 else ");")]
    for k, row in enumerate(rows[1:], 1):
        lines.append(f"{pad}        {row}" + (", \\" if k < len(rows) - 1 else ");"))
    lines.append(f"{pad}}}")
    return lines


def _shape(arc):
    return f"{len(arc.slews)}x{len(arc.loads)}"


def _header(corner, shapes, generated, sources):
    name = corner["name"]
    vdd, temp = number(corner["vdd"]), number(corner["temp"])
    lines = [f"/* {generated} */",
             *[f"/* {source}: {generator} */" for source, generator in sources],
             f'library ("mustick__{name}") {{',
             '    technology ("cmos");',
             '    delay_model : "table_lookup";',
             '    time_unit : "1ns";',
             '    voltage_unit : "1V";',
             '    current_unit : "1uA";',
             '    leakage_power_unit : "1pW";',
             '    pulling_resistance_unit : "1kohm";',
             '    capacitive_load_unit (1, "ff");',
             ""]

    # thresholds
    for edge in ("rise", "fall"):
        lines += [f"    input_threshold_pct_{edge} : 50;", f"    output_threshold_pct_{edge} : 50;",
                  f"    slew_lower_threshold_pct_{edge} : 20;", f"    slew_upper_threshold_pct_{edge} : 80;"]
    lines += ["    slew_derate_from_library : 1;", ""]

    # conditions and supplies
    lines += [f"    nom_process : 1;", f"    nom_temperature : {temp};", f"    nom_voltage : {vdd};",
              f'    operating_conditions ("{name}") {{',
              "        process : 1;", f"        temperature : {temp};", f"        voltage : {vdd};",
              "    }",
              f'    default_operating_conditions : "{name}";']
    for supply, level in (("VPWR", vdd), ("VGND", "0"), ("VPB", vdd), ("VNB", "0")):
        lines.append(f'    voltage_map ("{supply}", {level});')
    lines.append("")

    # templates, one per grid size; each table states its own indices
    for shape in sorted(shapes):
        rows, columns = map(int, shape.split("x"))
        for kind, prefix in (("lu_table_template", "delay"), ("power_lut_template", "energy")):
            lines += [f'    {kind} ("{prefix}_{shape}") {{',
                      '        variable_1 : "input_net_transition";',
                      '        variable_2 : "total_output_net_capacitance";',
                      '        index_1 ("' + ", ".join(str(k + 1) for k in range(rows)) + '");',
                      '        index_2 ("' + ", ".join(str(k + 1) for k in range(columns)) + '");',
                      "    }"]
    return lines


def _cell(char):
    cell = char.cell
    lines = ["", f'    cell ("{cell.name}") {{', f"        area : {number(char.area_um2)};"]
    mean = sum(power for _, power in char.leakage) / len(char.leakage)
    lines.append(f"        cell_leakage_power : {number(mean * POWER)};")
    for when, power in char.leakage:
        lines += ["        leakage_power () {"]
        if when:
            lines.append(f'            when : "{when}";')
        lines += [f"            value : {number(power * POWER)};", "        }"]

    # supplies, as the kit's cells give them
    for supply in cell.supplies:
        kind = SUPPLY_TYPES[supply]
        lines += [f'        pg_pin ("{supply}") {{', f'            pg_type : "{kind}";']
        if supply in BIAS:
            lines.append(f'            related_bias_pin : "{BIAS[supply]}";')
        else:
            lines.append('            physical_connection : "device_layer";')
        lines += [f'            voltage_name : "{supply}";', "        }"]

    # inputs
    for name in cell.inputs:
        rise, fall = char.pins[name]
        slews = [arc.slews[-1] for arc in char.arcs if arc.related == name]
        lines += [f'        pin ("{name}") {{',
                  '            direction : "input";',
                  f"            capacitance : {number((rise + fall) / 2 * CAPACITANCE)};",
                  f"            rise_capacitance : {number(rise * CAPACITANCE)};",
                  f"            fall_capacitance : {number(fall * CAPACITANCE)};"]
        if slews:
            lines.append(f"            max_transition : {number(max(slews) * TIME)};")
        lines += ['            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";', "        }"]

    # outputs, their arcs and energies
    for name in cell.outputs:
        text, tree = cell.functions[name]
        arcs = [arc for arc in char.arcs if arc.pin == name]
        lines += [f'        pin ("{name}") {{',
                  '            direction : "output";',
                  f'            function : "({cell_format.spell(tree, "liberty")})";']
        if arcs:
            lines.append(f"            max_capacitance : {number(min(arc.loads[-1] for arc in arcs) * CAPACITANCE)};")
        lines += ['            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
        for arc in arcs:
            shape = _shape(arc)
            lines += ["            timing () {",
                      f'                related_pin : "{arc.related}";',
                      f'                timing_sense : "{arc.sense}";',
                      '                timing_type : "combinational";']
            if arc.when:
                side = cell_format.parse_expression(arc.when)
                lines += [f'                when : "{arc.when}";', f'                sdf_cond : "{cell_format.spell(side, "verilog")}";']
            for key, kind in (("cell_rise_s", "cell_rise"), ("rise_transition_s", "rise_transition"),
                              ("cell_fall_s", "cell_fall"), ("fall_transition_s", "fall_transition")):
                lines += _lookup(16, kind, f"delay_{shape}", arc, arc.tables[key], TIME)
            lines += ["            }",
                      "            internal_power () {",
                      f'                related_pin : "{arc.related}";']
            if arc.when:
                lines.append(f'                when : "{arc.when}";')
            for key, kind in (("rise_energy_j", "rise_power"), ("fall_energy_j", "fall_power")):
                lines += _lookup(16, kind, f"energy_{shape}", arc, arc.tables[key], ENERGY)
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines


def write(corner_name: str, chars: list, generated: str) -> str:
    """Library text of one corner; generated is the first line's comment."""
    if not chars:
        raise CharError("no characterisation files given")
    seen = {}
    for char in chars:
        if char.corner["name"] != corner_name:
            raise CharError(f"{char.path}: corner.name is {char.corner['name']}, and the library is for {corner_name}")
        if char.corner != chars[0].corner:
            raise CharError(f"{char.path}: corner {char.corner} differs from {chars[0].path}'s {chars[0].corner}")
        if char.cell.name in seen:
            raise CharError(f"{char.path}: cell {char.cell.name} is also in {seen[char.cell.name]}")
        seen[char.cell.name] = char.path
    shapes = {_shape(arc) for char in chars for arc in char.arcs}
    lines = _header(chars[0].corner, shapes, generated, [(char.path, " ".join(char.generator.replace("*/", "* /").split())) for char in chars])
    for char in sorted(chars, key=lambda char: char.cell.name):
        lines += _cell(char)
    lines += ["}", ""]
    return "\n".join(lines)


# Liberty reader

class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)   # simple attributes: name -> text
    complex: dict = field(default_factory=dict)      # complex attributes: name -> list of argument lists
    groups: list = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def all(self, kind: str) -> list:
        return [group for group in self.groups if group.kind == kind]

    def first(self, kind: str, name: str | None = None):
        return next((group for group in self.groups if group.kind == kind and (name is None or group.name == name)), None)


LEXEME = re.compile(r'\s+|\\[ \t]*\n|/\*.*?\*/|//[^\n]*|"((?:[^"\\]|\\.)*)"|([{}():;,])|([^\s{}():;,"]+)', re.S)


def _lex(text, source):
    tokens, at = [], 0
    while at < len(text):
        match = LEXEME.match(text, at)
        if not match:
            line = text.count("\n", 0, at) + 1
            raise LibertyError(f"{source}:{line}: cannot read '{text[at:at + 20]}'")
        line = text.count("\n", 0, at) + 1
        if match[1] is not None:
            tokens.append(("text", match[1].replace("\\\n", ""), line))
        elif match[2]:
            tokens.append((match[2], match[2], line))
        elif match[3]:
            tokens.append(("word", match[3], line))
        at = match.end()
    return tokens


def parse(text: str, source: str = "liberty") -> Group:
    """The library group of a Liberty text."""
    tokens, position = _lex(text, source), 0

    def fail(message):
        line = tokens[min(position, len(tokens) - 1)][2] if tokens else 1
        raise LibertyError(f"{source}:{line}: {message}")

    def expect(kind):
        nonlocal position
        if position >= len(tokens) or tokens[position][0] != kind:
            fail(f"expected '{kind}'")
        position += 1
        return tokens[position - 1][1]

    def peek():
        return tokens[position][0] if position < len(tokens) else None

    def body(group):
        nonlocal position
        while peek() != "}":
            if peek() is None:
                fail(f"group {group.kind} has no closing brace")
            name = expect("word")
            if peek() == ":":
                position += 1
                if peek() not in ("word", "text"):
                    fail(f"attribute {name} has no value")
                group.attributes[name] = tokens[position][1]
                position += 1
                if peek() == ";":
                    position += 1
            elif peek() == "(":
                position += 1
                args = []
                while peek() != ")":
                    if peek() not in ("word", "text"):
                        fail(f"cannot read the arguments of {name}")
                    args.append(tokens[position][1])
                    position += 1
                    if peek() == ",":
                        position += 1
                position += 1
                if peek() == "{":
                    position += 1
                    child = Group(name, args)
                    body(child)
                    expect("}")
                    group.groups.append(child)
                else:
                    group.complex.setdefault(name, []).append(args)
                    if peek() == ";":
                        position += 1
            else:
                fail(f"cannot read the statement {name}")

    top = Group("", [])
    while peek() is not None:
        name = expect("word")
        expect("(")
        args = []
        while peek() in ("word", "text"):
            args.append(tokens[position][1])
            position += 1
            if peek() == ",":
                position += 1
        expect(")")
        expect("{")
        group = Group(name, args)
        body(group)
        expect("}")
        top.groups.append(group)
    library = top.first("library")
    if library is None or len(top.groups) != 1:
        raise LibertyError(f"{source}: expected exactly one library group")
    return library


def read(path: str | Path) -> Group:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such file") from None
    except OSError as error:
        raise LibertyError(f"{path}: {error}") from None
    return parse(text, str(path))


def floats(text: str, where: str) -> list:
    try:
        found = [float(word) for word in re.split(r"[\s,]+", text.strip()) if word]
    except ValueError:
        raise LibertyError(f"{where}: not a list of numbers: '{text}'") from None
    if not found or not all(math.isfinite(value) for value in found):
        raise LibertyError(f"{where}: not a list of finite numbers: '{text}'")
    return found


def lookup(group: Group, where: str) -> tuple:
    """(index_1, index_2, values as rows) of a table group, in the library's units."""
    try:
        [[first]], [[second]], [texts] = (group.complex[key] for key in ("index_1", "index_2", "values"))
    except (KeyError, ValueError):
        raise LibertyError(f"{where}: needs one index_1, one index_2 and one values") from None
    rows = [floats(row, f"{where} values") for row in texts]
    first, second = floats(first, f"{where} index_1"), floats(second, f"{where} index_2")
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyError(f"{where}: values are not {len(first)} rows of {len(second)}")
    return first, second, rows


def time_scale(library: Group) -> float:
    """Seconds per the library's time unit."""
    match = re.fullmatch(r"1(|0|00)(ps|ns|us)", library.attributes.get("time_unit", "1ns").strip())
    if not match:
        raise LibertyError(f"library {library.name}: cannot read time_unit '{library.attributes.get('time_unit')}'")
    return int("1" + match[1]) * {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}[match[2]]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    found = cell_format.cells_option(argv, "python -m mustick.views.liberty [--cells DIR] CORNER OUT.lib CHAR.json...", 3)
    if found is None:
        return 2
    cells, words = found
    corner, output, sources = words[0], Path(words[1]), words[2:]
    try:
        chars = [load(source, cells) for source in sources]
        tomls = " ".join(dict.fromkeys(str(char.cell.path) for char in chars))
        generated = (f"Generated by `python -m mustick.views.liberty {' '.join(argv)}` "
                     f"from {' '.join(sources)} and {tomls}; do not edit.")
        text = write(corner, chars, generated)
    except (CharError, cell_format.CellError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
