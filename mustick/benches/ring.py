"""Ring bench: stage delay and energy per cycle of an inverting cell in an N-stage ring.

One ngspice run per cell holds the ring on its own supply and four single stages on theirs.
An operating point gives the static currents, the currents that move a stage's output from
mid-supply and the node charges, and from them the run sizes its transient: a settling time
and then a window of many estimated periods, of which only the window is stored. The period
comes from the rising mid-supply crossings of one node in that window, and the energy from
the supply charge over the whole periods between the first and the last of them. A second
run per cell times one stage of a ramp-driven chain at the ring's own slews as a cross-check.
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from mustick.netlist import SUPPLIES, Device, Netlist, NetlistError, kit_ports, read_netlist, spice_number
from mustick.spice import STEP_LIMIT, SpiceError, crossings, echo, header, parse_measures, read_wave, run_deck, run_pool

PORTS = kit_ports(("A",), ("Y",))
FETS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt")
NETLISTS = Path("build/extracted")

SETTLE_PERIODS = 3                # estimated periods skipped before the window
WINDOW_PERIODS = 16               # estimated periods in the window
LEAST_PERIODS = 10                # counted periods the window must hold
STEPS_PER_STAGE = 10              # largest time step, as a share of the estimated stage delay
# C*VDD/2 over the mid-supply current is the delay for a step at the input. A ring's stages see
# slow ramps and took 2.02x to 2.09x that long at tt (mustick_cm_inv_1, the kit's inv_1 and
# tests/cases/ring/hand_inv).
ESTIMATE_FACTOR = 2.0

RAMP_SHARE = 0.6                  # a straight ramp spends 60% of its time between 20% and 80%
ENERGY_AGREEMENT = 0.30
DELAY_AGREEMENT = 0.15

WAVE_NAMES = ("time", "v(n0)", "i(vring)")


class RingError(SpiceError):
    pass


# extracted netlist

def load_netlist(path: Path, cell: str) -> Netlist:
    """Every net must be a port, so that each capacitor belongs to a ring node or a rail."""
    try:
        return read_netlist(path, cell, ports=PORTS, models=FETS, ports_only=True)
    except NetlistError as error:
        raise RingError(str(error)) from None


def switched_capacitance(netlist: Netlist) -> float:
    """Extracted capacitance switched per ring node and cycle. A ring node is one stage's Y
    and the next stage's A, and the A-to-Y capacitor counts twice because its two ends swing
    in opposite directions."""
    on_output = netlist.capacitance("Y", SUPPLIES)
    on_input = netlist.capacitance("A", SUPPLIES)
    return on_output + on_input + 2 * netlist.capacitance("A", ("Y",))


# settings and decks

@dataclass(frozen=True)
class Settings:
    process: str = "tt"
    temp: float = 25.0
    vdd: float = 0.40
    stages: int = 11
    wire: float = 1e-15

    @property
    def label(self) -> str:
        return f"{self.process}, {self.temp:g} C, {self.vdd:g} V"


STATIC_NAMES = ("ilow", "ihigh", "iup", "idown", "qglow", "qghigh", "overlap", "cjlow", "cjhigh", "cnode",
                "tstage", "tsettle", "tstop", "tstep")


def _preamble(title: str, netlist: Netlist, settings: Settings) -> list[str]:
    return [*header(title, settings.process), f".temp {settings.temp:g}", f".include {netlist.path.resolve()}"]


def _stage(name: str, a: str, supply: str, y: str, cell: str) -> str:
    return f"{name} {a} 0 0 {supply} {supply} {y} {cell}"


def _sum(instance: str, terms: list[tuple[Device, str]]) -> str:
    return " + ".join(device.vector(instance, parameter) for device, parameter in terms) or "0"


def _gate_charge(instance: str, devices: list[Device]) -> str:
    """ngspice gives a PMOS gate charge with the sign of an NMOS one, so it falls as the gate rises."""
    return " ".join(["0", *(f"{'-' if d.model.startswith('p') else '+'} {d.vector(instance, 'qg')}" for d in devices)])


def write_ring_deck(netlist: Netlist, settings: Settings, folder: Path) -> Path:
    n, vdd, cell = settings.stages, settings.vdd, netlist.cell
    if n < 3 or n % 2 == 0:
        raise RingError(f"a ring needs an odd number of stages, at least 3, not {n}")
    wave = folder / f"{cell}_ring_wave.txt"

    lines = _preamble(f"ring of {n} {cell} at {settings.label}, {settings.wire:g} F wire on every stage output",
                      netlist, settings)

    # the ring on its own supply
    lines += ["", f"VRING vring 0 {vdd:g}"]
    for k in range(n):
        lines += [_stage(f"X{k}", f"n{k}", "vring", f"n{(k + 1) % n}", cell), f"CW{k} n{(k + 1) % n} 0 {settings.wire:g}"]
    # Alternate levels, with n0 and the last node both low: the last stage starts one edge
    # round the ring from its conflicting state.
    lines.append(".ic " + " ".join(f"v(n{k})={vdd if k % 2 else 0:g}" for k in range(n)))

    # single stages: input low, input high, and the output held at mid-supply each way
    lines += [
        "", f"VSL sl 0 {vdd:g}", _stage("XL", "0", "sl", "yl", cell),
        f"VSH sh 0 {vdd:g}", f"VAH ah 0 {vdd:g}", _stage("XH", "ah", "sh", "yh", cell),
        f"VSM sm 0 {vdd:g}", f"VYU yu 0 {vdd / 2:g}", _stage("XU", "0", "sm", "yu", cell),
        f"VAD ad 0 {vdd:g}", f"VYD yd 0 {vdd / 2:g}", _stage("XD", "ad", "sm", "yd", cell),
    ]

    # node capacitance: extracted and wire, the next gate's charge step, the output junctions
    gates = [d for d in netlist.devices if d.gate == "A"]
    overlaps = [(d, "cgdo") for d in gates for _ in range(1 + (d.drain == "Y"))]
    overlaps += [(d, "cgso") for d in gates for _ in range(1 + (d.source == "Y"))]
    junctions = [(d, "capbd") for d in netlist.devices if d.drain == "Y"]
    junctions += [(d, "capbs") for d in netlist.devices if d.source == "Y"]
    lines += ["", ".control", "op",
              *echo("ilow", "-i(vsl)"), *echo("ihigh", "-i(vsh)"),
              *echo("iup", "i(vyu)"), *echo("idown", "-i(vyd)"),
              *echo("qglow", _gate_charge("xl", gates)), *echo("qghigh", _gate_charge("xh", gates)),
              *echo("overlap", f"({_sum('xl', overlaps)} + {_sum('xh', overlaps)}) / 2"),
              *echo("cjlow", _sum("xl", junctions)), *echo("cjhigh", _sum("xh", junctions)),
              *echo("cnode", f"{switched_capacitance(netlist) + settings.wire:.6g} + (qghigh - qglow) / {vdd:g}"
                              " + overlap + (cjlow + cjhigh) / 2"),
              *echo("tstage", f"{ESTIMATE_FACTOR:g} * cnode * {vdd / 2:g} * (1 / iup + 1 / idown) / 2"),
              *echo("tsettle", f"{SETTLE_PERIODS} * {2 * n} * tstage"),
              *echo("tstop", f"tsettle + {WINDOW_PERIODS} * {2 * n} * tstage"),
              *echo("tstep", f"tstage / {STEPS_PER_STAGE}")]
    # only the window is stored
    lines += [f"stop after {STEP_LIMIT}", "tran $&tstep $&tstop $&tsettle $&tstep",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {wave.name} v(n0) i(vring)", ".endc", ".end", ""]

    path = folder / f"{cell}_ring.spice"
    path.write_text("\n".join(lines))
    return path


CHAIN_NAMES = ("delay_rise", "delay_fall")


def write_chain_deck(netlist: Netlist, settings: Settings, slew_rise: float, slew_fall: float,
                     period: float, folder: Path) -> Path:
    """Three stages with the wire load on each output, driven by a straight ramp with the
    ring's 20-80% slews; the middle stage's delay from n1 to n2 at mid-supply, both edges."""
    vdd, cell = settings.vdd, netlist.cell
    rise, fall = slew_rise / RAMP_SHARE, slew_fall / RAMP_SHARE
    lead, stop = 0.05 * period, 2.05 * period
    second = lead + period
    step = period / (2 * settings.stages) / (2 * STEPS_PER_STAGE)
    lines = _preamble(f"chain of 3 {cell} at {settings.label}, ramp with the ring's slews", netlist, settings)
    lines += ["", f"VDD vdd 0 {vdd:g}",
              f"VIN n0 0 pwl(0 0 {lead:.6g} 0 {lead + rise:.6g} {vdd:g} {second:.6g} {vdd:g} "
              f"{second + fall:.6g} 0)"]
    for k in range(3):
        lines += [_stage(f"X{k + 1}", f"n{k}", "vdd", f"n{k + 1}", cell), f"CW{k + 1} n{k + 1} 0 {settings.wire:g}"]
    middle = vdd / 2
    lines += ["", ".control", f"stop after {STEP_LIMIT}", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
              f"meas tran drise trig v(n1) val={middle:g} fall=1 targ v(n2) val={middle:g} rise=1",
              f"meas tran dfall trig v(n1) val={middle:g} rise=1 targ v(n2) val={middle:g} fall=1",
              *echo("delay_rise", "drise"), *echo("delay_fall", "dfall"), ".endc", ".end", ""]

    path = folder / f"{cell}_chain.spice"
    path.write_text("\n".join(lines))
    return path


# waveform and figures

def whole_periods(rises: list[float]) -> int:
    """Periods between the first and last rising crossing; fewer than two means no ring."""
    periods = len(rises) - 1
    if periods < 2:
        raise RingError(f"the ring did not oscillate: {len(rises)} rising crossings in the window")
    if periods < LEAST_PERIODS:
        raise RingError(f"the window holds {periods} periods, at least {LEAST_PERIODS} are needed")
    return periods


def period(rises: list[float]) -> float:
    periods = whole_periods(rises)
    return (rises[-1] - rises[0]) / periods


def charge(time: list[float], current: list[float], start: float, stop: float) -> float:
    """Integral of current from start to stop (trapezoids, interpolated at both ends)."""
    if not time[0] <= start < stop <= time[-1]:
        raise RingError(f"charge window {start:g} to {stop:g} s lies outside the waveform")

    def at(t: float) -> float:
        for k in range(1, len(time)):
            if time[k] >= t:
                share = (t - time[k - 1]) / (time[k] - time[k - 1])
                return current[k - 1] + share * (current[k] - current[k - 1])
        return current[-1]

    points = [(start, at(start))] + [(t, i) for t, i in zip(time, current) if start < t < stop] + [(stop, at(stop))]
    return sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))


def slews(time: list[float], values: list[float], vdd: float, rising: bool) -> list[float]:
    """20-80% times of every whole edge in one direction."""
    low, high = 0.2 * vdd, 0.8 * vdd
    starts = crossings(time, values, low if rising else high, rising)
    ends = crossings(time, values, high if rising else low, rising)
    found = []
    for end in ends:
        before = [t for t in starts if t < end]
        if before:
            found.append(end - before[-1])
    return found


@dataclass(frozen=True)
class Ring:
    cell: str
    settings: Settings
    periods: int
    period: float
    energy: float                 # whole supply energy per period
    current: float                # ring's average supply current
    static_low: float             # one stage, input low
    static_high: float            # one stage, input high
    slew_rise: float
    slew_fall: float
    node: float                   # hand-calculated switched capacitance per node
    settle: float
    window: float

    @property
    def stage_delay(self) -> float:
        return self.period / (2 * self.settings.stages)

    @property
    def leakage(self) -> float:
        """The ring's static share, half its stages in each state."""
        return self.settings.stages * (self.static_low + self.static_high) / 2

    @property
    def hand_energy(self) -> float:
        n, vdd = self.settings.stages, self.settings.vdd
        return n * self.node * vdd ** 2 + vdd * self.leakage * self.period


