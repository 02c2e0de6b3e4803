"""Decks of the pseudo-NMOS sizing sweep and the figures read back from their runs: static
levels over every input vector, device currents, delays between copies of the cell, and the levels
of many mismatch instances, every vector of a side applied to the same instances. The delay bench
and its measures serve the static CMOS sweep too."""

from __future__ import annotations

from pathlib import Path

from mustick import spice
from mustick.sizing import judged
from mustick.sizing.judged import Corner
from mustick.sizing.pn_cells import LOAD_CAP, WINDOW_MARGIN, Candidate, SizingError, Topology
from mustick.spice import SpiceError, echo, header, parse_measures, run_deck

TEMPS = judged.TEMPS
TYPICAL = Corner("tt", 0.40)
SLOW = Corner("ss", 0.40)
# delay benches and their temperatures; other corners take their currents at 25 C
BENCHES = {TYPICAL: 25, SLOW: -40}
CURRENT_TEMP = 25
SIDES = {"vol": "low", "voh": "high"}


# measure names

def temp_name(temp: int) -> str:
    return f"m{-temp}" if temp < 0 else f"{temp}"


def level_name(side: str, temp: int, label: str = "") -> str:
    return f"{side}_{label}_{temp_name(temp)}" if label else f"{side}_{temp_name(temp)}"


def side_vectors(topology: Topology, side: str) -> list[str]:
    return getattr(topology, SIDES[side])


def dc_names(topology: Topology) -> list[str]:
    levels = [level_name(side, t, topology.label(v)) for side in SIDES for v in side_vectors(topology, side) for t in TEMPS]
    return levels + ["iload", "ipd", "istatic"]


def delay_tags(topology: Topology) -> list[str]:
    return [""] if len(topology.inputs) == 1 else [pin.lower() for pin in topology.inputs]


def delay_names(topology: Topology) -> list[str]:
    return [f"tpd_{edge}{'_' + tag if tag else ''}" for tag in delay_tags(topology) for edge in ("rise", "fall")]


def sample_name(temp: int, index: int, label: str = "", side: str = "vol") -> str:
    return f"{level_name(side, temp, label)}_{index}"


# DC deck

def probe_lines(candidate: Candidate, vdd: float, load_drain: float, pulldown_drain: float,
                vector: str | None = None) -> list[str]:
    """Each part alone with its drain held at the given voltage: the load with its gate on, and the
    pull-down with its inputs at the vector (the first that pulls Y low unless told)."""
    vector = candidate.topology.low[0] if vector is None else vector
    return [
        f"VPL pl 0 {vdd:g}",
        f"VLY ly 0 {load_drain:.9g}",
        *candidate.load.lines("PL", "ly", "0", "pl", "pl"),
        f"VNG ng 0 {vdd:g}",
        f"VNY ny 0 {pulldown_drain:.9g}",
        *candidate.pulldown_lines("PN", "ny", candidate.topology.levels(vector, "0", "ng"), "0", "0"),
    ]


def probe_measures() -> list[str]:
    return [
        "let iload = i(vly)",
        "let ipd = -i(vny)",
        "echo mustick iload $&iload",
        "echo mustick ipd $&ipd",
    ]


def static_tag(side: str, topology: Topology, vector: str) -> str:
    return ("l" if side == "vol" else "h") + topology.label(vector)


def write_dc_deck(candidate: Candidate, corner: Corner, folder: Path) -> Path:
    topology, vdd, cell = candidate.topology, corner.vdd, candidate.cell
    lines = header(f"{cell} levels and currents, {candidate.name} at {corner.label}", corner.process)
    lines += ["", *candidate.subckt()]

    # one static copy per vector, each on its own supply with its high inputs on it
    lines.append("")
    for side in SIDES:
        for vector in side_vectors(topology, side):
            tag = static_tag(side, topology, vector)
            lines += [f"VS{tag} s{tag} 0 {vdd:g}",
                      f"X{tag} {' '.join(topology.levels(vector, '0', f's{tag}'))} 0 0 s{tag} s{tag} y{tag} {cell}"]

    # saturation currents, the load's drain low and the pull-down's drain high
    lines += ["", *probe_lines(candidate, vdd, 0.0, vdd)]

    lines += ["", ".control"]
    for temp in TEMPS:
        lines += [f"option temp={temp}", "op"]
        for side in SIDES:
            for vector in side_vectors(topology, side):
                lines += echo(level_name(side, temp, topology.label(vector)), f"v(y{static_tag(side, topology, vector)})")
        if temp == BENCHES.get(corner, CURRENT_TEMP):
            lines += probe_measures()
            lines += echo("istatic", f"-i(vs{static_tag('vol', topology, topology.low[0])})")
    lines += [".endc", ".end", ""]

    path = folder / f"{candidate.name}_{corner.name}_dc.spice"
    path.write_text("\n".join(lines))
    return path


