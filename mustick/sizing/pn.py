"""Sizing sweep for the pseudo-NMOS inverter mustick_pn_inv_1.

Each candidate pair of pull-down and load gets a DC deck per process corner for its static
levels and device currents and, where the cell can switch, a transient deck that times it
between two copies of itself. A candidate whose nominal output-low levels pass then gets one
mismatch deck at ss holding 200 instances of the cell with the input high, each of which
draws its own device mismatch. The chosen candidate is the fastest at ss and -40 C of those
that keep the low level with margin in every sample. Decks run in a pool with one ngspice
thread and one run folder per worker, and a missing or garbled measure stops the sweep.
"""

from __future__ import annotations

import argparse
import math
from dataclasses import dataclass, field
from pathlib import Path

from mustick.draw import rules, stick
from mustick import spice
from mustick.spice import SpiceError, echo, header, parse_measures, prepare_folder, run_deck, run_pool

CELL = "mustick_pn_inv_1"
VDD = 0.40
LOAD_CAP = 1e-15

# layout limits
SITE = 0.46
# An lvt finger keeps its lvtn half a spacing from the rail, so its diffusion runs from
# 0.37 um up to the pad band at 0.885 um.
N_FINGER_MAX = 0.5
P_WIDTH_MAX = 1.0
WIDTH_MIN = 0.42

# specification rows and the sweep's margin, in % of VDD
VOL_LIMIT = 10.0
VOL_MARGIN = 8.0
VOH_LIMIT = 90.0

# mismatch runs
MISMATCH_PROCESS = "ss"
MISMATCH_TEMPS = (-40, 100)
MISMATCH_SAMPLES = 200
MISMATCH_SEED = 1

# Slower delays within 1% of the fastest count as a tie, which the smaller cell wins;
# the transient's time step is a thousandth of its window, so closer figures are noise.
DELAY_TIE = 0.01

# transient window
COX = 8.3e-3                      # F/m2
JUNCTION_PER_WIDTH = 1e-9         # F/m
WINDOW_MARGIN = 10


class SizingError(SpiceError):
    pass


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
    pulldown: Device
    load: Device

    def __post_init__(self):
        if not self.pulldown.model.startswith("nfet") or not self.load.model.startswith("pfet"):
            raise ValueError(f"{self.name}: pull-down must be an nfet and the load a pfet")
        if not WIDTH_MIN <= self.pulldown.w <= N_FINGER_MAX:
            raise ValueError(f"{self.name}: N finger width outside {WIDTH_MIN} to {N_FINGER_MAX} um")
        if self.load.fingers != 1 or not WIDTH_MIN <= self.load.w <= P_WIDTH_MAX:
            raise ValueError(f"{self.name}: load must be one device {WIDTH_MIN} to {P_WIDTH_MAX} um wide")

    @property
    def name(self) -> str:
        return f"{self.pulldown.key}__{self.load.key}"

    @property
    def sites(self) -> int:
        # pull-down fingers, then the load and its VPWR contact, as the stick compiler places them
        fingers, contact, gap = self.pulldown.fingers, rules.LICON, rules.LICON_GATE_SPACE
        edge = rules.DIFF_SPACE / 2 + rules.DIFF_ENCLOSE_LICON_END
        load_right = edge + (fingers + 1) * contact + fingers * (self.pulldown.l + 2 * gap) + gap + self.load.l
        width = load_right + gap + contact + edge
        if rules.DEVICES[self.load.model]["vt"] != "hvtp":
            width = max(width, load_right + rules.VT_ENCLOSE_GATE + rules.VT_WIDTH)
        return math.ceil(round(width / SITE, 6))

    def subckt(self) -> list[str]:
        return [
            f".subckt {CELL} A VGND VNB VPB VPWR Y",
            *self.pulldown.lines("N", "Y", "A", "VGND", "VNB"),
            *self.load.lines("P", "Y", "VGND", "VPWR", "VPB"),
            ".ends",
        ]

    @property
    def gate_area(self) -> float:
        return self.pulldown.w * self.pulldown.fingers * self.pulldown.l + self.load.w * self.load.l

    def node_capacitance(self) -> float:
        """Rough upper estimate of the output node's capacitance in a chain, for the window."""
        gate_area = (self.pulldown.w * self.pulldown.fingers * self.pulldown.l
                     + self.load.w * self.load.l) * 1e-12
        width = (self.pulldown.w * self.pulldown.fingers + self.load.w) * 1e-6
        return LOAD_CAP + COX * gate_area + JUNCTION_PER_WIDTH * width


