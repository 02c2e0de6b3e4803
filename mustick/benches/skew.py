"""Skew-corner sense bench: the saturation current of each device type at 0.40 V, per corner.

Each device sits alone with its gate and drain 0.40 V from its source, in one deck per
process corner, and an operating point per temperature gives its channel current. The
current is read at the source, whose junction has no bias, so that drain leakage stays out.
The bench fails when fs is not the slow-NMOS, fast-PMOS corner or sf not the opposite, and
when ss is not slower or ff not faster than tt for a device type that it is asked to judge.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from mustick.draw import stick
from mustick.spice import SpiceError, echo, header, parse_measures, prepare_folder, run_deck, run_pool

VDD = 0.40
CELL = "mustick_pn_inv_1"
MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 25, 100)

# expected sense against tt, per corner and device kind
SENSES = {
    ("fs", "n"): "slower", ("fs", "p"): "faster",
    ("sf", "n"): "faster", ("sf", "p"): "slower",
    ("ss", "n"): "slower", ("ss", "p"): "slower",
    ("ff", "n"): "faster", ("ff", "p"): "faster",
}
SKEW = ("fs", "sf")


class SkewError(SpiceError):
    pass


@dataclass(frozen=True)
class Probe:
    model: str
    w: float
    l: float

    @property
    def kind(self) -> str:
        return self.model[0]

    @property
    def label(self) -> str:
        return f"{self.model} {self.w:g}/{self.l:g}"


def grid() -> list[Probe]:
    sizes = [(0.42, l) for l in (0.15, 0.2, 0.25, 0.35, 0.4, 0.5, 1.0)] + [(1.0, 0.15), (1.0, 0.5)]
    return [Probe(model, w, l) for model in MODELS for w, l in sizes]


def cell_probes(stick_path: Path = Path("cells") / CELL / f"{CELL}.stick") -> list[Probe]:
    return list(dict.fromkeys(Probe(d.model, d.w, d.l) for d in stick.read(stick_path).devices.values()))


def temp_name(temp: int) -> str:
    return f"m{-temp}" if temp < 0 else f"{temp}"


def measure_name(index: int, temp: int) -> str:
    return f"i{index}_{temp_name(temp)}"


# deck

def write_deck(probes: list[Probe], process: str, folder: Path) -> Path:
    lines = header(f"skew sense, saturation currents at {VDD} V, {process}", process)
    lines += ["", f"VON on 0 {VDD}"]

    # each device with its source on its own supply, so the source current is the channel's
    for k, probe in enumerate(probes):
        model = f"sky130_fd_pr__{probe.model} w={probe.w:g} l={probe.l:g}"
        if probe.kind == "n":
            lines += [f"VD{k} d{k} 0 {VDD}", f"VS{k} s{k} 0 0", f"X{k} d{k} on s{k} 0 {model}"]
        else:
            lines += [f"VD{k} d{k} 0 0", f"VS{k} s{k} 0 {VDD}", f"X{k} d{k} 0 s{k} on {model}"]

    lines += ["", ".control"]
    for temp in TEMPS:
        lines += [f"option temp={temp}", "op"]
        for k, probe in enumerate(probes):
            sign = "" if probe.kind == "n" else "-"
            lines += echo(measure_name(k, temp), f"{sign}i(vs{k})")
    lines += [".endc", ".end", ""]

    path = folder / f"skew_{process}.spice"
    path.write_text("\n".join(lines))
    return path


def currents_from_text(text: str, probes: list[Probe], process: str) -> dict[tuple[Probe, str, int], float]:
    """Channel currents of one corner's run, each of which must be positive."""
    names = [measure_name(k, t) for k in range(len(probes)) for t in TEMPS]
    measures = parse_measures(text, names)
    currents = {}
    for k, probe in enumerate(probes):
        for temp in TEMPS:
            value = measures[measure_name(k, temp)]
            if value <= 0:
                raise SkewError(f"{probe.label} at {process} {temp} C: current {value:.3g} A is not positive")
            currents[(probe, process, temp)] = value
    return currents


