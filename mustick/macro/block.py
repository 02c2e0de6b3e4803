"""Test macro: the one description of mustick_macro's structures, decoder and mux.

Every cell gets a ring oscillator and a delay chain, and every pseudo-NMOS cell a static-current
bank. A decoder on sel picks one structure. It gates that ring's enable, passes chain_in to that
chain or bank alone, and opens that structure's first readout gate while read_en is high. A
NAND/NOR mux tree of the static CMOS cells and a tapered driver carry its output to out.
mustick/macro/views.py writes the Verilog, the SPICE subcircuit and the flow's placement plan from
it, and mustick/macro/rings.py the benches' rings.
"""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from mustick import cell as cell_format

TOP = "mustick_macro"
SEL_BITS = 6
LEAST_RING_STAGES = 11            # inverting stages of a ring, the enable stage included
CHAIN_STAGES = 16
BANK_CELLS = 16

INV = "mustick_cm_inv_1"
NAND = "mustick_cm_nand2_1"
NOR = "mustick_cm_nor2_1"
INV4 = "mustick_cm_inv_4"
INV16 = "mustick_cm_inv_16"
TAPER = (INV, INV4, INV16)
RING_STAGES = {INV: 35, INV4: 41, INV16: 45}   # cell -> stages, where the readout needs more
RING_ROWS = {INV16: 2}            # cell -> rows of its ring, where one row would set the die's width
READOUT = (INV, NAND, NOR, INV4, INV16)
# An inverter ring's cm_nand2_1 enable stage pulls up slowly, and a large input after it answers
# with a slow fall, so both skew the duty of every ring node the same way and the readout's NAND2
# and NOR2 levels narrow the short phase further. The enable stage of a drive-4 or drive-16 ring
# therefore drives a cm_inv_1, and the larger cells follow in the taper's order.
PRE_DRIVERS = {INV4: (INV,), INV16: (INV, INV4)}


class BlockError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict                    # signal pin -> net


@dataclass
class Structure:
    name: str                     # ring_pn_inv
    kind: str                     # ring, chain or bank
    cell: str
    code: int
    instances: list = field(default_factory=list)    # in placement order
    output: str = ""              # the net that the readout takes
    loop: list = field(default_factory=list)         # rings: (instance, driven pin), the first fed by the last
    fold: int = 0                 # rings in two rows: instances of the lower row, the rest left to right above
    stopped: dict = field(default_factory=dict)      # rings: net -> level with the enable low


@dataclass
class Macro:
    cells: list                   # library cells with structures, in code order
    structures: list
    logic: list                   # decoder, gating and mux instances
    inputs: list                  # ports: (name, width)
    outputs: list

    @property
    def instances(self) -> list:
        return [one for structure in self.structures for one in structure.instances] + self.logic

    def loads(self, net: str, ports: dict) -> list:
        """(cell, pin) of every input pin on the net."""
        return [(one.cell, pin) for one in self.instances for pin, on in one.pins.items()
                if on == net and pin in ports[one.cell][0]]


# cells

def ring_stages(cell: str) -> int:
    stages = RING_STAGES.get(cell, LEAST_RING_STAGES)
    if stages < LEAST_RING_STAGES or stages % 2 == 0:
        raise BlockError(f"{cell}: a ring of {stages} stages; it takes an odd number, at least {LEAST_RING_STAGES}")
    return stages


def ring_row_count(cell: str) -> int:
    rows = RING_ROWS.get(cell, 1)
    if rows not in (1, 2):
        raise BlockError(f"{cell}: a ring in {rows} rows; it takes one or two")
    return rows


def short(cell: str) -> str:
    """The cell's name in its structures' names: pn_inv for mustick_pn_inv_1, cm_inv_4 for mustick_cm_inv_4."""
    match = re.fullmatch(r"mustick_(\w+?)_(\d+)", cell)
    if not match:
        raise BlockError(f"{cell} is not a mustick cell name")
    return match[1] if match[2] == "1" else f"{match[1]}_{match[2]}"


