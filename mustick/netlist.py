"""Reader of the flat subcircuits that `signoff extract` writes to build/extracted/CELL.spice.

A netlist holds one .subckt with sky130_fd_pr transistors as X lines and extracted
capacitors, and resistors where the caller allows them. Every other element, a garbled
value and a line outside the subcircuit is refused. The caller can also ask for the ports
in a given order, for a set of transistor models and for no net other than a port.
"""

from __future__ import annotations

import hashlib
import re
from dataclasses import dataclass
from pathlib import Path

from mustick.spice import SpiceError

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
MODEL_PREFIX = "sky130_fd_pr__"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class NetlistError(SpiceError):
    pass


def kit_ports(inputs, outputs) -> tuple[str, ...]:
    """Port order of the kit's cells, such as A VGND VNB VPB VPWR Y."""
    return (*inputs, *SUPPLIES, *outputs)


def spice_number(text: str) -> float:
    """A SPICE value such as 1f, 4.768e-17, 2meg or 0.4. A unit after the scale letter (1fF) is
    refused, because ngspice would drop it without a word and a typo would go unseen."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match[1]) * UNITS.get((match[2] or "").lower(), 1.0)


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str                    # without the sky130_fd_pr__ prefix
    w: float                      # um
    l: float                      # um
    m: float = 1.0

    @property
    def nodes(self) -> tuple[str, str, str, str]:
        return (self.drain, self.gate, self.source, self.body)

    def vector(self, instance: str, parameter: str) -> str:
        """ngspice's name for one operating-point value of this device inside an instance."""
        return f"@m.{instance}.{self.name.lower()}.m{MODEL_PREFIX}{self.model}[{parameter}]"


@dataclass(frozen=True)
class Netlist:
    cell: str
    path: Path
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    capacitors: tuple[tuple[str, str, float], ...]
    resistors: tuple[tuple[str, str, float], ...]
    digest: str                   # first 12 hex digits of the file's sha256

    @property
    def nets(self) -> set[str]:
        elements = (*self.capacitors, *self.resistors)
        return {n for d in self.devices for n in d.nodes} | {n for a, b, _ in elements for n in (a, b)}

    def capacitance(self, node: str, others=None) -> float:
        """Extracted capacitance from node to any other net, or to the nets in others only."""
        total = 0.0
        for a, b, value in self.capacitors:
            if a == b or node not in (a, b):
                continue
            if others is None or (b if a == node else a) in others:
                total += value
        return total


def _read(path: Path) -> bytes:
    try:
        return path.read_bytes()
    except FileNotFoundError as error:
        raise NetlistError(f"{path}: no extracted netlist ({error.strerror})") from None
    except OSError as error:
        raise NetlistError(f"{path}: {error}") from None


def _lines(path: Path, raw: bytes) -> list[tuple[int, str]]:
    """Numbered lines without comments and blanks, continuation lines joined to the line above."""
    lines: list[tuple[int, str]] = []
    for number, line in enumerate(raw.decode(errors="replace").splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line above")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:]}")
        else:
            lines.append((number, stripped))
    return lines


def _check_ports(where: str, found: tuple[str, ...], expected) -> None:
    if expected is not None and found != tuple(expected):
        raise NetlistError(f"{where}: ports {' '.join(found)}, expected {' '.join(expected)}")


def read_ports(path: Path, cell: str, expected=None) -> tuple[str, ...]:
    """The ports of .subckt cell, reading no other line, so that any element may follow."""
    lines = _lines(path, _read(path))
    found = [(number, line.split()) for number, line in lines
             if line.split()[0].lower() == ".subckt" and line.split()[1:2] == [cell]]
    if not found:
        raise NetlistError(f"{path}: no .subckt {cell}")
    if len(found) > 1:
        raise NetlistError(f"{path}:{found[1][0]}: a second .subckt {cell}")
    number, words = found[0]
    _check_ports(f"{path}:{number}", tuple(words[2:]), expected)
    return tuple(words[2:])


def read_netlist(path: Path, cell: str, ports=None, models=None, resistors: bool = False,
                 ports_only: bool = False) -> Netlist:
    """The flat subcircuit cell of an extracted netlist. ports is the order to insist on,
    models the transistor models to accept (without the prefix), resistors lets R lines in,
    and ports_only refuses any net that is not a port."""
    raw = _read(path)
    found_ports, devices, capacitors, resistances, state = (), [], [], [], "before"
    for number, line in _lines(path, raw):
        words = line.split()
        head = words[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt":
            if state != "before" or len(words) < 2 or words[1] != cell:
                raise NetlistError(f"{where}: expected one .subckt {cell}, found '{line}'")
            found_ports, state = tuple(words[2:]), "inside"
            _check_ports(where, found_ports, ports)
        elif head == ".ends":
            if state != "inside":
                raise NetlistError(f"{where}: .ends outside .subckt {cell}")
            state = "after"
        elif state != "inside":
            raise NetlistError(f"{where}: '{line}' outside .subckt {cell}")
        elif head.startswith("x"):
            devices.append(_device(words, where, models))
        elif head.startswith("c"):
            capacitors.append(_two_terminal(words, where, "C"))
        elif head.startswith("r") and resistors:
            resistances.append(_two_terminal(words, where, "R"))
        else:
            raise NetlistError(f"{where}: cannot read '{line}'")
    if state != "after":
        raise NetlistError(f"{path}: no complete .subckt {cell}")
    if not devices:
        raise NetlistError(f"{path}: .subckt {cell} holds no transistor")

    netlist = Netlist(cell, path, found_ports, tuple(devices), tuple(capacitors), tuple(resistances),
                      hashlib.sha256(raw).hexdigest()[:12])
    internal = sorted(netlist.nets - set(found_ports))
    if ports_only and internal:
        raise NetlistError(f"{path}: internal nets {', '.join(internal)}, where every net must be a port")
    return netlist


def _device(words: list[str], where: str, models) -> Device:
    if len(words) < 6 or not words[5].startswith(MODEL_PREFIX):
        raise NetlistError(f"{where}: '{' '.join(words)}' is not X D G S B {MODEL_PREFIX}MODEL ...")
    model = words[5].removeprefix(MODEL_PREFIX)
    if models is not None and model not in models:
        raise NetlistError(f"{where}: model {model} is not one of {', '.join(models)}")

    values = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        try:
            values[key.lower()] = spice_number(value)
        except NetlistError:
            raise NetlistError(f"{where}: cannot read '{word}'") from None
    if "w" not in values or "l" not in values:
        raise NetlistError(f"{where}: transistor without w and l")
    return Device(words[0], *words[1:5], model, values["w"], values["l"], values.get("m", 1.0))


def _two_terminal(words: list[str], where: str, kind: str) -> tuple[str, str, float]:
    if len(words) != 4:
        raise NetlistError(f"{where}: '{' '.join(words)}' is not {kind} NODE NODE VALUE")
    try:
        return (words[1], words[2], spice_number(words[3]))
    except NetlistError as error:
        raise NetlistError(f"{where}: {error}") from None
