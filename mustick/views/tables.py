"""Liberty tables read back for look-ups: pin capacitance, and each arc's delay and slew tables at a
stage's side state, in SI units."""

from __future__ import annotations

import bisect
import math
from dataclasses import dataclass
from pathlib import Path

from mustick import cell as cell_format
from mustick.views import liberty

TABLES = {True: ("cell_rise", "rise_transition"), False: ("cell_fall", "fall_transition")}
TABLE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    where: str
    slews: list                   # index_1, s
    loads: list                   # index_2, F
    values: list                  # rows follow slews, s

    def at(self, slew: float, load: float, strict: bool = True) -> float:
        """Bilinear interpolation. Outside the indices a strict look-up fails, and any other extrapolates
        from the nearest segment, which only the passes before convergence use."""
        k, a = self._segment(self.slews, slew, strict, "input slew", 1e9, "ns")
        j, b = self._segment(self.loads, load, strict, "load", 1e15, "fF")
        rows = self.values
        return ((1 - a) * (1 - b) * rows[k][j] + a * (1 - b) * rows[k + 1][j]
                + (1 - a) * b * rows[k][j + 1] + a * b * rows[k + 1][j + 1])

    def _segment(self, index, value, strict, what, scale, unit):
        if not index[0] <= value <= index[-1]:
            if strict:
                raise TableError(f"{self.where}: {what} {value * scale:.6g} {unit} lies outside the table's "
                              f"{index[0] * scale:.6g} to {index[-1] * scale:.6g} {unit}")
            k = 0 if value < index[0] else len(index) - 2
        else:
            k = min(bisect.bisect_right(index, value) - 1, len(index) - 2)
        return k, (value - index[k]) / (index[k + 1] - index[k])


@dataclass(frozen=True)
class Arc:
    sense: str                    # negative_unate or positive_unate
    delay: dict                   # output rising -> Table
    slew: dict                    # output rising -> Table


class Library:
    def __init__(self, path: str | Path):
        self.path = Path(path)
        try:
            group = liberty.read(self.path)
            self.time = liberty.time_scale(group)
        except liberty.LibertyError as error:
            raise TableError(str(error)) from None
        self.capacitance = self._capacitance_unit(group)
        self.voltage = self._number(group.attributes.get("nom_voltage"), f"{self.path}: nom_voltage")
        self.templates = {one.name: one for one in group.all("lu_table_template")}
        self.cells = {}
        for one in group.all("cell"):
            if one.name in self.cells:
                raise TableError(f"{self.path}: cell {one.name} is given twice")
            self.cells[one.name] = one

    def _capacitance_unit(self, group) -> float:
        given = group.complex.get("capacitive_load_unit")
        if not given or len(given) != 1 or len(given[0]) != 2 or given[0][1].lower() not in CAPACITANCE_UNITS:
            raise TableError(f"{self.path}: cannot read capacitive_load_unit {given}")
        return self._number(given[0][0], f"{self.path}: capacitive_load_unit") * CAPACITANCE_UNITS[given[0][1].lower()]

    @staticmethod
    def _number(text, where: str) -> float:
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise TableError(f"{where}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{where}: '{text}' is not finite")
        return value

    def cell(self, name: str):
        if name not in self.cells:
            raise TableError(f"{self.path}: no cell {name}")
        return self.cells[name]

    def pin(self, cell: str, name: str, direction: str):
        found = self.cell(cell).first("pin", name)
        if found is None:
            raise TableError(f"{self.path}: {cell} has no pin {name}")
        if found.attributes.get("direction") != direction:
            raise TableError(f"{self.path}: {cell} pin {name} is not an {direction}")
        return found

    def pin_capacitance(self, cell: str, name: str, rising: bool) -> float:
        """The input's capacitance for one edge, or its one capacitance where the edges have none of their own."""
        pin = self.pin(cell, name, "input")
        key = "rise_capacitance" if rising else "fall_capacitance"
        key = key if key in pin.attributes else "capacitance"
        if key not in pin.attributes:
            raise TableError(f"{self.path}: {cell} pin {name} has no capacitance")
        value = self._number(pin.attributes[key], f"{self.path}: {cell} pin {name} {key}")
        if value < 0:
            raise TableError(f"{self.path}: {cell} pin {name} {key} is negative")
        return value * self.capacitance

    def arc(self, cell: str, output: str, related: str, levels: dict) -> Arc:
        """The timing group of output from related whose when the other inputs' levels satisfy."""
        where = f"{self.path}: {cell} {related} to {output}"
        groups = [one for one in self.pin(cell, output, "output").all("timing") if one.attributes.get("related_pin") == related]
        if not groups:
            raise TableError(f"{where}: no timing group")
        chosen = [one for one in groups if self._holds(one, levels, where)]
        if len(chosen) != 1:
            raise TableError(f"{where}: {len(chosen)} of its {len(groups)} timing groups hold with {levels or 'no other input'}")
        timing = chosen[0]
        if timing.attributes.get("timing_type", "combinational") != "combinational":
            raise TableError(f"{where}: timing_type {timing.attributes['timing_type']} is not combinational")
        sense = timing.attributes.get("timing_sense")
        if sense not in ("negative_unate", "positive_unate"):
            raise TableError(f"{where}: timing_sense {sense} gives no edge direction")
        tables = {kind: self._table(timing, kind, where) for pair in TABLES.values() for kind in pair}
        return Arc(sense, {rising: tables[TABLES[rising][0]] for rising in TABLES},
                   {rising: tables[TABLES[rising][1]] for rising in TABLES})

    def _holds(self, timing, levels: dict, where: str) -> bool:
        if "when" not in timing.attributes:
            return True
        try:
            tree = cell_format.parse_expression(timing.attributes["when"])
        except ValueError as error:
            raise TableError(f"{where}: when: {error}") from None
        if unknown := sorted(cell_format.names(tree) - set(levels)):
            raise TableError(f"{where}: when '{timing.attributes['when']}' names {', '.join(unknown)}, which the stage does not hold")
        return cell_format.evaluate(tree, levels) == 1

    def _table(self, timing, kind: str, where: str) -> Table:
        where = f"{where} {kind}"
        found = timing.all(kind)
        if len(found) != 1:
            raise TableError(f"{where}: {len(found)} tables")
        template = self.templates.get(found[0].name)
        if template is None:
            raise TableError(f"{where}: no lu_table_template {found[0].name}")
        variables = tuple(template.attributes.get(f"variable_{k}") for k in (1, 2))
        if variables != TABLE_VARIABLES:
            raise TableError(f"{where}: template {found[0].name} has variables {variables}, not {TABLE_VARIABLES}")
        try:
            slews, loads, rows = liberty.lookup(found[0], where)
        except liberty.LibertyError as error:
            raise TableError(str(error)) from None
        for name, index in (("index_1", slews), ("index_2", loads)):
            if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
                raise TableError(f"{where}: {name} does not rise strictly over at least two points")
        return Table(where, [value * self.time for value in slews], [value * self.capacitance for value in loads],
                     [[value * self.time for value in row] for row in rows])
