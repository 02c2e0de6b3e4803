"""Provisional sizing sweep for the pseudo-NMOS inverter mustick_pn_inv_1.

Each candidate pair of pull-down and load gets a DC deck per process corner, which prints
both static levels at each temperature and the current of each device alone. Where the
cell can switch, a transient deck then times it between two copies of itself, over a
window set from those currents. Decks run in a process pool with one ngspice thread and
one run folder per worker, and a missing or garbled measure stops the sweep.
"""

from __future__ import annotations

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

from mustick import rules, spice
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
    def label(self) -> str:
        width = f"{self.fingers}x{self.w:g}" if self.fingers > 1 else f"{self.w:g}"
        return f"{self.model} {width}/{self.l:g}"

    @property
    def key(self) -> str:
        return f"{self.model}_{self.fingers}x{self.w:g}_{self.l:g}"

    def lines(self, name: str, d: str, g: str, s: str, b: str) -> list[str]:
        return [
            f"X{name}{k} {d} {g} {s} {b} sky130_fd_pr__{self.model} w={self.w:g} l={self.l:g}"
            for k in range(self.fingers)
        ]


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
    Corner("fs", (25,), 25, False),
)
TRANSIENT_NAMES = ("tpd_rise", "tpd_fall")


def level_name(side: str, temp: int) -> str:
    return f"{side}_m{-temp}" if temp < 0 else f"{side}_{temp}"


def candidates() -> list[Candidate]:
    pulldowns = [
        Device("nfet_01v8_lvt", w, l, fingers)
        for w, fingers in ((0.42, 1), (0.5, 1), (0.5, 2), (0.5, 3))
        for l in (0.15, 0.25)
    ]
    loads = [
        Device(model, 0.42, l)
        for model, lengths in (("pfet_01v8", (0.15, 0.2, 0.3, 0.5)), ("pfet_01v8_hvt", (0.2, 0.5)))
        for l in lengths
    ]
    return [Candidate(n, p) for n in pulldowns for p in loads]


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


# figures

def worst(values: dict[int, float], highest: bool = True) -> tuple[int, float]:
    """Temperature and value of the highest entry, or of the lowest one."""
    if not values:
        raise SizingError("no values to choose the worst from")
    pick = max if highest else min
    temp = pick(values, key=lambda t: values[t])
    return temp, values[temp]


@dataclass
class Result:
    candidate: Candidate
    measures: dict[str, dict[str, float]]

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

    def ratio(self, process: str) -> float:
        return self.measures[process]["iload"] / self.measures[process]["ipd"]


def sweep(jobs: int, out: Path, grid: list[Candidate] | None = None) -> list[Result]:
    grid = candidates() if grid is None else grid
    pairs = [(candidate, corner) for candidate in grid for corner in CORNERS]
    measures = dict(zip(((c, k.process) for c, k in pairs), run_pool(simulate, pairs, jobs, out)))
    return [Result(candidate, {c.process: measures[(candidate, c.process)] for c in CORNERS})
            for candidate in grid]


def table(results: list[Result]) -> str:
    rows = [
        "| nfet_01v8_lvt W/L | load W/L | sites | VOL ss, % (C) | VOL tt, % (C) | VOH ss, % (C) "
        "| tpd tt 25 C rise / fall, ns | tpd ss -40 C rise / fall, us | I static tt 25 C, nA "
        "| load/pull-down tt 25 C | load/pull-down fs 25 C | VOL fs 25 C, % |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        candidate = result.candidate
        cells = [
            candidate.pulldown.label.removeprefix(f"{candidate.pulldown.model} "),
            candidate.load.label,
            str(candidate.sites),
        ]
        for temp, value in (result.worst_vol("ss"), result.worst_vol("tt"), result.worst_voh("ss")):
            cells.append(f"{value:.3g} ({temp})")
        for process, scale in (("tt", 1e9), ("ss", 1e6)):
            delays = result.delays(process)
            cells.append("no swing" if delays is None else " / ".join(f"{d * scale:.3g}" for d in delays))
        cells.append(f"{result.measures['tt']['istatic'] * 1e9:.3g}")
        cells += [f"{result.ratio('tt'):.3g}", f"{result.ratio('fs'):.3g}"]
        cells.append(f"{result.level_pct('vol', 'fs')[25]:.3g}")
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(prog="python -m mustick.sizing", description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=4, help="worker processes (default 4)")
    parser.add_argument("--out", type=Path, default=Path("build/sizing"), help="run folder root")
    args = parser.parse_args(argv)

    results = sweep(args.jobs, args.out)
    print(table(results))
    ratios = [r.ratio("fs") for r in results]
    print()
    print(f"load/pull-down saturation current ratio at fs 25 C: {min(ratios):.3g} to {max(ratios):.3g}")


if __name__ == "__main__":
    main()
