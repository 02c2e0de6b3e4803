"""ngspice decks of the characteriser: static states, the output-slew sweep and the table sweeps.

Every deck includes the corner's model files and the extracted netlist, and holds the
temperature with `.temp`, because `reset` drops a temperature set by `option`. A table deck
sweeps all its points in one ngspice process: each point sets the ramp and the load with
`alterparam`, resets and runs one transient with the input rising and then falling, each
edge followed by a window long enough for the output to settle.
"""

from __future__ import annotations

import math

import re
from dataclasses import dataclass, replace
from pathlib import Path

from mustick import spice
from mustick.characterise import measure
from mustick.characterise.corners import Corner
from mustick.netlist import NetlistError, read_ports

LITERAL = re.compile(r"^(!?)([A-Za-z_][A-Za-z0-9_]*)$")
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
RAMP_SHARE = measure.SLEW_SHARE   # a straight ramp spends 60% of its time between 20% and 80%
SETTLE_WINDOWS = 20               # estimated edge times after each input edge
LEAD_SHARE = 0.02                 # steady time before the first edge, as a share of its window
SETTLE_SHARE = 0.25               # least settling time after a ramp, as a share of the ramp
POINTS_PER_WINDOW = 5000          # least step, as a share of a window
AVERAGE_STEPS = 4                 # least time steps in a static-current average
EDGE_STEPS = measure.EDGE_STEPS   # time steps in each estimated edge time
# A slow edge beside a fast one makes the cycle long, and its floor step can span the fast edge. Each
# measured edge then gets time-point corners from its ramp's start, spaced by at most a twentieth of
# its own edge time, through FINE_EDGES edge times after the ramp. Under a slow ramp the ramp sets
# the output's edge, so the corners space out to MOST_CORNERS over the span.
FINE_EDGES = 4
MOST_CORNERS = 400                # of one edge; ngspice's alter takes some 1,000 words a line
NARROWED = 0.9                    # of a measured edge that is shorter than its estimate, for the rerun
# ngspice's default trtol of 7 let the floor step of a long cycle cross a fast edge in two steps:
# mustick_pn_nand2_1's fall slew at ss read 14% long. At 0.5 the steps follow the edges.
TRUNCATION_TOLERANCE = 0.5


class DeckError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str                    # positive_unate or negative_unate
    when: str = ""

    @property
    def key(self) -> str:
        side = self.when.replace("!", "n").replace("&", "_") if self.when else "any"
        return f"{self.related}_{self.pin}_{side}"


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    arcs: tuple[Arc, ...]
    netlist: Path
    drive: float = 1.0

    @property
    def ports(self) -> tuple[str, ...]:
        return (*self.inputs, *SUPPLIES, *self.outputs)


def side_levels(cell: Cell, arc: Arc) -> dict[str, bool]:
    """The level of every input other than the arc's own, from its `when` conjunction."""
    levels: dict[str, bool] = {}
    for term in filter(None, (t.strip() for t in arc.when.split("&"))):
        match = LITERAL.match(term)
        if not match or match.group(2) not in cell.inputs or match.group(2) in levels:
            raise DeckError(f"{cell.name}: arc {arc.related}->{arc.pin}: bad side state '{term}'")
        levels[match.group(2)] = not match.group(1)
    others = [pin for pin in cell.inputs if pin != arc.related]
    if arc.related in levels or sorted(levels) != sorted(others):
        raise DeckError(f"{cell.name}: arc {arc.related}->{arc.pin}: side state '{arc.when}' "
                        f"must set exactly {', '.join(others) or 'nothing'}")
    return levels


def first_output_rises(arc: Arc) -> bool:
    """The input rises first in every deck; the output follows it or goes the other way."""
    if arc.sense not in ("positive_unate", "negative_unate"):
        raise DeckError(f"arc {arc.related}->{arc.pin}: unsupported sense '{arc.sense}'")
    return arc.sense == "positive_unate"


def vectors(cell: Cell) -> list[dict[str, bool]]:
    count = len(cell.inputs)
    return [{pin: bool(k >> (count - 1 - i) & 1) for i, pin in enumerate(cell.inputs)} for k in range(2 ** count)]


def when(vector: dict[str, bool]) -> str:
    return "&".join(pin if level else f"!{pin}" for pin, level in vector.items())


