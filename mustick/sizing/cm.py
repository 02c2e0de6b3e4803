"""Sizing sweep for the static CMOS cells mustick_cm_inv_1, mustick_cm_nand2_1 and mustick_cm_nor2_1.

The candidates of a cell share DC decks, a few dozen to a deck per judged corner, with one
instance per input vector and an operating point per temperature. They give every static
level, the static current of each vector at tt and the on-currents that size the transient
window. Each candidate then gets a transient deck at tt 25 C and at ss -40 C that times every input
between two copies of the cell. The balanced candidates that qualify get a mismatch deck of
200 instances per judged corner, and the finalists, in the rule's order, one of 1,000 until one
keeps every sample within the limit. A failed run or a missing measure leaves its candidate in
the table with the error, never chosen.
"""

from __future__ import annotations

import argparse
import itertools
import math
import subprocess
import time
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from mustick.draw import layout, rules, stick
from mustick import spice
from mustick.sizing import judged
from mustick.sizing.judged import Corner
from mustick.sizing.pn import attempt, worst
from mustick.sizing.pn_decks import delay_bench, delay_measures
from mustick.sizing.pn_cells import COX, JUNCTION_PER_WIDTH, WINDOW_MARGIN, Device, SizingError
from mustick.spice import SpiceError, header, parse_measures, run_deck, run_pool

VDD = 0.40
LOAD_CAP = 1e-15
SITE = rules.SITE_WIDTH

# judged corners, temperatures, and the delay benches' temperature per corner
CORNERS = judged.STATIC_CMOS
TEMPS = judged.TEMPS
TT, SS = Corner("tt", VDD), Corner("ss", VDD)
BENCH_TEMPS = {TT: 25, SS: -40}
LEAKAGE_CORNER, LEAKAGE_TEMP = TT, 25

# The bench allows 10% of VDD; half of it leaves margin for the layout's parasitics and mismatch.
LEVEL_LIMIT = 5.0
# A two-input cell needs a fifth site for a pull-up of L 0.2 um or longer, the length at which
# the pfet_01v8's leakage lets the low level hold at fs and 100 C under mismatch.
SITES_LIMIT = {"mustick_cm_inv_1": 4, "mustick_cm_nand2_1": 5, "mustick_cm_nor2_1": 5}
BALANCE_LIMIT = 1.2

# finalists confirmed before the sweep gives up on a cell
FINALISTS = 12

# ngspice's time grows faster than the deck: all 432 inverter candidates in one deck took 192 s
# and 4 GB at tt, and a deck of 72 takes 4 s.
GROUP = 72

# transient window
RAMP = 1e-3                       # of the window
# At 2000 steps a window the delays moved by up to 1%, the tie band; 4000 stay within 0.3% of 8000.
STEPS_PER_WINDOW = 4000

# device limits in this row: (least, greatest) finger width in um
# An lvt finger wider than 0.515 um does not fit under the pad band, and a pfet_01v8 sits in a
# hole of the hvtp band, which leaves it 0.675 um.
WIDTHS = {"nfet_01v8_lvt": (0.42, 0.5), "pfet_01v8": (0.42, 0.675)}

RULE = f"""\
Selection rule (choose):
  1. Qualify: every static level within {LEVEL_LIMIT:g}% of VDD of its rail at {', '.join(c.label for c in CORNERS)},
     at {', '.join(f'{t}' for t in TEMPS)} C, for every input vector, and at most
     {', '.join(f'{n} sites ({c.removeprefix("mustick_")})' for c, n in SITES_LIMIT.items())}.
  2. Balanced: rise/fall at tt 25 C between 1/{BALANCE_LIMIT:g} and {BALANCE_LIMIT:g}.
  3. Mismatch: in {judged.SAMPLES} samples of seed {judged.SEED}, each sample within {judged.MARGIN:g}% of VDD of its rail
     at every corner, temperature and vector of step 1.
  4. Order: shortest slower delay at ss -40 C; delays within {100 * judged.DELAY_TIE:g}% of it tie, and then
     fewer sites, then smaller gate area win.
  5. Confirmation: in that order, the first of at most {FINALISTS} finalists whose {judged.CONFIRM_SAMPLES} samples
     of seed {judged.CONFIRM_SEED} all stay within {judged.LIMIT:g}% of VDD of their rail wherever step 3 looks."""


class Unbalanced(SizingError):
    """Candidates qualify but none is balanced within the bound, or none of the balanced ones
    keeps the mismatch margin."""


# cells

@dataclass(frozen=True)
class Topology:
    cell: str
    inputs: tuple[str, ...]
    side: int | None            # the other input's level that lets Y move
    fingers: tuple[range, range]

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
        if self.cell == "mustick_cm_inv_1":
            return ([(f"N{k + 1}", self.n, "Y", "A", "VGND") for k in range(self.n.fingers)]
                    + [(f"P{k + 1}", self.p, "Y", "A", "VPWR") for k in range(self.p.fingers)])
        if self.cell == "mustick_cm_nand2_1":
            return [("NB", self.n, "X", "B", "VGND"), ("NA", self.n, "Y", "A", "X"),
                    ("PB", self.p, "Y", "B", "VPWR"), ("PA", self.p, "Y", "A", "VPWR")]
        return [("NB", self.n, "Y", "B", "VGND"), ("NA", self.n, "Y", "A", "VGND"),
                ("PB", self.p, "X", "B", "VPWR"), ("PA", self.p, "Y", "A", "X")]

    def strips(self) -> tuple[list[str], list[str]]:
        if self.cell == "mustick_cm_inv_1":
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

    def node_capacitance(self) -> float:
        """Rough upper estimate of the output node's capacitance between two copies, for the window."""
        width = (self.n.w * self.n.fingers + self.p.w * self.p.fingers) * len(self.topology.inputs) * 1e-6
        return LOAD_CAP + COX * self.gate_area * 1e-12 + JUNCTION_PER_WIDTH * width


N_WIDTHS, N_LENGTHS = (0.42, 0.5), (0.15, 0.2, 0.25, 0.35, 0.5)
P_WIDTHS, P_LENGTHS = (0.42, 0.55, 0.675), (0.15, 0.175, 0.2, 0.25)


