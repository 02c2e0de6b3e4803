"""Readout sweep: the samples under mismatch in which out loses a ring, outside the Liberty corners.

Each chosen ring's reduced readout deck runs at conditions beyond signoff's two corners, where no
Liberty exists, so its nominal period is found by measurement. The search starts from the Liberty
prediction of the same process and reruns the nominal deck until the tap's period agrees with the one
that set the window. The mismatch samples then run at that period across the worker pool, and each is
judged by the limits of the rows readout_frequency and readout_swing.
"""

from __future__ import annotations

import argparse
import math
import sys
import time as clock
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass
from pathlib import Path

from mustick import spice
from mustick.benches.readout import INPUTS, PATH_SETTLE_PERIODS, START, ReadoutError, frequency, readout_stages
from mustick.benches.readout.__main__ import SPEF, duration, predictions
from mustick.benches.readout.path import PathReading, path_deck, path_reading, probes
from mustick.benches.ro import RoError
from mustick.macro import block
from mustick.macro.spef import SpefError, net_loads, read_spef
from mustick.spice import SpiceError, StepLimitError, read_wave, run_deck, run_pool
from mustick.views.tables import Library, TableError

COMMAND = "python -m mustick.benches.readout.sweep"
READOUT_FREQUENCY = 1.0           # %, at out against the tap
READOUT_SWING = 10.0              # % of VDD
RINGS = ("ring_cm_inv", "ring_cm_nand2", "ring_cm_nor2", "ring_cm_inv_4", "ring_cm_inv_16")
PROCESSES = ("tt", "ss", "ff")
SUPPLIES = (0.40, 0.50)
TEMPERATURES = (-40.0, 25.0, 100.0)
SAMPLES = 30
NETLISTS = Path("build/extracted")
LIBRARIES = {"ss": "ss_n40C_0v40"}        # process -> Liberty corner that starts its period search
TYPICAL = "tt_025C_0v40"
PERIOD_TOLERANCE = 0.01           # measured tap period against the deck's, as a share
LONGER = 4                        # the assumed period's factor after a deck with too few periods at its tap
# A reduced deck reaches the time-point limit only with some 300 tap periods in its window of 13
# assumed ones, so a sixteenth of the assumed period still leaves whole periods to count. It takes
# that share where the partial wave of the stopped deck gives no period, and where the tap rests.
SHORTER = 16
# A tap at rest between the rails without a period sits at the ring's equilibrium: at a step of many
# of its periods the growing mode does not build up. A tap at a rail, or one that moves, only waits
# for an edge that the window is too short to hold.
STILL = 1.0                       # % of VDD, the most that a tap at rest moves through the counting window
RAIL = 10.0                       # % of VDD, the band at each rail that a tap at rest stays out of
MOST_DECKS = 8                    # nominal decks of one ring's period search
TAP_STOPPED = "the tap made fewer than two periods after settling"
OUT_STOPPED = "out made fewer than two periods after settling"


class SweepError(SpiceError):
    pass


@dataclass(frozen=True)
class Condition:
    process: str
    vdd: float                    # V
    temp: float                   # C

    @property
    def name(self) -> str:
        """In the Liberty corners' pattern, ff_n40C_0v50."""
        degrees = f"{abs(self.temp):g}".zfill(2 if self.temp < 0 else 3)
        supply = f"{self.vdd:.2f}" if round(self.vdd, 2) == self.vdd else f"{self.vdd:g}"
        return f"{self.process}_{'n' if self.temp < 0 else ''}{degrees}C_{supply.replace('.', 'v')}"

    def header(self, seed: int | None) -> list:
        title = f"readout sweep at {self.name}" + ("" if seed is None else f", mismatch seed {seed}")
        return [*spice.header(title, self.process, seed), f".temp {self.temp:g}", f".param vdd={self.vdd:g}"]


@dataclass(frozen=True)
class Setup:
    macro: block.Macro
    ports: dict
    loads: dict                   # net -> routed capacitance, F
    netlist: str                  # every cell's extracted netlist in one file


@dataclass(frozen=True)
class Sample:
    seed: int | None              # None for the nominal deck
    reading: PathReading | None   # None where the tap stopped or the run failed
    lost: tuple = ()              # why out loses the ring
    failure: str | None = None    # why the run could not be judged
    seconds: float = 0.0