def ring_figures(cell: str, settings: Settings, measures: dict[str, float],
                 wave: tuple[list[float], list[float], list[float]]) -> Ring:
    time, voltage, supply = wave
    vdd = settings.vdd
    for name in ("ilow", "ihigh", "iup", "idown", "cnode"):
        if not measures[name] > 0:
            raise RingError(f"{cell}: {name} is {measures[name]:.3g}, not positive")

    rises = crossings(time, voltage, vdd / 2, rising=True)
    cycle = period(rises)
    periods = len(rises) - 1
    # i(vring) is negative while the source delivers
    drawn = -charge(time, supply, rises[0], rises[-1])
    rise_slews, fall_slews = slews(time, voltage, vdd, True), slews(time, voltage, vdd, False)
    if not rise_slews or not fall_slews:
        raise RingError(f"{cell}: no whole edge in the window")
    return Ring(
        cell=cell, settings=settings, periods=periods, period=cycle,
        energy=vdd * drawn / periods, current=drawn / (rises[-1] - rises[0]),
        static_low=measures["ilow"], static_high=measures["ihigh"],
        slew_rise=sum(rise_slews) / len(rise_slews), slew_fall=sum(fall_slews) / len(fall_slews),
        node=measures["cnode"], settle=measures["tsettle"], window=measures["tstop"] - measures["tsettle"],
    )


