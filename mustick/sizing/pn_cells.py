"""Pseudo-NMOS cells as the sizing sweep sees them: each cell's pull-down network and input
vectors, the candidate sizings of its devices, their widths in sites, and the sizing drawn in
a cell's stick diagram."""

from __future__ import annotations

import itertools
import math
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from mustick.draw import layout, rules, stick
from mustick.spice import SpiceError

INVERTER = "mustick_pn_inv_1"
LOAD_CAP = 1e-15

# layout limits
SITE = rules.SITE_WIDTH
# An lvt finger keeps its lvtn half a spacing from the rail, so its diffusion runs from
# 0.37 um up to the pad band at 0.885 um.
N_FINGER_MAX = 0.5
# A pfet_01v8 sits in a hole of the row's hvtp band, which leaves it 0.675 um of the n-well.
P_WIDTH_MAX = {"pfet_01v8": 0.675, "pfet_01v8_hvt": 1.0}
WIDTH_MIN = 0.42

# transient window
COX = 8.3e-3                      # F/m2
JUNCTION_PER_WIDTH = 1e-9         # F/m
WINDOW_MARGIN = 10


class SizingError(SpiceError):
    pass


@dataclass(frozen=True)
class Topology:
    cell: str
    inputs: tuple[str, ...]
    function: str                 # inv, nand or nor
    side: int | None              # the other input's level that lets Y move

    def output(self, vector: str) -> int:
        bits = [int(b) for b in vector]
        if self.function == "inv":
            return 1 - bits[0]
        if self.function == "nand":
            return 1 - min(bits)
        return 1 - max(bits)

    @property
    def vectors(self) -> list[str]:
        return ["".join(v) for v in itertools.product("01", repeat=len(self.inputs))]

    @property
    def low(self) -> list[str]:
        """Input vectors that pull Y low."""
        return [v for v in self.vectors if self.output(v) == 0]

    @property
    def high(self) -> list[str]:
        return [v for v in self.vectors if self.output(v) == 1]

    def label(self, vector: str) -> str:
        """The vector in measure names; a one-input cell's names carry none."""
        return vector if len(self.inputs) > 1 else ""

    def levels(self, vector: str, low: str, high: str) -> list[str]:
        return [high if bit == "1" else low for bit in vector]


CELLS = {
    INVERTER: Topology(INVERTER, ("A",), "inv", None),
    "mustick_pn_nand2_1": Topology("mustick_pn_nand2_1", ("A", "B"), "nand", 1),
    "mustick_pn_nor2_1": Topology("mustick_pn_nor2_1", ("A", "B"), "nor", 0),
}


# Stick diagrams of the two-input cells after their device lines. A pad beside a gate of another
# net breaks the poly spacing, so the pads sit at the strips' ends or on their own gate. The
# NAND2's Y crosses the band over the load's gate where that gate is long enough to keep the li
# clear of the load's pad (L 0.4 um or more), and goes round through an empty column otherwise.
# The NOR2's Y lies inside its pull-down and takes the empty column always.
ARRANGEMENTS = {
    "nand": [
        """\
n   VGND MNB - MNA Y . .
p   . . . . Y MP VPWR
pad MNB . . MNA . . MP
li VGND 0:gnd 0:n
li VGND 6:gnd 6:band
li VPWR 6:p 6:pwr
li Y 4:n 5:n 5:p 4:p
pin A 3:band
pin B 0:band
pin Y 5:n 5:p
""",
        """\
n   VGND MNB - MNA Y . . . .
p   . . . . . . Y MP VPWR
pad MNB . . . MNA . . . MP
li VGND 0:gnd 0:n
li VGND 8:gnd 8:band
li VPWR 8:p 8:pwr
li Y 4:n 2:n 2:p 6:p
pin A 4:band
pin B 0:band
pin Y 2:n 2:p
""",
    ],
    "nor": [
        """\
n   VGND MNB Y MNA VGND . . . .
p   . . . . . . Y MP VPWR
pad MNB . . . MNA . . . MP
li VGND 0:gnd 0:n
li VGND 4:gnd 4:n
li VGND 8:gnd 8:band
li VPWR 8:p 8:pwr
li Y 2:n 2:p 6:p
pin A 4:band
pin B 0:band
pin Y 2:n 2:p
""",
    ],
}


