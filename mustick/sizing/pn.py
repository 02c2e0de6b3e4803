"""Sizing sweep for the pseudo-NMOS cells mustick_pn_inv_1, mustick_pn_nand2_1 and mustick_pn_nor2_1.

Each candidate pair of pull-down and load gets a DC deck per corner, each at its own supply,
for its static levels over every input vector and its device currents, and a transient deck at
tt and ss that times each input between two copies of the cell. A candidate whose nominal levels
pass gets one mismatch deck per judged corner of 200 instances, each drawing its own mismatch,
with every vector that pulls Y low applied in turn, and qualifies when every sample keeps the
margin. The qualified candidates are then confirmed on 1,000 samples in the order of the
selection rule, and the first with no sample over the limit is chosen. Decks run in a pool with
one ngspice thread and one run folder per worker, and a missing or garbled measure fails its
candidate.
"""

from __future__ import annotations

import argparse
import itertools
import time
from functools import partial
from dataclasses import dataclass, field
from pathlib import Path

from mustick.sizing import judged
from mustick.sizing.judged import Corner
from mustick.sizing.pn_cells import CELLS, INVERTER, Candidate, SizingError, candidates, committed
from mustick.sizing.pn_decks import SLOW, TYPICAL, delays, level_pct, simulate, simulate_mismatch
from mustick.spice import SpiceError, models_folder, run_pool

# corners: the judged ones, and fs, where a pseudo-NMOS gate has no low level to keep
JUDGED = judged.PSEUDO_NMOS
NOMINAL = judged.PSEUDO_NMOS + judged.SKEW
TEMPS = judged.TEMPS

# finalists confirmed before the sweep gives up
FINALISTS = 12

RULE = f"""\
Selection rule:
  1. Nominal: VOL at most {judged.LIMIT:g}% of VDD over every vector that pulls Y low, and VOH at least
     {100 - judged.LIMIT:g}% over every other vector, at {', '.join(c.label for c in JUDGED)}, at {', '.join(str(t) for t in TEMPS)} C.
  2. Mismatch: in {judged.SAMPLES} samples (seed {judged.SEED}) at each of those corners and
     temperatures, every low vector applied to the same instances, the worst VOL at most {judged.MARGIN:g}% of VDD.
  3. Order: shortest slower delay over the inputs at ss -40 C; delays within {100 * judged.DELAY_TIE:g}% of it tie,
     and then fewer sites, then smaller gate area win.
  4. Confirmation: in that order, the first with no sample over {judged.LIMIT:g}% of VDD in
     {judged.CONFIRM_SAMPLES} samples (seed {judged.CONFIRM_SEED}) at each corner and temperature;
     at most {FINALISTS} finalists."""


def attempt(function, *args):
    """The function's value and no error, or no value and the error; the last argument is the folder."""
    try:
        return function(*args), None
    except SizingError as error:
        return None, str(error)


# figures

def worst(values: dict, highest: bool = True) -> tuple:
    """Key (a temperature, a vector) and value of the highest entry, or of the lowest one."""
    if not values:
        raise SizingError("no values to choose the worst from")
    pick = max if highest else min
    key = pick(values, key=lambda k: values[k])
    return key, values[key]


@dataclass(frozen=True)
class Sample:
    """One instance's output-low level, in % of its corner's VDD."""
    value: float
    corner: Corner
    temp: int
    index: int                    # instance in the deck, X0 first

    def __str__(self) -> str:
        return f"{self.value:.4g}% at {self.corner.label} {self.temp} C, sample X{self.index}"