def agreement(figure: float, reference: float, tolerance: float) -> bool:
    return abs(figure / reference - 1) <= tolerance


@dataclass(frozen=True)
class Result:
    ring: Ring
    chain_delay: float            # middle stage of the ramp-driven chain, both edges averaged

    @property
    def energy_error(self) -> float:
        return self.ring.hand_energy / self.ring.energy - 1

    @property
    def delay_error(self) -> float:
        return self.chain_delay / self.ring.stage_delay - 1

    def failures(self) -> list[str]:
        found = []
        if not agreement(self.ring.hand_energy, self.ring.energy, ENERGY_AGREEMENT):
            found.append(f"{self.ring.cell}: hand energy {self.ring.hand_energy:.4g} J is {self.energy_error:+.1%} "
                         f"from the ring's {self.ring.energy:.4g} J, more than {ENERGY_AGREEMENT:.0%}")
        if not agreement(self.chain_delay, self.ring.stage_delay, DELAY_AGREEMENT):
            found.append(f"{self.ring.cell}: chain stage delay {self.chain_delay:.4g} s is {self.delay_error:+.1%} "
                         f"from the ring's {self.ring.stage_delay:.4g} s, more than {DELAY_AGREEMENT:.0%}")
        return found


# runs

def simulate(cell: str, settings: Settings, netlists: Path, folder: Path) -> Result:
    netlist = load_netlist(netlists / f"{cell}.spice", cell)
    deck = write_ring_deck(netlist, settings, folder)
    try:
        measures = parse_measures(run_deck(deck), STATIC_NAMES)
        ring = ring_figures(cell, settings, measures, read_wave(folder / f"{cell}_ring_wave.txt", WAVE_NAMES))
        chain = write_chain_deck(netlist, settings, ring.slew_rise, ring.slew_fall, ring.period, folder)
        delays = parse_measures(run_deck(chain), CHAIN_NAMES)
    except SpiceError as error:
        raise RingError(f"{cell}: {error}") from None
    return Result(ring, (delays["delay_rise"] + delays["delay_fall"]) / 2)