@dataclass(frozen=True)
class Nominal:
    predicted: float              # s, from the process's Liberty
    period: float | None          # s, the window's period of the last deck, which the samples take
    measured: float | None        # s, at the tap in that deck
    decks: int
    sample: Sample


@dataclass(frozen=True)
class Row:
    condition: Condition
    ring: str
    nominal: Nominal
    samples: tuple
    seconds: float                # the nominal search and the samples

    @property
    def lost(self) -> list:
        return [one for one in self.samples if one.lost]

    @property
    def failures(self) -> list:
        return [one for one in (self.nominal.sample, *self.samples) if one.failure]


# one wave

def counting_start(period: float) -> float:
    return (START + PATH_SETTLE_PERIODS) * period


def columns(path: Path, ring: block.Structure, stages: list) -> tuple:
    """Time, out and the tap of a reduced deck's wave."""
    try:
        time, out, tap, *_ = read_wave(path, ("time", *probes(ring, stages)))
    except SpiceError as error:
        raise SweepError(str(error)) from None
    return time, out, tap


def read(path: Path, ring: block.Structure, stages: list, period: float) -> tuple:
    """Time, out and the tap of a reduced deck's wave, which must reach the counting window."""
    time, out, tap = columns(path, ring, stages)
    if time[-1] < counting_start(period):
        raise SweepError(f"{path}: ends at {time[-1]:g} s, before the counting window at {counting_start(period):g} s")
    return time, out, tap


def tap_period(path: Path, ring: block.Structure, stages: list, period: float, vdd: float) -> float | None:
    """From the tap's rising mid-supply crossings after the settling time; None under two periods."""
    time, _, tap = read(path, ring, stages, period)
    found = frequency(time, tap, vdd, counting_start(period))
    return None if found is None else 1 / found


def partial_period(path: Path, ring: block.Structure, stages: list, vdd: float) -> float | None:
    """The tap's period over the later half of the wave that a deck stopped at the time-point limit
    wrote; None under two periods. By then the ring has run some hundred periods, so it has settled."""
    time, _, tap = columns(path, ring, stages)
    found = frequency(time, tap, vdd, time[-1] / 2)
    return None if found is None else 1 / found


def at_rest(path: Path, ring: block.Structure, stages: list, period: float, vdd: float) -> bool:
    """Whether the tap stays between the rails, out of RAIL of each, and moves no more than STILL
    through the counting window."""
    time, _, tap = read(path, ring, stages, period)
    counted = [100 * value / vdd for t, value in zip(time, tap) if t >= counting_start(period)]
    return RAIL < min(counted) and max(counted) < 100 - RAIL and max(counted) - min(counted) <= STILL


def limits(reading: PathReading, out_stopped: bool = False) -> list:
    """Why out loses the ring; a stopped out reads 100% at out, which its own reason covers."""
    reasons = [OUT_STOPPED] if out_stopped else []
    if reading.error > READOUT_FREQUENCY and not out_stopped:
        reasons.append(f"error {reading.error:.3g}% at out")
    if reading.swing > READOUT_SWING:
        reasons.append(f"swing distance {reading.swing:.3g}% of VDD at {reading.node}")
    return reasons


def judge(path: Path, ring: block.Structure, stages: list, period: float, vdd: float) -> tuple:
    """(reading or None, reasons why out loses the ring). A tap or out that stopped loses it, while
    a wave that cannot be read or a tap that has not settled fails."""
    time, out, tap = read(path, ring, stages, period)
    after = counting_start(period)
    if frequency(time, tap, vdd, after) is None:
        return None, (TAP_STOPPED,)
    try:
        reading = path_reading(path, ring, stages, period, vdd)
    except ReadoutError as error:
        raise SweepError(f"{path}: {error}") from None
    return reading, tuple(limits(reading, frequency(time, out, vdd, after) is None))


# period search

def search(run, predicted: float, ring: block.Structure, stages: list, vdd: float) -> tuple:
    """(period, measured period, wave, decks) of the first nominal deck whose tap period lies within
    PERIOD_TOLERANCE of its own. run(period, deck) runs one and gives its wave and whether it stopped
    at the time-point limit."""
    assumed = predicted
    for deck in range(1, MOST_DECKS + 1):
        wave, limited = run(assumed, deck)
        if limited:
            assumed = partial_period(wave, ring, stages, vdd) or assumed / SHORTER
            continue
        measured = tap_period(wave, ring, stages, assumed, vdd)
        if measured is None:
            assumed = assumed / SHORTER if at_rest(wave, ring, stages, assumed, vdd) else assumed * LONGER
        elif abs(measured - assumed) <= PERIOD_TOLERANCE * assumed:
            return assumed, measured, wave, deck
        else:
            assumed = measured
    raise SweepError(f"{ring.name}: no nominal deck's tap period came within {100 * PERIOD_TOLERANCE:g}% of its own "
                     f"in {MOST_DECKS} decks, from a prediction of {duration(predicted)}")


