"""A cell's cell.toml: its ports in the kit's order, output functions and timing arcs.

Functions and side states use Liberty's operators (! & | ^, with * and + accepted for & and |)
and are parsed into small trees, so that the Liberty and Verilog writers each print them in
their own syntax and each arc's sense can be compared with the function it describes.
"""

from __future__ import annotations

import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]
SENSES = ("positive_unate", "negative_unate", "non_unate")
KEYS = {"name", "description", "inputs", "outputs", "supplies", "functions", "arc"}
OPTIONAL_KEYS = {"drive"}
ARC_KEYS = {"related", "pin", "sense", "when"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*|[01])|([!&*|+^()]))")


class CellError(ValueError):
    pass


# expressions

def parse_expression(text: str) -> tuple:
    """Tree of ("name", N), ("const", 0|1), ("not", x), ("and"|"or"|"xor", a, b)."""
    tokens, at = [], 0
    while at < len(text.rstrip()):
        match = TOKEN.match(text, at)
        if not match:
            raise ValueError(f"cannot read '{text[at:].strip()}' in '{text}'")
        tokens.append(match[1] or match[2])
        at = match.end()
    if not tokens:
        raise ValueError("empty expression")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def binary(operators, kind, inner):
        def rule():
            left = inner()
            while peek() in operators:
                take()
                left = (kind, left, inner())
            return left
        return rule

    def unary():
        token = peek()
        if token is None:
            raise ValueError(f"'{text}' ends too early")
        take()
        if token == "!":
            return ("not", unary())
        if token == "(":
            inside = either()
            if peek() != ")":
                raise ValueError(f"'{text}' has an unclosed parenthesis")
            take()
            return inside
        if token in ("0", "1"):
            return ("const", int(token))
        if NAME.fullmatch(token):
            return ("name", token)
        raise ValueError(f"unexpected '{token}' in '{text}'")

    exclusive = binary(("^",), "xor", unary)
    both = binary(("&", "*"), "and", exclusive)
    either = binary(("|", "+"), "or", both)
    tree = either()
    if position != len(tokens):
        raise ValueError(f"unexpected '{tokens[position]}' in '{text}' (write & between names)")
    return tree


def names(tree: tuple) -> set[str]:
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(part) for part in tree[1:]))


def evaluate(tree: tuple, levels: dict[str, int]) -> int:
    kind = tree[0]
    if kind == "name":
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    a, b = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]


SPELLING = {"liberty": {"not": "!", "and": "&", "or": "|", "xor": "^"},
            "verilog": {"not": "~", "and": "&", "or": "|", "xor": "^"}}


def spell(tree: tuple, language: str, top: bool = True) -> str:
    """The expression, fully parenthesised, since Liberty and Verilog rank ^ and & differently."""
    marks = SPELLING[language]
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "const":
        return str(tree[1]) if language == "liberty" else f"1'b{tree[1]}"
    if kind == "not":
        return marks["not"] + spell(tree[1], language, top=False)
    text = f"{spell(tree[1], language, False)} {marks[kind]} {spell(tree[2], language, False)}"
    return text if top else f"({text})"


# cell.toml

@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str
    when: str
    when_tree: tuple | None

    @property
    def key(self) -> tuple:
        return (self.related, self.pin, self.sense, self.when)

    def describe(self) -> str:
        return f"{self.related} to {self.pin} ({self.sense}" + (f", when {self.when})" if self.when else ")")


@dataclass(frozen=True)
class Cell:
    path: Path
    name: str
    description: str
    inputs: list
    outputs: list
    supplies: list
    functions: dict      # output -> (text, tree)
    arcs: list
    drive: float = 1.0   # times mustick_cm_inv_1's, for the load index

    @property
    def ports(self) -> list:
        return self.inputs + self.supplies + self.outputs


def _names(path, data, key):
    value = data.get(key)
    if not isinstance(value, list) or not all(isinstance(item, str) and NAME.fullmatch(item) for item in value):
        raise CellError(f"{path}: {key} must be a list of port names")
    if len(set(value)) != len(value):
        raise CellError(f"{path}: {key} names a port twice")
    return value


def _sense_fault(cell_inputs, function, arc):
    """Why the arc's sense does not fit the function, or None."""
    seen = set()
    others = [name for name in cell_inputs if name != arc.related]
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, values))
        if arc.when_tree is not None and not evaluate(arc.when_tree, levels):
            continue
        low = evaluate(function, levels | {arc.related: 0})
        high = evaluate(function, levels | {arc.related: 1})
        if low != high:
            seen.add("positive_unate" if high else "negative_unate")
    if not seen:
        return f"{arc.related} never moves {arc.pin}" + (f" when {arc.when}" if arc.when else "")
    found = seen.pop() if len(seen) == 1 else "non_unate"
    return None if found == arc.sense else f"the function makes it {found}"