def read_cells(names: list, cells_dir: str | Path) -> dict:
    """name -> (inputs, outputs, function tree of the one output)."""
    found = {}
    for name in dict.fromkeys([*names, *READOUT]):
        try:
            parsed = cell_format.find(name, cells_dir)
        except cell_format.CellError as error:
            raise BlockError(str(error)) from None
        if len(parsed.outputs) != 1:
            raise BlockError(f"{name} has {len(parsed.outputs)} outputs; a structure takes cells of one")
        found[name] = (parsed.inputs, parsed.outputs, parsed.functions[parsed.outputs[0]][1])
    return found


def ring_style(name: str, ports: dict) -> tuple:
    """("inverter", None) for a one-input inverter; ("spare", level) for a two-input cell that
    inverts A while B is at level and holds Y still while B is at the other level."""
    inputs, _, tree = ports[name]

    def value(a, b=None):
        return cell_format.evaluate(tree, {inputs[0]: a} | ({inputs[1]: b} if b is not None else {}))

    if len(inputs) == 1 and value(0) == 1 and value(1) == 0:
        return "inverter", None
    if len(inputs) == 2:
        for level in (1, 0):
            inverts = value(0, level) == 1 and value(1, level) == 0
            holds = value(0, 1 - level) == value(1, 1 - level)
            if inverts and holds:
                return "spare", level
    raise BlockError(f"{name}: no ring of this macro suits its function")


# decoder

class Decoder:
    """Select lines made on demand: sel_C is high and selb_C low while sel holds code C."""

    def __init__(self, logic: list):
        self.logic, self.made = logic, set()

    def add(self, name: str, cell: str, pins: dict) -> str:
        if name not in self.made:
            self.made.add(name)
            self.logic.append(Instance(f"dec_{name}", cell, pins | {"Y": name}))
        return name

    def literal(self, bit: int, level: int) -> str:
        if level:
            return f"sel[{bit}]"
        return self.add(f"selb{bit}", INV, {"A": f"sel[{bit}]"})

    def predecode(self, group: int, value: int) -> str:
        low, high = 2 * group, 2 * group + 1
        return self.add(f"pre{group}b_{value}", NAND, {"A": self.literal(low, value & 1),
                                                       "B": self.literal(high, value >> 1 & 1)})

    def predecode_high(self, group: int, value: int) -> str:
        """Active high from a NOR2 of the opposite literals, one gate like its active-low pair."""
        low, high = 2 * group, 2 * group + 1
        return self.add(f"pre{group}_{value}", NOR, {"A": self.literal(low, 1 - (value & 1)),
                                                     "B": self.literal(high, 1 - (value >> 1 & 1))})

    def select_low(self, code: int) -> str:
        both = self.add(f"pre_{code & 3}_{code >> 2 & 3}", NOR,
                        {"A": self.predecode(0, code & 3), "B": self.predecode(1, code >> 2 & 3)})
        return self.add(f"selb_{code}", NAND, {"A": both, "B": self.predecode_high(2, code >> 4 & 3)})

    def select_high(self, code: int) -> str:
        return self.add(f"sel_{code}", INV, {"A": self.select_low(code)})

    def read(self, code: int) -> str:
        return self.add(f"read_{code}", NOR, {"A": self.inverse("read_en"), "B": self.select_low(code)})

    def inverse(self, port: str) -> str:
        return self.add(f"{port}_b", INV, {"A": port})


# structures