def measure(cells: list[str], settings: Settings, netlists: Path, jobs: int, out: Path) -> list[Result]:
    return run_pool(simulate, [(cell, settings, netlists) for cell in cells], jobs, out)


# report

COLUMNS = (
    ("period", "us", lambda r: r.ring.period * 1e6),
    ("stage delay", "us", lambda r: r.ring.stage_delay * 1e6),
    ("energy per cycle", "fJ", lambda r: r.ring.energy * 1e15),
    ("average current", "nA", lambda r: r.ring.current * 1e9),
    ("static current per stage, input low", "pA", lambda r: r.ring.static_low * 1e12),
    ("static current per stage, input high", "pA", lambda r: r.ring.static_high * 1e12),
)


def table(result: Result) -> str:
    ring = result.ring
    rows = [f"{ring.cell} at {ring.settings.label}", "| figure | value |", "|---|---|",
            f"| stages | {ring.settings.stages} |",
            f"| wire load per stage output, fF | {ring.settings.wire * 1e15:.4g} |"]
    rows += [f"| {name}, {unit} | {value(result):.4g} |" for name, unit, value in COLUMNS]
    rows += [
        f"| leakage share of the average current | {ring.leakage / ring.current:.1%} |",
        f"| 20-80% slew rising, falling, us | {ring.slew_rise * 1e6:.4g}, {ring.slew_fall * 1e6:.4g} |",
        f"| settle, window, us ({ring.periods} periods counted) | {ring.settle * 1e6:.4g}, {ring.window * 1e6:.4g} |",
        f"| switched capacitance per node (hand), fF | {ring.node * 1e15:.4g} |",
        f"| hand energy per cycle, fJ | {ring.hand_energy * 1e15:.4g} ({result.energy_error:+.1%}) |",
        f"| chain stage delay, us | {result.chain_delay * 1e6:.4g} ({result.delay_error:+.1%}) |",
    ]
    return "\n".join(rows)


