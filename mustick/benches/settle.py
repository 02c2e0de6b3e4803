"""Settling bench of the static CMOS cells at the skew corners, at 0.40 V.

Each cell's extracted netlist is stepped by ideal sources along a walk that takes every
single-input change of its inputs in both directions, with its output loaded by a copy of
the cell and 1 fF. Every vector is held for a window of 20 times C*VDD/I, where I is the
weakest current that an operating point with the output held at VDD/2 finds pulling the
output towards its expected rail, and C is the estimate given by node_capacitance. The figure
per vector is the distance of the output from its expected rail at the end of its windows.
Under mismatch the cells are held to the same limit at 100 C as operating points, one run per
cell, corner and seed, in which the same instance takes every vector in turn.
"""

from __future__ import annotations

import argparse
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from mustick import cell as cell_format
from mustick import spice
from mustick.netlist import Netlist, NetlistError, kit_ports, read_netlist
from mustick.sizing.pn_cells import COX, JUNCTION_PER_WIDTH
from mustick.benches.skew import temp_name
from mustick.spice import SpiceError, echo, header, parse_measures, run_deck, run_pool

COMMAND = "python -m mustick.benches.settle"
VDD = 0.40
LIMIT = 10.0                      # % of VDD
JUDGED = ("sf", "fs")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 25, 100)
LOAD_CAP = 1e-15
WINDOWS = 20                      # C*VDD/I per held vector
EDGE_SHARE = 1e-3                 # input step time, as a share of the window
POINTS_PER_WINDOW = 200           # least time points per window
SUPPLY_NETS = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
# signoff's fixed samples are its seeds 1 to 200, one run each
MISMATCH_SAMPLES = 200
MISMATCH_TEMP = 100
SHORT_CODE = 3                    # exit code of a run short of the gate


class SettleError(SpiceError):
    pass


# cell under test

Vector = tuple[int, ...]


@dataclass(frozen=True)
class Bench:
    name: str
    inputs: tuple[str, ...]
    output: str
    expected: dict            # vector -> 0 or 1
    load_side: dict           # load copy's other inputs -> level
    netlist: Netlist

    @property
    def vectors(self) -> list[Vector]:
        return list(self.expected)

    @property
    def ports(self) -> tuple[str, ...]:
        return kit_ports(self.inputs, (self.output,))

    def label(self, vector: Vector) -> str:
        return " ".join(f"{pin}={level}" for pin, level in zip(self.inputs, vector))


def all_vectors(count: int) -> list[Vector]:
    return [tuple(k >> (count - 1 - i) & 1 for i in range(count)) for k in range(2 ** count)]


def expected_levels(cell: cell_format.Cell) -> dict[Vector, int]:
    if len(cell.outputs) != 1:
        raise SettleError(f"{cell.path}: the bench takes cells with one output, not {len(cell.outputs)}")
    tree = cell.functions[cell.outputs[0]][1]
    return {vector: cell_format.evaluate(tree, dict(zip(cell.inputs, vector)))
            for vector in all_vectors(len(cell.inputs))}


def load_side(cell: cell_format.Cell) -> dict[str, int]:
    """Levels of the load copy's other inputs that let its first input move its output, so
    that its Miller capacitance is in the load, or all low when none does."""
    first, others = cell.inputs[0], cell.inputs[1:]
    tree = cell.functions[cell.outputs[0]][1]
    for vector in all_vectors(len(others)):
        levels = dict(zip(others, vector))
        if cell_format.evaluate(tree, levels | {first: 0}) != cell_format.evaluate(tree, levels | {first: 1}):
            return levels
    return {pin: 0 for pin in others}


def walk(count: int) -> list[Vector]:
    """Vectors from all low back to all low, over every single-input change in both directions
    (an Euler circuit of the hypercube with both directions of each edge)."""
    unused = {u: [u ^ (1 << bit) for bit in range(count)] for u in range(2 ** count)}
    stack, circuit = [0], []
    while stack:
        if unused[stack[-1]]:
            stack.append(unused[stack[-1]].pop())
        else:
            circuit.append(stack.pop())
    return [all_vectors(count)[k] for k in reversed(circuit)]