def _ring(name: str, cell: str, code: int, ports: dict, decoder: Decoder) -> Structure:
    style, level = ring_style(cell, ports)
    ring = Structure(f"ring_{name}", "ring", cell, code)
    count = ring_stages(cell)
    nets = [f"{ring.name}_n{k:02d}" for k in range(count)]
    if style == "spare" and level == 0:
        enable = decoder.add(f"enb_{code}", NAND, {"A": "en", "B": decoder.select_high(code)})
    else:
        enable = decoder.add(f"en_{code}", NOR, {"A": decoder.inverse("en"), "B": decoder.select_low(code)})
    stages = []
    drivers = PRE_DRIVERS.get(cell, ()) if style == "inverter" else ()
    for k in range(count):
        source = nets[k - 1]
        if style == "inverter" and k == 0:
            stage = Instance(f"{ring.name}_s00", NAND, {"A": source, "B": enable, "Y": nets[0]})
        elif 0 < k <= len(drivers):
            stage = Instance(f"{ring.name}_s{k:02d}", drivers[k - 1], {"A": source, "Y": nets[k]})
        elif style == "inverter":
            stage = Instance(f"{ring.name}_s{k:02d}", cell, {"A": source, "Y": nets[k]})
        else:
            stage = Instance(f"{ring.name}_s{k:02d}", cell, {"A": source, "B": enable, "Y": nets[k]})
        stages.append(stage)
    ring.loop = [(stage, "A") for stage in stages]

    # Folded order from the tap's stage: each stage lies next to or one cell from the next. The
    # enable stage and its pre-drivers follow the tap's stage in a run, so that the enable stage's
    # slow rise drives the shortest wire; the stage before the tap's then lies past that run. A ring
    # in two rows runs out along the lower row and back along the upper one instead.
    if ring_row_count(cell) == 2:
        ring.fold = (count + 1) // 2
        lower = [count - 1, *range(ring.fold - 1)]
        order = lower + list(range(count - 2, ring.fold - 2, -1))
    else:
        rest = range(len(drivers) + 1, count - 1)
        folded = [index for pair in zip(reversed(rest), rest) for index in pair]
        order = [count - 1, *range(len(drivers) + 1), *folded]
    ring.instances = [stages[index] for index in dict.fromkeys(order)]
    ring.output = nets[-1]

    # The enable's stage drives its output to a level that does not depend on the loop, and
    # every later stage inverts it.
    held = 1 if style == "inverter" or level == 1 else 0
    for net in nets:
        ring.stopped[net] = held
        held = 1 - held if style == "inverter" else held
    return ring


def _chain(name: str, cell: str, code: int, ports: dict, decoder: Decoder, drive: str) -> Structure:
    style, level = ring_style(cell, ports)
    chain = Structure(f"chain_{name}", "chain", cell, code)
    source = drive
    for k in range(CHAIN_STAGES):
        net = f"{chain.name}_n{k:02d}"
        pins = {"A": source, "Y": net}
        if style == "spare":
            pins["B"] = decoder.select_high(code) if level == 1 else decoder.select_low(code)
        chain.instances.append(Instance(f"{chain.name}_s{k:02d}", cell, pins))
        source = net
    chain.output = source
    return chain


def _bank(name: str, cell: str, code: int, ports: dict, drive: str) -> Structure:
    """Copies of the cell with every input on the drive, so that each copy's output is low while it is high."""
    bank = Structure(f"bank_{name}", "bank", cell, code)
    bank.output = f"{bank.name}_y"
    inputs = {pin: drive for pin in ports[cell][0]}
    bank.instances = [Instance(f"{bank.name}_s{k:02d}", cell, inputs | {"Y": bank.output}) for k in range(BANK_CELLS)]
    return bank


def _chain_input(code: int, decoder: Decoder) -> str:
    return decoder.add(f"cin_{code}", NOR, {"A": decoder.inverse("chain_in"), "B": decoder.select_low(code)})


def _mux(structures: list, decoder: Decoder, logic: list) -> None:
    """Leaves NAND each output with its read line, so every net of the tree is active low after
    each pair of levels (NAND2 then NOR2, an OR of up to four). Nets that a pair need not merge
    wait for the next, and banks and chains merge first, so the rings take the shortest path. The
    tree's last net is active low, and the taper's three inverters turn it onto out."""
    order = {"bank": 0, "chain": 1, "ring": 2}
    level = []
    for structure in sorted(structures, key=lambda one: order[one.kind]):
        leaf = f"mux_{structure.name}"
        logic.append(Instance(leaf, NAND, {"A": structure.output, "B": decoder.read(structure.code), "Y": leaf}))
        level.append(leaf)

    depth, counts = 0, {}

    def gate(cell: str, pins: dict, at: int) -> str:
        net = f"mux_l{at}_{counts.get(at, 0)}"
        counts[at] = counts.get(at, 0) + 1
        logic.append(Instance(net, cell, pins | {"Y": net}))
        return net

    while len(level) > 1:
        pairs = 1
        while 4 ** pairs < len(level):
            pairs += 1
        excess = len(level) - 4 ** (pairs - 1)
        merged = []
        while excess > 0:
            size = min(4, excess + 1)
            group, level = level[:size], level[size:]
            high = gate(NAND, {"A": group[0], "B": group[1]}, depth + 1)
            if size == 2:
                merged.append(gate(INV, {"A": high}, depth + 2))
            else:
                other = gate(NAND, {"A": group[2], "B": group[3]}, depth + 1) if size == 4 else gate(INV, {"A": group[2]}, depth + 1)
                merged.append(gate(NOR, {"A": high, "B": other}, depth + 2))
            excess -= size - 1
        level = merged + level
        depth += 2

    # taper onto out
    source = level[0]
    for cell, net in zip(TAPER, ("taper_1", "taper_4", "out")):
        logic.append(Instance(f"taper_{cell.rsplit('_', 1)[1]}", cell, {"A": source, "Y": net}))
        source = net


