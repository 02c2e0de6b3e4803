"""Sizing sweep for the static CMOS cells mustick_cm_inv_1, mustick_cm_nand2_1 and mustick_cm_nor2_1.

The candidates of a cell share DC decks, a few dozen to a deck per process corner, with one
instance per input vector and an operating point per temperature. They give every static
level, the static current of each vector at tt and the on-currents that size the transient
window. Each candidate then gets a transient deck at tt 25 C and at ss -40 C that times every input
between two copies of the cell. `choose` picks the sizing, and a failed run or a missing
measure leaves its candidate in the table with the error, never chosen.
"""

from __future__ import annotations

import argparse
import itertools
import math
import time
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from mustick.draw import layout, rules, stick
from mustick import spice
from mustick.sizing.pn import COX, JUNCTION_PER_WIDTH, WINDOW_MARGIN, Device, SizingError, attempt, worst
from mustick.spice import SpiceError, header, parse_measures, run_deck, run_pool

VDD = 0.40
LOAD_CAP = 1e-15
SITE = rules.SITE_WIDTH

# process corners, temperatures, and the delay benches' temperature per process
PROCESSES = ("tt", "ss", "sf", "fs")
TEMPS = (-40, 25, 100)
BENCH_TEMPS = {"tt": 25, "ss": -40}
LEAKAGE_PROCESS, LEAKAGE_TEMP = "tt", 25

# The bench allows 10% of VDD; half of it leaves margin for the layout's parasitics and mismatch.
LEVEL_LIMIT = 5.0
SITES_LIMIT = 4
BALANCE_LIMIT = 1.2
# Slower delays within 1% of the fastest count as a tie, which the narrower cell wins.
DELAY_TIE = 0.01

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
  1. Qualify: every static level within {LEVEL_LIMIT:g}% of VDD of its rail at {', '.join(PROCESSES)},
     at {', '.join(f'{t}' for t in TEMPS)} C, for every input vector, and at most {SITES_LIMIT} sites.
  2. Balanced: rise/fall at tt 25 C between 1/{BALANCE_LIMIT:g} and {BALANCE_LIMIT:g}.
  3. Shortest slower delay at ss -40 C; delays within {100 * DELAY_TIE:g}% of it tie, and then
     fewer sites, then smaller gate area win."""


class Unbalanced(SizingError):
    """Candidates qualify but none is balanced within the bound."""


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


def static_names(topology: Topology, process: str) -> list[str]:
    names = [level_name(v, t) for v in topology.vectors for t in TEMPS]
    if process == LEAKAGE_PROCESS:
        names += [leakage_name(v) for v in topology.vectors]
    if process in BENCH_TEMPS:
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


def write_static_deck(cell: str, process: str, group: list[Candidate], folder: Path) -> Path:
    topology = CELLS[cell]
    lines = header(f"{cell} static levels of {len(group)} candidates at {process}", process)
    for k, candidate in enumerate(group):
        lines += ["", *candidate.subckt(subckt_name(cell, k))]

    # One instance per vector, each on its own supply so that its static current can be read.
    # Probes hold Y at the far rail with the delay bench's vectors, which gives the on-currents.
    lines += ["", f"VHI hi 0 {VDD}", f"VPWR vpwr 0 {VDD}"]
    for k in range(len(group)):
        sub = subckt_name(cell, k)
        for vector in topology.vectors:
            node = f"{k}_{vector}"
            lines += [f"VS{node} s{node} 0 {VDD}",
                      f"XS{node} {' '.join(pin_nodes(vector))} 0 0 s{node} s{node} y{node} {sub}"]
        if process in BENCH_TEMPS:
            for direction, held in (("up", 0.0), ("dn", VDD)):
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
            if process == LEAKAGE_PROCESS and temp == LEAKAGE_TEMP:
                for vector in topology.vectors:
                    name = f"c{k}_{leakage_name(vector)}"
                    lines += [f"let {name} = -i(vs{k}_{vector})", f"echo mustick {name} $&{name}"]
            if BENCH_TEMPS.get(process) == temp:
                # current into Y held low, and out of Y held high
                for direction, sign in (("up", ""), ("dn", "-")):
                    for vector in topology.edge_vectors(1 if direction == "up" else 0):
                        name = f"c{k}_{current_name(direction, vector)}"
                        lines += [f"let {name} = {sign}i(v{direction}{k}_{vector})", f"echo mustick {name} $&{name}"]
    lines += [".endc", ".end", ""]

    path = folder / f"{cell}_{process}_static.spice"
    path.write_text("\n".join(lines))
    return path


def static_measures(text: str, cell: str, process: str, count: int) -> list[dict[str, float]]:
    """Each candidate's measures from a static run, under the names of static_names."""
    names = static_names(CELLS[cell], process)
    measures = parse_measures(text, [f"c{k}_{name}" for k in range(count) for name in names])
    return [{name: measures[f"c{k}_{name}"] for name in names} for k in range(count)]