def _instance(name: str, cell: Cell, nets: dict[str, str]) -> str:
    return f"{name} " + " ".join(nets[port] for port in cell.ports) + f" {cell.name}"


def _preamble(title: str, cell: Cell, corner: Corner, options: str) -> list[str]:
    return [
        *corner.header(title, options),
        f".option trtol={TRUNCATION_TOLERANCE:g}",
        f".include {cell.netlist.resolve()}",
        "VDD vpwr 0 {vdd}",
    ]


# static states and the estimates that size each window

def static_names(cell: Cell) -> list[str]:
    names = [f"leak{k}" for k in range(len(vectors(cell)))]
    for index in range(len(cell.arcs)):
        names += [f"iup{index}", f"idown{index}", f"cnode{index}"]
    return names


def write_static(cell: Cell, corner: Corner, folder: Path, options: str = spice.OPTIONS) -> Path:
    """Supply current in each input state, and for each arc the current that moves its output
    from mid-supply up and down, with that node's capacitance."""
    lines = _preamble(f"{cell.name} static states at {corner.name}", cell, corner, options)
    vdd = corner.vdd

    # one instance for the states
    nets = {pin: f"s_{pin}" for pin in cell.inputs} | {"VGND": "0", "VNB": "0", "VPB": "svdd", "VPWR": "svdd"}
    nets |= {pin: f"s_{pin}" for pin in cell.outputs}
    lines += ["VSS svdd 0 {vdd}", *[f"VS_{pin} s_{pin} 0 0" for pin in cell.inputs], _instance("XS", cell, nets)]

    # one instance per arc with its output held at mid-supply
    for index, arc in enumerate(cell.arcs):
        nets = {pin: f"e{index}_{pin}" for pin in (*cell.inputs, *cell.outputs)}
        nets |= {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
        lines += [f"VE{index}_{pin} e{index}_{pin} 0 0" for pin in cell.inputs]
        lines += [f"VE{index}_{arc.pin} e{index}_{arc.pin} 0 dc {vdd / 2:g} ac 1", _instance(f"XE{index}", cell, nets)]
        lines += [f"VE{index}_{pin} e{index}_{pin} 0 0" for pin in cell.outputs if pin != arc.pin]

    lines += ["", ".control"]
    for k, vector in enumerate(vectors(cell)):
        lines += [f"alter VS_{pin} dc = {vdd if level else 0:g}" for pin, level in vector.items()]
        lines += ["op", *spice.echo(f"leak{k}", f"-i(vss) * {vdd:g}")]
    for index, arc in enumerate(cell.arcs):
        side = side_levels(cell, arc)
        lines += [f"alter VE{index}_{pin} dc = {vdd if level else 0:g}" for pin, level in side.items()]
        rising = first_output_rises(arc)
        for name, related_high in ((f"iup{index}", rising), (f"idown{index}", not rising)):
            lines += [f"alter VE{index}_{arc.related} dc = {vdd if related_high else 0:g}", "op",
                      *spice.echo(name, f"abs(i(ve{index}_{arc.pin.lower()}))")]
        lines += [f"alter VE{index}_{arc.related} dc = 0", "ac lin 1 1k 1k",
                  *spice.echo(f"cnode{index}", f"abs(imag(i(ve{index}_{arc.pin.lower()}))) / (2 * pi * 1k)")]
    lines += [".endc", ".end", ""]

    path = folder / f"{cell.name}_{corner.name}_static.spice"
    path.write_text("\n".join(lines))
    return path


# points of a sweep

@dataclass(frozen=True)
class Point:
    slew: float                   # 20-80% of the input ramp
    load: float
    first_window: float           # from the first edge's start to the second's
    second_window: float          # from the second edge's start to the end
    first_edge: float = math.inf  # estimated edge times of the output's first and second edge
    second_edge: float = math.inf

    @property
    def ramp(self) -> float:
        return self.slew / RAMP_SHARE

    @property
    def edge(self) -> float:
        return min(self.first_edge, self.second_edge)

    # An identical conditioning cycle runs first, so that an inner node that is still moving
    # at the end of the second window (the middle of a series stack) starts the measured
    # cycle where it will end it, and the lead state's current equals the end state's.
    @property
    def lead(self) -> float:
        return LEAD_SHARE * self.first_window

    @property
    def origin(self) -> float:
        """Start of the measured cycle's first edge, a whole second window after the conditioning cycle's."""
        return self.lead + self.first_window + self.second_window

    @property
    def start(self) -> float:
        """Where the measured cycle's first window and its lead-in begin."""
        return self.origin - self.lead

    @property
    def second_start(self) -> float:
        return self.origin + self.first_window

    @property
    def stop(self) -> float:
        return self.second_start + self.second_window

    @property
    def end(self) -> float:
        """Where the second window's measures end, just short of the transient's last point."""
        return self.stop - 0.001 * self.second_window

    @property
    def max_step(self) -> float:
        # A slow rise beside a fast fall (the pseudo-NMOS inverter at ss) makes the cycle long,
        # and a step of cycle/2000 then spans the whole fall: its 20-80% slew read 28% long.
        cycle = self.stop - self.start
        return max(min(self.ramp / 10, cycle / 2000, self.edge / EDGE_STEPS), cycle / (2 * POINTS_PER_WINDOW))

    @property
    def corners(self) -> tuple:
        """(start, spacing, count) of each measured edge's time-point corners, or None where the
        deck's step is already as short."""
        found = []
        for start, edge in ((self.origin, self.first_edge), (self.second_start, self.second_edge)):
            span = self.ramp + FINE_EDGES * edge
            spacing = max(min(self.ramp / 10, edge / EDGE_STEPS), span / MOST_CORNERS)
            found.append((start, spacing, math.ceil(span / spacing)) if spacing < self.max_step else None)
        return tuple(found)

    @property
    def edge_steps(self) -> tuple:
        """The longest time step across the first and the second measured edge."""
        return tuple(self.max_step if one is None else one[1] for one in self.corners)


def edge_time(load: float, node: float, vdd: float, current: float) -> float:
    if not current > 0:
        raise DeckError(f"no current moves the output ({current!r} A)")
    return (load + node) * vdd / current


def point(slew: float, load: float, node: float, vdd: float, first_current: float, second_current: float,
          stages: int = 1) -> Point:
    """Each window is its ramp and then the settling time, at least a quarter of the ramp,
    so that the settled tail holds enough time points beside a slow ramp."""
    ramp = slew / RAMP_SHARE
    edges = [edge_time(load, node, vdd, current) for current in (first_current, second_current)]
    windows = [ramp + max(SETTLE_WINDOWS * stages * edge, SETTLE_SHARE * ramp) for edge in edges]
    return Point(slew, load, *windows, *edges)


def average_start(end: float, tail: float, step: float) -> float:
    """Start of a static-current average that ends at end: the last tenth of the settled tail
    after the ramp, widened to AVERAGE_STEPS time steps. Beside a much longer other window the
    step is coarse, and a tenth of a short tail held one point, where ngspice's avg fails."""
    span = max(0.1 * tail, AVERAGE_STEPS * step)
    if not span < tail:
        raise DeckError(f"a settled tail of {tail:.3g} s holds fewer than {AVERAGE_STEPS} steps of {step:.3g} s")
    return end - span


def _set_point(p: Point) -> list[str]:
    conditioning = p.lead + p.first_window
    return [f"alterparam {name}={value:.6g}" for name, value in
            (("ramp", p.ramp), ("cl", p.load), ("lead", p.lead), ("second", conditioning),
             ("origin", p.origin), ("second2", p.second_start))] + ["reset"]


def _ramp_source(name: str, node: str, vdd: float) -> str:
    return (f"{name} {node} 0 pwl(0 0 {{lead}} 0 {{lead + ramp}} {vdd:g} {{second}} {vdd:g} "
            f"{{second + ramp}} 0)")


def _cycles_source(name: str, node: str, vdd: float) -> str:
    return (f"{name} {node} 0 pwl(0 0 {{lead}} 0 {{lead + ramp}} {vdd:g} {{second}} {vdd:g} {{second + ramp}} 0 "
            f"{{origin}} 0 {{origin + ramp}} {vdd:g} {{second2}} {vdd:g} {{second2 + ramp}} 0)")


def _step_corners(p: Point) -> list[str]:
    """One flat source for each measured edge, whose corners are breakpoints: ngspice lands on each
    and cuts its step to a tenth of the gap to the next. A point without corners clears them."""
    lines = []
    for k, one in enumerate(p.corners, 1):
        times = [0.0, p.stop] if one is None else [0.0] + [one[0] + n * one[1] for n in range(one[2] + 1)]
        lines.append(f"alter @vstep{k}[pwl] = [ {' '.join(f'{t:.12g} 0' for t in times)} ]")
    return lines


def _tran(p: Point, cycles: int = 1) -> list[str]:
    return [f"stop after {cycles * spice.STEP_LIMIT}", f"tran {p.max_step:.6g} {p.stop:.6g} 0 {p.max_step:.6g}"]


def _edges(arc: Arc) -> tuple[str, str]:
    """Direction words of the output's first and second edge."""
    return ("rise", "fall") if first_output_rises(arc) else ("fall", "rise")


# output-slew sweep for the grid: the cell drives each load and, at drive 1, a copy of itself

def slew_names(cell: Cell, loads: list[float]) -> list[str]:
    return [f"{kind}{j}" for j in range(len(loads)) for kind in ("srise", "sfall")]


def write_slew_sweep(cell: Cell, corner: Corner, loads: list[float], node: float, up: float, down: float,
                     folder: Path, options: str = spice.OPTIONS) -> Path:
    arc = cell.arcs[0]
    vdd = corner.vdd
    lines = _preamble(f"{cell.name} output slews at {corner.name}", cell, corner, options)
    lines += [".param ramp=1e-9 cl=1e-15 lead=1e-9 second=1e-6 origin=2e-6 second2=3e-6", _ramp_source("VIN", "in", vdd)]
    side = side_levels(cell, arc)
    lines += [f"VSIDE_{pin} side_{pin} 0 {vdd if level else 0:g}" for pin, level in side.items()]

    # Driver, cell under test and a receiving copy. A driver cell's ring taps drive drive-1 gates, far
    # below its own input, so its sweep leaves the copy out and the slew index reaches its fastest edge.
    chain = (("in", "n1"), ("n1", "n2"), ("n2", "n3")) if cell.drive <= 1 else (("in", "n1"), ("n1", "n2"))
    for index, (source, target) in enumerate(chain, 1):
        nets = {pin: f"side_{pin}" for pin in side} | {arc.related: source, arc.pin: target}
        nets |= {pin: f"x{index}_{pin}" for pin in cell.outputs if pin != arc.pin}
        nets |= {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
        lines.append(_instance(f"X{index}", cell, nets))
    lines += ["C1 n1 0 {cl}", "C2 n2 0 {cl}", "", ".control"]

    slowest = min(up, down)
    for j, load in enumerate(loads):
        # the input's own ramp is fast against the cells
        p = point(edge_time(load, node, vdd, slowest) / 20, load, node, vdd, slowest, slowest, stages=3)
        lines += _set_point(p) + _tran(p)
        lines += [f"meas tran srise{j} trig v(n2) val={0.2 * vdd:g} rise=1 targ v(n2) val={0.8 * vdd:g} rise=1",
                  f"meas tran sfall{j} trig v(n2) val={0.8 * vdd:g} fall=1 targ v(n2) val={0.2 * vdd:g} fall=1",
                  f"echo mustick srise{j} $&srise{j}", f"echo mustick sfall{j} $&sfall{j}"]
    lines += [".endc", ".end", ""]

    path = folder / f"{cell.name}_{corner.name}_slews.spice"
    path.write_text("\n".join(lines))
    return path


# table sweep of one arc

TABLE_MEASURES = measure.NAMES


def table_names(slews: list[float], loads: list[float]) -> list[str]:
    return [f"{name}_{i}_{j}" for i in range(len(slews)) for j in range(len(loads)) for name in TABLE_MEASURES]


def table_points(slews: list[float], loads: list[float], node: float, vdd: float, arc: Arc,
                 up: float, down: float) -> list[list[Point]]:
    first, second = (up, down) if first_output_rises(arc) else (down, up)
    return [[point(slew, load, node, vdd, first, second) for load in loads] for slew in slews]


def narrowed(points: list[list[Point]], measures: dict) -> list[list[Point]]:
    """The points again, each estimated edge that its measured slew shows to span fewer than
    EDGE_STEPS of its step cut to NARROWED of the measured edge, so that the rerun keeps the rule."""
    found = []
    for i, row in enumerate(points):
        found.append([])
        for j, p in enumerate(row):
            edges = [p.first_edge, p.second_edge]
            for k, step in enumerate(p.edge_steps):
                slew = measures[f"slew{k + 1}_{i}_{j}"]
                if measure.edge_too_short(slew, step):
                    edges[k] = min(edges[k], NARROWED * slew / measure.SLEW_SHARE)
            found[-1].append(replace(p, first_edge=edges[0], second_edge=edges[1]))
    return found


def write_table(cell: Cell, corner: Corner, arc: Arc, points: list[list[Point]], folder: Path,
                options: str = spice.OPTIONS) -> Path:
    vdd = corner.vdd
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    lines = _preamble(f"{cell.name} {arc.related} to {arc.pin} at {corner.name}", cell, corner, options)
    lines += [".param ramp=1e-9 cl=1e-15 lead=1e-9 second=1e-6 origin=2e-6 second2=3e-6",
              _cycles_source("VIN", "in", vdd)]
    side = side_levels(cell, arc)
    lines += [f"VSIDE_{pin} side_{pin} 0 {vdd if level else 0:g}" for pin, level in side.items()]
    nets = {pin: f"side_{pin}" for pin in side} | {arc.related: "in", arc.pin: "out"}
    nets |= {pin: f"other_{pin}" for pin in cell.outputs if pin != arc.pin}
    nets |= {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
    lines += [_instance("XDUT", cell, nets), "CL out 0 {cl}", "VSTEP1 step1 0 pwl(0 0 1 0)", "VSTEP2 step2 0 pwl(0 0 1 0)",
              "", ".control"]

    one, two = _edges(arc)
    span = {"rise": (low, high), "fall": (high, low)}
    for i, row in enumerate(points):
        for j, p in enumerate(row):
            tag = f"_{i}_{j}"
            mid0 = average_start(p.origin, p.second_window - p.ramp, p.max_step)
            mid1 = average_start(p.second_start, p.first_window - p.ramp, p.max_step)
            mid2 = average_start(p.end, p.second_window - p.ramp, p.max_step)
            lines += _set_point(p) + _step_corners(p) + _tran(p, cycles=2)
            lines += [
                f"meas tran delay1{tag} trig v(in) val={half:g} rise=2 targ v(out) val={half:g} {one}=2",
                f"meas tran slew1{tag} trig v(out) val={span[one][0]:g} {one}=2 targ v(out) val={span[one][1]:g} {one}=2",
                f"meas tran delay2{tag} trig v(in) val={half:g} fall=2 targ v(out) val={half:g} {two}=2",
                f"meas tran slew2{tag} trig v(out) val={span[two][0]:g} {two}=2 targ v(out) val={span[two][1]:g} {two}=2",
                f"meas tran input1{tag} when v(in)={half:g} rise=2",
                f"meas tran input2{tag} when v(in)={half:g} fall=2",
                f"meas tran cross1{tag} when v(out)={half:g} {one}=2",
                f"meas tran cross2{tag} when v(out)={half:g} {two}=2",
                f"meas tran q1{tag} integ i(vdd) from={p.start:.6g} to={p.second_start:.6g}",
                f"meas tran q2{tag} integ i(vdd) from={p.second_start:.6g} to={p.end:.6g}",
                f"meas tran qin1{tag} integ i(vin) from={p.start:.6g} to={p.second_start:.6g}",
                f"meas tran qin2{tag} integ i(vin) from={p.second_start:.6g} to={p.end:.6g}",
                f"meas tran ilead{tag} avg i(vdd) from={mid0:.6g} to={p.origin:.6g}",
                f"meas tran isecond{tag} avg i(vdd) from={mid1:.6g} to={p.second_start:.6g}",
                f"meas tran iend{tag} avg i(vdd) from={mid2:.6g} to={p.end:.6g}",
                f"meas tran ymid1{tag} find v(out) at={mid1:.6g}",
                f"meas tran yend1{tag} find v(out) at={p.second_start:.6g}",
                f"meas tran ymid2{tag} find v(out) at={mid2:.6g}",
                f"meas tran yend2{tag} find v(out) at={p.end:.6g}",
            ]
            lines += [f"echo mustick {name}{tag} $&{name}{tag}" for name in TABLE_MEASURES]
    lines += [".endc", ".end", ""]

    path = folder / f"{cell.name}_{corner.name}_{arc.key}.spice"
    path.write_text("\n".join(lines))
    return path


def check_ports(cell: Cell) -> None:
    """The extracted netlist's subcircuit has the ports in the order the decks use."""
    try:
        read_ports(cell.netlist, cell.name, cell.ports)
    except NetlistError as error:
        raise DeckError(str(error)) from None
