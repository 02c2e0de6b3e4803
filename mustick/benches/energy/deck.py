"""Energy bench decks: the ring's transient from stopped to running to read out, and its bank's
two operating points."""

from __future__ import annotations

from dataclasses import dataclass

from mustick.benches.energy import (COUNT_PERIODS, OP_ITERATIONS, SETTLE_PERIODS, START, STEPS_PER_PERIOD,
                                    EnergyBenchError)
from mustick.benches.readout import OUT_LOAD, moving, source
from mustick.macro import block, views
from mustick.spice import STEP_LIMIT

SUPPLY = "vpwr"
RING_SUPPLY = "vring"             # the 0 V source between the one supply and the ring's stages
RING_RAIL = "ring_vpwr"
WAVE = ("time", "tap", "out", f"i({SUPPLY})", f"i({RING_SUPPLY})")
RING_STATES = ("stopped", "running", "read")
BANK_STATES = ("chain_in_low", "chain_in_high")


@dataclass(frozen=True)
class Extent:
    ring: block.Structure
    bank: block.Structure | None
    stages: list                  # the ring's stage instances, on their own supply source
    others: list                  # enable gate, readout path, bank and its input gate
    driven: list                  # nets that the deck's gates drive
    held: dict                    # net -> state -> level, for every other input
    starts: dict                  # state -> net -> level of each driven net that the state fixes

    @property
    def instances(self) -> list:
        return self.stages + self.others


@dataclass(frozen=True)
class Timeline:
    period: float                 # the ring's predicted period

    @property
    def running(self) -> float:
        """en is high from here."""
        return 2 * START * self.period

    @property
    def counted(self) -> float:
        return self.running + SETTLE_PERIODS * self.period

    @property
    def read(self) -> float:
        """read_en starts to rise here."""
        return self.counted + COUNT_PERIODS * self.period

    @property
    def read_counted(self) -> float:
        return self.read + (START + SETTLE_PERIODS) * self.period

    @property
    def stop(self) -> float:
        return self.read_counted + COUNT_PERIODS * self.period

    @property
    def step(self) -> float:
        return self.period / STEPS_PER_PERIOD


def bank_of(macro: block.Macro, ring: block.Structure) -> block.Structure | None:
    """The static-current bank of a pseudo-NMOS ring's cell."""
    if not block.short(ring.cell).startswith("pn_"):
        return None
    found = [one for one in macro.structures if one.kind == "bank" and one.cell == ring.cell]
    if len(found) != 1:
        raise EnergyBenchError(f"{ring.name}: the macro has {len(found)} banks of {ring.cell}, not one")
    return found[0]


def states(macro: block.Macro, ring: block.Structure, bank: block.Structure | None) -> dict:
    """Port levels of each state: the ring stopped, running with read_en low, running with it high,
    and the bank selected with chain_in low and high."""
    ports = {name if width == 1 else f"{name}[{bit}]" for name, width in macro.inputs for bit in range(width)}
    if "read_en" not in ports:
        raise EnergyBenchError("the macro has no read_en input, so the readout's switching cannot be held "
                               "out of the ring's supply current")

    def given(code: int, en: int, read_en: int, chain_in: int) -> dict:
        return ({f"sel[{bit}]": code >> bit & 1 for bit in range(block.SEL_BITS)}
                | {"en": en, "read_en": read_en, "chain_in": chain_in})

    found = {"stopped": given(ring.code, 0, 0, 0), "running": given(ring.code, 1, 0, 0),
             "read": given(ring.code, 1, 1, 0)}
    if bank is not None:
        found |= {"chain_in_low": given(bank.code, 0, 0, 0), "chain_in_high": given(bank.code, 0, 0, 1)}
    if set(found["read"]) != ports:
        raise EnergyBenchError(f"the macro's inputs are {sorted(ports)}, and the bench sets {sorted(found['read'])}")
    return found


def _output(one: block.Instance, ports: dict) -> str:
    return one.pins[ports[one.cell][1][0]]


def _inputs(one: block.Instance, ports: dict) -> list:
    return [one.pins[pin] for pin in ports[one.cell][0]]


