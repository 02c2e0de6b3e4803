"""Logic check of the test macro's structural Verilog against its description.

The netlist is read as written, each cell evaluated from its cell.toml, and every ring's stage
outputs are given as free levels, which cuts the loops. For every code of sel, with en, chain_in
and read_en at both levels, every ring stage's enable pins must run only the selected ring while
en is high, and only the selected chain or bank sees chain_in, whatever read_en is. With read_en
high out follows the selected structure alone and its first readout gate alone passes. With
read_en low every first readout gate is held and out stays low.
"""

from __future__ import annotations

import itertools
import re
from operator import itemgetter
import sys
from dataclasses import dataclass
from pathlib import Path

from mustick import cell as cell_format
from mustick.macro.block import SEL_BITS, TOP, BlockError, Instance, Macro, build, read_cells, ring_style

SHOWN = 20                        # failures printed before the verdict

NAME = r"[A-Za-z_][A-Za-z0-9_]*"
MODULE = re.compile(rf"module\s+({NAME})\s*\(([^()]*)\)\s*;")
DECLARATION = re.compile(rf"(input|output|wire)\s+(?:\[(\d+):(\d+)\]\s+)?({NAME}(?:\s*,\s*{NAME})*)\s*;")
INSTANCE = re.compile(rf"({NAME})\s+({NAME})\s*\((.*)\)\s*;")
CONNECTION = re.compile(rf"\s*\.({NAME})\s*\(\s*({NAME}(?:\[\d+\])?)\s*\)\s*")


class LogicError(ValueError):
    pass


@dataclass
class Netlist:
    path: Path
    module: str
    ports: list                   # (name, width, direction) in header order
    instances: dict               # name -> Instance


