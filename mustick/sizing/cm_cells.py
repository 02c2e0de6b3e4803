"""Static CMOS cells as the sizing sweep sees them: each cell's input vectors and devices, the
candidate sizings with their widths in sites and their netlists, and the sizing drawn in a cell's
stick diagram."""

from __future__ import annotations

import itertools
import math
import subprocess
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from mustick.draw import layout, rules, stick
from mustick.sizing.pn_cells import COX, JUNCTION_PER_WIDTH, Device, SizingError

VDD = 0.40
LOAD_CAP = 1e-15
SITE = rules.SITE_WIDTH

# device limits in this row: (least, greatest) finger width in um
# An lvt finger wider than 0.515 um does not fit under the pad band, and a pfet_01v8 sits in a
# hole of the hvtp band, which leaves it 0.675 um.
WIDTHS = {"nfet_01v8_lvt": (0.42, 0.5), "pfet_01v8": (0.42, 0.675)}


@dataclass(frozen=True)
class Topology:
    cell: str
    inputs: tuple[str, ...]
    side: int | None            # the other input's level that lets Y move
    fingers: tuple[range, range]
    drive: int = 1              # times mustick_cm_inv_1, which scales the delay bench's load

    def output(self, vector: str) -> int:
        bits = [int(b) for b in vector]
        if len(bits) == 1:
            return 1 - bits[0]
        if self.cell.endswith("nand2_1"):
            return 1 - (bits[0] & bits[1])
        return 1 - (bits[0] | bits[1])

    @property
    def vectors(self) -> list[str]:
        return ["".join(v) for v in itertools.product("01", repeat=len(self.inputs))]

    def bench_vector(self, pin: int, level: int) -> str:
        """The vector with the given input at level and the others at the side level."""
        return "".join(str(level) if k == pin else str(self.side) for k in range(len(self.inputs)))

    def edge_vectors(self, output: int) -> list[str]:
        """Vectors that the delay bench leaves with Y at the given level, one per input."""
        found = []
        for pin in range(len(self.inputs)):
            for level in (0, 1):
                vector = self.bench_vector(pin, level)
                if self.output(vector) == output and vector not in found:
                    found.append(vector)
        return found

    def vector_label(self, vector: str) -> str:
        return f"{''.join(self.inputs)}={vector}"


CELLS = {
    "mustick_cm_inv_1": Topology("mustick_cm_inv_1", ("A",), None, (range(1, 3), range(1, 4))),
    "mustick_cm_nand2_1": Topology("mustick_cm_nand2_1", ("A", "B"), 1, (range(1, 2), range(1, 2))),
    "mustick_cm_nor2_1": Topology("mustick_cm_nor2_1", ("A", "B"), 0, (range(1, 2), range(1, 2))),
    # the out taper: k fingers of a pull-down and a pull-up of one size each
    "mustick_cm_inv_4": Topology("mustick_cm_inv_4", ("A",), None, (range(4, 5), range(4, 5)), 4),
    "mustick_cm_inv_16": Topology("mustick_cm_inv_16", ("A",), None, (range(16, 17), range(16, 17)), 16),
}


