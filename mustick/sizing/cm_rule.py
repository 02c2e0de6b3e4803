"""The static CMOS sweep's selection rule and the figures it judges: a candidate's nominal levels,
delays and static currents, the samples of its mismatch draws, and the order in which the
qualified candidates are confirmed."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from mustick.sizing import judged
from mustick.sizing.cm_cells import LOAD_CAP, Candidate, Topology
from mustick.sizing.cm_decks import CORNERS, DECK_DEVICES, LEAKAGE_CORNER, SS, TEMPS, TT, Draw, leakage_name, level_name
from mustick.sizing.judged import Corner
from mustick.sizing.pn import worst
from mustick.sizing.pn_cells import SizingError

# The bench allows 10% of VDD; half of it leaves margin for the layout's parasitics and mismatch.
LEVEL_LIMIT = 5.0
# A two-input cell needs a fifth site for a pull-up of L 0.2 um or longer, the length at which
# the pfet_01v8's leakage lets the low level hold at fs and 100 C under mismatch.
# The taper's inverters get what k fingers of mustick_cm_inv_1's devices take.
SITES_LIMIT = {"mustick_cm_inv_1": 4, "mustick_cm_nand2_1": 5, "mustick_cm_nor2_1": 5,
               "mustick_cm_inv_4": 8, "mustick_cm_inv_16": 29}
BALANCE_LIMIT = 1.2

# finalists confirmed before the sweep gives up on a cell
FINALISTS = 12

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
     of seed {judged.CONFIRM_SEED} all stay within {judged.LIMIT:g}% of VDD of their rail wherever step 3 looks.
  A draw whose deck would hold more than {DECK_DEVICES} devices runs in equal parts on the seeds that follow.
  The drivers (cm_inv_4, cm_inv_16) are judged at a load of {LOAD_CAP * 1e15:g} fF times their drive beside the next
  copy, and their mismatch draws run one candidate at a time from the fastest, until the order is settled."""


class Unbalanced(SizingError):
    """Candidates qualify but none is balanced within the bound, or none of the balanced ones
    keeps the mismatch margin."""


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


def in_order(results: list[Result]) -> bool:
    """Whether the cell's mismatch draws run one candidate at a time in the rule's order. A
    driver's decks hold 4 or 16 times the devices, so its draws stop once the choice is settled."""
    return bool(results) and results[0].candidate.topology.drive > 1


def unresolved(results: list[Result], done: list[Result]) -> list[Result]:
    """Balanced nominal qualifiers not yet drawn, fastest at ss -40 C first."""
    nominal = [r for r in results if not nominal_shortfalls(r)]
    waiting = [r for r in nominal if balanced(r.balance()) and all(r is not d for d in done)]
    return sorted(waiting, key=Result.slower_delay)


def settled(results: list[Result], done: list[Result]) -> list[Result]:
    """The start of the rule's order that no candidate still undrawn can enter: each pick holds
    while every undrawn candidate is slower than the tie band of the fastest one left."""
    waiting = unresolved(results, done)
    bound = waiting[0].slower_delay() if waiting else math.inf
    try:
        order = ranking(results)
    except SizingError:
        return []
    found, left = [], list(order)
    for pick in order:
        if not min(r.slower_delay() for r in left) * (1 + judged.DELAY_TIE) < bound:
            break
        found.append(pick)
        left.remove(pick)
    return found


def mismatch_batch(results: list[Result], done: list[Result]) -> list[Result]:
    """The next candidates to get a mismatch deck: every balanced nominal qualifier at once, or
    where none is balanced, the next few best-balanced nominal qualifiers while none run so far
    keeps the margin. A driver takes its balanced qualifiers one at a time, fastest first, until
    a settled finalist is left to confirm."""
    if in_order(results) and (waiting := unresolved(results, done)):
        found = settled(results, done)
        order = found[:FINALISTS]
        if len(tried(order)) < len(order) or any(not confirmation_shortfalls(r) for r in order) or len(found) >= FINALISTS:
            return []
        return waiting[:1]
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
        order = ranking(results)
        if in_order(results):
            order = settled(results, [r for r in results if r.mismatch or r.mismatch_errors])
        return order[:FINALISTS], True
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


# A cell's sweep: its candidates, the committed sizing, and those that got delay and mismatch decks
@dataclass
class CellRun:
    cell: str
    results: list[Result]
    committed: Result
    committed_sites: int
    timed: list[Result] = field(default_factory=list)
    mismatch_pool: list[Result] = field(default_factory=list)
    committed_at: str = "the working tree"
