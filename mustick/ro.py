"""ro bench: each pseudo-NMOS cell's ring oscillator against the period that its Liberty tables predict.

The deck holds every ring exactly as the test macro builds it, with a wire load on each ring node
and the readout's first gate on the tap, and stores all ring nodes over one fixed window. The post
script takes the period from the tap's rising mid-supply crossings and predicts it from the
corner's tables, handing each stage's output slew to the next stage until the slews repeat round
the loop. The run command simulates the same deck outside signoff, once with the stated wire load
and once with each ring net's capacitance from the routed block's SPEF.
"""

from __future__ import annotations

import argparse
import bisect
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from mustick import block, liberty
from mustick import cell as cell_format
from mustick.netlist import NetlistError, spice_number
from mustick.ring import RingError, crossings, read_wave
from mustick.spice import SpiceError, header, run_deck, run_pool

LIBRARY = "views/lib/mustick__{corner}.lib"
SLOW_CORNER = "ss_n40C_0v40"
LIMITS = Path("signoff/mustick.limits.toml")
NETLISTS = Path("build/extracted")

WIRE = 1e-15                      # stated wire load on every ring node
WIRE_PARAMETER = "cwire"
WINDOW_PERIODS = 8                # the slow corner's predicted periods in the window
STEPS_PER_PERIOD = 100            # largest time step, as a share of that period
# ngspice's default trtol of 7 let the tt steps grow to 0.3 us, as long as a whole edge, and the
# tt periods scattered by 14%. At 0.5 the steps follow the edges at both corners, and a 20-period
# tt run came within 0.2% of one with a 5 ns step.
TRUNCATION_TOLERANCE = 0.5
STEP_COUNT = 400000               # time points; ring_pn_inv took 198,140 at tt and 1,290 at ss
ENABLE_RISE = 10e-9
# The first rising tap crossing ends the edge that the enable's step launched, and the second
# the first whole period of a ring started from its stopped levels, so both are dropped.
START_CROSSINGS = 2
NO_RING_ERROR = 100.0

SLEW_TOLERANCE = 1e-9             # relative change of both slews between passes
MOST_PASSES = 500
VDD_TOLERANCE = 1e-6              # V, between SIGNOFF_VDD and the library's nom_voltage

TABLES = {True: ("cell_rise", "rise_transition"), False: ("cell_fall", "fall_transition")}
TABLE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}
SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


class RoError(ValueError):
    pass