def build(cells: list, cells_dir: str | Path = "cells") -> Macro:
    if not cells:
        raise BlockError("no cells given")
    if codes(cells) > 2 ** SEL_BITS:
        raise BlockError(f"{codes(cells)} structures do not fit the {2 ** SEL_BITS} codes of sel")
    ports = read_cells(cells, cells_dir)
    logic: list = []
    decoder = Decoder(logic)
    structures, code = [], 0
    for cell in cells:
        name = short(cell)
        structures.append(_ring(name, cell, code, ports, decoder))
        structures.append(_chain(name, cell, code + 1, ports, decoder, _chain_input(code + 1, decoder)))
        code += 2
        if name.startswith("pn_"):
            structures.append(_bank(name, cell, code, ports, _chain_input(code, decoder)))
            code += 1
    _mux(structures, decoder, logic)
    inputs = [("sel", SEL_BITS), ("en", 1), ("read_en", 1), ("chain_in", 1)]
    macro = Macro(list(cells), structures, logic, inputs, [("out", 1)])
    _check(macro, ports)
    return macro


def codes(cells: list) -> int:
    """Structures of the cells: a ring and a chain each, and a bank for a pseudo-NMOS cell."""
    return sum(3 if short(cell).startswith("pn_") else 2 for cell in cells)


def conducting_loads(ring: Structure) -> int:
    """Loads that conduct in the stopped ring: the pseudo-NMOS stages whose output is low."""
    return sum(short(stage.cell).startswith("pn_") and ring.stopped[stage.pins["Y"]] == 0 for stage, _ in ring.loop)


def static_levels(macro: Macro, ports: dict, given: dict) -> dict:
    """net -> 0 or 1 wherever the given nets fix it. An output is known once its function takes one
    value over every level of its unknown inputs, so a stopped ring's loop is found from its enable."""
    levels, changed = dict(given), True
    while changed:
        changed = False
        for one in macro.instances:
            inputs, outputs, tree = ports[one.cell]
            if one.pins[outputs[0]] in levels:
                continue
            known = {pin: levels[one.pins[pin]] for pin in inputs if one.pins[pin] in levels}
            free = [pin for pin in inputs if pin not in known]
            values = {cell_format.evaluate(tree, known | dict(zip(free, choice)))
                      for choice in itertools.product((0, 1), repeat=len(free))}
            if len(values) == 1:
                levels[one.pins[outputs[0]]] = values.pop()
                changed = True
    return levels


def _check(macro: Macro, ports: dict) -> None:
    """Every pin is on a net, every net has one driver or is an input port, and every driven
    net but out has a load."""
    drivers, loads = {}, {}
    names = [one.name for one in macro.instances]
    if len(set(names)) != len(names):
        raise BlockError("two instances share a name")
    for one in macro.instances:
        inputs, outputs, _ = ports[one.cell]
        if set(one.pins) != set(inputs) | set(outputs):
            raise BlockError(f"{one.name}: pins {sorted(one.pins)} are not those of {one.cell}")
        for pin, net in one.pins.items():
            (drivers if pin in outputs else loads).setdefault(net, []).append(one.name)
    port_nets = {f"sel[{bit}]" for bit in range(SEL_BITS)} | {"en", "read_en", "chain_in"}
    for net, driving in drivers.items():
        if len(driving) > 1 and not net.startswith("bank_"):
            raise BlockError(f"net {net} has {len(driving)} drivers")
        if net in port_nets:
            raise BlockError(f"input port {net} is driven inside")
    if undriven := sorted(set(loads) - set(drivers) - port_nets):
        raise BlockError(f"nets with no driver: {', '.join(undriven)}")
    if unread := sorted(set(drivers) - set(loads) - {"out"}):
        raise BlockError(f"nets with no load: {', '.join(unread)}")