def level_pct(measures: dict[str, float], topology: Topology, side: str, corner: Corner, where: str) -> dict[int, float]:
    """Per temperature, the worst level over the side's vectors in % of the corner's VDD: the
    highest output-low level, or the lowest output-high one."""
    found = {}
    for temp in TEMPS:
        names = [level_name(side, temp, topology.label(v)) for v in side_vectors(topology, side)]
        if missing := [n for n in names if n not in measures]:
            raise SizingError(f"{where}: no {', '.join(missing)} at {corner.label}")
        pick = max if side == "vol" else min
        found[temp] = 100 * pick(measures[n] for n in names) / corner.vdd
    return found


# transient deck

def transient_window(candidate: Candidate, corner: Corner, dc: dict[str, float]) -> float:
    """A margin times the full-swing time of both edges, from the saturation currents."""
    if dc["ipd"] <= dc["iload"]:
        raise SizingError(f"{candidate.name}: the load outruns the pull-down at {corner.label}, no falling edge")
    swing = candidate.node_capacitance() * corner.vdd
    return WINDOW_MARGIN * (swing / dc["iload"] + swing / (dc["ipd"] - dc["iload"]))


def delay_bench(cell: str, inputs: int, side: str, tags: list[str], load: float) -> list[str]:
    """Per input (tag): a driver, the cell under test and its load cell, each with its other
    inputs on the side node, and the load capacitor on the output under test."""
    lines = []
    for pin, tag in enumerate(tags):
        def pins(node: str) -> str:
            return " ".join(node if k == pin else side for k in range(inputs))

        lines += [
            f"XD{tag} {pins('in')} 0 0 vpwr vpwr a{tag} {cell}",
            f"XT{tag} {pins('a' + tag)} 0 0 vpwr vpwr y{tag} {cell}",
            f"XL{tag} {pins('y' + tag)} 0 0 vpwr vpwr z{tag} {cell}",
            f"CL{tag} y{tag} 0 {load:g}",
        ]
    return lines


def delay_measures(tags: list[str], half: float) -> list[str]:
    """Rise and fall delay of each input's cell under test, from its input's mid-supply crossing."""
    lines = []
    for tag in tags:
        suffix = f"_{tag}" if tag else ""
        lines += [
            f"meas tran tpd_rise{suffix} trig v(a{tag}) val={half:g} fall=1 targ v(y{tag}) val={half:g} rise=1",
            f"meas tran tpd_fall{suffix} trig v(a{tag}) val={half:g} rise=1 targ v(y{tag}) val={half:g} fall=1",
        ]
        lines += [f"echo mustick tpd_{edge}{suffix} $&tpd_{edge}{suffix}" for edge in ("rise", "fall")]
    return lines


def write_transient_deck(candidate: Candidate, corner: Corner, window: float, folder: Path) -> Path:
    topology, vdd, cell = candidate.topology, corner.vdd, candidate.cell
    start, ramp, tmax = window / 20, window / 1000, window / 1000
    side = "vpwr" if topology.side == 1 else "0"
    tags = delay_tags(topology)
    lines = header(f"{cell} delay, {candidate.name} at {corner.label}", corner.process)
    lines += ["", *candidate.subckt()]
    lines += ["", f"VDD vpwr 0 {vdd:g}",
              f"VIN in 0 pulse(0 {vdd:g} {start:.4g} {ramp:.4g} {ramp:.4g} {window:.4g} {4 * window:.4g})"]
    lines += delay_bench(cell, len(topology.inputs), side, tags, LOAD_CAP)
    lines += ["", ".control", f"option temp={BENCHES[corner]}", f"stop after {spice.STEP_LIMIT}",
              f"tran {tmax:.4g} {start + 2 * window:.4g} 0 {tmax:.4g}"]
    lines += delay_measures(tags, vdd / 2)
    lines += [".endc", ".end", ""]

    path = folder / f"{candidate.name}_{corner.name}_tran.spice"
    path.write_text("\n".join(lines))
    return path