def candidates(cell: str, n_lengths=N_LENGTHS, p_lengths=P_LENGTHS) -> list[Candidate]:
    topology = CELLS[cell]
    n = [Device("nfet_01v8_lvt", w, l, f) for f in topology.fingers[0] for w in N_WIDTHS for l in n_lengths]
    p = [Device("pfet_01v8", w, l, f) for f in topology.fingers[1] for w in P_WIDTHS for l in p_lengths]
    return [Candidate(cell, a, b) for a in n for b in p]


# measure names, per candidate

def temp_name(temp: int) -> str:
    return f"m{-temp}" if temp < 0 else f"{temp}"


def level_name(vector: str, temp: int) -> str:
    return f"y{vector}_{temp_name(temp)}"


def leakage_name(vector: str) -> str:
    return f"i{vector}"


def current_name(direction: str, vector: str) -> str:
    return f"{direction}{vector}"


def static_names(topology: Topology, corner: Corner) -> list[str]:
    names = [level_name(v, t) for v in topology.vectors for t in TEMPS]
    if corner == LEAKAGE_CORNER:
        names += [leakage_name(v) for v in topology.vectors]
    if corner in BENCH_TEMPS:
        names += [current_name("up", v) for v in topology.edge_vectors(1)]
        names += [current_name("dn", v) for v in topology.edge_vectors(0)]
    return names


def delay_names(topology: Topology) -> list[str]:
    return [f"tpd_{edge}_{pin.lower()}" for pin in topology.inputs for edge in ("rise", "fall")]


# static deck

def subckt_name(cell: str, index: int) -> str:
    return f"{cell}_c{index}"


def pin_nodes(vector: str, low: str = "0", high: str = "hi") -> list[str]:
    return [high if bit == "1" else low for bit in vector]


def write_static_deck(cell: str, corner: Corner, group: list[Candidate], folder: Path) -> Path:
    topology = CELLS[cell]
    vdd = corner.vdd
    lines = header(f"{cell} static levels of {len(group)} candidates at {corner.label}", corner.process)
    for k, candidate in enumerate(group):
        lines += ["", *candidate.subckt(subckt_name(cell, k))]

    # One instance per vector, each on its own supply so that its static current can be read.
    # Probes hold Y at the far rail with the delay bench's vectors, which gives the on-currents.
    lines += ["", f"VHI hi 0 {vdd:g}", f"VPWR vpwr 0 {vdd:g}"]
    for k in range(len(group)):
        sub = subckt_name(cell, k)
        for vector in topology.vectors:
            node = f"{k}_{vector}"
            lines += [f"VS{node} s{node} 0 {vdd:g}",
                      f"XS{node} {' '.join(pin_nodes(vector))} 0 0 s{node} s{node} y{node} {sub}"]
        if corner in BENCH_TEMPS:
            for direction, held in (("up", 0.0), ("dn", vdd)):
                for vector in topology.edge_vectors(1 if direction == "up" else 0):
                    node = f"{direction}{k}_{vector}"
                    lines += [f"V{node} {node} 0 {held:g}",
                              f"X{node} {' '.join(pin_nodes(vector))} 0 0 vpwr vpwr {node} {sub}"]

    lines += ["", ".control"]
    for temp in TEMPS:
        lines += [f"option temp={temp}", "op"]
        for k in range(len(group)):
            for vector in topology.vectors:
                lines.append(f"echo mustick c{k}_{level_name(vector, temp)} $&v(y{k}_{vector})")
            if corner == LEAKAGE_CORNER and temp == LEAKAGE_TEMP:
                for vector in topology.vectors:
                    name = f"c{k}_{leakage_name(vector)}"
                    lines += [f"let {name} = -i(vs{k}_{vector})", f"echo mustick {name} $&{name}"]
            if BENCH_TEMPS.get(corner) == temp:
                # current into Y held low, and out of Y held high
                for direction, sign in (("up", ""), ("dn", "-")):
                    for vector in topology.edge_vectors(1 if direction == "up" else 0):
                        name = f"c{k}_{current_name(direction, vector)}"
                        lines += [f"let {name} = {sign}i(v{direction}{k}_{vector})", f"echo mustick {name} $&{name}"]
    lines += [".endc", ".end", ""]

    path = folder / f"{cell}_{corner.name}_static.spice"
    path.write_text("\n".join(lines))
    return path


def static_measures(text: str, cell: str, corner: Corner, count: int) -> list[dict[str, float]]:
    """Each candidate's measures from a static run, under the names of static_names."""
    names = static_names(CELLS[cell], corner)
    measures = parse_measures(text, [f"c{k}_{name}" for k in range(count) for name in names])
    return [{name: measures[f"c{k}_{name}"] for name in names} for k in range(count)]


def simulate_static(cell: str, corner: Corner, group: list[Candidate], folder: Path) -> list[dict[str, float]]:
    deck = write_static_deck(cell, corner, group, folder)
    try:
        return static_measures(run_deck(deck), cell, corner, len(group))
    except SpiceError as error:
        raise SizingError(f"{deck}: {error}") from None


# transient deck

def on_currents(topology: Topology, measures: dict[str, float]) -> tuple[float, float]:
    """The least charging and discharging currents over the delay bench's vectors."""
    up = min(measures[current_name("up", v)] for v in topology.edge_vectors(1))
    down = min(measures[current_name("dn", v)] for v in topology.edge_vectors(0))
    return up, down


def transient_window(candidate: Candidate, up: float, down: float, vdd: float = VDD) -> float:
    """A margin times the full-swing time of both edges at the on-currents."""
    if up <= 0 or down <= 0:
        raise SizingError(f"{candidate.name}: on-currents {up:.3g} A up and {down:.3g} A down, no swing to time")
    swing = candidate.node_capacitance() * vdd
    return WINDOW_MARGIN * (swing / up + swing / down)