def read(path: str | Path) -> Cell:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CellError(f"{path}: no such file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"{path}: {error}") from None

    # keys
    if unknown := sorted(set(data) - KEYS - OPTIONAL_KEYS):
        raise CellError(f"{path}: unknown key {', '.join(unknown)}")
    if missing := sorted(KEYS - set(data)):
        raise CellError(f"{path}: missing key {', '.join(missing)}")
    name, description = data["name"], data["description"]
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise CellError(f"{path}: name must be a cell name")
    if path.parent.name != name:
        raise CellError(f"{path}: name is {name}, but the folder is {path.parent.name}")
    if not isinstance(description, str) or not description.strip():
        raise CellError(f"{path}: description must be a sentence")
    drive = data.get("drive", 1)
    if isinstance(drive, bool) or not isinstance(drive, (int, float)) or not math.isfinite(drive) or drive <= 0:
        raise CellError(f"{path}: drive must be a positive number, not {drive!r}")

    # ports in the kit's order
    inputs, outputs, supplies = (_names(path, data, key) for key in ("inputs", "outputs", "supplies"))
    if supplies != SUPPLIES:
        raise CellError(f"{path}: supplies are {' '.join(supplies)}; the kit's order is {' '.join(SUPPLIES)}")
    if not outputs:
        raise CellError(f"{path}: outputs is empty")
    if shared := (set(inputs) & set(outputs)) | ((set(inputs) | set(outputs)) & set(SUPPLIES)):
        raise CellError(f"{path}: {', '.join(sorted(shared))} named twice among inputs, outputs and supplies")

    # functions
    functions = data["functions"]
    if not isinstance(functions, dict):
        raise CellError(f"{path}: functions must be a table of output = expression")
    if extra := sorted(set(functions) - set(outputs)):
        raise CellError(f"{path}: functions names {', '.join(extra)}, which is not an output")
    parsed = {}
    for output in outputs:
        text = functions.get(output)
        if not isinstance(text, str):
            raise CellError(f"{path}: functions has no expression for output {output}")
        try:
            tree = parse_expression(text)
        except ValueError as error:
            raise CellError(f"{path}: function of {output}: {error}") from None
        if strangers := sorted(names(tree) - set(inputs)):
            raise CellError(f"{path}: function of {output} uses {', '.join(strangers)}, which is not an input")
        parsed[output] = (text, tree)

    # arcs
    if not isinstance(data["arc"], list):
        raise CellError(f"{path}: arc must be an array of tables ([[arc]])")
    arcs = []
    for number, entry in enumerate(data["arc"], 1):
        where = f"{path}: arc {number}"
        if not isinstance(entry, dict):
            raise CellError(f"{where}: must be a table")
        if unknown := sorted(set(entry) - ARC_KEYS):
            raise CellError(f"{where}: unknown key {', '.join(unknown)}")
        if missing := sorted(ARC_KEYS - set(entry)):
            raise CellError(f"{where}: missing key {', '.join(missing)}")
        if not all(isinstance(entry[key], str) for key in ARC_KEYS):
            raise CellError(f"{where}: related, pin, sense and when must be strings")
        if entry["related"] not in inputs:
            raise CellError(f"{where}: related {entry['related']!r} is not an input")
        if entry["pin"] not in outputs:
            raise CellError(f"{where}: pin {entry['pin']!r} is not an output")
        if entry["sense"] not in SENSES:
            raise CellError(f"{where}: sense {entry['sense']!r} is not one of {', '.join(SENSES)}")
        when_tree = None
        if entry["when"].strip():
            try:
                when_tree = parse_expression(entry["when"])
            except ValueError as error:
                raise CellError(f"{where}: when: {error}") from None
            if strangers := sorted(names(when_tree) - (set(inputs) - {entry["related"]})):
                raise CellError(f"{where}: when uses {', '.join(strangers)}, which is not another input")
        when = spell(when_tree, "liberty") if when_tree else ""
        arc = Arc(entry["related"], entry["pin"], entry["sense"], when, when_tree)
        if fault := _sense_fault(inputs, parsed[arc.pin][1], arc):
            raise CellError(f"{where}: {arc.describe()}: {fault}")
        if any((other.related, other.pin, other.when) == (arc.related, arc.pin, arc.when) for other in arcs):
            raise CellError(f"{where}: {arc.describe()} is given twice")
        arcs.append(arc)
    for output, (_, tree) in parsed.items():
        for related in sorted(names(tree)):
            if not any(arc.related == related and arc.pin == output for arc in arcs):
                raise CellError(f"{path}: no arc from {related} to {output}, which its function uses")

    return Cell(path, name, description, inputs, outputs, supplies, parsed, arcs, float(drive))


def find(name: str, cells: str | Path = "cells") -> Cell:
    """The cell.toml of a cell, under the cells folder."""
    return read(Path(cells) / name / "cell.toml")


def cells_option(argv: list, usage: str, least: int) -> tuple[str, list] | None:
    """The folder of an optional leading `--cells DIR` and the other words, or None after
    printing the usage when fewer than least words remain."""
    words, cells = list(argv), "cells"
    if len(words) >= 2 and words[0] == "--cells":
        cells, words = words[1], words[2:]
    if len(words) < least:
        print(f"usage: {usage}", file=sys.stderr)
        return None
    return cells, words