@dataclass(frozen=True)
class Draw:
    """Output-low levels of one mismatch draw at every judged corner and temperature, in % of VDD."""
    samples: int
    seed: int
    levels: dict[Corner, dict[int, list[float]]]

    def __post_init__(self):
        missing = [c.label for c in JUDGED if c not in self.levels]
        if missing:
            raise SizingError(f"draw of seed {self.seed} has no figures at {', '.join(missing)}")
        for corner in JUDGED:
            if set(self.levels[corner]) != set(TEMPS):
                raise SizingError(f"draw of seed {self.seed} at {corner.label} has temperatures "
                                  f"{sorted(self.levels[corner])}, not {list(TEMPS)}")
            for temp, values in self.levels[corner].items():
                if len(values) != self.samples:
                    raise SizingError(f"draw of seed {self.seed} at {corner.label} {temp} C has "
                                      f"{len(values)} samples, not {self.samples}")

    @classmethod
    def from_volts(cls, samples: int, seed: int, volts: dict[Corner, dict[int, list[float]]]) -> Draw:
        return cls(samples, seed, {corner: {t: [100 * v / corner.vdd for v in values] for t, values in by_temp.items()}
                                   for corner, by_temp in volts.items()})

    @classmethod
    def from_high_volts(cls, samples: int, seed: int, volts: dict[Corner, dict[int, list[float]]]) -> Draw:
        """A draw of output-high levels, each as its distance below VDD, so that the worst is the highest."""
        return cls(samples, seed, {corner: {t: [100 - 100 * v / corner.vdd for v in values] for t, values in by_temp.items()}
                                   for corner, by_temp in volts.items()})

    def worst(self, corner: Corner | None = None, temp: int | None = None) -> Sample:
        """The highest sample over every judged corner and temperature, or at the ones given."""
        values = {(c, t, k): v
                  for c in JUDGED if corner in (None, c)
                  for t in TEMPS if temp in (None, t)
                  for k, v in enumerate(self.levels[c][t])}
        (c, t, k), value = worst(values)
        return Sample(value, c, t, k)

    def over(self, limit: float, corner: Corner, temp: int | None = None) -> int:
        """Samples over the limit at the corner, at one temperature or at any of them."""
        temps = TEMPS if temp is None else (temp,)
        return sum(any(self.levels[corner][t][k] > limit for t in temps) for k in range(self.samples))


@dataclass
class Result:
    candidate: Candidate
    measures: dict[Corner, dict[str, float]]
    mismatch: Draw | None = None
    errors: list[str] = field(default_factory=list)

    def level_pct(self, side: str, corner: Corner) -> dict[int, float]:
        measures = self.measures.get(corner)
        if measures is None:
            raise SizingError(f"{self.candidate.name}: no figures at {corner.label}")
        return level_pct(measures, self.candidate.topology, side, corner, self.candidate.name)

    def worst_vol(self, corner: Corner) -> tuple[int, float]:
        return worst(self.level_pct("vol", corner))

    def worst_voh(self, corner: Corner) -> tuple[int, float]:
        return worst(self.level_pct("voh", corner), highest=False)

    def delays(self, corner: Corner) -> tuple[float, float] | None:
        """The slowest rise and fall over the inputs."""
        return delays(self.measures[corner], self.candidate.topology)

    def slower_delay(self) -> float | None:
        """The slower of the two edges at ss and -40 C.

        A very slow cell's fall delay can be negative, its output crossing VDD/2 before its
        slowly rising input does because its trip point lies far below VDD/2; the rise is
        then the slower edge."""
        delays = self.delays(SLOW)
        return None if delays is None else max(delays)

    def ratio(self, corner: Corner) -> float:
        return self.measures[corner]["iload"] / self.measures[corner]["ipd"]


# selection

def level_shortfalls(result: Result) -> list[str]:
    """The nominal level rows that a candidate misses, the worst temperature of each corner."""
    reasons = []
    for corner in JUDGED:
        temp, value = result.worst_vol(corner)
        if value > judged.LIMIT:
            reasons.append(f"VOL {value:.4g}% at {corner.label} {temp} C")
        temp, value = result.worst_voh(corner)
        if value < 100 - judged.LIMIT:
            reasons.append(f"VOH {value:.4g}% at {corner.label} {temp} C")
    return reasons