@dataclass(frozen=True)
class Corner:
    process: str
    temps: tuple[int, ...]
    bench_temp: int
    transient: bool

    def dc_names(self) -> list[str]:
        levels = [level_name(side, t) for side in ("vol", "voh") for t in self.temps]
        return levels + ["iload", "ipd", "istatic"]


CORNERS = (
    Corner("tt", (-40, 25, 100), 25, True),
    Corner("ss", (-40, 25, 100), -40, True),
    Corner("fs", (-40, 25, 100), 25, False),
)
TRANSIENT_NAMES = ("tpd_rise", "tpd_fall")


def level_name(side: str, temp: int) -> str:
    return f"{side}_m{-temp}" if temp < 0 else f"{side}_{temp}"


def candidates() -> list[Candidate]:
    pulldowns = [
        Device(model, w, l, fingers)
        for model in ("nfet_01v8_lvt", "nfet_01v8")
        for w, fingers in ((0.42, 1), (0.5, 1), (0.5, 2), (0.5, 3))
        for l in (0.15, 0.25, 0.35)
    ]
    loads = [
        Device("pfet_01v8", w, l) for w in (0.42, 0.7, 1.0) for l in (0.15, 0.2, 0.25, 0.3, 0.4, 0.5)
    ] + [
        Device("pfet_01v8_hvt", w, l) for w in (0.42, 1.0) for l in (0.15, 0.2, 0.3, 0.5)
    ]
    return [Candidate(n, p) for n in pulldowns for p in loads]


def committed(stick_path: Path = Path("cells") / CELL / f"{CELL}.stick") -> Candidate:
    """The sizing drawn in the cell's stick diagram, with equal pull-down fingers."""
    devices = list(stick.read(stick_path).devices.values())
    nfets = [d for d in devices if d.model.startswith("nfet")]
    pfets = [d for d in devices if d.model.startswith("pfet")]
    if len(pfets) != 1 or not nfets or len({(d.model, d.w, d.l) for d in nfets}) != 1:
        raise SizingError(f"{stick_path}: expected equal pull-down fingers and one load")
    finger, load = nfets[0], pfets[0]
    return Candidate(Device(finger.model, finger.w, finger.l, len(nfets)), Device(load.model, load.w, load.l))


# decks

def probe_lines(candidate: Candidate, load_drain: float, pulldown_drain: float) -> list[str]:
    """Each device alone with its gate on and its drain held at the given voltage."""
    return [
        f"VPL pl 0 {VDD}",
        f"VLY ly 0 {load_drain:.9g}",
        *candidate.load.lines("PL", "ly", "0", "pl", "pl"),
        f"VNG ng 0 {VDD}",
        f"VNY ny 0 {pulldown_drain:.9g}",
        *candidate.pulldown.lines("PN", "ny", "ng", "0", "0"),
    ]


def probe_measures() -> list[str]:
    return [
        "let iload = i(vly)",
        "let ipd = -i(vny)",
        "echo mustick iload $&iload",
        "echo mustick ipd $&ipd",
    ]


def write_dc_deck(candidate: Candidate, corner: Corner, folder: Path) -> Path:
    lines = header(f"{CELL} levels and currents, {candidate.name} at {corner.process}", corner.process)
    lines += ["", *candidate.subckt()]

    # static copies, input high and input low
    lines += [
        "",
        f"VS vs 0 {VDD}",
        f"XL vs 0 0 vs vs yl {CELL}",
        f"VH vh 0 {VDD}",
        f"XH 0 0 0 vh vh yh {CELL}",
    ]

    # saturation currents, the load's drain low and the pull-down's drain high
    lines += ["", *probe_lines(candidate, 0.0, VDD)]

    lines += ["", ".control"]
    for temp in corner.temps:
        lines += [f"option temp={temp}", "op"]
        lines += echo(level_name("vol", temp), "v(yl)")
        lines += echo(level_name("voh", temp), "v(yh)")
        if temp == corner.bench_temp:
            lines += probe_measures()
            lines += echo("istatic", "-i(vs)")
    lines += [".endc", ".end", ""]

    path = folder / f"{candidate.name}_{corner.process}_dc.spice"
    path.write_text("\n".join(lines))
    return path