def simulate(probes: list[Probe], process: str, folder: Path) -> dict[tuple[Probe, str, int], float]:
    deck = write_deck(probes, process, folder)
    try:
        return currents_from_text(run_deck(deck), probes, process)
    except SpiceError as error:
        raise SkewError(f"{deck}: {error}") from None


def measure(probes: list[Probe], jobs: int, out: Path) -> dict[tuple[Probe, str, int], float]:
    currents = {}
    for part in run_pool(simulate, [(probes, p) for p in PROCESSES], jobs, out):
        currents |= part
    return currents


# judgement

def holds(sense: str, current: float, typical: float) -> bool:
    return current < typical if sense == "slower" else current > typical


def judge(currents, probes: list[Probe], judged_models) -> tuple[list[str], list[str]]:
    """Failures (skew corners for every device, ss and ff for the judged models) and other misses."""
    failures, reported = [], []
    for probe in probes:
        for temp in TEMPS:
            try:
                typical = currents[(probe, "tt", temp)]
                corners = {p: currents[(probe, p, temp)] for p in PROCESSES if p != "tt"}
            except KeyError as missing:
                raise SkewError(f"no current for {missing.args[0]}") from None
            for process, current in corners.items():
                sense = SENSES[(process, probe.kind)]
                if holds(sense, current, typical):
                    continue
                message = (f"{probe.label} at {process} {temp} C carries {current:.3g} A against "
                           f"{typical:.3g} A at tt, but should be {sense}")
                if process in SKEW or probe.model in judged_models:
                    failures.append(message)
                else:
                    reported.append(message)
    return failures, reported


def table(currents, probes: list[Probe]) -> str:
    rows = ["| device | temperature, C | " + " | ".join(f"{p}, A" for p in PROCESSES) + " |",
            "|---|---|" + "---|" * len(PROCESSES)]
    for probe in probes:
        for temp in TEMPS:
            values = " | ".join(f"{currents[(probe, p, temp)]:.3g}" for p in PROCESSES)
            rows.append(f"| {probe.label} | {temp} | {values} |")
    return "\n".join(rows)


def parse_probe(text: str) -> Probe:
    """MODEL:W/L, as in pfet_01v8:0.42/0.2."""
    try:
        model, size = text.split(":")
        w, l = (float(x) for x in size.split("/"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not MODEL:W/L") from None
    if model not in MODELS:
        raise argparse.ArgumentTypeError(f"unknown device '{model}'")
    return Probe(model, w, l)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m mustick.benches.skew", description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3, help="worker processes (default 3)")
    parser.add_argument("--out", type=Path, default=Path("build/skew"), help="run folder root")
    parser.add_argument("--device", type=parse_probe, action="append", default=[],
                        help="another device to probe, MODEL:W/L")
    parser.add_argument("--judge", action="append", choices=MODELS,
                        help="a device type whose ss and ff sense must hold (default: the types in the cell)")
    args = parser.parse_args(argv)

    try:
        cell = cell_probes()
        judged = set(args.judge) if args.judge else {probe.model for probe in cell}
        probes = list(dict.fromkeys(grid() + cell + args.device))
        currents = measure(probes, args.jobs, args.out)
        failures, reported = judge(currents, probes, judged)
    except (SpiceError, stick.StickError, OSError) as error:
        print(f"skew bench FAIL: {error}", file=sys.stderr)
        return 1

    print(table(currents, probes))
    print(f"\nss and ff judged for: {', '.join(sorted(judged))}; fs and sf judged for every device")
    for message in reported:
        print(f"reported: {message}")
    for message in failures:
        print(f"FAIL: {message}")
    print(f"\nskew bench {'FAIL' if failures else 'PASS'}: {len(failures)} failed senses, "
          f"{len(reported)} reported, {len(probes)} devices at {len(TEMPS)} temperatures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