def nominal_passes(result: Result) -> bool:
    return not result.errors and not level_shortfalls(result)


def shortfalls(result: Result) -> list[str]:
    """Why a candidate cannot be a finalist; empty when it qualifies."""
    if result.errors:
        return [f"run failed: {error}" for error in result.errors]
    reasons = level_shortfalls(result)
    if reasons:
        return reasons

    # nominal levels pass, so the mismatch figures must be there
    if result.mismatch is None:
        raise SizingError(f"{result.candidate.name}: no mismatch figures")
    sample = result.mismatch.worst()
    if sample.value > judged.MARGIN:
        reasons.append(f"mismatch VOL {sample}")
    if result.slower_delay() is None:
        reasons.append("no delay at ss -40 C")
    return reasons


def selection_order(results: list[Result]):
    """The qualified candidates, each the one that the rule picks once those before it are dropped."""
    remaining = [r for r in results if not shortfalls(r)]
    if not remaining:
        raise SizingError(f"none of {len(results)} candidates keeps the nominal and mismatch rows")
    yield from judged.rule_order(remaining)


def choose(results: list[Result]) -> Result:
    """The qualifying candidate with the shortest slower delay at ss -40 C; ties go to the smaller cell."""
    return next(selection_order(results))


@dataclass
class Trial:
    """A finalist's confirmation draw, or the error of its run."""
    result: Result
    draw: Draw | None
    error: str | None = None

    @property
    def confirmed(self) -> bool:
        return self.draw is not None and self.draw.worst().value <= judged.LIMIT


class Unconfirmed(SizingError):
    def __init__(self, message: str, tried: list[Trial]):
        super().__init__(message)
        self.tried = tried


def confirm(results: list[Result], confirmation, count: int = FINALISTS) -> tuple[Result, list[Trial]]:
    """The first finalist in selection order whose confirmation draw keeps the limit, and the trials.
    confirmation(candidate) gives (draw, error) as attempt does."""
    tried = []
    for result in itertools.islice(selection_order(results), count):
        trial = Trial(result, *confirmation(result.candidate))
        tried.append(trial)
        if trial.confirmed:
            return result, tried
    raise Unconfirmed(f"none of {len(tried)} finalists keeps every one of {judged.CONFIRM_SAMPLES} samples "
                      f"within {judged.LIMIT:g}% of VDD", tried)


# sweeps

def draw_runs(grid: list[Candidate], samples: int, seed: int, jobs: int, out: Path, side: str = "vol") -> dict[Candidate, tuple]:
    """One mismatch deck per judged corner for each candidate, as (draw, error) per candidate. A draw
    of the output-high side holds each level's distance below VDD."""
    function = simulate_mismatch if side == "vol" else partial(simulate_mismatch, side=side)
    runs = [(function, candidate, corner, samples, seed) for candidate in grid for corner in JUDGED]
    found = {candidate: ({}, []) for candidate in grid}
    for (_, candidate, corner, _, _), (levels, error) in zip(runs, run_pool(attempt, runs, jobs, out)):
        volts, errors = found[candidate]
        if error:
            errors.append(error)
        else:
            volts[corner] = levels
    convert = Draw.from_volts if side == "vol" else Draw.from_high_volts
    draws = {}
    for candidate, (volts, errors) in found.items():
        if errors:
            draws[candidate] = (None, "; ".join(errors))
        else:
            draws[candidate] = (convert(samples, seed, volts), None)
    return draws