def transient_window(candidate: Candidate, dc: dict[str, float]) -> float:
    """A margin times the full-swing time of both edges, from the saturation currents."""
    if dc["ipd"] <= dc["iload"]:
        raise SizingError(f"{candidate.name}: the load outruns the pull-down, no falling edge")
    swing = candidate.node_capacitance() * VDD
    return WINDOW_MARGIN * (swing / dc["iload"] + swing / (dc["ipd"] - dc["iload"]))


def write_transient_deck(candidate: Candidate, corner: Corner, window: float, folder: Path) -> Path:
    start, ramp, tmax = window / 20, window / 1000, window / 1000
    half = VDD / 2
    lines = header(f"{CELL} delay, {candidate.name} at {corner.process}", corner.process)
    lines += ["", *candidate.subckt()]

    # driver, cell under test and its load
    lines += [
        "",
        f"VDD vpwr 0 {VDD}",
        f"VIN in 0 pulse(0 {VDD} {start:.4g} {ramp:.4g} {ramp:.4g} {window:.4g} {4 * window:.4g})",
        f"X1 in 0 0 vpwr vpwr a {CELL}",
        f"X2 a 0 0 vpwr vpwr y {CELL}",
        f"X3 y 0 0 vpwr vpwr z {CELL}",
        f"CL y 0 {LOAD_CAP:g}",
    ]

    lines += [
        "",
        ".control",
        f"option temp={corner.bench_temp}",
        f"stop after {spice.STEP_LIMIT}",
        f"tran {tmax:.4g} {start + 2 * window:.4g} 0 {tmax:.4g}",
        f"meas tran tpd_rise trig v(a) val={half:g} fall=1 targ v(y) val={half:g} rise=1",
        f"meas tran tpd_fall trig v(a) val={half:g} rise=1 targ v(y) val={half:g} fall=1",
        *[f"echo mustick {name} $&{name}" for name in TRANSIENT_NAMES],
        ".endc",
        ".end",
        "",
    ]

    path = folder / f"{candidate.name}_{corner.process}_tran.spice"
    path.write_text("\n".join(lines))
    return path


def sample_name(temp: int, index: int) -> str:
    return f"{level_name('vol', temp)}_{index}"


def write_mismatch_deck(candidate: Candidate, samples: int, seed: int, folder: Path) -> Path:
    """Instances of the cell with the input high; each instance draws its own mismatch."""
    lines = header(f"{CELL} output-low level in {samples} mismatch samples, {candidate.name}",
                   MISMATCH_PROCESS, seed=seed)
    lines += ["", *candidate.subckt()]
    lines += ["", f"VH vh 0 {VDD}", *[f"X{k} vh 0 0 vh vh y{k} {CELL}" for k in range(samples)]]

    lines += ["", ".control"]
    for temp in MISMATCH_TEMPS:
        lines += [f"option temp={temp}", "op"]
        lines += [f"echo mustick {sample_name(temp, k)} $&v(y{k})" for k in range(samples)]
    lines += [".endc", ".end", ""]

    path = folder / f"{candidate.name}_{MISMATCH_PROCESS}_mismatch_{samples}_seed{seed}.spice"
    path.write_text("\n".join(lines))
    return path


def mismatch_levels(text: str, samples: int) -> dict[int, list[float]]:
    """Each instance's output-low level in volts, per temperature, from a mismatch run."""
    names = [sample_name(t, k) for t in MISMATCH_TEMPS for k in range(samples)]
    measures = parse_measures(text, names)
    return {t: [measures[sample_name(t, k)] for k in range(samples)] for t in MISMATCH_TEMPS}


# running