# runs in the workers

def run_path(setup: Setup, ring: block.Structure, stages: list, condition: Condition, seed: int | None,
             period: float, stem: str, folder: Path) -> Path:
    # ngspice runs in the deck's folder, so the deck includes the header by its whole path.
    header = (folder / f"{stem}_header.spice").resolve()
    header.write_text("\n".join(condition.header(seed)) + "\n")
    wave = f"{stem}.txt"
    deck = folder / f"{stem}.spice"
    deck.write_text(path_deck(setup.macro, setup.ports, ring, setup.loads, period, condition.vdd, str(header),
                              setup.netlist, wave, stages))
    run_deck(deck)
    return folder / wave


def structure(setup: Setup, name: str) -> tuple:
    ring = next(one for one in setup.macro.structures if one.name == name)
    return ring, readout_stages(setup.macro, setup.ports, ring)


def nominal(setup: Setup, name: str, condition: Condition, predicted: float, folder: Path) -> Nominal:
    began = clock.monotonic()
    ring, stages = structure(setup, name)
    decks = 0

    def run(period: float, deck: int) -> tuple:
        nonlocal decks
        decks, stem = deck, f"{name}_nominal{deck}"
        try:
            return run_path(setup, ring, stages, condition, None, period, stem, folder), False
        except StepLimitError:
            return folder / f"{stem}.txt", True

    try:
        period, measured, wave, decks = search(run, predicted, ring, stages, condition.vdd)
        reading, lost = judge(wave, ring, stages, period, condition.vdd)
    except (SpiceError, OSError) as error:
        return Nominal(predicted, None, None, decks,
                       Sample(None, None, failure=str(error), seconds=clock.monotonic() - began))
    return Nominal(predicted, period, measured, decks, Sample(None, reading, lost, seconds=clock.monotonic() - began))


def sample(setup: Setup, name: str, condition: Condition, period: float, seed: int, folder: Path) -> Sample:
    began = clock.monotonic()
    ring, stages = structure(setup, name)
    try:
        wave = run_path(setup, ring, stages, condition, seed, period, f"{name}_seed{seed}", folder)
        reading, lost = judge(wave, ring, stages, period, condition.vdd)
    except (SpiceError, OSError) as error:
        return Sample(seed, None, failure=str(error), seconds=clock.monotonic() - began)
    # Only a lost sample's wave is kept, since the default sweep runs 2,700 samples of about 0.4 MB each.
    if not lost:
        wave.unlink()
    return Sample(seed, reading, lost, seconds=clock.monotonic() - began)


# figures

def worst(samples, figure) -> Sample | None:
    """The sample with the greatest figure(reading), the first on a tie; samples without a reading are left out."""
    found = None
    for one in samples:
        if one.reading is not None and (found is None or figure(one.reading) > figure(found.reading)):
            found = one
    return found


def outcome(rows: list) -> int:
    """2 where a run could not be judged, 1 where out lost a ring, else 0."""
    if any(row.failures for row in rows):
        return 2
    if any(row.nominal.sample.lost or row.lost for row in rows):
        return 1
    return 0


def seed_list(samples: list) -> str:
    marks = {TAP_STOPPED: " (tap stopped)", OUT_STOPPED: " (out stopped)"}
    return ", ".join(f"{one.seed}" + "".join(marks.get(reason, "") for reason in one.lost) for one in samples) or "none"


def swing_text(one: Sample | None, label: str) -> str:
    return "-" if one is None else f"{one.reading.swing:.3g}% of VDD ({one.reading.node}, {label})"


def error_text(one: Sample | None, label: str) -> str:
    return "-" if one is None else f"{one.reading.error:.3g}% ({label})"


