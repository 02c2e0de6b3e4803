"""Decks of the static CMOS sizing sweep and the figures read back from their runs: static levels
and currents of many candidates in one deck, delays between copies of a candidate, and the levels
of many mismatch instances of one candidate, every input vector applied to the same instances."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from mustick import spice
from mustick.sizing import judged
from mustick.sizing.cm_cells import CELLS, VDD, Candidate, Topology
from mustick.sizing.judged import Corner
from mustick.sizing.pn_cells import WINDOW_MARGIN, SizingError
from mustick.sizing.pn_decks import delay_bench, delay_measures
from mustick.spice import SpiceError, header, parse_measures, run_deck

# judged corners, temperatures, and the delay benches' temperature per corner
CORNERS = judged.STATIC_CMOS
TEMPS = judged.TEMPS
TT, SS = Corner("tt", VDD), Corner("ss", VDD)
BENCH_TEMPS = {TT: 25, SS: -40}
LEAKAGE_CORNER, LEAKAGE_TEMP = TT, 25

# Devices in one mismatch deck, the most that a drive-1 cell puts there (1,000 samples of a
# five-finger inverter). ngspice holds about 0.6 MB a device with mismatch, so a driver's draw is
# split into decks on consecutive seeds; 1,000 samples of cm_inv_16 in one deck would take 20 GB.
DECK_DEVICES = 5000

# transient window
RAMP = 1e-3                       # of the window
# At 2000 steps a window the delays moved by up to 1%, the tie band; 4000 stay within 0.3% of 8000.
STEPS_PER_WINDOW = 4000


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
    lines += delay_bench(sub, len(topology.inputs), side, tags, candidate.load)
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


def draw_parts(candidate: Candidate, samples: int, seed: int) -> list[tuple[int, int]]:
    """(samples, seed) of each deck of a draw: one deck while it holds at most DECK_DEVICES
    devices, else equal parts on the seeds that follow."""
    devices = samples * len(candidate.devices())
    parts = max(1, -(-devices // DECK_DEVICES))
    size = -(-samples // parts)
    return [(min(size, samples - k * size), seed + k) for k in range(parts) if samples > k * size]


def merge_draws(parts: list[Draw]) -> Draw:
    """One draw from its decks, the samples numbered in deck order."""
    if not parts:
        raise SizingError("no mismatch decks to merge")
    first = parts[0]
    for part in parts[1:]:
        if part.corner != first.corner or set(part.levels) != set(first.levels):
            raise SizingError(f"mismatch decks of one draw differ in corner, vectors or temperatures "
                              f"({first.corner.label} and {part.corner.label})")
    levels = {key: [value for part in parts for value in part.levels[key]] for key in first.levels}
    return Draw(first.corner, first.seed, sum(part.samples for part in parts), levels)


def simulate_mismatch(candidate: Candidate, corner: Corner, samples: int, seed: int, folder: Path) -> Draw:
    deck = write_mismatch_deck(candidate, corner, samples, seed, folder)
    try:
        return mismatch_draw(run_deck(deck), candidate.topology, corner, samples, seed)
    except SpiceError as error:
        raise SizingError(f"{deck}: {error}") from None