def write_transient_deck(candidate: Candidate, corner: Corner, window: float, folder: Path) -> Path:
    topology = candidate.topology
    sub = subckt_name(candidate.cell, 0)
    start, ramp, step = window / 20, window * RAMP, window / STEPS_PER_WINDOW
    vdd = corner.vdd
    half = vdd / 2
    side = "0" if topology.side == 0 else "vpwr"
    lines = header(f"{candidate.cell} delays, {candidate.name} at {corner.label}", corner.process)
    lines += ["", *candidate.subckt(sub), "", f"VDD vpwr 0 {vdd:g}",
              f"VIN in 0 pulse(0 {vdd:g} {start:.4g} {ramp:.4g} {ramp:.4g} {window:.4g} {4 * window:.4g})"]

    tags = [name.lower() for name in topology.inputs]
    lines += delay_bench(sub, len(topology.inputs), side, tags, LOAD_CAP)
    lines += ["", ".control", f"option temp={BENCH_TEMPS[corner]}", f"stop after {spice.STEP_LIMIT}",
              f"tran {step:.4g} {start + 2 * window:.4g} 0 {step:.4g}"]
    lines += delay_measures(tags, half)
    lines += [".endc", ".end", ""]

    path = folder / f"{candidate.name}_{corner.name}_tran.spice"
    path.write_text("\n".join(lines))
    return path


def simulate_transient(candidate: Candidate, corner: Corner, up: float, down: float, folder: Path) -> dict[str, float]:
    window = transient_window(candidate, up, down, corner.vdd)
    deck = write_transient_deck(candidate, corner, window, folder)
    try:
        return parse_measures(run_deck(deck), delay_names(candidate.topology))
    except SpiceError as error:
        raise SizingError(f"{deck}: {error}") from None


# mismatch deck

def sample_name(index: int, vector: str, temp: int) -> str:
    return f"s{index}_{vector}_{temp_name(temp)}"


def input_lines(topology: Topology, vector: str, vdd: float) -> list[str]:
    return [f"alter vin_{pin.lower()} dc = {vdd * int(bit):g}" for pin, bit in zip(topology.inputs, vector)]


def write_mismatch_deck(candidate: Candidate, corner: Corner, samples: int, seed: int, folder: Path) -> Path:
    """Instances of the cell on one supply and one set of inputs; each draws its own mismatch,
    and every vector is applied to the same instances in turn."""
    topology = candidate.topology
    sub = subckt_name(candidate.cell, 0)
    vdd = corner.vdd
    # KLU, and a destroy after each read: with SPARSE's reorder and the plots kept, a deck of
    # 1,000 instances ran for over 10 min, and with both changes in 74 s, with equal levels.
    lines = header(f"{candidate.cell} levels in {samples} mismatch samples, {candidate.name} at {corner.label}",
                   corner.process, seed=seed, options=judged.MISMATCH_OPTIONS)
    lines += ["", *candidate.subckt(sub), "", f"VPWR vpwr 0 {vdd:g}"]
    first = topology.vectors[0]
    lines += [f"VIN_{pin} in_{pin.lower()} 0 {vdd * int(bit):g}" for pin, bit in zip(topology.inputs, first)]
    pins = " ".join(f"in_{pin.lower()}" for pin in topology.inputs)
    lines += [f"X{k} {pins} 0 0 vpwr vpwr y{k} {sub}" for k in range(samples)]

    lines += ["", ".control"]
    for vector in topology.vectors:
        lines += input_lines(topology, vector, vdd)
        for temp in TEMPS:
            lines += [f"option temp={temp}", "op"]
            lines += [f"echo mustick {sample_name(k, vector, temp)} $&v(y{k})" for k in range(samples)]
            lines.append("destroy all")
    lines += [".endc", ".end", ""]

    path = folder / f"{candidate.name}_{corner.name}_mismatch_{samples}_seed{seed}.spice"
    path.write_text("\n".join(lines))
    return path


@dataclass(frozen=True)
class Draw:
    """Levels of a mismatch deck in volts, per (vector, temperature), one per sample."""
    corner: Corner
    seed: int
    samples: int
    levels: dict[tuple[str, int], list[float]]


def mismatch_draw(text: str, topology: Topology, corner: Corner, samples: int, seed: int) -> Draw:
    names = {(k, v, t): sample_name(k, v, t) for v in topology.vectors for t in TEMPS for k in range(samples)}
    measures = parse_measures(text, names.values())
    levels = {(v, t): [measures[names[(k, v, t)]] for k in range(samples)] for v in topology.vectors for t in TEMPS}
    return Draw(corner, seed, samples, levels)


def simulate_mismatch(candidate: Candidate, corner: Corner, samples: int, seed: int, folder: Path) -> Draw:
    deck = write_mismatch_deck(candidate, corner, samples, seed, folder)
    try:
        return mismatch_draw(run_deck(deck), candidate.topology, corner, samples, seed)
    except SpiceError as error:
        raise SizingError(f"{deck}: {error}") from None


@dataclass(frozen=True)
class Sample:
    distance: float             # % of VDD from the expected rail
    corner: Corner
    temp: int
    vector: str
    index: int                  # instance in the deck

    def describe(self, topology: Topology) -> str:
        return (f"{self.distance:.3g}% at {self.corner.label} {self.temp} C, "
                f"{topology.vector_label(self.vector)}, sample {self.index}")


def distances(draw: Draw, topology: Topology) -> list[Sample]:
    """Every sample's distance from its rail, at every vector and temperature of the draw."""
    expected = {(v, t) for v in topology.vectors for t in TEMPS}
    if set(draw.levels) != expected:
        missing = sorted(expected - set(draw.levels))
        raise SizingError(f"mismatch figures at {draw.corner.label} miss or add vectors and temperatures: {missing}")
    found = []
    for (vector, temp), values in draw.levels.items():
        if len(values) != draw.samples:
            raise SizingError(f"{len(values)} of {draw.samples} samples at {draw.corner.label} {temp} C, vector {vector}")
        rail = draw.corner.vdd * topology.output(vector)
        for index, value in enumerate(values):
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise SizingError(f"sample {index} at {draw.corner.label} {temp} C, vector {vector} is not a number")
            found.append(Sample(100 * abs(value - rail) / draw.corner.vdd, draw.corner, temp, vector, index))
    return found