def simulate_static(cell: str, process: str, group: list[Candidate], folder: Path) -> list[dict[str, float]]:
    deck = write_static_deck(cell, process, group, folder)
    try:
        return static_measures(run_deck(deck), cell, process, len(group))
    except SpiceError as error:
        raise SizingError(f"{deck}: {error}") from None


# transient deck

def on_currents(topology: Topology, measures: dict[str, float]) -> tuple[float, float]:
    """The least charging and discharging currents over the delay bench's vectors."""
    up = min(measures[current_name("up", v)] for v in topology.edge_vectors(1))
    down = min(measures[current_name("dn", v)] for v in topology.edge_vectors(0))
    return up, down


def transient_window(candidate: Candidate, up: float, down: float) -> float:
    """A margin times the full-swing time of both edges at the on-currents."""
    if up <= 0 or down <= 0:
        raise SizingError(f"{candidate.name}: on-currents {up:.3g} A up and {down:.3g} A down, no swing to time")
    swing = candidate.node_capacitance() * VDD
    return WINDOW_MARGIN * (swing / up + swing / down)


def write_transient_deck(candidate: Candidate, process: str, window: float, folder: Path) -> Path:
    topology = candidate.topology
    sub = subckt_name(candidate.cell, 0)
    start, ramp, step = window / 20, window * RAMP, window / STEPS_PER_WINDOW
    half = VDD / 2
    side = "0" if topology.side == 0 else "vpwr"
    lines = header(f"{candidate.cell} delays, {candidate.name} at {process}", process)
    lines += ["", *candidate.subckt(sub), "", f"VDD vpwr 0 {VDD}",
              f"VIN in 0 pulse(0 {VDD} {start:.4g} {ramp:.4g} {ramp:.4g} {window:.4g} {4 * window:.4g})"]

    # per input: driver, cell under test and its load, the other input at the side level
    for pin, name in enumerate(topology.inputs):
        tag = name.lower()

        def inputs(node: str) -> str:
            return " ".join(node if k == pin else side for k in range(len(topology.inputs)))

        lines += [
            f"XD{tag} {inputs('in')} 0 0 vpwr vpwr a{tag} {sub}",
            f"XT{tag} {inputs('a' + tag)} 0 0 vpwr vpwr y{tag} {sub}",
            f"XL{tag} {inputs('y' + tag)} 0 0 vpwr vpwr z{tag} {sub}",
            f"CL{tag} y{tag} 0 {LOAD_CAP:g}",
        ]

    lines += ["", ".control", f"option temp={BENCH_TEMPS[process]}", f"stop after {spice.STEP_LIMIT}",
              f"tran {step:.4g} {start + 2 * window:.4g} 0 {step:.4g}"]
    for name in topology.inputs:
        tag = name.lower()
        lines += [
            f"meas tran tpd_rise_{tag} trig v(a{tag}) val={half:g} fall=1 targ v(y{tag}) val={half:g} rise=1",
            f"meas tran tpd_fall_{tag} trig v(a{tag}) val={half:g} rise=1 targ v(y{tag}) val={half:g} fall=1",
        ]
    lines += [f"echo mustick {name} $&{name}" for name in delay_names(topology)]
    lines += [".endc", ".end", ""]

    path = folder / f"{candidate.name}_{process}_tran.spice"
    path.write_text("\n".join(lines))
    return path


