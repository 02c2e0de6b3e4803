"""How far the readout nodes stay from the rails while the selected ring runs."""

from __future__ import annotations

import math

from mustick.benches.readout import ReadoutError


def reach(values: list, vdd: float) -> float:
    """The farther of the samples' extremes from its rail, in % of VDD, below zero where a node
    overshoots both rails."""
    if not values:
        raise ReadoutError("no samples")
    if not all(math.isfinite(value) for value in values):
        raise ReadoutError("a sample is not a number")
    return max(min(values) / vdd, 1 - max(values) / vdd) * 100


def distance_pct(values: list, vdd: float) -> float:
    """A node that overshoots a rail has reached it, so no distance is below zero, and a figure
    with a lone maximum is never met by a negative value."""
    return max(reach(values, vdd), 0.0)


def swing_pct(waves: dict, vdd: float) -> tuple:
    """(distance, node) of the node whose extreme lies farthest from its rail. Where every node
    overshoots both rails, the node named is the one that overshoots least."""
    if not waves:
        raise ReadoutError("no readout node")
    farthest, node = max((reach(values, vdd), node) for node, values in waves.items())
    return max(farthest, 0.0), node
