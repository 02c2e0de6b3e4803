"""The whole macro with its fastest ring selected: the frequency at out and the swing of its readout
nodes through the real decoder, enable gate and mux, and every ring net of every other ring at its
stopped level.

The deck starts from its own operating point with en low, and en rises just after the start. Its
window holds the selected ring's settling and counting periods and at least three of the slowest
single edge of any ring's stage, at the selected ring's own step, since a ring whose enable failed
moves its first stage within one edge. Ring nets are judged from the first time point against the
levels of the generator's stopped-state table.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from mustick.benches.readout import (COUNT_PERIODS, INPUTS, OP_ITERATIONS, OUT_LOAD, SETTLE_PERIODS, START,
                                     STEPS_PER_PERIOD, ReadoutError, control, error_pct, frequency, given, readout_stages,
                                     settled, source)
from mustick.benches.readout.swing import swing_pct
from mustick.macro import block, views
from mustick.spice import SpiceError, read_wave, run_deck

EDGES = 3                         # slowest single edges in the window once en is high
# ngspice's last resort after gmin and source stepping fail: a short transient, which leaves an
# unsettled state at ss, so the operating point counts as not converged
FALLBACK = "Transient op"
TIME_TOLERANCE = 1e-8             # relative: wrdata writes nine digits


@dataclass(frozen=True)
class Edge:
    delay: float                  # s
    stage: str
    rising: bool                  # input edge


@dataclass(frozen=True)
class Window:
    period: float                 # the selected ring's predicted period
    edge: Edge                    # the slowest single edge of any ring's stage
    start: float                  # en rises from here to twice here
    stop: float
    step: float

    def __post_init__(self):
        if self.stop - 2 * self.start < EDGES * self.edge.delay * (1 - TIME_TOLERANCE):
            raise ReadoutError(f"a window to {self.stop:g} s holds fewer than {EDGES} of the slowest edge "
                               f"({self.edge.stage}, {self.edge.delay:g} s) after en rises at {2 * self.start:g} s")


@dataclass(frozen=True)
class Reading:
    error: float                  # % at out against the selected tap
    drift: float                  # % of VDD, the farthest deselected ring net from its stopped level
    net: str                      # that net
    swing: float                  # % of VDD, the selected path's readout node farthest from a rail
    node: str                     # that node


def slowest_edge(predictions: list) -> Edge:
    """The longest stage delay of any ring's Liberty prediction, at the stage's own load and slew."""
    steps = [step for prediction in predictions for step in prediction.steps]
    if not steps:
        raise ReadoutError("no ring's prediction holds a stage")
    worst = max(steps, key=lambda step: step.delay)
    return Edge(worst.delay, worst.instance, worst.rising)


def window(period: float, edge: Edge) -> Window:
    start = START * period
    stop = max((START + SETTLE_PERIODS + COUNT_PERIODS) * period, 2 * start + EDGES * edge.delay)
    return Window(period, edge, start, stop, period / STEPS_PER_PERIOD)


def ring_nets(macro: block.Macro, ring: block.Structure) -> list:
    """(net, stopped level) of every stage output of every deselected ring."""
    others = [one for one in macro.structures if one.kind == "ring" and one is not ring]
    if not others:
        raise ReadoutError(f"{ring.name} is the macro's only ring, so no deselected ring is measured")
    found = []
    for one in others:
        outputs = [stage.pins["Y"] for stage, _ in one.loop]
        if not outputs or set(outputs) != set(one.stopped):
            raise ReadoutError(f"{one.name}: the stopped-state table does not hold exactly its stage outputs")
        found += [(net, one.stopped[net]) for net in outputs]
    return found


def probe(net: str) -> str:
    return f"v(xm.{views.spice_name(net)})"


def probes(macro: block.Macro, ring: block.Structure, stages: list) -> list:
    """out, the selected tap, every deselected ring net, then the selected path's readout nodes before out."""
    return ["v(out)", probe(ring.output), *(probe(net) for net, _ in ring_nets(macro, ring)),
            *(probe(net) for _, _, net in stages if net != "out")]


def ports_line(subckt: list) -> list:
    """The subcircuit's ports as its .subckt line gives them."""
    words = subckt[0].split()
    if len(words) < 3 or words[0].lower() != ".subckt" or words[1] != block.TOP:
        raise ReadoutError(f"the macro's subcircuit opens with '{subckt[0]}', not '.subckt {block.TOP} ...'")
    return words[2:]