def simulate_transient(candidate: Candidate, process: str, up: float, down: float, folder: Path) -> dict[str, float]:
    window = transient_window(candidate, up, down)
    deck = write_transient_deck(candidate, process, window, folder)
    try:
        return parse_measures(run_deck(deck), delay_names(candidate.topology))
    except SpiceError as error:
        raise SizingError(f"{deck}: {error}") from None


# figures

@dataclass
class Result:
    candidate: Candidate
    measures: dict[str, dict[str, float]] = field(default_factory=dict)
    errors: list[str] = field(default_factory=list)

    def measure(self, process: str, name: str) -> float:
        value = self.measures.get(process, {}).get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise SizingError(f"{self.candidate.name}: measure {name} at {process} is missing or not a number")
        return float(value)

    def levels(self, process: str) -> dict[tuple[str, int], float]:
        """Distance of Y from its expected rail in % of VDD, per (vector, temperature)."""
        topology = self.candidate.topology
        levels = {}
        for vector in topology.vectors:
            rail = VDD * topology.output(vector)
            for temp in TEMPS:
                levels[(vector, temp)] = 100 * abs(self.measure(process, level_name(vector, temp)) - rail) / VDD
        return levels

    def worst_level(self, process: str) -> tuple[str, int, float]:
        (vector, temp), value = worst(self.levels(process))
        return vector, temp, value

    def delays(self, process: str) -> tuple[float, float]:
        """The slowest rising and the slowest falling delay over the inputs."""
        inputs = [pin.lower() for pin in self.candidate.topology.inputs]
        rise = worst({pin: self.measure(process, f"tpd_rise_{pin}") for pin in inputs})[1]
        fall = worst({pin: self.measure(process, f"tpd_fall_{pin}") for pin in inputs})[1]
        return rise, fall

    def balance(self) -> float:
        rise, fall = self.delays("tt")
        return rise / fall

    def slower_delay(self) -> float:
        return max(self.delays("ss"))

    def leakage(self) -> dict[str, float]:
        return {v: self.measure(LEAKAGE_PROCESS, leakage_name(v)) for v in self.candidate.topology.vectors}


def balanced(ratio: float) -> bool:
    return 1 / BALANCE_LIMIT <= ratio <= BALANCE_LIMIT


def shortfalls(result: Result) -> list[str]:
    """Why a candidate cannot qualify; empty when it does."""
    if result.errors:
        return [f"run failed: {error}" for error in result.errors]
    reasons = []
    try:
        for process in PROCESSES:
            vector, temp, value = result.worst_level(process)
            if value > LEVEL_LIMIT:
                label = result.candidate.topology.vector_label(vector)
                reasons.append(f"level {value:.3g}% off its rail at {process} {temp} C, {label}")
        result.delays("tt")
        result.slower_delay()
    except SizingError as error:
        return [f"figures incomplete: {error}"]
    if result.candidate.sites > SITES_LIMIT:
        reasons.append(f"{result.candidate.sites} sites")
    return reasons


def ranking(results: list[Result]) -> list[Result]:
    """Balanced qualifying candidates in the rule's order, the chosen one first."""
    qualified = [r for r in results if not shortfalls(r)]
    if not qualified:
        raise SizingError(f"none of {len(results)} candidates qualifies")
    remaining = [r for r in qualified if balanced(r.balance())]
    if not remaining:
        best = min(abs(math.log(r.balance())) for r in qualified)
        raise Unbalanced(f"none of {len(qualified)} qualifying candidates has rise/fall at tt 25 C within "
                         f"1/{BALANCE_LIMIT:g} to {BALANCE_LIMIT:g}; the best-balanced has {math.exp(best):.3g}")
    order = []
    while remaining:
        fastest = min(r.slower_delay() for r in remaining)
        tied = [r for r in remaining if r.slower_delay() <= fastest * (1 + DELAY_TIE)]
        pick = min(tied, key=lambda r: (r.candidate.sites, r.candidate.gate_area, r.slower_delay()))
        order.append(pick)
        remaining = [r for r in remaining if r is not pick]
    return order


def choose(results: list[Result]) -> Result:
    """Qualify, keep the balanced ones, then the shortest slower delay at ss -40 C; see RULE."""
    return ranking(results)[0]