def ratios(results: list[Result], reference: str) -> str:
    base = next(r for r in results if r.ring.cell == reference)
    others = [r for r in results if r.ring.cell != reference]
    rows = [f"ratio to {reference}", "| figure | " + " | ".join(r.ring.cell for r in others) + " |",
            "|---|" + "---|" * len(others)]
    for name, _, value in COLUMNS:
        rows.append(f"| {name} | " + " | ".join(f"{value(r) / value(base):.3g}" for r in others) + " |")
    return "\n".join(rows)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m mustick.benches.ring", description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+", metavar="CELL", help="cells with an extracted netlist CELL.spice")
    parser.add_argument("--out", type=Path, default=Path("build/ring"), help="run folder root")
    parser.add_argument("--netlists", type=Path, default=NETLISTS, help="folder of the extracted netlists")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=25.0, help="C")
    parser.add_argument("--vdd", type=float, default=0.40, help="V")
    parser.add_argument("--stages", type=int, default=11)
    parser.add_argument("--wire", default="1f", help="load on every stage output (default 1f)")
    parser.add_argument("--reference", help="the cell that the others are divided by (default the first)")
    parser.add_argument("--jobs", type=int, default=1, help="worker processes (default 1)")
    args = parser.parse_args(argv)

    reference = args.reference or args.cells[0]
    try:
        if reference not in args.cells:
            raise RingError(f"reference {reference} is not among the cells")
        settings = Settings(args.process, args.temp, args.vdd, args.stages, spice_number(args.wire))
        results = measure(list(dict.fromkeys(args.cells)), settings, args.netlists, args.jobs, args.out)
    except SpiceError as error:
        print(f"ring bench FAIL: {error}", file=sys.stderr)
        return 1

    for result in results:
        print(table(result), end="\n\n")
    if len(results) > 1:
        print(ratios(results, reference), end="\n\n")
    failures = [failure for result in results for failure in result.failures()]
    for failure in failures:
        print(f"FAIL: {failure}")
    print(f"ring bench {'FAIL' if failures else 'PASS'}: {len(results)} cells, {len(failures)} failed cross-checks, "
          f"energy within {ENERGY_AGREEMENT:.0%} of the hand calculation, "
          f"stage delay within {DELAY_AGREEMENT:.0%} of the chain")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