def drawn_sites(text: str, name: str) -> int:
    """Sites of a stick diagram at the width its strips need, or more than a row holds where the
    compiler cannot draw it there."""
    parsed = stick.parse(text, f"<{name}>")
    parsed.sites = math.ceil(round(layout.needed_width(parsed) / SITE, 6))
    try:
        layout.compile_stick(parsed)
    except stick.StickError:
        return UNDRAWN
    return parsed.sites


UNDRAWN = 1000


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    fingers: int = 1

    @property
    def size(self) -> str:
        width = f"{self.fingers}x{self.w:g}" if self.fingers > 1 else f"{self.w:g}"
        return f"{width}/{self.l:g}"

    @property
    def label(self) -> str:
        return f"{self.model} {self.size}"

    @property
    def key(self) -> str:
        return f"{self.model}_{self.fingers}x{self.w:g}_{self.l:g}"

    def line(self, name: str, d: str, g: str, s: str, b: str) -> str:
        """One finger as a kit subcircuit instance."""
        return f"X{name} {d} {g} {s} {b} sky130_fd_pr__{self.model} w={self.w:g} l={self.l:g}"

    def lines(self, name: str, d: str, g: str, s: str, b: str) -> list[str]:
        return [self.line(f"{name}{k}", d, g, s, b) for k in range(self.fingers)]


@dataclass(frozen=True)
class Candidate:
    pulldown: Device              # one input's pull-down
    load: Device
    cell: str = INVERTER

    def __post_init__(self):
        if self.cell not in CELLS:
            raise ValueError(f"unknown cell '{self.cell}'")
        if not self.pulldown.model.startswith("nfet") or not self.load.model.startswith("pfet"):
            raise ValueError(f"{self.name}: pull-down must be an nfet and the load a pfet")
        if not WIDTH_MIN <= self.pulldown.w <= N_FINGER_MAX:
            raise ValueError(f"{self.name}: N finger width outside {WIDTH_MIN} to {N_FINGER_MAX} um")
        widest = P_WIDTH_MAX.get(self.load.model, 0.0)
        if self.load.fingers != 1 or not WIDTH_MIN <= self.load.w <= widest + 1e-9:
            raise ValueError(f"{self.name}: load must be one {self.load.model} {WIDTH_MIN} to {widest} um wide")
        # A second finger per input would need li across the other input's pad, which the cell has no room for.
        if len(self.topology.inputs) > 1 and self.pulldown.fingers != 1:
            raise ValueError(f"{self.name}: a two-input cell takes one pull-down finger per input")
        if len(self.topology.inputs) > 1 and self.sites >= UNDRAWN:
            raise ValueError(f"{self.name}: no stick diagram of the cell draws it")

    @property
    def topology(self) -> Topology:
        return CELLS[self.cell]

    @property
    def name(self) -> str:
        base = f"{self.pulldown.key}__{self.load.key}"
        return base if self.cell == INVERTER else f"{self.cell.removeprefix('mustick_')}__{base}"

    @property
    def label(self) -> str:
        return f"{self.pulldown.label} with {self.load.label}"

    def stick_texts(self) -> list[str]:
        """The stick diagrams that can draw a two-input cell, each at one site."""
        devices = [f"device MN{pin} {self.pulldown.model} {pin} w={self.pulldown.w:g} l={self.pulldown.l:g}" for pin in "AB"]
        devices.append(f"device MP {self.load.model} VGND w={self.load.w:g} l={self.load.l:g}")
        head = [f"cell {self.cell}", "sites 1", "ports A B VGND VNB VPB VPWR Y", *devices]
        return ["\n".join(head + body.splitlines()) + "\n" for body in ARRANGEMENTS[self.topology.function]]

    @cached_property
    def sites(self) -> int:
        if self.cell != INVERTER:
            return min(drawn_sites(text, self.name) for text in self.stick_texts())

        # pull-down fingers, then the load and its VPWR contact, as the stick compiler places them
        fingers, contact, gap = self.pulldown.fingers, rules.LICON, rules.LICON_GATE_SPACE
        edge = rules.DIFF_SPACE / 2 + rules.DIFF_ENCLOSE_LICON_END
        load_right = edge + (fingers + 1) * contact + fingers * (self.pulldown.l + 2 * gap) + gap + self.load.l
        width = load_right + gap + contact + edge
        if rules.DEVICES[self.load.model]["vt"] != "hvtp":
            width = max(width, load_right + rules.VT_ENCLOSE_GATE + rules.VT_WIDTH)
        return math.ceil(round(width / SITE, 6))

    @property
    def area(self) -> float:
        return self.sites * SITE * rules.CELL_HEIGHT

    def pulldown_lines(self, prefix: str, y: str, gates: list[str], ground: str, body: str) -> list[str]:
        """The pull-down network with each input's gate on the given node: the NAND2's stack with
        A at the output, the NOR2's two devices side by side."""
        device, function = self.pulldown, self.topology.function
        if function == "inv":
            return device.lines(prefix, y, gates[0], ground, body)
        if function == "nand":
            middle = f"{prefix}_mid"
            return device.lines(f"{prefix}A", y, gates[0], middle, body) + device.lines(f"{prefix}B", middle, gates[1], ground, body)
        return device.lines(f"{prefix}A", y, gates[0], ground, body) + device.lines(f"{prefix}B", y, gates[1], ground, body)

    def subckt(self) -> list[str]:
        inputs = list(self.topology.inputs)
        return [
            f".subckt {self.cell} {' '.join(inputs)} VGND VNB VPB VPWR Y",
            *self.pulldown_lines("N", "Y", inputs, "VGND", "VNB"),
            *self.load.lines("P", "Y", "VGND", "VPWR", "VPB"),
            ".ends",
        ]

    @property
    def gate_area(self) -> float:
        pulldown = self.pulldown.w * self.pulldown.fingers * self.pulldown.l * len(self.topology.inputs)
        return pulldown + self.load.w * self.load.l

    def node_capacitance(self) -> float:
        """Rough upper estimate of the output node's capacitance in a chain, for the window."""
        width = (self.pulldown.w * self.pulldown.fingers * len(self.topology.inputs) + self.load.w) * 1e-6
        return LOAD_CAP + COX * self.gate_area * 1e-12 + JUNCTION_PER_WIDTH * width