def why(chosen: Result, runner: Result) -> str:
    fast, slow = chosen.slower_delay(), runner.slower_delay()
    if slow > fast * (1 + DELAY_TIE):
        return f"the runner-up's slower delay at ss -40 C is {100 * (slow / fast - 1):.3g}% longer"
    tie = f"slower delays at ss -40 C within {100 * DELAY_TIE:g}% ({fast * 1e6:.4g} and {slow * 1e6:.4g} us) tie"
    if chosen.candidate.sites != runner.candidate.sites:
        return f"{tie}, and the chosen cell has {chosen.candidate.sites} sites against {runner.candidate.sites}"
    if chosen.candidate.gate_area != runner.candidate.gate_area:
        return (f"{tie} at {chosen.candidate.sites} sites, and the chosen gate area is {chosen.candidate.gate_area:.4g} "
                f"against {runner.candidate.gate_area:.4g} um2")
    return f"{tie} with equal sites and gate area, and the chosen one is faster"


# sweep

def sweep(cells: list[str], jobs: int, out: Path, grids: dict[str, list[Candidate]] | None = None) -> dict[str, list[Result]]:
    grids = {cell: candidates(cell) for cell in cells} if grids is None else grids
    results = {cell: [Result(c) for c in grids[cell]] for cell in cells}

    # static levels, one deck per group of candidates of a cell and process
    runs, owners = [], []
    for cell in cells:
        for first in range(0, len(grids[cell]), GROUP):
            for process in PROCESSES:
                runs.append((simulate_static, cell, process, grids[cell][first:first + GROUP]))
                owners.append((results[cell][first:first + GROUP], process))
    for (group, process), (measures, error) in zip(owners, run_pool(attempt, runs, jobs, out)):
        for k, result in enumerate(group):
            if error:
                result.errors.append(error)
            else:
                result.measures[process] = measures[k]

    # delays at tt 25 C and ss -40 C, wherever the static run gave the on-currents
    runs, owners = [], []
    for cell in cells:
        for result in results[cell]:
            for process in BENCH_TEMPS:
                if process not in result.measures:
                    continue
                up, down = on_currents(result.candidate.topology, result.measures[process])
                runs.append((simulate_transient, result.candidate, process, up, down))
                owners.append((result, process))
    for (result, process), (measures, error) in zip(owners, run_pool(attempt, runs, jobs, out)):
        if error:
            result.errors.append(error)
        else:
            result.measures[process] |= measures
    return results


# reports

def level_cell(result: Result, process: str) -> str:
    vector, temp, value = result.worst_level(process)
    return f"{value:.3g} ({temp} C, {result.candidate.topology.vector_label(vector)})"