def worst_sample(samples: list[Sample]) -> Sample:
    if not samples:
        raise SizingError("no samples to choose the worst from")
    return max(samples, key=lambda s: s.distance)


def corner_draws(draws: dict[Corner, Draw], what: str) -> list[Draw]:
    """The draw of every judged corner, in the judged order."""
    missing = [corner.label for corner in CORNERS if corner not in draws]
    if missing:
        raise SizingError(f"no {what} figures at {', '.join(missing)}")
    return [draws[corner] for corner in CORNERS]


@dataclass(frozen=True)
class CornerFigures:
    worst: Sample
    over: int                   # samples over the limit at any temperature or vector
    samples: int


def corner_figures(draw: Draw, topology: Topology, limit: float) -> CornerFigures:
    found = distances(draw, topology)
    over = {s.index for s in found if s.distance > limit}
    return CornerFigures(worst_sample(found), len(over), draw.samples)


def worst_per_temp(draw: Draw, topology: Topology) -> dict[int, Sample]:
    found = distances(draw, topology)
    return {temp: worst_sample([s for s in found if s.temp == temp]) for temp in TEMPS}


# figures

@dataclass(eq=False)
class Result:
    candidate: Candidate
    measures: dict[Corner, dict[str, float]] = field(default_factory=dict)
    errors: list[str] = field(default_factory=list)
    mismatch: dict[Corner, Draw] = field(default_factory=dict)
    mismatch_errors: list[str] = field(default_factory=list)
    confirmation: dict[Corner, Draw] = field(default_factory=dict)
    confirmation_errors: list[str] = field(default_factory=list)

    def measure(self, corner: Corner, name: str) -> float:
        value = self.measures.get(corner, {}).get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise SizingError(f"{self.candidate.name}: measure {name} at {corner.label} is missing or not a number")
        return float(value)

    def levels(self, corner: Corner) -> dict[tuple[str, int], float]:
        """Distance of Y from its expected rail in % of the corner's VDD, per (vector, temperature)."""
        topology = self.candidate.topology
        levels = {}
        for vector in topology.vectors:
            rail = corner.vdd * topology.output(vector)
            for temp in TEMPS:
                levels[(vector, temp)] = 100 * abs(self.measure(corner, level_name(vector, temp)) - rail) / corner.vdd
        return levels

    def worst_level(self, corner: Corner) -> tuple[str, int, float]:
        (vector, temp), value = worst(self.levels(corner))
        return vector, temp, value

    def delays(self, corner: Corner) -> tuple[float, float]:
        """The slowest rising and the slowest falling delay over the inputs."""
        inputs = [pin.lower() for pin in self.candidate.topology.inputs]
        rise = worst({pin: self.measure(corner, f"tpd_rise_{pin}") for pin in inputs})[1]
        fall = worst({pin: self.measure(corner, f"tpd_fall_{pin}") for pin in inputs})[1]
        return rise, fall

    def balance(self) -> float:
        rise, fall = self.delays(TT)
        return rise / fall

    def slower_delay(self) -> float:
        return max(self.delays(SS))

    def leakage(self) -> dict[str, float]:
        return {v: self.measure(LEAKAGE_CORNER, leakage_name(v)) for v in self.candidate.topology.vectors}


def draw_figures(draws: dict[Corner, Draw], topology: Topology, limit: float, what: str) -> dict[Corner, CornerFigures]:
    return {draw.corner: corner_figures(draw, topology, limit) for draw in corner_draws(draws, what)}


def balanced(ratio: float) -> bool:
    return 1 / BALANCE_LIMIT <= ratio <= BALANCE_LIMIT


def static_shortfalls(result: Result) -> list[str]:
    """Why a candidate cannot qualify on its static levels and sites; empty when it does."""
    if result.errors:
        return [f"run failed: {error}" for error in result.errors]
    reasons = []
    try:
        for corner in CORNERS:
            vector, temp, value = result.worst_level(corner)
            if value > LEVEL_LIMIT:
                label = result.candidate.topology.vector_label(vector)
                reasons.append(f"level {value:.3g}% off its rail at {corner.label} {temp} C, {label}")
    except SizingError as error:
        return [f"figures incomplete: {error}"]
    if result.candidate.sites > SITES_LIMIT[result.candidate.cell]:
        reasons.append(f"{result.candidate.sites} sites")
    return reasons


def nominal_shortfalls(result: Result) -> list[str]:
    """Why a candidate cannot qualify on its nominal figures; empty when it does."""
    reasons = static_shortfalls(result)
    if reasons:
        return reasons
    try:
        result.delays(TT)
        result.slower_delay()
    except SizingError as error:
        return [f"figures incomplete: {error}"]
    return []


def draw_shortfalls(result: Result, what: str, draws: dict[Corner, Draw], errors: list[str], bound: float) -> list[str]:
    if errors:
        return [f"{what} run failed: {error}" for error in errors]
    if not draws:
        return [f"no {what} run"]
    topology = result.candidate.topology
    try:
        figures = draw_figures(draws, topology, bound, what)
    except SizingError as error:
        return [f"{what} figures incomplete: {error}"]
    return [f"{what}: {f.over} of {f.samples} samples over {bound:g}%, worst {f.worst.describe(topology)}"
            for f in figures.values() if f.worst.distance > bound]


def mismatch_shortfalls(result: Result) -> list[str]:
    return draw_shortfalls(result, "mismatch", result.mismatch, result.mismatch_errors, judged.MARGIN)


def confirmation_shortfalls(result: Result) -> list[str]:
    return draw_shortfalls(result, "confirmation", result.confirmation, result.confirmation_errors, judged.LIMIT)


def shortfalls(result: Result) -> list[str]:
    """Why a candidate cannot qualify, nominal figures first, then the mismatch draw; empty when it does."""
    return nominal_shortfalls(result) or mismatch_shortfalls(result)