def read_verilog(path: str | Path, ports: dict) -> Netlist:
    """The one module of a netlist of the cells in ports, one declaration or instance a line."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LogicError(f"{path}: no such file") from None
    except OSError as error:
        raise LogicError(f"{path}: {error}") from None
    module, header, ended = None, [], False
    widths, directions, instances = {}, {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        line = line.split("//", 1)[0].strip()
        if not line:
            continue
        if ended:
            raise LogicError(f"{where}: text after endmodule")
        if module is None:
            match = MODULE.fullmatch(line)
            if not match:
                raise LogicError(f"{where}: expected the module line, found '{line}'")
            module, header = match[1], [word.strip() for word in match[2].split(",")]
            continue
        if line == "endmodule":
            ended = True
            continue
        if match := DECLARATION.fullmatch(line):
            kind, high, low = match[1], match[2], match[3]
            if high is not None and int(low) != 0:
                raise LogicError(f"{where}: only [N:0] buses are read")
            for name in (word.strip() for word in match[4].split(",")):
                if name in widths:
                    raise LogicError(f"{where}: {name} is declared twice")
                widths[name] = int(high) + 1 if high is not None else 1
                if kind != "wire":
                    directions[name] = kind
            continue
        match = INSTANCE.fullmatch(line)
        if not match:
            raise LogicError(f"{where}: cannot read '{line}'")
        cell, name, body = match[1], match[2], match[3]
        if cell not in ports:
            raise LogicError(f"{where}: unknown cell {cell}")
        if name in instances:
            raise LogicError(f"{where}: instance {name} is given twice")
        pins = {}
        for part in body.split(","):
            connection = CONNECTION.fullmatch(part)
            if not connection:
                raise LogicError(f"{where}: cannot read the connection '{part.strip()}' of {name}")
            pin, net = connection[1], connection[2]
            inputs, outputs, _ = ports[cell]
            if pin not in inputs + outputs:
                raise LogicError(f"{where}: {cell} has no pin {pin}")
            if pin in pins:
                raise LogicError(f"{where}: pin {pin} of {name} is connected twice")
            _declared(net, widths, where)
            pins[pin] = net
        if missing := [pin for pin in ports[cell][0] + ports[cell][1] if pin not in pins]:
            raise LogicError(f"{where}: {name} leaves pin {', '.join(missing)} of {cell} unconnected")
        instances[name] = Instance(name, cell, pins)
    if module is None or not ended:
        raise LogicError(f"{path}: no {'module' if module is None else 'endmodule'}")
    if sorted(header) != sorted(directions):
        raise LogicError(f"{path}: the module's ports ({', '.join(header)}) are not those declared input or output")
    return Netlist(path, module, [(name, widths[name], directions[name]) for name in header], instances)


def _declared(net: str, widths: dict, where: str) -> None:
    name, _, bit = net.partition("[")
    if name not in widths:
        raise LogicError(f"{where}: net {name} is not declared")
    if bit and int(bit.rstrip("]")) >= widths[name]:
        raise LogicError(f"{where}: {net} is outside {name}[{widths[name] - 1}:0]")
    if not bit and widths[name] > 1:
        raise LogicError(f"{where}: bus {name} is connected whole")


# structure against the description

def _structure_faults(netlist: Netlist, macro: Macro, ports: dict) -> tuple[list, bool]:
    """Differences from the description's instances and nets, and whether the levels can still be
    evaluated: a missing decoder or mux gate that nothing reads leaves them so."""
    faults = []
    if netlist.module != TOP:
        faults.append(f"the module is {netlist.module}, not {TOP}")
    expected = [(name, width, "input") for name, width in macro.inputs] + [(name, width, "output") for name, width in macro.outputs]
    if sorted(netlist.ports) != sorted(expected):
        return faults + [f"ports {netlist.ports} are not {expected}"], False
    described = {one.name: one for one in macro.instances}
    faults += [f"{name}: missing" for name in described if name not in netlist.instances]
    faults += [f"{name}: not in the description" for name in netlist.instances if name not in described]
    faults += [f"{name}: {netlist.instances[name].cell}, not {one.cell}" for name, one in described.items()
               if name in netlist.instances and netlist.instances[name].cell != one.cell]
    structures = [one for structure in macro.structures for one in structure.instances]
    if any(one.name not in netlist.instances or netlist.instances[one.name].cell != one.cell for one in structures):
        return faults, False

    drivers = {}
    for one in netlist.instances.values():
        drivers.setdefault(one.pins[ports[one.cell][1][0]], []).append(one.name)
    inputs = set(_inputs(macro))
    banks = {structure.output for structure in macro.structures if structure.kind == "bank"}
    for net, driving in drivers.items():
        if net in inputs:
            faults.append(f"input {net} is driven by {', '.join(driving)}")
        elif len(driving) > 1 and net not in banks:
            faults.append(f"{net} has {len(driving)} drivers: {', '.join(driving)}")
    usable = True
    for one in netlist.instances.values():
        for pin in ports[one.cell][0]:
            if one.pins[pin] not in drivers and one.pins[pin] not in inputs:
                faults.append(f"{one.name}.{pin}: {one.pins[pin]} has no driver")
                usable = False
    read = [name for name, _ in macro.outputs] + [structure.output for structure in macro.structures if structure.kind != "ring"]
    for net in read:
        if net not in drivers:
            faults.append(f"{net} has no driver")
            usable = False
    for ring in _rings(macro):
        for (stage, pin), (before, _) in zip(ring.loop, ring.loop[-1:] + ring.loop[:-1]):
            output = ports[stage.cell][1][0]
            found = netlist.instances[stage.name]
            if found.pins[output] != stage.pins[output]:
                faults.append(f"{stage.name}.{output}: on {found.pins[output]}, not the ring's {stage.pins[output]}")
                usable = False
            if found.pins[pin] != before.pins[ports[before.cell][1][0]]:
                faults.append(f"{stage.name}.{pin}: on {found.pins[pin]}, not the output of {before.name}")
    return faults, usable


def _inputs(macro: Macro) -> list:
    return [f"{name}[{bit}]" if width > 1 else name for name, width in macro.inputs for bit in range(width)]


def _rings(macro: Macro) -> list:
    return [structure for structure in macro.structures if structure.kind == "ring"]


# evaluation

def _order(netlist: Netlist, ports: dict, known: set, cut: set) -> tuple[list, list]:
    """The instances but those in cut, each after the drivers of its inputs, and those left over."""
    known, pending, order = set(known), [one for name, one in netlist.instances.items() if name not in cut], []
    while pending:
        waiting = []
        for one in pending:
            inputs, outputs, _ = ports[one.cell]
            if all(one.pins[pin] in known for pin in inputs):
                order.append(one)
                known.add(one.pins[outputs[0]])
            else:
                waiting.append(one)
        if len(waiting) == len(pending):
            return order, waiting
        pending = waiting
    return order, []


def _tables(ports: dict) -> dict:
    tables = {}
    for cell, (inputs, _, tree) in ports.items():
        tables[cell] = {levels: cell_format.evaluate(tree, dict(zip(inputs, levels)))
                        for levels in itertools.product((0, 1), repeat=len(inputs))}
    return tables


def _ring_patterns(macro: Macro, ports: dict) -> list:
    """Free levels of the ring nets: all alike, alternating along each ring, and each bit of the
    ring's index, each both ways, so that any two rings' outputs differ in some pattern."""
    rings = [[stage.pins[ports[stage.cell][1][0]] for stage, _ in ring.loop] for ring in _rings(macro)]
    patterns = []
    for flip in (0, 1):
        patterns.append({net: flip for nets in rings for net in nets})
        patterns.append({net: (k + flip) % 2 for nets in rings for k, net in enumerate(nets)})
        for bit in range(max(1, (len(rings) - 1).bit_length())):
            patterns.append({net: (index >> bit & 1) ^ flip for index, nets in enumerate(rings) for net in nets})
    return patterns


def _expected(netlist: Netlist, macro: Macro, ports: dict, styles: dict, code: int, en: int, chain_in: int) -> list:
    """(instance, pin, level) that the code, en and chain_in call for, bar out."""
    wanted = []
    for structure in macro.structures:
        selected = structure.code == code
        if structure.kind == "ring":
            for stage, loop_pin in structure.loop:
                found = netlist.instances[stage.name]
                for pin in ports[found.cell][0]:
                    if pin != loop_pin:
                        level = styles[found.cell][1]
                        wanted.append((found, pin, level if selected and en else 1 - level))
        elif structure.kind == "chain":
            first = netlist.instances[structure.instances[0].name]
            wanted.append((first, ports[first.cell][0][0], chain_in if selected else 0))
            for stage in structure.instances:
                found = netlist.instances[stage.name]
                wanted += [(found, pin, styles[found.cell][1]) for pin in ports[found.cell][0][1:] if selected]
        else:
            for copy in structure.instances:
                found = netlist.instances[copy.name]
                wanted += [(found, pin, chain_in if selected else 0) for pin in ports[found.cell][0]]
    return wanted


def _leaves(netlist: Netlist, macro: Macro, ports: dict) -> list:
    """(structure, first readout gate, its pin on the structure's output) of each structure."""
    found = []
    for structure in macro.structures:
        leaf = netlist.instances.get(f"mux_{structure.name}")
        if leaf is None:
            continue
        pins = [pin for pin in ports[leaf.cell][0] if leaf.pins[pin] == structure.output]
        found.append((structure, leaf, pins[0] if pins else None))
    return found


def _passes(leaf: Instance, pin: str, levels: dict, ports: dict, tables: dict) -> bool:
    """Whether the gate's output follows pin with its other inputs at their levels."""
    inputs = ports[leaf.cell][0]
    outputs = {tables[leaf.cell][tuple(level if name == pin else levels[leaf.pins[name]] for name in inputs)]
               for level in (0, 1)}
    return len(outputs) == 2


def check(netlist: Netlist, macro: Macro, ports: dict) -> list:
    """Failures of the netlist, each naming the code, en, chain_in, read_en, instance and pin."""
    faults, usable = _structure_faults(netlist, macro, ports)
    if not usable:
        return faults
    patterns = _ring_patterns(macro, ports)
    stages = {stage.name for ring in _rings(macro) for stage, _ in ring.loop}
    order, left = _order(netlist, ports, set(_inputs(macro)) | set(patterns[0]), stages)
    if left:
        return faults + [f"{', '.join(one.name for one in left)}: in a loop outside the rings"]
    tables = _tables(ports)
    leaves = _leaves(netlist, macro, ports)
    faults += [f"{leaf.name}: no input on {structure.output}" for structure, leaf, pin in leaves if pin is None]
    leaves = [one for one in leaves if one[2] is not None]
    steps = []
    for one in order:
        inputs, outputs, _ = ports[one.cell]
        table = tables[one.cell] if len(inputs) > 1 else {levels[0]: level for levels, level in tables[one.cell].items()}
        steps.append((itemgetter(*(one.pins[pin] for pin in inputs)), table, one.pins[outputs[0]], one.name, outputs[0]))
    styles = {}
    for structure in macro.structures:
        for one in structure.instances:
            found = netlist.instances[one.name].cell
            if found not in styles:
                styles[found] = ring_style(found, ports)
    failures = {}
    for code, en, chain_in, read_en in itertools.product(range(2 ** SEL_BITS), (0, 1), (0, 1), (0, 1)):
        given = {f"sel[{bit}]": code >> bit & 1 for bit in range(SEL_BITS)} | {"en": en, "chain_in": chain_in, "read_en": read_en}
        when = f"code {code} en {en} chain_in {chain_in} read_en {read_en}"
        chosen = [structure.output for structure in macro.structures if structure.code == code and read_en]
        wanted = _expected(netlist, macro, ports, styles, code, en, chain_in)
        for pattern in patterns:
            levels = given | pattern
            for read, table, net, name, pin in steps:
                level = table[read(levels)]
                if levels.setdefault(net, level) != level:
                    failures.setdefault((when, name, pin), f"{when}: {name}.{pin} fights another driver of {net}")
            out = levels[chosen[0]] if chosen else 0
            if levels["out"] != out:
                failures.setdefault((when, "out"), f"{when}: out is {levels['out']}, not {out}" + (f" ({chosen[0]})" if chosen else ""))
            for one, pin, level in wanted:
                if levels[one.pins[pin]] != level:
                    failures.setdefault((when, one.name, pin),
                                        f"{when}: {one.name}.{pin} ({one.pins[pin]}) is {levels[one.pins[pin]]}, not {level}")
            for structure, leaf, pin in leaves:
                opened = structure.code == code and read_en == 1
                if _passes(leaf, pin, levels, ports, tables) != opened:
                    failures.setdefault((when, leaf.name), f"{when}: {leaf.name} {'holds' if opened else 'passes'} {structure.output}")
    return faults + list(failures.values())


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    found = cell_format.cells_option(argv, "python -m mustick.macro.logic [--cells DIR] VERILOG CELL...", 2)
    if found is None:
        return 2
    cells_dir, (verilog, *cells) = found
    try:
        macro = build(cells, cells_dir)
        ports = read_cells(cells, cells_dir)
        failures = check(read_verilog(verilog, ports), macro, ports)
    except (BlockError, LogicError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for failure in failures[:SHOWN]:
        print(failure)
    if len(failures) > SHOWN:
        print(f"... and {len(failures) - SHOWN} more")
    if failures:
        print(f"logic: {verilog}: {len(failures)} failures")
        return 1
    print(f"logic: {verilog}: decoder, enables, chain inputs, read gates and mux right for all {2 ** SEL_BITS} codes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