def load_bench(name: str, cells: Path, extracted: Path) -> Bench:
    try:
        cell = cell_format.find(name, cells)
    except cell_format.CellError as error:
        raise SettleError(str(error)) from None
    if not cell.inputs:
        raise SettleError(f"{cell.path}: the bench needs at least one input")
    expected = expected_levels(cell)

    # Resistors are let in and simulated with the rest, but add nothing to the node estimate.
    try:
        netlist = read_netlist(extracted / f"{name}.spice", name, ports=kit_ports(cell.inputs, cell.outputs),
                               resistors=True)
    except NetlistError as error:
        raise SettleError(str(error)) from None
    return Bench(cell.name, tuple(cell.inputs), cell.outputs[0], expected, load_side(cell), netlist)


@dataclass(frozen=True)
class Capacitance:
    wiring: float             # extracted capacitors on the output
    junction: float           # drain and source widths on the output
    load_wiring: float        # extracted capacitors on the load copy's first input
    load_gates: float         # gate area on that input
    extra: float = LOAD_CAP

    @property
    def total(self) -> float:
        return self.wiring + self.junction + self.load_wiring + self.load_gates + self.extra

    def describe(self) -> str:
        parts = (self.wiring, self.junction, self.load_wiring, self.load_gates, self.extra)
        return ("C = {:.3g} fF: {:.3g} wiring on the output, {:.3g} junction, {:.3g} wiring and "
                "{:.3g} gate on the load's input, {:.3g} added").format(self.total * 1e15, *(p * 1e15 for p in parts))


def node_capacitance(bench: Bench) -> Capacitance:
    """Extracted capacitors count once each at their full value, Miller or not. Junctions are
    taken at JUNCTION_PER_WIDTH and gates at COX times their area, both as in the sizing sweep."""
    netlist, first = bench.netlist, bench.inputs[0]
    junction = sum(d.w * d.m * 1e-6 * JUNCTION_PER_WIDTH * ((d.drain == bench.output) + (d.source == bench.output))
                   for d in netlist.devices)
    gates = sum(d.w * d.l * d.m * 1e-12 * COX for d in netlist.devices if d.gate == first)
    return Capacitance(netlist.capacitance(bench.output), junction, netlist.capacitance(first), gates)


# decks

def _instance(name: str, bench: Bench, nets: dict[str, str]) -> str:
    nets = SUPPLY_NETS | nets
    return f"{name} " + " ".join(nets[port] for port in bench.ports) + f" {bench.name}"


def _level(level: int) -> str:
    return "vpwr" if level else "0"


def _load(name: str, bench: Bench, node: str) -> list[str]:
    nets = {bench.inputs[0]: node, bench.output: f"{name.lower()}_out"}
    nets |= {pin: _level(level) for pin, level in bench.load_side.items()}
    return [_instance(name, bench, nets), f"C{name} {node} 0 {LOAD_CAP:g}"]


def _preamble(bench: Bench, title: str, process: str, temp: int, seed: int | None = None) -> list[str]:
    return [*header(f"{bench.name} {title} at {process} {temp} C, {VDD:g} V", process, seed=seed),
            f".temp {temp}", f".include {bench.netlist.path.resolve()}", f"VDD vpwr 0 {VDD:g}", ""]


def op_names(bench: Bench) -> list[str]:
    return [f"{kind}{k}" for k in range(len(bench.vectors)) for kind in ("pull", "level")]


def write_op(bench: Bench, process: str, temp: int, folder: Path) -> Path:
    """Per vector, the current that pulls the output from VDD/2 towards its rail, and the
    output's level when free with its load."""
    lines = _preamble(bench, "operating points", process, temp)
    for k, vector in enumerate(bench.vectors):
        nets = {pin: _level(level) for pin, level in zip(bench.inputs, vector)}
        lines += [f"VH{k} h{k} 0 {VDD / 2:g}", _instance(f"XH{k}", bench, nets | {bench.output: f"h{k}"}),
                  _instance(f"XF{k}", bench, nets | {bench.output: f"f{k}"}), *_load(f"XL{k}", bench, f"f{k}")]
    lines += ["", ".control", "op"]
    for k, vector in enumerate(bench.vectors):
        # a source's current is positive into its + node, so a cell pulling its output up drives it in
        sign = "" if bench.expected[vector] else "-"
        lines += echo(f"pull{k}", f"{sign}i(vh{k})") + echo(f"level{k}", f"v(f{k})")
    lines += [".endc", ".end", ""]
    path = folder / f"{bench.name}_{process}_{temp_name(temp)}_op.spice"
    path.write_text("\n".join(lines))
    return path


def tran_names(bench: Bench) -> list[str]:
    return [f"y{j}" for j in range(len(walk(len(bench.inputs))))]