def ranking(results: list[Result]) -> list[Result]:
    """Balanced qualifying candidates that keep the mismatch margin, in the rule's order."""
    nominal = [r for r in results if not nominal_shortfalls(r)]
    if not nominal:
        raise SizingError(f"none of {len(results)} candidates qualifies")
    candidates_left = [r for r in nominal if balanced(r.balance())]
    if not candidates_left:
        best = min(abs(math.log(r.balance())) for r in nominal)
        raise Unbalanced(f"none of {len(nominal)} qualifying candidates has rise/fall at tt 25 C within "
                         f"1/{BALANCE_LIMIT:g} to {BALANCE_LIMIT:g}; the best-balanced has {math.exp(best):.3g}")
    remaining = [r for r in candidates_left if not mismatch_shortfalls(r)]
    if not remaining:
        raise Unbalanced(f"none of {len(candidates_left)} balanced qualifying candidates keeps every one of "
                         f"{judged.SAMPLES} samples within {judged.MARGIN:g}% of its rail")
    return judged.rule_order(remaining)


def fallback_order(results: list[Result]) -> list[Result]:
    """Nominal qualifiers, the best-balanced first, for a cell with none balanced."""
    nominal = [r for r in results if not nominal_shortfalls(r)]
    return sorted(nominal, key=lambda r: abs(math.log(r.balance())))


def mismatch_batch(results: list[Result], done: list[Result]) -> list[Result]:
    """The next candidates to get a mismatch deck: every balanced nominal qualifier at once, or
    where none is balanced, the next few best-balanced nominal qualifiers while none run so far
    keeps the margin."""
    nominal = [r for r in results if not nominal_shortfalls(r)]
    found = [r for r in nominal if balanced(r.balance())]
    waiting = [r for r in found if all(r is not d for d in done)]
    if waiting:
        return waiting
    if any(not mismatch_shortfalls(r) for r in done):
        return []
    return [r for r in fallback_order(results) if all(r is not d for d in done)][:FINALISTS]


def finalists(results: list[Result]) -> tuple[list[Result], bool]:
    """Candidates to confirm in order, and whether they are balanced (else the best-balanced)."""
    try:
        return ranking(results)[:FINALISTS], True
    except Unbalanced:
        return [r for r in fallback_order(results) if not mismatch_shortfalls(r)][:FINALISTS], False
    except SizingError:
        return [], True


def first_confirmed(order: list[Result]) -> Result:
    """The first of the finalists whose confirmation keeps every sample within the limit."""
    tried = order[:FINALISTS]
    if not tried:
        raise SizingError("no finalists to confirm")
    for result in tried:
        if not result.confirmation and not result.confirmation_errors:
            raise SizingError(f"{result.candidate.name}: finalist has no confirmation run")
        if not confirmation_shortfalls(result):
            return result
    raise SizingError(f"none of {len(tried)} finalists keeps every one of {judged.CONFIRM_SAMPLES} samples "
                      f"within {judged.LIMIT:g}% of its rail")


def choose(results: list[Result]) -> Result:
    """Qualify, balance, the mismatch margin, the order, then the first confirmed; see RULE."""
    return first_confirmed(ranking(results))


def tried(order: list[Result]) -> list[Result]:
    """Finalists with a confirmation run, up to the first confirmed."""
    found = []
    for result in order[:FINALISTS]:
        if not result.confirmation and not result.confirmation_errors:
            break
        found.append(result)
        if not confirmation_shortfalls(result):
            break
    return found


def why(chosen: Result, runner: Result) -> str:
    fast, slow = chosen.slower_delay(), runner.slower_delay()
    if slow > fast * (1 + judged.DELAY_TIE):
        return f"the runner-up's slower delay at ss -40 C is {100 * (slow / fast - 1):.3g}% longer"
    tie = f"slower delays at ss -40 C within {100 * judged.DELAY_TIE:g}% ({fast * 1e6:.4g} and {slow * 1e6:.4g} us) tie"
    if chosen.candidate.sites != runner.candidate.sites:
        return f"{tie}, and the chosen cell has {chosen.candidate.sites} sites against {runner.candidate.sites}"
    if chosen.candidate.gate_area != runner.candidate.gate_area:
        return (f"{tie} at {chosen.candidate.sites} sites, and the chosen gate area is {chosen.candidate.gate_area:.4g} "
                f"against {runner.candidate.gate_area:.4g} um2")
    return f"{tie} with equal sites and gate area, and the chosen one is faster"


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


# sweep

@dataclass
class CellRun:
    cell: str
    results: list[Result]
    committed: Result
    committed_sites: int
    timed: list[Result] = field(default_factory=list)
    mismatch_pool: list[Result] = field(default_factory=list)
    committed_at: str = "the working tree"


def progress(stage: str, began: float) -> None:
    print(f"[{time.monotonic() - began:6.0f} s] {stage}", flush=True)


def run_draws(runs: list[tuple[Result, Corner]], samples: int, seed: int, jobs: int, out: Path) -> list[tuple[Draw | None, str | None]]:
    calls = [(simulate_mismatch, result.candidate, corner, samples, seed) for result, corner in runs]
    return run_pool(attempt, calls, jobs, out)


def confirm(runs: list[CellRun], jobs: int, out: Path, began: float) -> None:
    """Confirm each cell's finalists in order until one passes, the committed sizings in the first round."""
    position = {run.cell: 0 for run in runs}
    first = True
    while True:
        batch, advanced = [], False
        for run in runs:
            order, _ = finalists(run.results)
            index = position[run.cell]
            done = any(not confirmation_shortfalls(r) for r in order[:index])
            if done or index >= len(order):
                continue
            batch.append(order[index])
            position[run.cell] = index + 1
            advanced = True
        if first:
            batch += [run.committed for run in runs]
            first = False
        pending = []
        for result in batch:
            if not result.confirmation and not result.confirmation_errors and all(result is not r for r in pending):
                pending.append(result)
        if not advanced and not pending:
            return
        if not pending:
            continue

        work = [(result, corner) for result in pending for corner in CORNERS]
        progress(f"confirmation: {', '.join(r.candidate.name for r in pending)}, {len(work)} decks", began)
        for (result, corner), (draw, error) in zip(work, run_draws(work, judged.CONFIRM_SAMPLES, judged.CONFIRM_SEED, jobs, out)):
            if error:
                result.confirmation_errors.append(error)
            else:
                result.confirmation[corner] = draw


