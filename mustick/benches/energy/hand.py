"""Hand figure of a CMOS ring's energy per cycle: C VDD^2 over its nets, each net's routed load
and the Liberty capacitance of every input on it."""

from __future__ import annotations

from mustick.benches.energy import EnergyBenchError
from mustick.macro import block
from mustick.views.tables import Library

# The direct figure cannot lie below the hand figure, because every counted capacitance charges
# once a period from the supply. The range stops short of twice it, so a factor of 2 either way fails.
HAND_RANGE = (1.0, 2.0)


def net_capacitance(macro: block.Macro, ports: dict, net: str, loads: dict, library: Library) -> float:
    """Routed load plus each input's capacitance, the mean of its two edges."""
    if net not in loads:
        raise EnergyBenchError(f"no routed load for {net}")
    pins = macro.loads(net, ports)
    if not pins:
        raise EnergyBenchError(f"no gate input on {net}")
    gates = sum(library.pin_capacitance(cell, pin, True) + library.pin_capacitance(cell, pin, False)
                for cell, pin in pins) / 2
    return loads[net] + gates


def switched_energy(macro: block.Macro, ports: dict, ring: block.Structure, loads: dict, library: Library,
                    vdd: float) -> float:
    """Each ring net charges once a period from the supply, which costs C VDD^2. The drains' own
    capacitance and the current through both devices during an edge are left out, so a simulated
    ring must come out above this figure."""
    nets = [stage.pins[pin] for stage, pin in ring.loop]
    return sum(net_capacitance(macro, ports, net, loads, library) for net in nets) * vdd ** 2


def within(direct: float, hand: float) -> bool:
    low, high = HAND_RANGE
    return low * hand <= direct < high * hand