def write_tran(bench: Bench, process: str, temp: int, window: float, folder: Path) -> Path:
    steps = walk(len(bench.inputs))
    edge = EDGE_SHARE * window
    lines = _preamble(bench, "settling", process, temp)

    # each input steps at the start of every window
    for i, pin in enumerate(bench.inputs):
        points = [f"0 {steps[0][i] * VDD:g}"]
        for j in range(1, len(steps)):
            points += [f"{j * window:.9g} {steps[j - 1][i] * VDD:g}", f"{j * window + edge:.9g} {steps[j][i] * VDD:g}"]
        lines.append(f"VIN_{pin} in_{pin} 0 pwl({' '.join(points)})")
    nets = {pin: f"in_{pin}" for pin in bench.inputs} | {bench.output: "y"}
    lines += [_instance("XDUT", bench, nets), *_load("XLOAD", bench, "y"), "", ".control"]

    stop = len(steps) * window
    step = window / POINTS_PER_WINDOW
    lines += [f"stop after {spice.STEP_LIMIT}", f"tran {step:.6g} {stop:.9g} 0 {step:.6g}"]
    for j in range(len(steps)):
        lines += [f"meas tran y{j} find v(y) at={(j + 1 - EDGE_SHARE) * window:.9g}", f"echo mustick y{j} $&y{j}"]
    lines += [".endc", ".end", ""]
    path = folder / f"{bench.name}_{process}_{temp_name(temp)}_tran.spice"
    path.write_text("\n".join(lines))
    return path


# runs

@dataclass
class Run:
    cell: str
    process: str
    temp: int
    window: float = math.nan
    pulls: dict = field(default_factory=dict)       # vector -> A towards the expected rail
    op: dict = field(default_factory=dict)          # vector -> % of VDD from the rail, output free
    settled: dict = field(default_factory=dict)     # vector -> % of VDD from the rail, worst visit
    error: str | None = None

    @property
    def key(self) -> tuple[str, str, int]:
        return (self.cell, self.process, self.temp)


def distance(bench: Bench, vector: Vector, level: float) -> float:
    return 100 * abs(level - VDD * bench.expected[vector]) / VDD


def window_from(bench: Bench, capacitance: float, pulls: dict, op: dict | None = None) -> float:
    vector = min(pulls, key=pulls.get)
    if not pulls[vector] > 0:
        rest = f" and rests {op[vector]:.3g}% of VDD from it" if op and vector in op else ""
        raise SettleError(f"{bench.label(vector)} pulls the output away from its rail "
                          f"({pulls[vector]:.3g} A at VDD/2){rest}")
    return WINDOWS * capacitance * VDD / pulls[vector]


def simulate(bench: Bench, process: str, temp: int, folder: Path) -> Run:
    run = Run(bench.name, process, temp)
    deck = None
    try:
        deck = write_op(bench, process, temp, folder)
        measures = parse_measures(run_deck(deck), op_names(bench))
        for k, vector in enumerate(bench.vectors):
            run.pulls[vector] = measures[f"pull{k}"]
            run.op[vector] = distance(bench, vector, measures[f"level{k}"])
        run.window = window_from(bench, node_capacitance(bench).total, run.pulls, run.op)

        deck = write_tran(bench, process, temp, run.window, folder)
        measures = parse_measures(run_deck(deck), tran_names(bench))
        for j, vector in enumerate(walk(len(bench.inputs))):
            figure = distance(bench, vector, measures[f"y{j}"])
            run.settled[vector] = max(run.settled.get(vector, figure), figure)
    except (SpiceError, OSError) as error:
        run.error = f"{deck}: {error}" if deck and str(deck) not in str(error) else str(error)
    return run


def measure(benches: list[Bench], processes, temps, jobs: int, out: Path) -> list[Run]:
    tasks = [(bench, process, temp) for bench in benches for process in processes for temp in temps]
    return run_pool(simulate, tasks, jobs, out)


# judgement

@dataclass(frozen=True)
class Row:
    cell: str
    process: str
    temp: int
    vector: str
    settled: float
    op: float
    window: float