@dataclass(frozen=True)
class Candidate:
    cell: str
    n: Device
    p: Device

    def __post_init__(self):
        topology = CELLS.get(self.cell)
        if topology is None:
            raise ValueError(f"unknown cell '{self.cell}'")
        for device, model, fingers in ((self.n, "nfet_01v8_lvt", topology.fingers[0]),
                                       (self.p, "pfet_01v8", topology.fingers[1])):
            if device.model != model:
                raise ValueError(f"{self.name}: {device.model} where {model} is needed")
            least, greatest = WIDTHS[model]
            if not least - 1e-9 <= device.w <= greatest + 1e-9:
                raise ValueError(f"{self.name}: {model} width {device.w:g} outside {least:g} to {greatest:g} um")
            if device.l < rules.DEVICES[model]["lmin"] - 1e-9:
                raise ValueError(f"{self.name}: {model} length {device.l:g} under {rules.DEVICES[model]['lmin']:g} um")
            if abs(rules.snap(device.w) - device.w) > 1e-9 or abs(rules.snap(device.l) - device.l) > 1e-9:
                raise ValueError(f"{self.name}: {model} size off the {rules.GRID} um grid")
            if device.fingers not in fingers:
                raise ValueError(f"{self.name}: {device.fingers} {model} fingers, the cell takes {fingers.start} to {fingers.stop - 1}")

    @property
    def topology(self) -> Topology:
        return CELLS[self.cell]

    @property
    def name(self) -> str:
        return f"{self.cell.removeprefix('mustick_')}__{self.n.key}__{self.p.key}"

    @property
    def gate_area(self) -> float:
        per_input = self.n.w * self.n.l * self.n.fingers + self.p.w * self.p.l * self.p.fingers
        return per_input * len(self.topology.inputs)

    def devices(self) -> list[tuple[str, Device, str, str, str]]:
        """(name, device, drain, gate, source) of each transistor, in the stick compiler's order."""
        if len(self.topology.inputs) == 1:
            return ([(f"N{k + 1}", self.n, "Y", "A", "VGND") for k in range(self.n.fingers)]
                    + [(f"P{k + 1}", self.p, "Y", "A", "VPWR") for k in range(self.p.fingers)])
        if self.cell == "mustick_cm_nand2_1":
            return [("NB", self.n, "X", "B", "VGND"), ("NA", self.n, "Y", "A", "X"),
                    ("PB", self.p, "Y", "B", "VPWR"), ("PA", self.p, "Y", "A", "VPWR")]
        return [("NB", self.n, "Y", "B", "VGND"), ("NA", self.n, "Y", "A", "VGND"),
                ("PB", self.p, "X", "B", "VPWR"), ("PA", self.p, "Y", "A", "X")]

    def strips(self) -> tuple[list[str], list[str]]:
        if len(self.topology.inputs) == 1:
            n = ["VGND"] + [t for k in range(self.n.fingers) for t in (f"N{k + 1}", ("Y", "VGND")[k % 2])]
            p = ["VPWR"] + [t for k in range(self.p.fingers) for t in (f"P{k + 1}", ("Y", "VPWR")[k % 2])]
            return n, p
        if self.cell == "mustick_cm_nand2_1":
            return ["VGND", "NB", "-", "NA", "Y"], ["VPWR", "PB", "Y", "PA", "VPWR"]
        return ["VGND", "NB", "Y", "NA", "VGND"], ["VPWR", "PB", "-", "PA", "Y"]

    def stick_text(self) -> str:
        n, p = self.strips()
        lines = [f"cell {self.cell}", "sites 1",
                 f"ports {' '.join(self.topology.inputs)} VGND VNB VPB VPWR Y"]
        lines += [f"device {name} {device.model} {gate} w={device.w:g} l={device.l:g}"
                  for name, device, _, gate, _ in self.devices()]
        lines += ["n " + " ".join(n), "p " + " ".join(p), ""]
        return "\n".join(lines)

    @cached_property
    def sites(self) -> int:
        width = layout.needed_width(stick.parse(self.stick_text(), f"<{self.name}>"))
        return math.ceil(round(width / SITE, 6))

    def subckt(self, name: str) -> list[str]:
        ports = " ".join(self.topology.inputs)
        lines = [f".subckt {name} {ports} VGND VNB VPB VPWR Y"]
        for device_name, device, d, g, s in self.devices():
            lines.append(device.line(device_name, d, g, s, "VNB" if device.model.startswith("n") else "VPB"))
        return lines + [".ends"]

    @property
    def load(self) -> float:
        """The delay bench's capacitor beside the next copy of the cell."""
        return LOAD_CAP * self.topology.drive

    def node_capacitance(self) -> float:
        """Rough upper estimate of the output node's capacitance between two copies, for the window."""
        width = (self.n.w * self.n.fingers + self.p.w * self.p.fingers) * len(self.topology.inputs) * 1e-6
        return self.load + COX * self.gate_area * 1e-12 + JUNCTION_PER_WIDTH * width


N_WIDTHS, N_LENGTHS = (0.42, 0.5), (0.15, 0.2, 0.25, 0.35, 0.5)
P_WIDTHS, P_LENGTHS = (0.42, 0.55, 0.675), (0.15, 0.175, 0.2, 0.25)


def candidates(cell: str, n_lengths=N_LENGTHS, p_lengths=P_LENGTHS) -> list[Candidate]:
    topology = CELLS[cell]
    n = [Device("nfet_01v8_lvt", w, l, f) for f in topology.fingers[0] for w in N_WIDTHS for l in n_lengths]
    p = [Device("pfet_01v8", w, l, f) for f in topology.fingers[1] for w in P_WIDTHS for l in p_lengths]
    return [Candidate(cell, a, b) for a in n for b in p]


# committed sizing

def committed(cell: str, root: Path = Path("cells"), revision: str | None = "HEAD") -> tuple[Candidate, int]:
    """The sizing drawn in the cell's stick diagram as committed at the revision (or in the
    working tree, for None), and its sites."""
    path = root / cell / f"{cell}.stick"
    if revision is None:
        drawn = stick.read(path)
    else:
        # The working tree may already hold a new sizing; the cost is taken against the committed one.
        shown = subprocess.run(["git", "-C", str(root), "show", f"{revision}:./{cell}/{cell}.stick"],
                               capture_output=True, text=True)
        if shown.returncode != 0:
            raise SizingError(f"{path} at {revision}: {shown.stderr.strip() or 'git show failed'}")
        drawn = stick.parse(shown.stdout, f"{path} at {revision}")
    topology = CELLS[cell]
    sizes = {}
    for kind in ("nfet", "pfet"):
        group = [d for d in drawn.devices.values() if d.model.startswith(kind)]
        if not group or len({(d.model, d.w, d.l) for d in group}) != 1:
            raise SizingError(f"{path}: expected {kind} devices of one model and size")
        per_input = [sum(d.gate == pin for d in group) for pin in topology.inputs]
        if len(set(per_input)) != 1 or sum(per_input) != len(group):
            raise SizingError(f"{path}: {kind} fingers differ between inputs or sit on other gates")
        sizes[kind] = Device(group[0].model, group[0].w, group[0].l, per_input[0])
    try:
        return Candidate(cell, sizes["nfet"], sizes["pfet"]), drawn.sites
    except ValueError as error:
        raise SizingError(f"{path}: {error}") from None


def commit(root: Path, revision: str) -> str:
    found = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", revision], capture_output=True, text=True)
    if found.returncode != 0:
        raise SizingError(f"{root}: no revision {revision}: {found.stderr.strip()}")
    return found.stdout.strip()

