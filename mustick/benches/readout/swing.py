"""How far the readout nodes stay from the rails while the selected ring runs."""

from __future__ import annotations

import math

from mustick.benches.readout import ReadoutError


def distance_pct(values: list, vdd: float) -> float:
    """Distance of the samples' extremes from their rails, the farther one, in % of VDD. A node that
    overshoots a rail has reached it, so no distance is below zero, and a figure with a lone maximum
    is never met by a negative value."""
    if not values:
        raise ReadoutError("no samples")
    if not all(math.isfinite(value) for value in values):
        raise ReadoutError("a sample is not a number")
    return max(min(values) / vdd, 1 - max(values) / vdd, 0.0) * 100


def swing_pct(waves: dict, vdd: float) -> tuple:
    """(distance, node) of the node whose extreme lies farthest from its rail."""
    if not waves:
        raise ReadoutError("no readout node")
    return max((distance_pct(values, vdd), node) for node, values in waves.items())