def sweep(cells: list[str], jobs: int, out: Path, grids: dict[str, list[Candidate]] | None = None,
          root: Path = Path("cells"), revision: str | None = "HEAD") -> list[CellRun]:
    began = time.monotonic()
    grids = {cell: candidates(cell) for cell in cells} if grids is None else grids
    at = "the working tree" if revision is None else f"{revision} ({commit(root, revision)})"
    runs = []
    for cell in cells:
        results = [Result(c) for c in grids[cell]]
        candidate, sites = committed(cell, root, revision)
        drawn = next((r for r in results if r.candidate == candidate), None) or Result(candidate)
        runs.append(CellRun(cell, results, drawn, sites, committed_at=at))

    # every candidate and the committed sizing, if it is not in the grid
    everyone = {run.cell: run.results + ([run.committed] if all(run.committed is not r for r in run.results) else [])
                for run in runs}

    # static levels, one deck per group of candidates of a cell and corner
    calls, owners = [], []
    for cell, group_all in everyone.items():
        for first in range(0, len(group_all), GROUP):
            group = group_all[first:first + GROUP]
            for corner in CORNERS:
                calls.append((simulate_static, cell, corner, [r.candidate for r in group]))
                owners.append((group, corner))
    progress(f"static levels: {len(calls)} decks", began)
    for (group, corner), (measures, error) in zip(owners, run_pool(attempt, calls, jobs, out)):
        for k, result in enumerate(group):
            if error:
                result.errors.append(error)
            else:
                result.measures[corner] = measures[k]

    # Delays at tt 25 C and ss -40 C only where the static levels and the sites pass, since no
    # other candidate can be chosen, and for the committed sizing.
    calls, owners = [], []
    for run in runs:
        run.timed = [r for r in everyone[run.cell] if r is run.committed or not static_shortfalls(r)]
        for result in run.timed:
            for corner in BENCH_TEMPS:
                if corner not in result.measures:
                    continue
                up, down = on_currents(result.candidate.topology, result.measures[corner])
                calls.append((simulate_transient, result.candidate, corner, up, down))
                owners.append((result, corner))
    progress(f"delays: {len(calls)} decks", began)
    for (result, corner), (measures, error) in zip(owners, run_pool(attempt, calls, jobs, out)):
        if error:
            result.errors.append(error)
        else:
            result.measures[corner] |= measures

    # Mismatch only for the candidates that can be chosen, the balanced nominal qualifiers, or
    # where none is balanced, for the best-balanced ones a batch at a time.
    while True:
        work = []
        for run in runs:
            batch = mismatch_batch(run.results, run.mismatch_pool)
            run.mismatch_pool += batch
            work += [(result, corner) for result in batch for corner in CORNERS]
        if not work:
            break
        progress(f"mismatch: {len(work) // len(CORNERS)} candidates, {len(work)} decks", began)
        for (result, corner), (draw, error) in zip(work, run_draws(work, judged.SAMPLES, judged.SEED, jobs, out)):
            if error:
                result.mismatch_errors.append(error)
            else:
                result.mismatch[corner] = draw

    confirm(runs, jobs, out, began)
    progress("done", began)
    return runs


# reports

def level_cell(result: Result, corner: Corner) -> str:
    vector, temp, value = result.worst_level(corner)
    return f"{value:.3g} ({temp} C, {result.candidate.topology.vector_label(vector)})"


def worst_nominal(result: Result) -> str:
    found = {corner: result.worst_level(corner) for corner in CORNERS}
    corner, (vector, temp, value) = max(found.items(), key=lambda item: item[1][2])
    return f"{value:.3g} ({corner.label}, {temp} C, {result.candidate.topology.vector_label(vector)})"


def mismatch_cell(result: Result) -> str:
    if result.mismatch_errors:
        return "run failed"
    if not result.mismatch:
        return ""
    topology = result.candidate.topology
    try:
        figures = draw_figures(result.mismatch, topology, judged.MARGIN, "mismatch")
    except SizingError:
        return "incomplete"
    return worst_sample([f.worst for f in figures.values()]).describe(topology)