def figures(row: Row) -> tuple:
    """The cells of a row after its condition and ring."""
    first = row.nominal.sample
    if first.failure:
        return "none", "not judged", "-", "-", "-"
    period = duration(row.nominal.measured)
    if first.lost:
        shown = first if first.reading else None
        return period, "nominal loses it", "-", swing_text(shown, "nominal"), error_text(shown, "nominal")
    swing, error = (worst(row.samples, key) for key in (lambda one: one.swing, lambda one: one.error))
    failed = len([one for one in row.samples if one.failure])
    lost = f"{len(row.lost)} of {len(row.samples)}" + (f", {failed} not judged" if failed else "")
    return (period, lost, seed_list(row.lost), swing_text(swing, f"seed {swing.seed}" if swing else ""),
            error_text(error, f"seed {error.seed}" if error else ""))


def table(rows: list, samples: int) -> str:
    lines = [f"<!-- Generated by {COMMAND}; do not edit. -->", "",
             f"Each row counts the mismatch samples, seeds 1 to {samples}, in which out loses the ring. A sample loses "
             f"it when the error at out is above {READOUT_FREQUENCY:g}%, a readout node stays farther than "
             f"{READOUT_SWING:g}% of VDD from a rail, or the tap or out makes fewer than two periods. The nominal "
             f"period is the tap's in the nominal deck that set the samples' window.", "",
             "| condition | ring | nominal period | samples lost | seeds lost | worst swing distance "
             "| worst error at out |",
             "|---|---|---|---|---|---|---|"]
    lines += [f"| {row.condition.name} | {row.ring} | " + " | ".join(figures(row)) + " |" for row in rows]
    if failures := [(row, one) for row in rows for one in row.failures]:
        lines += ["", "These runs could not be judged:", ""]
        lines += [f"- {row.condition.name}, {row.ring}, {'nominal' if one.seed is None else f'seed {one.seed}'}: "
                  f"{one.failure}" for row, one in failures]
    return "\n".join(lines) + "\n"


def line(row: Row) -> str:
    where = f"{row.condition.name} {row.ring}"
    first = row.nominal.sample
    if first.failure:
        return f"{where}: FAIL nominal: {first.failure}"
    text = (f"{where}: nominal period {duration(row.nominal.measured)} after {row.nominal.decks} nominal decks "
            f"from a prediction of {duration(row.nominal.predicted)}")
    if first.lost:
        return f"{text}, FAIL the nominal deck loses the ring: {'; '.join(first.lost)}"
    text += (f", nominal swing distance {first.reading.swing:.3g}% of VDD ({first.reading.node}) and error "
             f"{first.reading.error:.3g}%")
    text += f", {len(row.lost)} of {len(row.samples)} samples lost"
    if row.lost:
        text += " (" + "; ".join(f"seed {one.seed}: {', '.join(one.lost)}" for one in row.lost) + ")"
    if failed := [one for one in row.samples if one.failure]:
        text += f", FAIL {len(failed)} not judged (seeds {', '.join(str(one.seed) for one in failed)})"
    swing, error = (worst(row.samples, key) for key in (lambda one: one.swing, lambda one: one.error))
    if swing and error:
        text += (f", worst swing distance {swing.reading.swing:.3g}% (seed {swing.seed}), worst error "
                 f"{error.reading.error:.3g}% (seed {error.seed})")
    decks = [one.seconds for one in row.samples if not one.failure]
    if decks:
        text += f", {sum(decks) / len(decks):.1f} s a sample deck"
    return text + f", {row.seconds:.0f} s"


# the sweep

def prepare(names: list, rings: list, cells_dir: str, spef: Path, netlists: Path, lib_dir: Path,
            processes: list, out: Path) -> tuple:
    """The setup and each process's predicted period of each ring."""
    macro, ports = block.build(names, cells_dir), block.read_cells(names, cells_dir)
    known = {one.name for one in macro.structures if one.kind == "ring"}
    if unknown := [name for name in rings if name not in known]:
        raise SweepError(f"the macro of {' '.join(names)} has no ring {', '.join(unknown)}")

    # extracted cells in one netlist
    texts = []
    for cell in dict.fromkeys(one.cell for one in macro.instances):
        path = netlists / f"{cell}.spice"
        if not path.is_file():
            raise SweepError(f"{path}: no extracted netlist")
        text = path.read_text()
        texts.append(text if text.endswith("\n") else text + "\n")
    spice.models_folder()
    nets = [net for one in macro.instances for net in one.pins.values() if net not in INPUTS]
    loads = net_loads(read_spef(spef), nets, spef)
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / "cells.spice"
    netlist.write_text("".join(texts))

    # Liberty of the same process, else tt's
    predicted = {}
    for process in processes:
        library = Library(lib_dir / f"mustick__{LIBRARIES.get(process, TYPICAL)}.lib")
        found = predictions(library, macro, ports, loads)
        predicted[process] = {name: found[name].period for name in rings}
    return Setup(macro, ports, loads, str(netlist.resolve())), predicted


