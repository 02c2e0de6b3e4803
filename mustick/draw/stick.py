"""Stick-diagram format and parser.

A stick diagram places each transistor on a poly track of the N or P strip. Columns
alternate: even columns are diffusion contacts (a net, '-' for shared diffusion with no
contact, '.' for none) and odd columns are poly tracks (a device name or '.'). The pad row
says in which column each gate gets its poly contact in the band between the strips (a column
holds one pad, so the gates given it, joined by '+' or in another pad row, must be one net),
and li lines draw local interconnect between nodes COLUMN:LEVEL.
"""

import re
from dataclasses import dataclass, field

from mustick.draw import rules

LEVELS = ("gnd", "n", "band", "p", "pwr")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
NUMBER = re.compile(r"^[0-9]*\.?[0-9]+$")


class StickError(Exception):
    def __init__(self, path, line, message):
        self.path, self.line, self.message = path, line, message
        super().__init__(f"{path}:{line}: {message}")


@dataclass
class Device:
    name: str
    model: str
    gate: str
    w: float
    l: float
    line: int


@dataclass
class Node:
    column: int
    level: str          # one of LEVELS, or a height in um
    line: int


@dataclass
class Route:
    net: str
    nodes: list
    pin: bool
    line: int


@dataclass
class Stick:
    path: str
    name: str = ""
    sites: int = 0
    sites_line: int = 0
    ports: list = field(default_factory=list)
    nets: list = field(default_factory=list)
    devices: dict = field(default_factory=dict)
    strips: dict = field(default_factory=dict)      # 'n'/'p' -> (tokens, line)
    pads: dict = field(default_factory=dict)        # device -> (column, line)
    routes: list = field(default_factory=list)

    @property
    def columns(self):
        return max(len(tokens) for tokens, _ in self.strips.values())

    def known(self, net):
        return net in self.ports or net in self.nets


def _value(path, line, text, key):
    if not text.startswith(key + "="):
        raise StickError(path, line, f"expected {key}=VALUE, found '{text}'")
    value = text[len(key) + 1:]
    if not NUMBER.match(value):
        raise StickError(path, line, f"{key} is not a number: '{value}'")
    return float(value)


def _node(path, line, text):
    match = re.match(r"^([0-9]+):([a-z]+|[0-9]*\.?[0-9]+)$", text)
    if not match:
        raise StickError(path, line, f"node '{text}' is not COLUMN:LEVEL")
    level = match.group(2)
    if not NUMBER.match(level) and level not in LEVELS:
        raise StickError(path, line, f"unknown level '{level}' (one of {', '.join(LEVELS)} or a height)")
    return Node(int(match.group(1)), level, line)