def delays(measures: dict[str, float], topology: Topology) -> tuple[float, float] | None:
    """The slowest rise and the slowest fall over the inputs, or None where no delay was run."""
    names = delay_names(topology)
    if names[0] not in measures:
        return None
    rises = [measures[n] for n in names if n.startswith("tpd_rise")]
    falls = [measures[n] for n in names if n.startswith("tpd_fall")]
    return max(rises), max(falls)


# mismatch deck

def write_mismatch_deck(candidate: Candidate, corner: Corner, samples: int, seed: int, folder: Path,
                        side: str = "vol") -> Path:
    """Instances of the cell on one supply and one set of inputs, each drawing its own mismatch;
    every vector of the side (those that pull Y low, or those that leave it high) is applied to
    the same instances in turn."""
    topology, vdd, cell = candidate.topology, corner.vdd, candidate.cell
    vectors = side_vectors(topology, side)
    what = "output-low" if side == "vol" else "output-high"
    lines = header(f"{cell} {what} level in {samples} mismatch samples, {candidate.name} at {corner.label}",
                   corner.process, seed=seed, options=judged.MISMATCH_OPTIONS)
    lines += ["", *candidate.subckt()]
    first = vectors[0]
    lines += ["", f"VH vh 0 {vdd:g}"]
    lines += [f"VIN_{pin} in_{pin.lower()} 0 {vdd * int(bit):g}" for pin, bit in zip(topology.inputs, first)]
    pins = " ".join(f"in_{pin.lower()}" for pin in topology.inputs)
    lines += [f"X{k} {pins} 0 0 vh vh y{k} {cell}" for k in range(samples)]

    lines += ["", ".control"]
    for vector in vectors:
        if vector != first:
            lines += [f"alter vin_{pin.lower()} dc = {vdd * int(bit):g}" for pin, bit in zip(topology.inputs, vector)]
        for temp in TEMPS:
            lines += [f"option temp={temp}", "op"]
            lines += [f"echo mustick {sample_name(temp, k, topology.label(vector), side)} $&v(y{k})" for k in range(samples)]
            lines.append("destroy all")
    lines += [".endc", ".end", ""]

    tag = "" if side == "vol" else "_high"
    path = folder / f"{candidate.name}_{corner.name}_mismatch{tag}_{samples}_seed{seed}.spice"
    path.write_text("\n".join(lines))
    return path


def mismatch_levels(text: str, samples: int, topology: Topology, side: str = "vol") -> dict[int, list[float]]:
    """Each instance's worst level over the side's vectors, in volts, per temperature: the highest
    output-low level, or the lowest output-high one."""
    labels = [topology.label(v) for v in side_vectors(topology, side)]
    names = [sample_name(t, k, label, side) for label in labels for t in TEMPS for k in range(samples)]
    measures = parse_measures(text, names)
    pick = max if side == "vol" else min
    return {t: [pick(measures[sample_name(t, k, label, side)] for label in labels) for k in range(samples)] for t in TEMPS}


# running

def switches(corner: Corner, topology: Topology, dc: dict[str, float]) -> bool:
    """True when both static levels at the bench temperature lie outside 20 to 80% of VDD."""
    temp = BENCHES[corner]
    vol = level_pct(dc, topology, "vol", corner, topology.cell)[temp]
    voh = level_pct(dc, topology, "voh", corner, topology.cell)[temp]
    return vol < 20 and voh > 80


def simulate(candidate: Candidate, corner: Corner, folder: Path) -> dict[str, float]:
    """DC levels and currents, then the delays where the corner has a bench and the cell can switch."""
    topology = candidate.topology
    deck = write_dc_deck(candidate, corner, folder)
    try:
        measures = parse_measures(run_deck(deck), dc_names(topology))
        if corner in BENCHES and switches(corner, topology, measures):
            window = transient_window(candidate, corner, measures)
            deck = write_transient_deck(candidate, corner, window, folder)
            measures |= parse_measures(run_deck(deck), delay_names(topology))
    except SpiceError as error:
        raise SizingError(f"{deck}: {error}") from None
    return measures


def simulate_mismatch(candidate: Candidate, corner: Corner, samples: int, seed: int,
                      folder: Path, side: str = "vol") -> dict[int, list[float]]:
    deck = write_mismatch_deck(candidate, corner, samples, seed, folder, side)
    try:
        return mismatch_levels(run_deck(deck), samples, candidate.topology, side)
    except SpiceError as error:
        raise SizingError(f"{deck}: {error}") from None