def extent(macro: block.Macro, ports: dict, ring: block.Structure) -> Extent:
    """The ring, the gates that drive its other inputs, every gate on a net that moves while it is
    read out, and its bank with the gate that drives the bank. Each other input is held."""
    bank = bank_of(macro, ring)
    levels = {name: block.static_levels(macro, ports, given) for name, given in states(macro, ring, bank).items()}
    stages = [stage for stage, _ in ring.loop]
    names = {one.name for one in stages}
    ring_nets = {_output(one, ports) for one in stages}
    drivers = {_output(one, ports): one for one in macro.instances}

    enables = [drivers[net] for net in dict.fromkeys(net for one in stages for net in _inputs(one, ports))
               if net not in ring_nets and net in drivers]
    free = moving(macro, ports, ring)
    if ring.output not in free or "out" not in free:
        raise EnergyBenchError(f"{ring.name}: with code {ring.code}, en and read_en high, its tap does not reach out")
    readout = [one for one in macro.instances if one.name not in names and free & set(one.pins.values())]
    banked = []
    if bank is not None:
        feeds = dict.fromkeys(net for one in bank.instances for net in _inputs(one, ports))
        banked = bank.instances + [drivers[net] for net in feeds if net in drivers]
    others = list({one.name: one for one in enables + readout + banked if one.name not in names}.values())

    driven = list(dict.fromkeys(_output(one, ports) for one in stages + others))
    inputs = dict.fromkeys(net for one in stages + others for net in _inputs(one, ports))
    held = {}
    for net in inputs:
        if net in driven:
            continue
        unknown = [state for state in levels if net not in levels[state]]
        if unknown:
            raise EnergyBenchError(f"{ring.name}: {net} feeds the deck and has no fixed level with the ring "
                                   f"{' or '.join(unknown)}")
        held[net] = {state: levels[state][net] for state in levels}

    if loose := sorted(set(driven) - set(levels["stopped"])):
        raise EnergyBenchError(f"{ring.name}: with en low {', '.join(loose)} has no fixed level, so the ring does not stop")
    if loose := sorted(set(driven) - ring_nets - set(levels["running"])):
        raise EnergyBenchError(f"{ring.name}: read_en low leaves {', '.join(loose)} free to move with the ring")
    starts = {state: {net: fixed[net] for net in driven if net in fixed} for state, fixed in levels.items()}
    return Extent(ring, bank, stages, others, driven, held, starts)


def _source(net: str) -> str:
    return f"v_{views.spice_name(net)}"


def _instance_line(one: block.Instance, ports: dict, rail: str) -> str:
    inputs, outputs, _ = ports[one.cell]
    nodes = [views.spice_name(one.pins[pin]) for pin in inputs] + ["0", "0", rail, rail]
    return f"x{one.name} {' '.join(nodes + [views.spice_name(one.pins[outputs[0]])])} {one.cell}"


def _body(found: Extent, ports: dict, loads: dict, state: str, extra: dict, vdd: float) -> list:
    """Supplies, gates, routed loads and starting levels; sources at their level in state unless
    extra gives a line of their own."""
    lines = [f"{SUPPLY} {SUPPLY} 0 {{vdd}}", f"{RING_SUPPLY} {SUPPLY} {RING_RAIL} 0"]
    for net, level in found.held.items():
        lines.append(extra.get(net, f"{_source(net)} {views.spice_name(net)} 0 {source(level[state])}"))
    lines += [_instance_line(one, ports, RING_RAIL) for one in found.stages]
    lines += [_instance_line(one, ports, SUPPLY) for one in found.others]
    for net in found.driven:
        if net not in loads:
            raise EnergyBenchError(f"{found.ring.name}: no routed load for {net}")
        load = loads[net] + (OUT_LOAD if net == "out" else 0)
        lines.append(f"cw_{views.spice_name(net)} {views.spice_name(net)} 0 {load:.6g}")
    return lines + ["", f".option itl1={OP_ITERATIONS}",
                    *(f".nodeset v({views.spice_name(net)})={level * vdd:g}" for net, level in found.starts[state].items())]


def ring_deck(found: Extent, ports: dict, loads: dict, span: Timeline, vdd: float, header: list, wave: str) -> str:
    """en rises just after the operating point, and read_en after the running periods are counted."""
    ramps = {}
    for net, level in found.held.items():
        stopped, running, read = (level[state] for state in RING_STATES)
        if stopped != running or running != read:
            points = [(0, stopped), (START * span.period, stopped), (span.running, running), (span.read, running),
                      (span.read + START * span.period, read)]
            ramps[net] = (f"{_source(net)} {views.spice_name(net)} 0 pwl("
                          + " ".join(f"{time:.6g} {source(value)}" for time, value in points) + ")")
    lines = [*header, f"* energy bench: {found.ring.name} (code {found.ring.code}) stopped, running, then read out", "",
             *_body(found, ports, loads, "stopped", ramps, vdd)]
    return "\n".join(lines + [
        "", ".control", f"stop after {STEP_LIMIT}", f"tran {span.step:.12g} {span.stop:.12g} 0 {span.step:.12g}",
        f"let tap = v({views.spice_name(found.ring.output)})", "let out = v(out)", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {wave} {' '.join(WAVE[1:])}", ".endc", ".end", ""])


def bank_deck(found: Extent, ports: dict, loads: dict, vdd: float, header: list) -> str:
    """The bank selected with chain_in low, then high: the one supply's current at each operating point."""
    if found.bank is None:
        raise EnergyBenchError(f"{found.ring.name} has no bank")
    low, high = BANK_STATES
    changed = [net for net, level in found.held.items() if level[low] != level[high]]
    lines = [*header, f"* energy bench: {found.bank.name} (code {found.bank.code}) with chain_in low, then high", "",
             *_body(found, ports, loads, low, {}, vdd), "", ".control", "op", f"echo mustick {low} $&i({SUPPLY})"]
    lines += [f"alter {_source(net)} dc = {found.held[net][high] * vdd:g}" for net in changed]
    return "\n".join(lines + ["op", f"echo mustick {high} $&i({SUPPLY})", ".endc", ".end", ""])