def judge(benches: list[Bench], runs: list[Run], processes, temps) -> tuple[list[Row], list[str], list[str]]:
    """Worst vector of each run, failures (judged corners and every run that failed) and other misses."""
    rows, failures, reported = [], [], []
    found = {run.key: run for run in runs}
    for bench in benches:
        for process in processes:
            for temp in temps:
                where = f"{bench.name} at {process} {temp} C"
                run = found.get((bench.name, process, temp))
                if problem := _incomplete(bench, run):
                    failures.append(f"{where}: {problem}")
                    rows.append(Row(bench.name, process, temp, "run failed", math.nan, math.nan,
                                    run.window if run else math.nan))
                    continue

                worst = max(bench.vectors, key=run.settled.get)
                rows.append(Row(bench.name, process, temp, bench.label(worst), run.settled[worst],
                                run.op[worst], run.window))
                for vector in bench.vectors:
                    if run.settled[vector] > LIMIT:
                        message = (f"{where}: {bench.label(vector)} ends {run.settled[vector]:.3g}% of VDD from "
                                   f"its rail after {run.window:.3g} s (op {run.op[vector]:.3g}%)")
                        (failures if process in JUDGED else reported).append(message)
    return rows, failures, reported


def _finite(value) -> bool:
    return isinstance(value, (int, float)) and math.isfinite(value)


def _incomplete(bench: Bench, run: Run | None) -> str | None:
    if run is None:
        return "no run"
    if run.error:
        return run.error
    for vector in bench.vectors:
        if not (_finite(run.settled.get(vector)) and _finite(run.op.get(vector))):
            return f"no settled or op figure for {bench.label(vector)}"
    if not (_finite(run.window) and run.window > 0):
        return "no window"
    return None


def worst_rows(rows: list[Row]) -> dict[str, Row]:
    """Per cell, the row with the greatest settled distance over processes and temperatures."""
    worst: dict[str, Row] = {}
    for row in rows:
        if not math.isfinite(row.settled):
            continue
        if row.cell not in worst or row.settled > worst[row.cell].settled:
            worst[row.cell] = row
    return worst


def table(rows: list[Row]) -> str:
    lines = ["| cell | process | temperature, C | worst vector | settled, % of VDD | op level, % of VDD from rail | window, s |",
             "|---|---|---|---|---|---|---|"]
    lines += [f"| {r.cell} | {r.process} | {r.temp} | {r.vector} | {_figure(r.settled)} | {_figure(r.op)} | "
              f"{_figure(r.window)} |" for r in rows]
    return "\n".join(lines)


def _figure(value) -> str:
    return f"{value:.3g}" if _finite(value) else "-"


def vector_table(benches: list[Bench], runs: list[Run]) -> str:
    lines = ["| cell | process | temperature, C | vector | expected | pull at VDD/2, A | op level, % from rail "
             "| settled, % from rail |", "|---|---|---|---|---|---|---|---|"]
    by_name = {bench.name: bench for bench in benches}
    for run in runs:
        bench = by_name[run.cell]
        for vector in bench.vectors:
            figures = (_figure(table.get(vector)) for table in (run.pulls, run.op, run.settled))
            lines.append(f"| {run.cell} | {run.process} | {run.temp} | {bench.label(vector)} | "
                         f"{bench.expected[vector]} | " + " | ".join(figures) + " |")
    return "\n".join(lines)


# operating points under mismatch

def mismatch_names(bench: Bench) -> list[str]:
    return [f"level{k}" for k in range(len(bench.vectors))]


def write_mismatch(bench: Bench, process: str, seed: int, folder: Path) -> Path:
    """One mismatch sample: the cell and its load as in the op deck, with the inputs altered
    from vector to vector between operating points so that every vector meets the same draw."""
    lines = _preamble(bench, f"operating points, mismatch seed {seed},", process, MISMATCH_TEMP, seed)
    first = bench.vectors[0]
    lines += [f"VIN_{pin} in_{pin} 0 {level * VDD:g}" for pin, level in zip(bench.inputs, first)]
    nets = {pin: f"in_{pin}" for pin in bench.inputs} | {bench.output: "y"}
    lines += [_instance("XDUT", bench, nets), *_load("XLOAD", bench, "y"), "", ".control"]
    for k, vector in enumerate(bench.vectors):
        if k:
            lines += [f"alter vin_{pin.lower()} dc = {level * VDD:g}" for pin, level in zip(bench.inputs, vector)]
        lines += ["op", *echo(f"level{k}", "v(y)")]
    lines += [".endc", ".end", ""]
    path = folder / f"{bench.name}_{process}_{temp_name(MISMATCH_TEMP)}_seed{seed}.spice"
    path.write_text("\n".join(lines))
    return path