# Liberty tables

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
                raise RoError(f"{self.where}: {what} {value * scale:.6g} {unit} lies outside the table's "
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
            raise RoError(str(error)) from None
        self.capacitance = self._capacitance_unit(group)
        self.voltage = self._number(group.attributes.get("nom_voltage"), f"{self.path}: nom_voltage")
        self.templates = {one.name: one for one in group.all("lu_table_template")}
        self.cells = {}
        for one in group.all("cell"):
            if one.name in self.cells:
                raise RoError(f"{self.path}: cell {one.name} is given twice")
            self.cells[one.name] = one

    def _capacitance_unit(self, group) -> float:
        given = group.complex.get("capacitive_load_unit")
        if not given or len(given) != 1 or len(given[0]) != 2 or given[0][1].lower() not in CAPACITANCE_UNITS:
            raise RoError(f"{self.path}: cannot read capacitive_load_unit {given}")
        return self._number(given[0][0], f"{self.path}: capacitive_load_unit") * CAPACITANCE_UNITS[given[0][1].lower()]

    @staticmethod
    def _number(text, where: str) -> float:
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise RoError(f"{where}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise RoError(f"{where}: '{text}' is not finite")
        return value

    def cell(self, name: str):
        if name not in self.cells:
            raise RoError(f"{self.path}: no cell {name}")
        return self.cells[name]

    def pin(self, cell: str, name: str, direction: str):
        found = self.cell(cell).first("pin", name)
        if found is None:
            raise RoError(f"{self.path}: {cell} has no pin {name}")
        if found.attributes.get("direction") != direction:
            raise RoError(f"{self.path}: {cell} pin {name} is not an {direction}")
        return found

    def pin_capacitance(self, cell: str, name: str, rising: bool) -> float:
        """The input's capacitance for one edge, or its one capacitance where the edges have none of their own."""
        pin = self.pin(cell, name, "input")
        key = "rise_capacitance" if rising else "fall_capacitance"
        key = key if key in pin.attributes else "capacitance"
        if key not in pin.attributes:
            raise RoError(f"{self.path}: {cell} pin {name} has no capacitance")
        value = self._number(pin.attributes[key], f"{self.path}: {cell} pin {name} {key}")
        if value < 0:
            raise RoError(f"{self.path}: {cell} pin {name} {key} is negative")
        return value * self.capacitance

    def arc(self, cell: str, output: str, related: str, levels: dict) -> Arc:
        """The timing group of output from related whose when the other inputs' levels satisfy."""
        where = f"{self.path}: {cell} {related} to {output}"
        groups = [one for one in self.pin(cell, output, "output").all("timing") if one.attributes.get("related_pin") == related]
        if not groups:
            raise RoError(f"{where}: no timing group")
        chosen = [one for one in groups if self._holds(one, levels, where)]
        if len(chosen) != 1:
            raise RoError(f"{where}: {len(chosen)} of its {len(groups)} timing groups hold with {levels or 'no other input'}")
        timing = chosen[0]
        if timing.attributes.get("timing_type", "combinational") != "combinational":
            raise RoError(f"{where}: timing_type {timing.attributes['timing_type']} is not combinational")
        sense = timing.attributes.get("timing_sense")
        if sense not in ("negative_unate", "positive_unate"):
            raise RoError(f"{where}: timing_sense {sense} gives no edge direction")
        tables = {kind: self._table(timing, kind, where) for pair in TABLES.values() for kind in pair}
        return Arc(sense, {rising: tables[TABLES[rising][0]] for rising in TABLES},
                   {rising: tables[TABLES[rising][1]] for rising in TABLES})

    def _holds(self, timing, levels: dict, where: str) -> bool:
        if "when" not in timing.attributes:
            return True
        try:
            tree = cell_format.parse_expression(timing.attributes["when"])
        except ValueError as error:
            raise RoError(f"{where}: when: {error}") from None
        if unknown := sorted(cell_format.names(tree) - set(levels)):
            raise RoError(f"{where}: when '{timing.attributes['when']}' names {', '.join(unknown)}, which the stage does not hold")
        return cell_format.evaluate(tree, levels) == 1

    def _table(self, timing, kind: str, where: str) -> Table:
        where = f"{where} {kind}"
        found = timing.all(kind)
        if len(found) != 1:
            raise RoError(f"{where}: {len(found)} tables")
        template = self.templates.get(found[0].name)
        if template is None:
            raise RoError(f"{where}: no lu_table_template {found[0].name}")
        variables = tuple(template.attributes.get(f"variable_{k}") for k in (1, 2))
        if variables != TABLE_VARIABLES:
            raise RoError(f"{where}: template {found[0].name} has variables {variables}, not {TABLE_VARIABLES}")
        try:
            slews, loads, rows = liberty.lookup(found[0], where)
        except liberty.LibertyError as error:
            raise RoError(str(error)) from None
        for name, index in (("index_1", slews), ("index_2", loads)):
            if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
                raise RoError(f"{where}: {name} does not rise strictly over at least two points")
        return Table(where, [value * self.time for value in slews], [value * self.capacitance for value in loads],
                     [[value * self.time for value in row] for row in rows])


# rings of the macro

@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    pin: str                      # the input that the loop drives
    output: str
    net: str                      # the output's net, the next stage's input
    levels: dict                  # other inputs -> level while the ring runs
    loads: tuple                  # (cell, pin) of every input on the net


@dataclass(frozen=True)
class Ring:
    name: str
    cell: str
    stages: tuple                 # in signal order, the first fed by the last
    tap: str
    stopped: dict                 # net -> level with the enable low
    enable: str                   # deck node: en rises, enb falls
    lines: tuple                  # deck lines of its instances and the readout gate

    @property
    def short(self) -> str:
        return block.short(self.cell)

    @property
    def nets(self) -> list:
        return [stage.net for stage in self.stages]


def _instance_line(one: block.Instance, ports: dict, nodes: dict) -> str:
    inputs, outputs, _ = ports[one.cell]
    words = [nodes.get(one.pins[pin], one.pins[pin]) for pin in inputs] + ["0", "0", "vpwr", "vpwr"]
    words += [nodes.get(one.pins[pin], one.pins[pin]) for pin in outputs]
    return f"x{one.name} {' '.join(words)} {one.cell}"


def macro_ring(macro: block.Macro, structure: block.Structure, ports: dict) -> Ring:
    style, level = block.ring_style(structure.cell, ports)
    running = 1 if style == "inverter" else level
    nets = {one.pins[ports[one.cell][1][0]] for one, _ in structure.loop}
    readout = next((one for one in macro.logic if one.name == f"mux_{structure.name}"), None)
    if readout is None or readout.cell != block.NAND or readout.pins.get("A") != structure.output:
        raise RoError(f"{structure.name}: the readout's first gate is not a {block.NAND} with A on {structure.output}")

    # the enable and the select line come from sources in the deck
    enables = {net for one, _ in structure.loop for pin, net in one.pins.items() if net not in nets}
    if len(enables) != 1:
        raise RoError(f"{structure.name}: its stages take {len(enables)} nets from outside the loop, not one enable")
    enable = "en" if running else "enb"
    nodes = {enables.pop(): enable, readout.pins["B"]: "vpwr"}

    stages = []
    for one, pin in structure.loop:
        inputs, outputs, _ = ports[one.cell]
        net = one.pins[outputs[0]]
        on_net = sorted((other.cell, name) for other in [*structure.instances, readout]
                        for name, at in other.pins.items() if at == net and name in ports[other.cell][0])
        if on_net != sorted(macro.loads(net, ports)):
            raise RoError(f"{structure.name}: the macro puts {sorted(macro.loads(net, ports))} on {net}, and the deck {on_net}")
        levels = {name: running for name in inputs if name != pin}
        stages.append(Stage(one.name, one.cell, pin, outputs[0], net, levels, tuple(on_net)))
    lines = [_instance_line(one, ports, nodes) for one, _ in structure.loop] + [_instance_line(readout, ports, nodes)]
    return Ring(structure.name, structure.cell, tuple(stages), structure.output, dict(structure.stopped), enable, tuple(lines))


def rings(cells: list, cells_dir: str | Path = "cells") -> list:
    """The rings of the pseudo-NMOS cells among cells, as the macro builds them."""
    try:
        macro = block.build(list(dict.fromkeys(cells)), cells_dir)
        ports = block.read_cells(list(dict.fromkeys(cells)), cells_dir)
        found = [macro_ring(macro, one, ports) for one in macro.structures
                 if one.kind == "ring" and block.short(one.cell).startswith("pn_")]
    except block.BlockError as error:
        raise RoError(str(error)) from None
    if not found:
        raise RoError(f"none of {', '.join(cells)} is a pseudo-NMOS cell")
    return found


# prediction

@dataclass(frozen=True)
class Step:
    instance: str
    rising: bool                  # input edge
    slew: float                   # input slew, s
    load: float                   # F
    delay: float                  # s
    output_slew: float            # s


@dataclass(frozen=True)
class Prediction:
    period: float
    steps: tuple                  # both passes, the rising input edge's first


def predict(library: Library, stages, wire: dict) -> Prediction:
    """Period of the odd ring: the delays of two passes of an edge round the loop, at the slews that repeat."""
    if not stages:
        raise RoError("a ring needs stages")
    arcs = [library.arc(stage.cell, stage.output, stage.pin, stage.levels) for stage in stages]
    loads = []
    for stage in stages:
        if stage.net not in wire:
            raise RoError(f"{stage.instance}: no wire load on {stage.net}")
        loads.append({rising: wire[stage.net] + sum(library.pin_capacitance(cell, pin, rising) for cell, pin in stage.loads)
                      for rising in (True, False)})

    def round_trip(rising: bool, slew: float, strict: bool):
        steps, total = [], 0.0
        for stage, arc, load in zip(stages, arcs, loads):
            out = rising if arc.sense == "positive_unate" else not rising
            delay = arc.delay[out].at(slew, load[out], strict)
            output_slew = arc.slew[out].at(slew, load[out], strict)
            if not output_slew > 0:
                raise RoError(f"{stage.instance}: output slew {output_slew * 1e9:.6g} ns is not above zero")
            steps.append(Step(stage.instance, rising, slew, load[out], delay, output_slew))
            total += delay
            rising, slew = out, output_slew
        return rising, slew, total, steps

    first = arcs[0].slew[True].slews
    slews = {True: math.sqrt(first[0] * first[-1]), False: math.sqrt(first[0] * first[-1])}
    for _ in range(MOST_PASSES):
        before = dict(slews)
        for rising in (True, False):
            back, slew, _, _ = round_trip(rising, slews[rising], strict=False)
            if back == rising:
                raise RoError(f"the loop from {stages[0].instance} does not invert, so it cannot oscillate")
            slews[back] = slew
        if all(abs(slews[edge] - before[edge]) <= SLEW_TOLERANCE * before[edge] for edge in slews):
            break
    else:
        raise RoError(f"the slews round the loop from {stages[0].instance} did not repeat in {MOST_PASSES} passes")

    _, _, up, rising_steps = round_trip(True, slews[True], strict=True)
    _, _, down, falling_steps = round_trip(False, slews[False], strict=True)
    return Prediction(up + down, tuple(rising_steps + falling_steps))


# deck

def wave_names(ring: Ring) -> tuple:
    return ("time", *(f"v({net})" for net in ring.nets))


def window(library: Library, found: list, wire: dict) -> tuple[float, float]:
    """Stop time and largest step, from the slowest ring's predicted period, rounded up to two figures."""
    slowest = max(predict(library, ring.stages, wire).period for ring in found)
    stop = WINDOW_PERIODS * slowest
    scale = 10 ** math.floor(math.log10(stop) - 1)
    stop = math.ceil(stop / scale) * scale
    return stop, float(f"{stop / (WINDOW_PERIODS * STEPS_PER_PERIOD):.2g}")


def deck_body(found: list, wire: float | dict, stop: float, step: float, prefix: str = "") -> list:
    """Sources, rings, wire loads, measures and the transient. A number for wire is the one
    parameter on every node, and a mapping gives each net its own capacitance."""
    lines = [f".param {WIRE_PARAMETER}={wire:g}"] if not isinstance(wire, dict) else []
    lines += ["", "VPWR vpwr 0 {vdd}"]
    if any(ring.enable == "en" for ring in found):
        lines.append(f"VEN en 0 pwl(0 0 {ENABLE_RISE:g} {{vdd}})")
    if any(ring.enable == "enb" for ring in found):
        lines.append(f"VENB enb 0 pwl(0 {{vdd}} {ENABLE_RISE:g} 0)")
    for ring in found:
        stages = {}
        for stage in ring.stages:
            stages[stage.cell] = stages.get(stage.cell, 0) + 1
        lines += ["", f"* {ring.name}: " + ", ".join(f"{count} {cell}" for cell, count in stages.items())
                  + f"; the readout's first gate on {ring.tap}", *ring.lines]
        for net in ring.nets:
            load = f"{{{WIRE_PARAMETER}}}" if not isinstance(wire, dict) else f"{wire[net]:.6g}"
            lines.append(f"cw_{net} {net} 0 {load}")
    lines += ["", f"* one tap period after the {START_CROSSINGS} start-up crossings; a stopped ring has none"]
    for ring in found:
        first, second = START_CROSSINGS + 1, START_CROSSINGS + 2
        lines.append(f".meas tran {ring.short}_ro_meas_period_s trig v({ring.tap}) val={{vdd/2}} rise={first} "
                     f"targ v({ring.tap}) val={{vdd/2}} rise={second}")
    lines += ["", f".option trtol={TRUNCATION_TOLERANCE:g}", ".control", f"stop after {STEP_COUNT}", f"tran {step:g} {stop:g} 0 {step:g}",
              "set wr_singlescale", "set wr_vecnames"]
    for ring in found:
        lines.append(f"wrdata {prefix}{ring.name}.txt {' '.join(wave_names(ring)[1:])}")
    return lines + [".endc"]


def deck_text(cells: list, library: Library, generated: str, cells_dir: str | Path = "cells") -> str:
    found = rings(cells, cells_dir)
    wire = {net: WIRE for ring in found for net in ring.nets}
    stop, step = window(library, found, wire)
    lines = [f"* {generated}",
             "* Each pseudo-NMOS cell's ring as the test macro builds it, with the stated wire load on every",
             "* ring node. en is low at the operating point, so each ring starts from its stopped levels.",
             f"* The window is {WINDOW_PERIODS} periods that {library.path.name} predicts for the slowest ring.",
             *deck_body(found, WIRE, stop, step), ".end"]
    return "\n".join(lines) + "\n"


# the deck as it ran

def _parameters(lines: list) -> dict:
    found = {}
    for line in lines:
        if line.startswith(".param "):
            found |= dict(re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param "):]))
    return found


def _value(text: str, parameters: dict, where: str) -> float:
    match = re.fullmatch(r"\{(\w+)\}", text)
    if match:
        if match[1] not in parameters:
            raise RoError(f"{where}: no .param {match[1]}")
        text = parameters[match[1]]
    try:
        return spice_number(text)
    except NetlistError:
        raise RoError(f"{where}: '{text}' is not a number") from None


def read_deck(path: Path, cells_dir: str | Path = "cells") -> tuple[list, dict, float]:
    """The rings that a deck holds, checked against the macro's, each ring net's wire load and the window's end."""
    try:
        text = path.read_text()
    except OSError as error:
        raise RoError(f"{path}: {error}") from None
    lines = [" ".join(line.split()).lower() for line in text.splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]

    # rings and their cells, from the stage instances
    cells_of: dict = {}
    for line in lines:
        if match := re.match(r"x(ring_\w+?)_s\d+ ", line):
            cells_of.setdefault(match[1], set()).add(line.split()[-1])
    if not cells_of:
        raise RoError(f"{path}: no ring stage instances")
    cells = []
    for name, used in cells_of.items():
        named = [cell for cell in sorted(used) if re.fullmatch(r"mustick_\w+_\d+", cell) and f"ring_{block.short(cell)}" == name]
        if len(named) != 1:
            raise RoError(f"{path}: the stages of {name} name no cell of that ring")
        cells.append(named[0])
    found = rings(cells, cells_dir)
    if sorted(ring.name for ring in found) != sorted(cells_of):
        raise RoError(f"{path}: rings {sorted(cells_of)} are not the macro's {sorted(ring.name for ring in found)}")
    present = set(lines)
    for ring in found:
        for line in ring.lines:
            if " ".join(line.split()).lower() not in present:
                raise RoError(f"{path}: {ring.name} is not the macro's ring: no line '{line}'")

    # wire loads
    parameters = _parameters(lines)
    wire: dict = {}
    nets = {net for ring in found for net in ring.nets}
    for line in lines:
        words = line.split()
        if words[0].startswith("c") and len(words) == 4 and words[2] == "0" and words[1] in nets:
            if words[1] in wire:
                raise RoError(f"{path}: {words[1]} has two wire capacitors")
            wire[words[1]] = _value(words[3], parameters, f"{path}: {words[0]}")
    if missing := sorted(nets - set(wire)):
        raise RoError(f"{path}: no wire capacitor on {', '.join(missing)}")

    # the transient's end
    stops = [line.split() for line in lines if line.startswith("tran ")]
    if len(stops) != 1 or len(stops[0]) < 3:
        raise RoError(f"{path}: needs exactly one tran line with a stop time")
    return found, wire, _value(stops[0][2], parameters, f"{path}: tran")


# figures of a run

@dataclass(frozen=True)
class Figures:
    ring: Ring
    rises: int                    # rising tap crossings after the start-up ones
    period: float | None          # None where fewer than two whole periods occurred
    predicted: float
    stopped: float                # % of VDD

    @property
    def error(self) -> float:
        if self.period is None:
            return NO_RING_ERROR
        return 100 * abs(self.predicted / self.period - 1)

    def lines(self) -> list:
        short = self.ring.short
        found = [f"{short}_ro_error_pct = {self.error:.6g}"]
        if self.period is None:
            found.append(f"{short}: {self.rises} rising crossings of {self.ring.tap} after the {START_CROSSINGS} "
                         f"start-up ones, so no period and an error of {NO_RING_ERROR:g}")
        else:
            found.append(f"{short}_ro_period_us = {self.period * 1e6:.6g}")
        found += [f"{short}_ro_predicted_us = {self.predicted * 1e6:.6g}", f"{short}_ro_stopped_pct = {self.stopped:.6g}"]
        return found


def whole_period(rises: list) -> float | None:
    """(last - first) / (count - 1) of rising crossings, or None under two whole periods."""
    if len(rises) < 3:
        return None
    return (rises[-1] - rises[0]) / (len(rises) - 1)


def measured_period(rises: list) -> float | None:
    """The period of the crossings after start-up."""
    return whole_period(rises[START_CROSSINGS:])


def figures(deck: Path, folder: Path, library: Library, vdd: float, prefix: str = "",
            cells_dir: str | Path = "cells") -> list:
    if abs(library.voltage - vdd) > VDD_TOLERANCE:
        raise RoError(f"{library.path} is for {library.voltage:g} V, and the run for {vdd:g} V")
    found, wire, stop = read_deck(deck, cells_dir)
    result = []
    for ring in found:
        prediction = predict(library, ring.stages, wire)
        try:
            time, *nodes = read_wave(folder / f"{prefix}{ring.name}.txt", wave_names(ring))
        except RingError as error:
            raise RoError(str(error)) from None
        if time[0] != 0:
            raise RoError(f"{folder / f'{prefix}{ring.name}.txt'}: starts at {time[0]:g} s, not at 0")
        if time[-1] < stop * (1 - 1e-9):
            raise RoError(f"{folder / f'{prefix}{ring.name}.txt'}: ends at {time[-1]:g} s, before the window's {stop:g} s")
        stopped = max(abs(values[0] - ring.stopped[net] * vdd) for net, values in zip(ring.nets, nodes)) / vdd * 100
        rises = crossings(time, nodes[ring.nets.index(ring.tap)], vdd / 2, rising=True)
        result.append(Figures(ring, max(0, len(rises) - START_CROSSINGS), measured_period(rises), prediction.period, stopped))
    return result


# routed loads

def read_spef(path: Path) -> dict:
    """Total capacitance of every net of a SPEF file, in F, by its name after *NAME_MAP."""
    try:
        text = path.read_text()
    except OSError as error:
        raise RoError(f"{path}: {error}") from None
    unit, names, totals, in_map = None, {}, {}, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        where = f"{path}:{number}"
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in SPEF_UNITS:
                raise RoError(f"{where}: cannot read '{line.strip()}'")
            unit = _spef_number(words[1], where) * SPEF_UNITS[words[2].upper()]
        elif words[0] == "*NAME_MAP":
            in_map = True
        elif in_map and re.fullmatch(r"\*\d+", words[0]):
            if len(words) != 2 or words[0] in names:
                raise RoError(f"{where}: cannot read the name map entry '{line.strip()}'")
            names[words[0]] = words[1]
        elif words[0].startswith("*"):
            in_map = False
            if words[0] == "*D_NET":
                if len(words) != 3:
                    raise RoError(f"{where}: cannot read '{line.strip()}'")
                if unit is None:
                    raise RoError(f"{where}: *D_NET before *C_UNIT")
                if words[1].startswith("*") and words[1] not in names:
                    raise RoError(f"{where}: {words[1]} is not in the name map")
                name = re.sub(r"\\(.)", r"\1", names.get(words[1], words[1]))
                if name in totals:
                    raise RoError(f"{where}: net {name} is given twice")
                totals[name] = _spef_number(words[2], where) * unit
    if not totals:
        raise RoError(f"{path}: no *D_NET")
    return totals


def _spef_number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise RoError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise RoError(f"{where}: '{text}' is not a capacitance")
    return value


def routed_loads(spef: dict, found: list, path: Path) -> dict:
    nets = [net for ring in found for net in ring.nets]
    if missing := [net for net in nets if net not in spef]:
        raise RoError(f"{path}: no net {', '.join(missing)}")
    return {net: spef[net] for net in nets}


# runs outside signoff

def corners(path: Path = LIMITS) -> list:
    try:
        data = tomllib.loads(path.read_text())
        return [(one["name"], one["process"], float(one["temp"]), float(one["vdd"])) for one in data["corner"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RoError(f"{path}: cannot read the corners: {error}") from None


def run_one(cells: list, corner: tuple, kind: str, wire: float | dict, cells_dir: str, netlists: str, folder: Path) -> list:
    name, process, temp, vdd = corner
    library = Library(LIBRARY.format(corner=name))
    slow = Library(LIBRARY.format(corner=SLOW_CORNER))
    found = rings(cells, cells_dir)
    loads = wire if isinstance(wire, dict) else {net: wire for ring in found for net in ring.nets}
    stop, step = window(slow, found, loads)
    used = dict.fromkeys([block.NAND, *(stage.cell for ring in found for stage in ring.stages)])
    includes = []
    for cell in used:
        path = Path(netlists) / f"{cell}.spice"
        if not path.is_file():
            raise RoError(f"{path}: no extracted netlist")
        includes.append(f".include {path.resolve()}")
    prefix = f"{name}_{kind}_"
    lines = [*header(f"ro bench at {name}, {kind} wire loads", process), f".temp {temp:g}", f".param vdd={vdd:g}",
             *includes, *deck_body(found, wire, stop, step, prefix), ".end", ""]
    deck = folder / f"ro_{name}_{kind}.sp"
    deck.write_text("\n".join(lines))
    run_deck(deck)
    return figures(deck, folder, library, vdd, prefix, cells_dir)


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


# commands

def _deck_command(args, argv) -> int:
    generated = f"Generated by `python -m mustick.ro {' '.join(argv)}`; do not edit."
    text = deck_text(args.cells, Library(args.lib), generated, args.cells_dir)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


def _post_command(args) -> int:
    try:
        corner, folder, vdd = (os.environ[f"SIGNOFF_{name}"] for name in ("CORNER", "DIR", "VDD"))
    except KeyError as error:
        raise RoError(f"{error.args[0]} is not set; the post script runs under signoff") from None
    vdd = Library._number(vdd, "SIGNOFF_VDD")
    library = Library(args.lib or LIBRARY.format(corner=corner))
    for one in figures(Path(folder) / "run.sp", Path(folder), library, vdd, cells_dir=args.cells_dir):
        print("\n".join(one.lines()))
    return 0


def _run_command(args) -> int:
    if args.jobs < 1:
        raise RoError("at least one job is needed")
    found = rings(args.cells, args.cells_dir)
    kinds, jobs = ["stated"], []
    routed = routed_loads(read_spef(args.spef), found, args.spef) if args.spef else None
    if routed:
        kinds.append("routed")
    names = []
    for corner in corners():
        names.append(corner[0])
        jobs.append((args.cells, corner, "stated", WIRE, str(args.cells_dir), str(args.netlists)))
        if routed:
            jobs.append((args.cells, corner, "routed", routed, str(args.cells_dir), str(args.netlists)))
    results = dict(zip([(job[1][0], job[2]) for job in jobs], run_pool(run_one, jobs, args.jobs, args.out)))
    text = f"Stated wire load {WIRE * 1e15:g} fF on every ring node"
    if routed:
        text += f", routed loads the total capacitance of each ring net in {args.spef}.\n\n"
    else:
        text += ". The routed loads were not run, since no --spef was given.\n\n"
    text += table(results, found, names, kinds)
    print(text, end="")
    if args.report:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(text)
    return 0


def main(argv: list | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m mustick.ro", description=__doc__.splitlines()[0])
    parser.add_argument("--cells-dir", default="cells", help="folder of the cells' cell.toml (default cells)")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help="write the signoff deck")
    deck.add_argument("out", type=Path)
    deck.add_argument("cells", nargs="+", metavar="CELL")
    deck.add_argument("--lib", default=LIBRARY.format(corner=SLOW_CORNER), help="Liberty that sizes the window")
    post = commands.add_parser("post", help="figures of a signoff run, from SIGNOFF_CORNER, SIGNOFF_DIR and SIGNOFF_VDD")
    post.add_argument("--lib", help="Liberty in place of the corner's in views/lib")
    run = commands.add_parser("run", help="the deck at both corners with the stated and the routed wire loads")
    run.add_argument("cells", nargs="+", metavar="CELL")
    run.add_argument("--out", type=Path, default=Path("build/ro"), help="run folder root")
    run.add_argument("--spef", type=Path, help="the routed block's SPEF")
    run.add_argument("--report", type=Path, help="markdown file for the table")
    run.add_argument("--netlists", type=Path, default=NETLISTS, help="folder of the extracted netlists")
    run.add_argument("--jobs", type=int, default=1, help="worker processes (default 1)")
    args = parser.parse_args(argv)
    try:
        if args.command == "deck":
            return _deck_command(args, argv)
        if args.command == "post":
            return _post_command(args)
        return _run_command(args)
    except (RoError, SpiceError) as error:
        print(f"ro {args.command} FAIL: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