def macro_deck(macro: block.Macro, ports: dict, ring: block.Structure, loads: dict, span: Window, vdd: float,
               header: str, netlist: str, wave: str, stages: list) -> str:
    subckt = views.spice_subckt(macro, ports).splitlines()
    nets = sorted({net for one in macro.instances for net in one.pins.values()} - INPUTS)
    subckt[-1:-1] = [f"cw_{views.spice_name(net)} {views.spice_name(net)} vgnd "
                     f"{loads[net] + (OUT_LOAD if net == 'out' else 0):.6g}" for net in nets]
    pins = ports_line(subckt)
    inputs = {views.spice_name(net): level for net, level in given(ring, 1).items()}
    if unknown := [pin for pin in pins if pin not in inputs and pin not in ("out", "vpwr", "vgnd")]:
        raise ReadoutError(f"the macro's ports {', '.join(unknown)} have no level in the bench")
    lines = [f"* readout bench: the whole macro, {ring.name} selected (code {ring.code})", f'.include "{header}"',
             f'.include "{netlist}"', *subckt, "",
             f"xm {' '.join('0' if pin == 'vgnd' else pin for pin in pins)} {block.TOP}", "vpwr vpwr 0 {vdd}"]
    for pin in pins:
        if pin == "en":
            lines.append(f"ven en 0 pwl(0 0 {span.start:.6g} 0 {2 * span.start:.6g} {{vdd}})")
        elif pin not in ("out", "vpwr", "vgnd"):
            lines.append(f"v{pin} {pin} 0 {source(inputs[pin])}")
    # At ss and -40 C ngspice's 100 operating-point iterations ran out, and its fallbacks left nets
    # between the rails that took a millisecond to settle. Every net starts at its logic level, and
    # from there Newton's method converges, in 1,720 iterations on the macro with the taper.
    levels = block.static_levels(macro, ports, given(ring, 0))
    lines += ["", f".option itl1={OP_ITERATIONS}",
              *(f".nodeset v({'out' if net == 'out' else f'xm.{views.spice_name(net)}'})={level * vdd:g}"
                for net, level in sorted(levels.items()) if net not in INPUTS)]
    return "\n".join(lines + control(span.step, span.stop, wave, probes(macro, ring, stages)))


def converged(log: str, deck: Path) -> None:
    if FALLBACK in log:
        raise ReadoutError(f"{deck}: the operating point did not converge, and ngspice fell back to a transient one")


def drift_pct(values: list, level: int, vdd: float) -> float:
    """Largest distance from a logic level, in % of VDD."""
    if not values:
        raise ReadoutError("no samples")
    return max(abs(value - level * vdd) for value in values) / vdd * 100


def judge(path: Path, macro: block.Macro, ring: block.Structure, stages: list, span: Window, vdd: float) -> Reading:
    """The selected ring's frequency at out against its tap's, the farthest deselected ring net, and
    the selected path's readout node farthest from a rail over the counting window."""
    nets = ring_nets(macro, ring)
    inner = [net for _, _, net in stages if net != "out"]
    try:
        time, out, tap, *values = read_wave(path, ("time", *probes(macro, ring, stages)))
    except SpiceError as error:
        raise ReadoutError(str(error)) from None
    if time[0] != 0:
        raise ReadoutError(f"{path}: starts at {time[0]:g} s, not at 0")
    if time[-1] < span.stop * (1 - TIME_TOLERANCE):
        raise ReadoutError(f"{path}: ends at {time[-1]:g} s, before the window's {span.stop:g} s")

    after = (START + SETTLE_PERIODS) * span.period
    own = frequency(time, tap, vdd, after)
    if own is None:
        raise ReadoutError(f"{path}: the selected {ring.name} made fewer than two periods at its tap after "
                           f"{after:g} s")
    settled(time, tap, vdd, after, ring.name)
    drifts = [(drift_pct(column, level, vdd), net) for (net, level), column in zip(nets, values)]
    drift, net = max(drifts)
    first = next(k for k, t in enumerate(time) if t >= after)
    waves = {"out": out} | dict(zip(inner, values[len(nets):]))
    swing, node = swing_pct({net: waves[net][first:] for _, _, net in stages}, vdd)
    return Reading(error_pct(frequency(time, out, vdd, after), own), drift, net, swing, node)


def run(macro: block.Macro, ports: dict, loads: dict, predictions: dict, vdd: float, folder: Path, header: str,
        netlist: str) -> tuple:
    """The fastest ring selected: its deck run and judged, with the ring and the window."""
    rings = [one for one in macro.structures if one.kind == "ring"]
    fastest = min(rings, key=lambda one: predictions[one.name].period)
    stages = readout_stages(macro, ports, fastest)
    span = window(predictions[fastest.name].period, slowest_edge(list(predictions.values())))
    path = folder / "macro.spice"
    path.write_text(macro_deck(macro, ports, fastest, loads, span, vdd, header, netlist, "macro.txt", stages))
    converged(run_deck(path), path)
    return fastest, span, judge(folder / "macro.txt", macro, fastest, stages, span, vdd)