def switches(corner: Corner, dc: dict[str, float]) -> bool:
    """True when both static levels at the bench temperature lie outside 20 to 80% of VDD."""
    vol = dc[level_name("vol", corner.bench_temp)]
    voh = dc[level_name("voh", corner.bench_temp)]
    return vol < 0.2 * VDD and voh > 0.8 * VDD


def simulate(candidate: Candidate, corner: Corner, folder: Path) -> dict[str, float]:
    """DC levels and currents, then the delays where the cell can switch."""
    deck = write_dc_deck(candidate, corner, folder)
    try:
        measures = parse_measures(run_deck(deck), corner.dc_names())
        if corner.transient and switches(corner, measures):
            window = transient_window(candidate, measures)
            deck = write_transient_deck(candidate, corner, window, folder)
            measures |= parse_measures(run_deck(deck), TRANSIENT_NAMES)
    except SpiceError as error:
        raise SizingError(f"{deck}: {error}") from None
    return measures


def simulate_mismatch(candidate: Candidate, samples: int, seed: int, folder: Path) -> dict[int, list[float]]:
    deck = write_mismatch_deck(candidate, samples, seed, folder)
    try:
        return mismatch_levels(run_deck(deck), samples)
    except SpiceError as error:
        raise SizingError(f"{deck}: {error}") from None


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
class Spread:
    """Output-low levels of a set of mismatch samples, in % of VDD."""
    worst: float
    worst_sample: int
    mean: float
    sigma: float
    count: int


def spread(levels: list[float], first_sample: int = 1) -> Spread:
    """Highest level, its sample number, mean and sample standard deviation, in % of VDD."""
    if len(levels) < 2:
        raise SizingError(f"a spread needs at least two samples, got {len(levels)}")
    pct = [100 * v / VDD for v in levels]
    index = max(range(len(pct)), key=lambda k: pct[k])
    mean = sum(pct) / len(pct)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in pct) / (len(pct) - 1))
    return Spread(pct[index], first_sample + index, mean, sigma, len(pct))


@dataclass
class Result:
    candidate: Candidate
    measures: dict[str, dict[str, float]]
    mismatch: dict[int, Spread] | None = None
    errors: list[str] = field(default_factory=list)

    def level_pct(self, side: str, process: str) -> dict[int, float]:
        corner = next(c for c in CORNERS if c.process == process)
        return {t: 100 * self.measures[process][level_name(side, t)] / VDD for t in corner.temps}

    def worst_vol(self, process: str) -> tuple[int, float]:
        return worst(self.level_pct("vol", process))

    def worst_voh(self, process: str) -> tuple[int, float]:
        return worst(self.level_pct("voh", process), highest=False)

    def delays(self, process: str) -> tuple[float, float] | None:
        measures = self.measures[process]
        if "tpd_rise" not in measures:
            return None
        return measures["tpd_rise"], measures["tpd_fall"]

    def slower_delay(self) -> float | None:
        """The slower of the two edges at ss and -40 C."""
        delays = self.delays("ss")
        return None if delays is None else max(delays)

    def ratio(self, process: str) -> float:
        return self.measures[process]["iload"] / self.measures[process]["ipd"]


# selection

def nominal_vol_passes(result: Result) -> bool:
    return not result.errors and all(result.worst_vol(process)[1] <= VOL_LIMIT for process in ("tt", "ss"))


def shortfalls(result: Result) -> list[str]:
    """Why a candidate cannot be chosen; empty when it qualifies."""
    if result.errors:
        return [f"run failed: {error}" for error in result.errors]
    reasons = []
    for process in ("tt", "ss"):
        temp, value = result.worst_vol(process)
        if value > VOL_LIMIT:
            reasons.append(f"VOL {value:.3g}% at {process} {temp} C")
    voh = result.level_pct("voh", "ss")[-40]
    if voh < VOH_LIMIT:
        reasons.append(f"VOH {voh:.3g}% at ss -40 C")
    if reasons:
        return reasons

    # nominal levels pass, so the mismatch figures must be there
    if result.mismatch is None or set(result.mismatch) != set(MISMATCH_TEMPS):
        raise SizingError(f"{result.candidate.name}: no mismatch figures at {MISMATCH_TEMPS} C")
    for temp in MISMATCH_TEMPS:
        level = result.mismatch[temp].worst
        if level > VOL_MARGIN:
            reasons.append(f"mismatch VOL {level:.3g}% at ss {temp} C")
    if result.slower_delay() is None:
        reasons.append("no delay at ss -40 C")
    return reasons