def sweep(setup: Setup, predicted: dict, rings: list, conditions: list, samples: int, jobs: int, out: Path) -> list:
    rows = []
    for condition in conditions:
        folder = out / condition.name
        found = run_pool(nominal, [(setup, name, condition, predicted[condition.process][name]) for name in rings],
                         jobs, folder)
        for name, first in zip(rings, found):
            began, done = clock.monotonic(), ()
            if not first.sample.failure and not first.sample.lost:
                done = tuple(run_pool(sample, [(setup, name, condition, first.period, seed)
                                               for seed in range(1, samples + 1)], jobs, folder))
            rows.append(Row(condition, name, first, done, first.sample.seconds + clock.monotonic() - began))
            print(line(rows[-1]), flush=True)
    return rows


def supply(text: str) -> float:
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a supply")
    return value


def temperature(text: str) -> float:
    value = float(text)
    if not math.isfinite(value) or value < -273.15:
        raise argparse.ArgumentTypeError(f"{text} is not a temperature")
    return value


def count(text: str) -> int:
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is below 1")
    return value


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=Path("build/readout_sweep"), help="run folder")
    parser.add_argument("--jobs", type=count, default=1, help="worker processes, one ngspice thread each (default 1)")
    parser.add_argument("--samples", type=count, default=SAMPLES, help=f"mismatch seeds 1 to N (default {SAMPLES})")
    parser.add_argument("--ring", action="append", dest="rings", metavar="RING",
                        help=f"repeatable (default {' '.join(RINGS)})")
    parser.add_argument("--process", action="append", dest="processes", choices=spice.PROCESSES, metavar="PROCESS",
                        help=f"{', '.join(spice.PROCESSES)}, repeatable (default {' '.join(PROCESSES)})")
    parser.add_argument("--vdd", action="append", dest="supplies", type=supply, metavar="VDD",
                        help=f"V, repeatable (default {' '.join(f'{value:.2f}' for value in SUPPLIES)})")
    parser.add_argument("--temp", action="append", dest="temperatures", type=temperature, metavar="TEMP",
                        help=f"C, repeatable (default {' '.join(f'{value:g}' for value in TEMPERATURES)})")
    parser.add_argument("--spef", type=Path, default=SPEF, help=f"the routed block's SPEF (default {SPEF})")
    parser.add_argument("--netlist-dir", type=Path, default=NETLISTS, help=f"extracted cells (default {NETLISTS})")
    parser.add_argument("--lib-dir", type=Path, default=Path("views/lib"),
                        help="folder of the Liberty (default views/lib)")
    parser.add_argument("--cells", default="cells", help="folder of the cells (default cells)")
    parser.add_argument("--report", type=Path, help="markdown file for the table (default sweep.md in the run folder)")
    parser.add_argument("names", nargs="+", metavar="CELL", help="the macro's cells, in its order")
    options = parser.parse_args(argv)

    rings = list(dict.fromkeys(options.rings or RINGS))
    processes = list(dict.fromkeys(options.processes or PROCESSES))
    conditions = [Condition(process, vdd, temp) for process in processes
                  for vdd in dict.fromkeys(options.supplies or SUPPLIES)
                  for temp in dict.fromkeys(options.temperatures or TEMPERATURES)]
    try:
        setup, predicted = prepare(options.names, rings, options.cells, options.spef, options.netlist_dir,
                                   options.lib_dir, processes, options.out)
    except (block.BlockError, RoError, TableError, SpefError, SpiceError, OSError) as error:
        print(f"readout sweep: {error}", file=sys.stderr)
        return 2
    try:
        rows = sweep(setup, predicted, rings, conditions, options.samples, options.jobs, options.out)
    except BrokenProcessPool as error:
        print(f"readout sweep: a worker died: {error}", file=sys.stderr)
        return 2

    report = options.report or options.out / "sweep.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(table(rows, options.samples))
    print(f"* table in {report}")
    return outcome(rows)


if __name__ == "__main__":
    sys.exit(main())