@dataclass
class Sample:
    cell: str
    process: str
    seed: int
    levels: dict = field(default_factory=dict)      # vector -> % of VDD from the rail
    error: str | None = None

    @property
    def key(self) -> tuple[str, str, int]:
        return (self.cell, self.process, self.seed)


def simulate_sample(bench: Bench, process: str, seed: int, folder: Path) -> Sample:
    sample = Sample(bench.name, process, seed)
    deck = None
    try:
        deck = write_mismatch(bench, process, seed, folder)
        measures = parse_measures(run_deck(deck), mismatch_names(bench))
        for k, vector in enumerate(bench.vectors):
            sample.levels[vector] = distance(bench, vector, measures[f"level{k}"])
    except (SpiceError, OSError) as error:
        sample.error = f"{deck}: {error}" if deck and str(deck) not in str(error) else str(error)
        sample.levels = {}
    return sample


def seeds(count: int) -> list[int]:
    return list(range(1, count + 1))


def measure_mismatch(benches: list[Bench], count: int, jobs: int, out: Path) -> list[Sample]:
    tasks = [(bench, process, seed) for bench in benches for process in JUDGED for seed in seeds(count)]
    return run_pool(simulate_sample, tasks, jobs, out)


@dataclass(frozen=True)
class Spread:
    cell: str
    process: str
    samples: int
    over: list               # seeds with a vector over the limit
    failed: list             # seeds without a figure for every vector
    seed: int | None = None  # worst sample
    vector: str = "-"
    figure: float = math.nan


def _sample_problem(bench: Bench, sample: Sample | None) -> str | None:
    if sample is None:
        return "no run"
    if sample.error:
        return sample.error
    for vector in bench.vectors:
        if not _finite(sample.levels.get(vector)):
            return f"no level for {bench.label(vector)}"
    return None


def judge_mismatch(benches: list[Bench], samples: list[Sample], count: int) -> tuple[list[Spread], list[str]]:
    """Per cell and judged corner, the worst sample and the seeds over the limit; every sample
    that is missing or failed and every corner with a sample over the limit is a failure."""
    spreads, failures = [], []
    found = {sample.key: sample for sample in samples}
    for bench in benches:
        for process in JUDGED:
            where = f"{bench.name} at {process} {MISMATCH_TEMP} C under mismatch"
            over, failed, worst = [], [], None
            for seed in seeds(count):
                sample = found.get((bench.name, process, seed))
                if problem := _sample_problem(bench, sample):
                    failed.append(seed)
                    failures.append(f"{where}, seed {seed}: {problem}")
                    continue
                vector = max(bench.vectors, key=sample.levels.get)
                figure = sample.levels[vector]
                if figure > LIMIT:
                    over.append(seed)
                if worst is None or figure > worst[2]:
                    worst = (seed, bench.label(vector), figure)
            spread = Spread(bench.name, process, count, over, failed, *(worst or ()))
            spreads.append(spread)
            if over:
                failures.append(f"{where}: {len(over)} of {count} samples end over {LIMIT:g}% of VDD from "
                                f"their rail, worst seed {spread.seed} with {spread.vector} at {spread.figure:.3g}% "
                                f"(seeds over: {' '.join(map(str, over))})")
    return spreads, failures


def mismatch_table(spreads: list[Spread]) -> str:
    lines = [f"| cell | process | temperature, C | samples | failed runs | over {LIMIT:g}% | worst seed | worst vector "
             "| worst, % of VDD from rail |", "|---|---|---|---|---|---|---|---|---|"]
    lines += [f"| {s.cell} | {s.process} | {MISMATCH_TEMP} | {s.samples} | {len(s.failed)} | {len(s.over)} | "
              f"{s.seed if s.seed is not None else '-'} | {s.vector} | {_figure(s.figure)} |" for s in spreads]
    return "\n".join(lines)


def sample_table(benches: list[Bench], samples: list[Sample]) -> str:
    lines = ["| cell | process | temperature, C | seed | vector | expected | level, % of VDD from rail |",
             "|---|---|---|---|---|---|---|"]
    by_name = {bench.name: bench for bench in benches}
    for sample in samples:
        bench = by_name[sample.cell]
        for vector in bench.vectors:
            lines.append(f"| {sample.cell} | {sample.process} | {MISMATCH_TEMP} | {sample.seed} | {bench.label(vector)} "
                         f"| {bench.expected[vector]} | {_level_figure(sample.levels.get(vector))} |")
    return "\n".join(lines)


def _level_figure(value) -> str:
    return f"{value:.4f}" if _finite(value) else "-"