def sweep(jobs: int, out: Path, grid: list[Candidate] | None = None) -> list[Result]:
    grid = candidates(INVERTER) if grid is None else grid

    # A run that fails (an operating point that does not converge, say) fails its candidate,
    # which then stays in the table with the error and cannot be chosen.
    results = {candidate: Result(candidate, {}) for candidate in grid}
    pairs = [(simulate, candidate, corner) for candidate in grid for corner in NOMINAL]
    for (_, candidate, corner), (measures, error) in zip(pairs, run_pool(attempt, pairs, jobs, out)):
        if error:
            results[candidate].errors.append(error)
        else:
            results[candidate].measures[corner] = measures

    # mismatch only where the nominal levels pass
    passing = [r for r in results.values() if nominal_passes(r)]
    draws = draw_runs([r.candidate for r in passing], judged.SAMPLES, judged.SEED, jobs, out)
    for result in passing:
        draw, error = draws[result.candidate]
        if error:
            result.errors.append(error)
        else:
            result.mismatch = draw
    return list(results.values())


class Confirmations:
    """Confirmation draws run in the pool and kept, so that several candidates can share one pool."""

    def __init__(self, jobs: int, out: Path):
        self.jobs, self.out, self.found = jobs, out, {}

    def run(self, grid: list[Candidate]) -> None:
        grid = [c for c in dict.fromkeys(grid) if c not in self.found]
        if grid:
            self.found |= draw_runs(grid, judged.CONFIRM_SAMPLES, judged.CONFIRM_SEED, self.jobs, self.out)

    def __call__(self, candidate: Candidate) -> tuple[Draw | None, str | None]:
        self.run([candidate])
        return self.found[candidate]


# reports

def corner_cells(result: Result, figure) -> str:
    return " / ".join(figure(result, corner) for corner in JUDGED)