def choose(results: list[Result]) -> Result:
    """The qualifying candidate with the shortest slower delay at ss -40 C; ties go to the smaller cell."""
    qualified = [r for r in results if not shortfalls(r)]
    if not qualified:
        raise SizingError(f"none of {len(results)} candidates keeps both low-level rows with margin")
    fastest = min(r.slower_delay() for r in qualified)
    tied = [r for r in qualified if r.slower_delay() <= fastest * (1 + DELAY_TIE)]
    return min(tied, key=lambda r: (r.candidate.sites, r.candidate.gate_area, r.slower_delay()))


# sweeps

def sweep(jobs: int, out: Path, grid: list[Candidate] | None = None,
          samples: int = MISMATCH_SAMPLES, seed: int = MISMATCH_SEED) -> list[Result]:
    grid = candidates() if grid is None else grid

    # A run that fails (an operating point that does not converge, say) fails its candidate,
    # which then stays in the table with the error and cannot be chosen.
    results = {candidate: Result(candidate, {}) for candidate in grid}
    pairs = [(simulate, candidate, corner) for candidate in grid for corner in CORNERS]
    for (_, candidate, corner), (measures, error) in zip(pairs, run_pool(attempt, pairs, jobs, out)):
        if error:
            results[candidate].errors.append(error)
        else:
            results[candidate].measures[corner.process] = measures

    # mismatch only where the nominal low levels pass
    passing = [r for r in results.values() if nominal_vol_passes(r)]
    runs = [(simulate_mismatch, r.candidate, samples, seed) for r in passing]
    for result, (levels, error) in zip(passing, run_pool(attempt, runs, jobs, out)):
        if error:
            result.errors.append(error)
        else:
            result.mismatch = {t: spread(levels[t]) for t in MISMATCH_TEMPS}
    return list(results.values())


def one_per_run(candidate: Candidate, seeds: list[int], jobs: int, out: Path) -> dict[int, list[float]]:
    """Each seed's single instance in a run of its own, as the mismatch row samples it."""
    runs = run_pool(simulate_mismatch, [(candidate, 1, s) for s in seeds], jobs, out)
    return {t: [run[t][0] for run in runs] for t in MISMATCH_TEMPS}


def draws(candidate: Candidate, seeds: list[int], samples: int, jobs: int, out: Path) -> dict[int, list[Spread]]:
    """The spread of one mismatch deck per seed, to show how the worst of a draw moves."""
    runs = run_pool(simulate_mismatch, [(candidate, samples, s) for s in seeds], jobs, out)
    return {t: [spread(run[t]) for run in runs] for t in MISMATCH_TEMPS}


# reports

def spread_cell(value: Spread | None) -> str:
    return "" if value is None else f"{value.worst:.3g} / {value.mean:.3g} / {value.sigma:.3g}"