def candidates(cell: str = INVERTER) -> list[Candidate]:
    if cell == INVERTER:
        pulldowns = [
            Device(model, w, l, fingers)
            for model in ("nfet_01v8_lvt", "nfet_01v8")
            for w, fingers in ((0.42, 1), (0.5, 1), (0.5, 2), (0.5, 3))
            for l in (0.15, 0.25, 0.35, 0.5)
        ]
        loads = [
            Device("pfet_01v8", w, l) for w in (0.42, 0.55, 0.675) for l in (0.15, 0.2, 0.25, 0.3, 0.4, 0.5)
        ] + [
            Device("pfet_01v8_hvt", w, l) for w in (0.42, 1.0) for l in (0.15, 0.2, 0.3, 0.5)
        ]
        return [Candidate(n, p) for n in pulldowns for p in loads]

    # The inverter's sweep found the nfet_01v8 pull-downs 12 times slower at ss and no hvt load
    # with a high level, so a two-input cell takes lvt pull-downs and pfet_01v8 loads, the
    # loads longer than the inverter's for the NAND2's weaker stack.
    pulldowns = [Device("nfet_01v8_lvt", w, l) for w in (0.42, 0.5) for l in (0.15, 0.25, 0.35, 0.5)]
    loads = [Device("pfet_01v8", w, l) for w in (0.42, 0.55, 0.675) for l in (0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.75, 1.0)]
    return [Candidate(n, p, cell) for n in pulldowns for p in loads]


def committed(cell: str = INVERTER, stick_path: Path | None = None) -> Candidate:
    """The sizing drawn in the cell's stick diagram, with equal pull-down fingers."""
    stick_path = Path("cells") / cell / f"{cell}.stick" if stick_path is None else stick_path
    devices = list(stick.read(stick_path).devices.values())
    nfets = [d for d in devices if d.model.startswith("nfet")]
    pfets = [d for d in devices if d.model.startswith("pfet")]
    if len(pfets) != 1 or not nfets or len({(d.model, d.w, d.l) for d in nfets}) != 1:
        raise SizingError(f"{stick_path}: expected equal pull-down fingers and one load")
    inputs = len(CELLS[cell].inputs)
    if len(nfets) % inputs or (inputs > 1 and {d.gate for d in nfets} != set(CELLS[cell].inputs)):
        raise SizingError(f"{stick_path}: expected the same pull-down fingers on each of {', '.join(CELLS[cell].inputs)}")
    finger, load = nfets[0], pfets[0]
    return Candidate(Device(finger.model, finger.w, finger.l, len(nfets) // inputs), Device(load.model, load.w, load.l), cell)