def parse(text, path="<stick>"):
    stick = Stick(path)
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        key, args = words[0], words[1:]

        if key == "cell":
            if len(args) != 1 or not NAME.match(args[0]):
                raise StickError(path, number, "cell takes one name")
            stick.name = args[0]
        elif key == "sites":
            if len(args) != 1 or not args[0].isdigit() or int(args[0]) < 1:
                raise StickError(path, number, "sites takes a whole number of unithd sites")
            stick.sites, stick.sites_line = int(args[0]), number
        elif key in ("ports", "nets"):
            if not args or not all(NAME.match(a) for a in args):
                raise StickError(path, number, f"{key} takes net names")
            getattr(stick, key).extend(args)
        elif key == "device":
            if len(args) != 5:
                raise StickError(path, number, "device takes NAME MODEL GATE w=W l=L")
            name, model, gate = args[:3]
            if not NAME.match(name) or name in stick.devices:
                raise StickError(path, number, f"device name '{name}' is not new")
            if model not in rules.DEVICES:
                raise StickError(path, number, f"unknown device model '{model}'")
            w = _value(path, number, args[3], "w")
            l = _value(path, number, args[4], "l")
            limits = rules.DEVICES[model]
            if w < limits["wmin"] - 1e-9:
                raise StickError(path, number, f"{name}: w={w:g} is under {model}'s minimum {limits['wmin']:g}")
            if l < limits["lmin"] - 1e-9:
                raise StickError(path, number, f"{name}: l={l:g} is under {model}'s minimum {limits['lmin']:g}")
            if abs(rules.snap(w) - w) > 1e-9 or abs(rules.snap(l) - l) > 1e-9:
                raise StickError(path, number, f"{name}: w and l must lie on the {rules.GRID} um grid")
            stick.devices[name] = Device(name, model, gate, w, l, number)
        elif key in ("n", "p"):
            if key in stick.strips:
                raise StickError(path, number, f"second {key} strip")
            stick.strips[key] = (args, number)
        elif key == "pad":
            for column, token in enumerate(args):
                if token == ".":
                    continue
                # devices joined by '+' share one pad
                for name in token.split("+"):
                    if name in stick.pads:
                        raise StickError(path, number, f"second pad for '{name}'")
                    stick.pads[name] = (column, number)
        elif key in ("li", "pin"):
            if len(args) < (2 if key == "pin" else 3):
                raise StickError(path, number, f"{key} takes NET and its nodes")
            nodes = [_node(path, number, a) for a in args[1:]]
            stick.routes.append(Route(args[0], nodes, key == "pin", number))
        else:
            raise StickError(path, number, f"cannot read '{raw.strip()}'")

    _check(stick)
    return stick


def _check(stick):
    path = stick.path
    if not stick.name or not stick.sites or not stick.ports:
        raise StickError(path, 1, "cell, sites and ports are required")
    if set(stick.strips) != {"n", "p"}:
        raise StickError(path, 1, "both an n and a p strip are required")

    for device in stick.devices.values():
        if not stick.known(device.gate):
            raise StickError(path, device.line, f"unknown net '{device.gate}'")

    placed = {}
    for kind, (tokens, line) in stick.strips.items():
        for column, token in enumerate(tokens):
            if token == ".":
                continue
            if column % 2 == 0:
                if token != "-" and not stick.known(token):
                    raise StickError(path, line, f"unknown net '{token}'")
            else:
                device = stick.devices.get(token)
                if device is None:
                    raise StickError(path, line, f"unknown device '{token}' in column {column}")
                if rules.DEVICES[device.model]["type"] != kind:
                    raise StickError(path, line, f"{token} ({device.model}) placed in the {kind} strip")
                if token in placed:
                    raise StickError(path, line, f"{token} placed twice")
                placed[token] = (kind, column)
    for name, device in stick.devices.items():
        if name not in placed:
            raise StickError(path, device.line, f"device {name} is not placed")
    shared = {}
    for name, (column, line) in stick.pads.items():
        if name not in placed:
            raise StickError(path, line, f"pad for unknown device '{name}'")
        shared.setdefault(column, []).append((stick.devices[name], line))
    # one pad a column, whichever pad rows name its devices
    for column, devices in shared.items():
        nets = {}
        for device, _ in devices:
            nets.setdefault(device.gate, []).append(device.name)
        if len(nets) > 1:
            line = next(line for device, line in devices if device.gate != devices[0][0].gate)
            joined = " and ".join(f"{net} ({' '.join(names)})" for net, names in nets.items())
            raise StickError(path, line, f"the pad in column {column} joins the gates of {len(nets)} nets, {joined}")

    for route in stick.routes:
        if not stick.known(route.net):
            raise StickError(path, route.line, f"unknown net '{route.net}'")
        if route.pin and route.net not in stick.ports:
            raise StickError(path, route.line, f"pin '{route.net}' is not a port")
        for a, b in zip(route.nodes, route.nodes[1:]):
            if a.column != b.column and a.level != b.level:
                raise StickError(path, route.line, "li segments run along a column or a level")


def read(path):
    with open(path) as handle:
        return parse(handle.read(), str(path))