def shortfalls(samples: int, temps) -> list[str]:
    short = []
    if samples < MISMATCH_SAMPLES:
        short.append(f"{samples} mismatch samples, not the gate's {MISMATCH_SAMPLES}")
    if missing := [temp for temp in TEMPS if temp not in temps]:
        short.append(f"no run at {' '.join(map(str, missing))} C of the gate's {' '.join(map(str, TEMPS))} C")
    return short


def _count(text: str) -> int:
    count = int(text)
    if count < 1:
        raise argparse.ArgumentTypeError(f"at least one sample is needed, not {count}")
    return count


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+", help="cell names")
    parser.add_argument("--jobs", type=int, default=2, help="worker processes (default 2)")
    parser.add_argument("--out", type=Path, default=Path("build/settle"), help="run folder root")
    parser.add_argument("--process", action="append", default=[], choices=PROCESSES,
                        help=f"another process corner to report (repeatable); {' and '.join(JUDGED)} always run and are judged")
    parser.add_argument("--temp", action="append", type=int, help="temperature in C (repeatable; default -40 25 100)")
    parser.add_argument("--samples", type=_count, default=MISMATCH_SAMPLES,
                        help=f"mismatch samples, seeds 1 to N, at {' and '.join(JUDGED)} {MISMATCH_TEMP} C "
                             f"(default and gate {MISMATCH_SAMPLES})")
    parser.add_argument("--cells", dest="cell_folder", type=Path, default=Path("cells"), help="folder of cell.toml")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"), help="folder of extracted netlists")
    args = parser.parse_args(argv)
    processes = list(dict.fromkeys([*JUDGED, *args.process]))
    temps = list(dict.fromkeys(args.temp or TEMPS))

    try:
        spice.models_folder()
        benches = [load_bench(name, args.cell_folder, args.extracted) for name in dict.fromkeys(args.cells)]
        start = time.monotonic()
        runs = measure(benches, processes, temps, args.jobs, args.out)
        nominal_time = time.monotonic() - start
        rows, failures, reported = judge(benches, runs, processes, temps)
        args.out.mkdir(parents=True, exist_ok=True)
        (args.out / "vectors.md").write_text(vector_table(benches, runs) + "\n")

        start = time.monotonic()
        samples = measure_mismatch(benches, args.samples, args.jobs, args.out)
        mismatch_time = time.monotonic() - start
        spreads, mismatch_failures = judge_mismatch(benches, samples, args.samples)
        (args.out / "mismatch.md").write_text(sample_table(benches, samples) + "\n")
    except (SpiceError, OSError) as error:
        print(f"settle bench FAIL: {error}", file=sys.stderr)
        return 1

    for bench in benches:
        print(f"{bench.name}: figures from {bench.netlist.path} (sha256 {bench.netlist.digest}), "
              f"{node_capacitance(bench).describe()}")
    print()
    print(table(rows))
    for cell, row in worst_rows(rows).items():
        print(f"worst of {cell}: {row.settled:.3g}% at {row.process} {row.temp} C, {row.vector}")
    print(f"every vector per run in {args.out / 'vectors.md'}")
    print(f"\noperating points under mismatch, seeds 1 to {args.samples}, one run per cell, corner and seed\n")
    print(mismatch_table(spreads))
    print(f"every vector per sample in {args.out / 'mismatch.md'}")
    print(f"wall time: {nominal_time:.0f} s nominal, {mismatch_time:.0f} s under mismatch, on {args.jobs} workers")
    for message in reported:
        print(f"reported: {message}")
    for message in failures + mismatch_failures:
        print(f"FAIL: {message}")
    failures += mismatch_failures
    short = shortfalls(args.samples, temps)
    for message in short:
        print(f"short of the gate: {message}")
    verdict, code = ("FAIL", 1) if failures else ("SHORT", SHORT_CODE) if short else ("PASS", 0)
    lacking = "; ".join(short) + "; " if short and not failures else ""
    print(f"\nsettle bench {verdict}: {lacking}{len(failures)} failures, {len(reported)} reported, "
          f"{len(benches)} cells at {' '.join(processes)} and {' '.join(map(str, temps))} C, "
          f"limit {LIMIT:g}% of VDD at {' and '.join(JUDGED)}, and at {' and '.join(JUDGED)} {MISMATCH_TEMP} C "
          f"in {args.samples} mismatch samples")
    return code


if __name__ == "__main__":
    sys.exit(main())