def table(results: list[Result]) -> str:
    if not results:
        return "(none)"
    topology = results[0].candidate.topology
    vectors = "/".join(topology.vectors)
    rows = [
        f"| n W/L | p W/L | sites | gate area, um2 | tpd tt 25 C rise / fall, ns | tpd ss -40 C rise / fall, us "
        f"| rise/fall tt | worst level, % of VDD (corner, C, vector) "
        f"| worst of {judged.SAMPLES} mismatch samples, % of VDD "
        f"| leakage tt 25 C, {''.join(topology.inputs)}={vectors}, pA | notes |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        candidate = result.candidate
        cells = [candidate.n.size, candidate.p.size, str(candidate.sites), f"{candidate.gate_area:.4g}"]
        try:
            for corner, scale in ((TT, 1e9), (SS, 1e6)):
                cells.append(" / ".join(f"{d * scale:.4g}" for d in result.delays(corner)))
            cells.append(f"{result.balance():.3g}")
            cells.append(worst_nominal(result))
            cells.append(mismatch_cell(result))
            cells.append(" / ".join(f"{i * 1e12:.3g}" for i in result.leakage().values()))
        except SizingError:
            cells += [""] * (10 - len(cells))
        cells.append("; ".join(shortfalls(result)).replace("|", "/"))
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def describe(result: Result) -> str:
    candidate = result.candidate
    rise_tt, fall_tt = result.delays(TT)
    rise_ss, fall_ss = result.delays(SS)
    lines = [
        f"n nfet_01v8_lvt {candidate.n.size}, p pfet_01v8 {candidate.p.size}, {candidate.sites} sites, "
        f"gate area {candidate.gate_area:.4g} um2",
        f"  tt 25 C: rise {rise_tt * 1e9:.4g} ns, fall {fall_tt * 1e9:.4g} ns, rise/fall {result.balance():.3g}",
        f"  ss -40 C: rise {rise_ss * 1e6:.4g} us, fall {fall_ss * 1e6:.4g} us",
        "  worst nominal level, % of VDD: " + ", ".join(f"{c.label} {level_cell(result, c)}" for c in CORNERS),
        f"  worst of {judged.SAMPLES} mismatch samples: {mismatch_cell(result)}",
        "  static current at tt 25 C: " + ", ".join(
            f"{candidate.topology.vector_label(v)} {i * 1e12:.3g} pA" for v, i in result.leakage().items()),
    ]
    return "\n".join(lines)


def confirmation_table(result: Result) -> str:
    """Per judged corner, the worst confirmation sample and the samples over the limit."""
    if result.confirmation_errors:
        return "\n".join(f"confirmation run failed: {error}" for error in result.confirmation_errors)
    topology = result.candidate.topology
    rows = [f"| corner | worst of {judged.CONFIRM_SAMPLES} samples, % of VDD (C, vector, sample) "
            f"| samples over {judged.LIMIT:g}% |", "|---|---|---|"]
    for corner in CORNERS:
        if corner not in result.confirmation:
            rows.append(f"| {corner.label} | no figures | |")
            continue
        try:
            figures = corner_figures(result.confirmation[corner], topology, judged.LIMIT)
        except SizingError as error:
            rows.append(f"| {corner.label} | figures incomplete: {error} | |")
            continue
        sample = figures.worst
        rows.append(f"| {corner.label} | {sample.distance:.3g} ({sample.temp} C, "
                    f"{topology.vector_label(sample.vector)}, {sample.index}) | {figures.over} |")
    return "\n".join(rows)


def temperature_table(result: Result) -> str:
    """The worst confirmation sample at each judged corner and temperature."""
    topology = result.candidate.topology
    rows = ["| corner | " + " | ".join(f"{t} C, % of VDD (vector, sample)" for t in TEMPS) + " |",
            "|---" * (len(TEMPS) + 1) + "|"]
    for draw in corner_draws(result.confirmation, "confirmation"):
        found = worst_per_temp(draw, topology)
        rows.append(f"| {draw.corner.label} | " + " | ".join(
            f"{s.distance:.3g} ({topology.vector_label(s.vector)}, {s.index})" for s in found.values()) + " |")
    return "\n".join(rows)


def cost_table(pick: Result, label: str, run: CellRun) -> str:
    """The picked sizing against the committed one."""
    def figures(result: Result, sites: int) -> list:
        candidate = result.candidate
        try:
            leakage = list(result.leakage().values())
            return [candidate.n.size, candidate.p.size, sites, candidate.gate_area,
                    result.delays(TT), result.delays(SS), leakage]
        except SizingError as error:
            return [candidate.n.size, candidate.p.size, sites, candidate.gate_area, None, None, None, str(error)]

    vectors = "/".join(pick.candidate.topology.vectors)
    rows = [f"| | n W/L | p W/L | sites | gate area, um2 | tpd tt 25 C rise / fall, ns | tpd ss -40 C rise / fall, us "
            f"| static current tt 25 C, {''.join(pick.candidate.topology.inputs)}={vectors}, pA |",
            "|---|---|---|---|---|---|---|---|"]
    ours, theirs = figures(pick, pick.candidate.sites), figures(run.committed, run.committed_sites)
    for name, row in ((label, ours), ("committed", theirs)):
        if row[4] is None:
            rows.append(f"| {name} | {row[0]} | {row[1]} | {row[2]} | {row[3]:.4g} | figures incomplete: {row[7]} | | |")
            continue
        rows.append(f"| {name} | {row[0]} | {row[1]} | {row[2]} | {row[3]:.4g} "
                    f"| {' / '.join(f'{d * 1e9:.4g}' for d in row[4])} | {' / '.join(f'{d * 1e6:.4g}' for d in row[5])} "
                    f"| {' / '.join(f'{i * 1e12:.3g}' for i in row[6])} |")
    if ours[4] is not None and theirs[4] is not None:
        ratio = lambda a, b: " / ".join(f"{x / y:.3g}" for x, y in zip(a, b))
        rows.append(f"| {label} / committed | | | {ours[2] / theirs[2]:.3g} | {ours[3] / theirs[3]:.3g} "
                    f"| {ratio(ours[4], theirs[4])} | {ratio(ours[5], theirs[5])} | {ratio(ours[6], theirs[6])} |")
    return "\n".join(rows)


def finalist_lines(order: list[Result]) -> list[str]:
    lines = []
    for result in tried(order):
        verdict = "dropped" if confirmation_shortfalls(result) else "confirmed"
        lines.append(f"{verdict}: {result.candidate.name}")
        if result.confirmation_errors or len(result.confirmation) < len(CORNERS):
            lines.append("  " + "; ".join(confirmation_shortfalls(result)))
        else:
            topology = result.candidate.topology
            figures = draw_figures(result.confirmation, topology, judged.LIMIT, "confirmation")
            lines.append(f"  worst sample {worst_sample([f.worst for f in figures.values()]).describe(topology)}")
            lines.append(f"  samples over {judged.LIMIT:g}%: " + ", ".join(
                f"{corner.label} {f.over}" for corner, f in figures.items()))
    return lines


def report(run: CellRun) -> str:
    cell, results = run.cell, run.results
    lines = [f"== {cell}: {len(results)} candidates"]
    failed = [r for r in results if r.errors]
    lines.append(f"{len(failed)} candidates failed a run and cannot be chosen" + (":" if failed else ""))
    for result in failed:
        lines += [f"  FAILED {result.candidate.name}: {error}" for error in result.errors]

    timed = [r for r in run.timed if any(r is g for g in results)]
    lines.append(f"Delay decks ran for the {len(timed)} candidates whose static levels and sites pass, since no other "
                 f"can be chosen, and for the committed sizing; the other {len(results) - len(timed)} were skipped.")
    nominal = [r for r in results if not nominal_shortfalls(r)]
    count = sum(balanced(r.balance()) for r in nominal)
    pool = run.mismatch_pool
    lines.append(f"{len(nominal)} candidates qualify on nominal levels, delays and sites, {count} of them balanced.")
    extra = sum(not balanced(r.balance()) for r in pool)
    if count and not extra:
        lines.append(f"Mismatch decks ran for those {len(pool)} balanced candidates only, since no other can be "
                     f"chosen; the other {len(results) - len(pool)} were skipped.")
    elif count:
        lines.append(f"Mismatch decks ran for the {count} balanced candidates, and since none kept the margin, for "
                     f"{extra} best-balanced others, {FINALISTS} at a time in order of balance until one kept it; "
                     f"the other {len(results) - len(pool)} were skipped.")
    else:
        lines.append(f"None is balanced, so mismatch decks ran for the {len(pool)} best-balanced nominal qualifiers, "
                     f"{FINALISTS} at a time in order of balance until one kept the margin; the other "
                     f"{len(results) - len(pool)} were skipped.")
    passing = [r for r in pool if not mismatch_shortfalls(r)]
    lines += [f"{len(passing)} of them keep every one of {judged.SAMPLES} samples within {judged.MARGIN:g}% of its rail.",
              "", "Mismatch candidates, fastest at ss -40 C first:", "",
              table(sorted(pool, key=Result.slower_delay)), ""]

    order = finalists(results)[0]
    lines += [f"Finalists confirmed on {judged.CONFIRM_SAMPLES} samples of seed {judged.CONFIRM_SEED}, in order:"]
    lines += finalist_lines(order) or ["  (none)"]
    lines.append("")

    pick, label = None, "chosen"
    try:
        ranked = ranking(results)
        pick = first_confirmed(ranked)
        lines.append("chosen: " + describe(pick))
        later = ranked[ranked.index(pick) + 1:]
        if later:
            lines += ["runner-up: " + describe(later[0]), f"why: {why(pick, later[0])}"]
        else:
            lines.append("no runner-up: no later candidate passes the rule's first four steps")
    except Unbalanced as error:
        lines.append(f"no sizing chosen: {error}")
        try:
            pick, label = first_confirmed(order), "best-balanced"
            lines.append("best-balanced candidate that passes mismatch and confirmation (not chosen): " + describe(pick))
        except SizingError as reason:
            if not order:
                reason = f"no nominal qualifier keeps every one of {judged.SAMPLES} samples within {judged.MARGIN:g}% of its rail"
            lines.append(f"no best-balanced candidate passes mismatch and confirmation: {reason}")
    except SizingError as error:
        lines.append(f"no sizing chosen: {error}")

    if pick is not None:
        lines += ["", f"worst confirmation sample of the {label} sizing at each corner and temperature:", "",
                  temperature_table(pick), "", confirmation_table(pick)]

    current = run.committed
    reasons = shortfalls(current)
    lines += ["", f"committed at {run.committed_at}: n {current.candidate.n.size}, p {current.candidate.p.size}, "
              f"{run.committed_sites} sites; "
              + ("qualifies before confirmation" if not reasons else "misses: " + "; ".join(reasons)),
              f"committed sizing on the confirmation deck ({judged.CONFIRM_SAMPLES} samples, seed {judged.CONFIRM_SEED}):",
              "", confirmation_table(current)]
    if pick is not None:
        lines += ["", f"cost of the {label} sizing against the committed one:", "", cost_table(pick, label, run)]
    return "\n".join(lines)


def chosen_or_none(run: CellRun) -> Result | None:
    try:
        return choose(run.results)
    except SizingError:
        return None


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(prog="python -m mustick.sizing.cm", description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", default=list(CELLS), help=f"cells (default: {' '.join(CELLS)})")
    parser.add_argument("--jobs", type=int, default=4, help="worker processes (default 4)")
    parser.add_argument("--out", type=Path, default=Path("build/sizing_cm"), help="run folder root")
    parser.add_argument("--n-lengths", type=float, nargs="+", default=N_LENGTHS, metavar="L",
                        help=f"nfet_01v8_lvt lengths in um (default {' '.join(map(str, N_LENGTHS))})")
    parser.add_argument("--p-lengths", type=float, nargs="+", default=P_LENGTHS, metavar="L",
                        help=f"pfet_01v8 lengths in um (default {' '.join(map(str, P_LENGTHS))})")
    parser.add_argument("--committed", default="HEAD", metavar="REV",
                        help="git revision of the committed stick diagrams, or 'worktree' (default HEAD)")
    args = parser.parse_args(argv)
    unknown = [cell for cell in args.cells if cell not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; known: {' '.join(CELLS)}")
    try:
        spice.models_folder()
    except SpiceError as error:
        raise SystemExit(f"python -m mustick.sizing.cm: {error}") from None

    began = time.monotonic()
    try:
        grids = {cell: candidates(cell, args.n_lengths, args.p_lengths) for cell in args.cells}
    except ValueError as error:
        parser.error(str(error))
    revision = None if args.committed == "worktree" else args.committed
    runs = sweep(args.cells, args.jobs, args.out, grids, revision=revision)
    args.out.mkdir(parents=True, exist_ok=True)
    print(RULE)
    grid = (f"grid: nfet_01v8_lvt W {' '.join(map(str, N_WIDTHS))}, L {' '.join(map(str, args.n_lengths))}; "
            f"pfet_01v8 W {' '.join(map(str, P_WIDTHS))}, L {' '.join(map(str, args.p_lengths))}")
    print(grid)
    for run in runs:
        text = report(run)
        (args.out / f"{run.cell}.md").write_text(
            f"# {run.cell} sizing sweep\n\n```\n{RULE}\n{grid}\n```\n\n{text}\n\n"
            f"## All candidates\n\n{table(run.results)}\n")
        print(f"\n{text}\nwhole table in {args.out / (run.cell + '.md')}")
    print(f"\nwall time {time.monotonic() - began:.0f} s with {args.jobs} workers")
    missing = [run.cell for run in runs if chosen_or_none(run) is None]
    if missing:
        raise SystemExit(f"no sizing chosen for {', '.join(missing)}")


if __name__ == "__main__":
    main()
