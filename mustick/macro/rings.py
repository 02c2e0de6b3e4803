"""Rings of the macro as the benches simulate them: each stage's cell, driven pin, side levels and
loads, the stopped levels, and the deck lines of the stages and the readout's first gate."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from mustick.macro.block import NAND, BlockError, Instance, Macro, Structure, build, read_cells, ring_style, short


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
        return short(self.cell)

    @property
    def nets(self) -> list:
        return [stage.net for stage in self.stages]


def _instance_line(one: Instance, ports: dict, nodes: dict) -> str:
    inputs, outputs, _ = ports[one.cell]
    words = [nodes.get(one.pins[pin], one.pins[pin]) for pin in inputs] + ["0", "0", "vpwr", "vpwr"]
    words += [nodes.get(one.pins[pin], one.pins[pin]) for pin in outputs]
    return f"x{one.name} {' '.join(words)} {one.cell}"


def macro_ring(macro: Macro, structure: Structure, ports: dict) -> Ring:
    style, level = ring_style(structure.cell, ports)
    running = 1 if style == "inverter" else level
    nets = {one.pins[ports[one.cell][1][0]] for one, _ in structure.loop}
    readout = next((one for one in macro.logic if one.name == f"mux_{structure.name}"), None)
    if readout is None or readout.cell != NAND or readout.pins.get("A") != structure.output:
        raise BlockError(f"{structure.name}: the readout's first gate is not a {NAND} with A on {structure.output}")

    # the enable and the select line come from sources in the deck
    enables = {net for one, _ in structure.loop for pin, net in one.pins.items() if net not in nets}
    if len(enables) != 1:
        raise BlockError(f"{structure.name}: its stages take {len(enables)} nets from outside the loop, not one enable")
    enable = "en" if running else "enb"
    nodes = {enables.pop(): enable, readout.pins["B"]: "vpwr"}

    stages = []
    for one, pin in structure.loop:
        inputs, outputs, _ = ports[one.cell]
        net = one.pins[outputs[0]]
        on_net = sorted((other.cell, name) for other in [*structure.instances, readout]
                        for name, at in other.pins.items() if at == net and name in ports[other.cell][0])
        if on_net != sorted(macro.loads(net, ports)):
            raise BlockError(f"{structure.name}: the macro puts {sorted(macro.loads(net, ports))} on {net}, and the deck {on_net}")
        levels = {name: running for name in inputs if name != pin}
        stages.append(Stage(one.name, one.cell, pin, outputs[0], net, levels, tuple(on_net)))
    lines = [_instance_line(one, ports, nodes) for one, _ in structure.loop] + [_instance_line(readout, ports, nodes)]
    return Ring(structure.name, structure.cell, tuple(stages), structure.output, dict(structure.stopped), enable, tuple(lines))


def rings(cells: list, cells_dir: str | Path = "cells") -> list:
    """The rings of the pseudo-NMOS cells among cells, as the macro builds them."""
    names = list(dict.fromkeys(cells))
    macro, ports = build(names, cells_dir), read_cells(names, cells_dir)
    found = [macro_ring(macro, one, ports) for one in macro.structures
             if one.kind == "ring" and short(one.cell).startswith("pn_")]
    if not found:
        raise BlockError(f"none of {', '.join(cells)} is a pseudo-NMOS cell")
    return found