def table(results: list[Result]) -> str:
    corners = " / ".join(c.label for c in JUDGED)
    rows = [
        f"| pull-down W/L | load W/L | sites | worst VOL ({corners}), % | lowest VOH, % (corner C) "
        f"| tpd tt 25 C rise / fall, ns | tpd ss -40 C rise / fall, us "
        f"| mismatch worst of {judged.SAMPLES} ({corners}), % | I static tt 25 C, nA "
        "| load/pull-down fs 25 C | VOL fs -40 / 25 / 100 C, % |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        candidate = result.candidate
        cells = [candidate.pulldown.label, candidate.load.label, str(candidate.sites)]
        if result.errors:
            rows.append("| " + " | ".join(cells) + f" | run failed, see {len(result.errors)} error(s) |")
            continue
        cells.append(corner_cells(result, lambda r, c: f"{r.worst_vol(c)[1]:.3g}"))
        lowest = {(c, t): v for c in JUDGED for t, v in result.level_pct("voh", c).items()}
        (corner, temp), voh = worst(lowest, highest=False)
        cells.append(f"{voh:.4g} ({corner.label} {temp})")
        for corner, scale in ((TYPICAL, 1e9), (SLOW, 1e6)):
            delays = result.delays(corner)
            cells.append("no swing" if delays is None else " / ".join(f"{d * scale:.3g}" for d in delays))
        if result.mismatch is None:
            cells.append("")
        else:
            cells.append(" / ".join(f"{result.mismatch.worst(c).value:.3g}" for c in JUDGED))
        cells.append(f"{result.measures[TYPICAL]['istatic'] * 1e9:.3g}")
        fs = judged.SKEW[0]
        cells.append(f"{result.ratio(fs):.3g}")
        cells.append(" / ".join(f"{v:.3g}" for v in result.level_pct("vol", fs).values()))
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def trial_table(tried: list[Trial]) -> str:
    rows = [
        f"| finalist | sites | slower delay ss -40 C, us | worst of {judged.CONFIRM_SAMPLES} "
        f"| samples over {judged.LIMIT:g}% ({' / '.join(c.label for c in JUDGED)}) | confirmed |",
        "|---|---|---|---|---|---|",
    ]
    for trial in tried:
        candidate = trial.result.candidate
        cells = [candidate.label, str(candidate.sites), f"{trial.result.slower_delay() * 1e6:.3g}"]
        if trial.draw is None:
            cells += [f"run failed: {trial.error}", "", "no"]
        else:
            cells.append(str(trial.draw.worst()))
            cells.append(" / ".join(str(trial.draw.over(judged.LIMIT, c)) for c in JUDGED))
            cells.append("yes" if trial.confirmed else "no")
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def draw_grid(draw: Draw) -> str:
    """Worst sample and the count over the limit at each judged corner and temperature."""
    rows = [
        f"| corner | " + " | ".join(f"{t} C worst, % (sample) | over {judged.LIMIT:g}%" for t in TEMPS) + " |",
        "|---|" + "---|---|" * len(TEMPS),
    ]
    for corner in JUDGED:
        cells = [corner.label]
        for temp in TEMPS:
            sample = draw.worst(corner, temp)
            cells += [f"{sample.value:.4g} (X{sample.index})", str(draw.over(judged.LIMIT, corner, temp))]
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def cost_table(chosen: Result, current: Result, confirmations: dict[Candidate, tuple]) -> str:
    rows = ["| | chosen | committed |", "|---|---|---|"]

    def row(label, figure):
        rows.append(f"| {label} | {figure(chosen)} | {figure(current)} |")

    def delays(corner, scale):
        return lambda r: "no swing" if r.delays(corner) is None else " / ".join(f"{d * scale:.3g}" for d in r.delays(corner))

    def confirmation(corner):
        def figure(result):
            draw, error = confirmations[result.candidate]
            if draw is None:
                return f"run failed: {error}"
            sample = draw.worst(corner)
            return f"{sample.value:.4g}% at {sample.temp} C, {draw.over(judged.LIMIT, corner)} over {judged.LIMIT:g}%"
        return figure

    row("pull-down", lambda r: r.candidate.pulldown.label)
    row("load", lambda r: r.candidate.load.label)
    row("sites", lambda r: str(r.candidate.sites))
    row("area, um2", lambda r: f"{r.candidate.area:.3g}")
    row("tpd tt 0.40 V 25 C rise / fall, ns", delays(TYPICAL, 1e9))
    row("tpd ss 0.40 V -40 C rise / fall, us", delays(SLOW, 1e6))
    row("I static, Y low, tt 0.40 V 25 C, nA", lambda r: f"{r.measures[TYPICAL]['istatic'] * 1e9:.3g}")
    row(f"mismatch worst of {judged.SAMPLES}", lambda r: "not run" if r.mismatch is None else str(r.mismatch.worst()))
    for corner in JUDGED:
        row(f"confirmation {corner.label}, worst of {judged.CONFIRM_SAMPLES}", confirmation(corner))
    return "\n".join(rows)


def model_counts(results: list[Result]) -> list[str]:
    """Candidates that pass the nominal rows and that qualify, per pull-down model and load model."""
    lines = []
    for part in ("pulldown", "load"):
        models = dict.fromkeys(getattr(r.candidate, part).model for r in results)
        for model in models:
            group = [r for r in results if getattr(r.candidate, part).model == model]
            nominal = [r for r in group if nominal_passes(r)]
            qualified = [r for r in group if not shortfalls(r)]
            lines.append(f"  {part} {model}: {len(group)} candidates, {len(nominal)} pass the nominal rows, "
                         f"{len(qualified)} qualify")
    return lines


def main(argv: list[str] | None = None) -> None:
    started = time.perf_counter()
    parser = argparse.ArgumentParser(prog="python -m mustick.sizing.pn", description=__doc__.splitlines()[0])
    parser.add_argument("--cell", choices=list(CELLS), default=INVERTER, help=f"cell to size (default {INVERTER})")
    parser.add_argument("--jobs", type=int, default=3, help="worker processes (default 3)")
    parser.add_argument("--out", type=Path, default=Path("build/sizing"), help="run folder root")
    args = parser.parse_args(argv)
    try:
        models_folder()
    except SpiceError as error:
        raise SystemExit(f"python -m mustick.sizing.pn: {error}") from None
    args.out.mkdir(parents=True, exist_ok=True)
    report = []

    def say(text: str = "") -> None:
        print(text, flush=True)
        report.append(text)

    def elapsed() -> str:
        return f"{(time.perf_counter() - started) / 60:.1f} min"

    say(RULE)
    say(f"cell: {args.cell}")
    current = committed(args.cell)
    grid = candidates(args.cell)
    if current not in grid:
        grid.append(current)
    results = sweep(args.jobs, args.out, grid)
    by_candidate = {r.candidate: r for r in results}
    (args.out / "candidates.md").write_text(table(results) + "\n")

    say(f"\n{len(results)} candidates, {sum(nominal_passes(r) for r in results)} pass the nominal rows and got "
        f"mismatch runs ({elapsed()}); whole table in {args.out / 'candidates.md'}")
    failed = [r for r in results if r.errors]
    say(f"{len(failed)} candidates failed a run and cannot be chosen:")
    for result in failed:
        for error in result.errors:
            say(f"  FAILED {result.candidate.name}: {error}")
    for line in model_counts(results):
        say(line)

    qualified = [r for r in results if not shortfalls(r)]
    say(f"\n{len(qualified)} candidates qualify, in selection order:\n")
    say(table(list(selection_order(results))) if qualified else "(none)")

    # confirmation, the committed sizing sharing the first finalist's pool
    confirmations = Confirmations(args.jobs, args.out / "confirm")
    finalists = [r.candidate for r in itertools.islice(selection_order(results), 1)] if qualified else []
    confirmations.run([current, *finalists])
    try:
        chosen, tried = confirm(results, confirmations)
    except Unconfirmed as error:
        say(f"\nfinalists on {judged.CONFIRM_SAMPLES} samples, seed {judged.CONFIRM_SEED}:\n")
        say(trial_table(error.tried))
        (args.out / "table.md").write_text("\n".join(report) + "\n")
        raise SystemExit(f"error: {error} ({elapsed()})")
    say(f"\nfinalists on {judged.CONFIRM_SAMPLES} samples, seed {judged.CONFIRM_SEED} ({elapsed()}):\n")
    say(trial_table(tried))

    say(f"\nchosen: {chosen.candidate.label}, {chosen.candidate.sites} sites")
    say(f"\nchosen, worst of {judged.CONFIRM_SAMPLES} at each corner and temperature:\n")
    say(draw_grid(confirmations.found[chosen.candidate][0]))
    # The rule judges the high level nominally; its spread under mismatch is shown, not judged.
    high, error = draw_runs([chosen.candidate], judged.CONFIRM_SAMPLES, judged.CONFIRM_SEED, args.jobs,
                            args.out / "high", side="voh")[chosen.candidate]
    say(f"\nchosen, output-high level in the same {judged.CONFIRM_SAMPLES} samples, as its distance below VDD "
        f"over every vector that leaves Y high (reported, not judged):\n")
    say(f"run failed: {error}" if high is None else draw_grid(high))
    draw, error = confirmations.found[current]
    say(f"\ncommitted ({current.label}), worst of {judged.CONFIRM_SAMPLES} at each corner and temperature:\n")
    say(f"run failed: {error}" if draw is None else draw_grid(draw))
    committed_result = by_candidate[current]
    if committed_result.errors:
        say(f"\ncommitted sizing's nominal runs failed: {'; '.join(committed_result.errors)}")
    else:
        reasons = shortfalls(committed_result)
        say(f"\ncommitted sizing in the sweep: {'qualifies' if not reasons else 'misses: ' + '; '.join(reasons)}")
        say("\ncost against the committed sizing:\n")
        say(cost_table(chosen, committed_result, confirmations.found))
    say(f"\nwall time {elapsed()}")
    (args.out / "table.md").write_text("\n".join(report) + "\n")


if __name__ == "__main__":
    main()