def table(results: list[Result]) -> str:
    rows = [
        "| pull-down W/L | load W/L | sites | VOL ss, % (C) | VOL tt, % (C) | VOH ss -40 C, % "
        "| tpd tt 25 C rise / fall, ns | tpd ss -40 C rise / fall, us "
        "| mismatch VOL ss -40 C worst / mean / sigma, % | mismatch VOL ss 100 C worst / mean / sigma, % "
        "| I static tt 25 C, nA | load/pull-down fs 25 C | VOL fs -40 / 25 / 100 C, % |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        candidate = result.candidate
        cells = [candidate.pulldown.label, candidate.load.label, str(candidate.sites)]
        if result.errors:
            rows.append("| " + " | ".join(cells) + f" | run failed, see {len(result.errors)} error(s) |")
            continue
        for temp, value in (result.worst_vol("ss"), result.worst_vol("tt")):
            cells.append(f"{value:.3g} ({temp})")
        cells.append(f"{result.level_pct('voh', 'ss')[-40]:.3g}")
        for process, scale in (("tt", 1e9), ("ss", 1e6)):
            delays = result.delays(process)
            cells.append("no swing" if delays is None else " / ".join(f"{d * scale:.3g}" for d in delays))
        for temp in MISMATCH_TEMPS:
            cells.append(spread_cell(None if result.mismatch is None else result.mismatch[temp]))
        cells.append(f"{result.measures['tt']['istatic'] * 1e9:.3g}")
        cells.append(f"{result.ratio('fs'):.3g}")
        cells.append(" / ".join(f"{v:.3g}" for v in result.level_pct("vol", "fs").values()))
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def spread_line(label: str, value: Spread) -> str:
    return (f"{label}: worst {value.worst:.3g}% (sample {value.worst_sample}), "
            f"mean {value.mean:.3g}%, sigma {value.sigma:.3g}% over {value.count}")


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(prog="python -m mustick.sizing.pn", description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3, help="worker processes (default 3)")
    parser.add_argument("--out", type=Path, default=Path("build/sizing"), help="run folder root")
    parser.add_argument("--samples", type=int, default=MISMATCH_SAMPLES, help="mismatch samples per deck")
    parser.add_argument("--draws", type=int, default=10, help="mismatch decks, seeds 1 to N, for the chosen and committed sizings")
    args = parser.parse_args(argv)

    results = sweep(args.jobs, args.out, samples=args.samples)
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "table.md").write_text(table(results) + "\n")
    print(f"{len(results)} candidates, {sum(r.mismatch is not None for r in results)} with mismatch runs; "
          f"whole table in {args.out / 'table.md'}")
    failed = [r for r in results if r.errors]
    print(f"{len(failed)} candidates failed a run and cannot be chosen:")
    for result in failed:
        for error in result.errors:
            print(f"  FAILED {result.candidate.name}: {error}")

    # qualifying candidates, fastest first
    qualified = sorted((r for r in results if not shortfalls(r)), key=Result.slower_delay)
    print(f"\n{len(qualified)} candidates keep both low-level rows with margin and VOH at ss -40 C:\n")
    print(table(qualified))

    chosen = choose(results)
    current = committed()
    print(f"\nchosen: {chosen.candidate.pulldown.label} with {chosen.candidate.load.label}, "
          f"{chosen.candidate.sites} sites, slower delay at ss -40 C {chosen.slower_delay() * 1e6:.3g} us")
    by_name = {r.candidate: r for r in results}
    if chosen.candidate == current:
        print("the chosen sizing is the committed one")
    elif current in by_name:
        reasons = shortfalls(by_name[current])
        print(f"committed: {current.pulldown.label} with {current.load.label}, "
              f"{'qualifies' if not reasons else 'misses: ' + '; '.join(reasons)}")

    # one deck of many instances against one run per sample, as the mismatch row samples it
    seeds = list(range(1, args.samples + 1))
    for candidate in dict.fromkeys((current, chosen.candidate)):
        folder = prepare_folder(args.out / "compare")
        deck = simulate_mismatch(candidate, args.samples, MISMATCH_SEED, folder)
        runs = one_per_run(candidate, seeds, args.jobs, args.out / "compare")
        print(f"\n{candidate.pulldown.label} with {candidate.load.label} at ss:")
        for temp in MISMATCH_TEMPS:
            print(spread_line(f"  {temp} C, one deck of {args.samples}, seed {MISMATCH_SEED}", spread(deck[temp])))
            print(spread_line(f"  {temp} C, one run per sample, seeds 1 to {args.samples}", spread(runs[temp])))

    # how far the worst of 200 moves between draws
    for candidate in dict.fromkeys((chosen.candidate, current)):
        spreads = draws(candidate, list(range(1, args.draws + 1)), args.samples, args.jobs, args.out / "draws")
        print(f"\n{candidate.pulldown.label} with {candidate.load.label}, {args.draws} decks of {args.samples} at ss:")
        for temp in MISMATCH_TEMPS:
            worsts = ", ".join(f"{s.worst:.3g}" for s in spreads[temp])
            print(f"  {temp} C worst per deck: {worsts}")


if __name__ == "__main__":
    main()