def table(results: list[Result]) -> str:
    if not results:
        return "(none)"
    topology = results[0].candidate.topology
    vectors = "/".join(topology.vectors)
    rows = [
        f"| n W/L | p W/L | sites | gate area, um2 | tpd tt 25 C rise / fall, ns | tpd ss -40 C rise / fall, us "
        f"| rise/fall tt | worst level tt | ss | sf | fs, % of VDD (C, vector) "
        f"| leakage tt 25 C, {''.join(topology.inputs)}={vectors}, pA | notes |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        candidate = result.candidate
        cells = [candidate.n.size, candidate.p.size, str(candidate.sites), f"{candidate.gate_area:.4g}"]
        try:
            for process, scale in (("tt", 1e9), ("ss", 1e6)):
                cells.append(" / ".join(f"{d * scale:.4g}" for d in result.delays(process)))
            cells.append(f"{result.balance():.3g}")
            cells += [level_cell(result, process) for process in PROCESSES]
            cells.append(" / ".join(f"{i * 1e12:.3g}" for i in result.leakage().values()))
        except SizingError:
            cells += [""] * (12 - len(cells))
        cells.append("; ".join(shortfalls(result)).replace("|", "/"))
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def describe(result: Result) -> str:
    candidate = result.candidate
    rise_tt, fall_tt = result.delays("tt")
    rise_ss, fall_ss = result.delays("ss")
    lines = [
        f"n nfet_01v8_lvt {candidate.n.size}, p pfet_01v8 {candidate.p.size}, {candidate.sites} sites, "
        f"gate area {candidate.gate_area:.4g} um2",
        f"  tt 25 C: rise {rise_tt * 1e9:.4g} ns, fall {fall_tt * 1e9:.4g} ns, rise/fall {result.balance():.3g}",
        f"  ss -40 C: rise {rise_ss * 1e6:.4g} us, fall {fall_ss * 1e6:.4g} us",
        "  worst level, % of VDD: " + ", ".join(f"{p} {level_cell(result, p)}" for p in PROCESSES),
        "  static current at tt 25 C: " + ", ".join(
            f"{candidate.topology.vector_label(v)} {i * 1e12:.3g} pA" for v, i in result.leakage().items()),
    ]
    return "\n".join(lines)


def report(cell: str, results: list[Result]) -> str:
    lines = [f"== {cell}: {len(results)} candidates"]
    failed = [r for r in results if r.errors]
    lines.append(f"{len(failed)} candidates failed a run and cannot be chosen" + (":" if failed else ""))
    for result in failed:
        lines += [f"  FAILED {result.candidate.name}: {error}" for error in result.errors]

    qualified = sorted((r for r in results if not shortfalls(r)), key=Result.slower_delay)
    count = sum(balanced(r.balance()) for r in qualified)
    lines += ["", f"{len(qualified)} candidates qualify, {count} of them balanced; fastest at ss -40 C first:", "",
              table(qualified), ""]
    try:
        order = ranking(results)
    except Unbalanced as error:
        lines.append(f"no sizing chosen: {error}")
        best = sorted(qualified, key=lambda r: abs(math.log(r.balance())))[:5]
        lines += ["best-balanced qualifying candidates:", "", table(best)]
        return "\n".join(lines)
    except SizingError as error:
        lines.append(f"no sizing chosen: {error}")
        return "\n".join(lines)
    lines += ["chosen: " + describe(order[0])]
    if len(order) > 1:
        lines += ["runner-up: " + describe(order[1]), f"why: {why(order[0], order[1])}"]
    else:
        lines.append("no runner-up: one candidate is balanced and qualifies")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(prog="python -m mustick.sizing.cm", description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", default=list(CELLS), help=f"cells (default: {' '.join(CELLS)})")
    parser.add_argument("--jobs", type=int, default=4, help="worker processes (default 4)")
    parser.add_argument("--out", type=Path, default=Path("build/sizing_cm"), help="run folder root")
    parser.add_argument("--n-lengths", type=float, nargs="+", default=N_LENGTHS, metavar="L",
                        help=f"nfet_01v8_lvt lengths in um (default {' '.join(map(str, N_LENGTHS))})")
    parser.add_argument("--p-lengths", type=float, nargs="+", default=P_LENGTHS, metavar="L",
                        help=f"pfet_01v8 lengths in um (default {' '.join(map(str, P_LENGTHS))})")
    args = parser.parse_args(argv)
    unknown = [cell for cell in args.cells if cell not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; known: {' '.join(CELLS)}")

    began = time.monotonic()
    try:
        grids = {cell: candidates(cell, args.n_lengths, args.p_lengths) for cell in args.cells}
    except ValueError as error:
        parser.error(str(error))
    results = sweep(args.cells, args.jobs, args.out, grids)
    args.out.mkdir(parents=True, exist_ok=True)
    print(RULE)
    print(f"grid: nfet_01v8_lvt W {' '.join(map(str, N_WIDTHS))}, L {' '.join(map(str, args.n_lengths))}; "
          f"pfet_01v8 W {' '.join(map(str, P_WIDTHS))}, L {' '.join(map(str, args.p_lengths))}")
    for cell in args.cells:
        text = report(cell, results[cell])
        (args.out / f"{cell}.md").write_text(
            f"# {cell} sizing sweep\n\n```\n{RULE}\n```\n\n{text}\n\n## All candidates\n\n{table(results[cell])}\n")
        print(f"\n{text}\nwhole table in {args.out / (cell + '.md')}")
    print(f"\nwall time {time.monotonic() - began:.0f} s with {args.jobs} workers")


if __name__ == "__main__":
    main()
