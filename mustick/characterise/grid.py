"""Index grids of a corner: slews from a measured output-slew sweep, loads up to a top scaled to each cell's drive."""

from __future__ import annotations

import math

POINTS = 7
SLEW_MARGIN = 2.0                 # the grid reaches this factor past the slowest and fastest slew seen
LOADS_F = (0.5e-15, 20e-15)       # drive-1 cell
# A driver's top load stops here, above the 100 fF that cm_inv_16 drives at the macro's out.
LOAD_CAP_F = 150e-15


class GridError(ValueError):
    pass


def log_points(low: float, high: float, points: int = POINTS) -> list[float]:
    """points values from low to high, evenly spaced in log, to three significant figures."""
    if not (math.isfinite(low) and math.isfinite(high)) or not 0 < low < high:
        raise GridError(f"grid ends must be finite with 0 < low < high, not {low:g} and {high:g}")
    if points < 2:
        raise GridError("a grid needs at least two points")
    ratio = (high / low) ** (1 / (points - 1))
    values = [float(f"{low * ratio ** k:.3g}") for k in range(points)]
    values[0], values[-1] = float(f"{low:.3g}"), float(f"{high:.3g}")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise GridError(f"grid from {low:g} to {high:g} does not rise strictly at three figures")
    return values


def slew_grid(measured: dict[str, list[float]], margin: float = SLEW_MARGIN) -> list[float]:
    """Slew index that holds every measured output slew, rising or falling, of every cell."""
    slews = [value for values in measured.values() for value in values]
    if not slews:
        raise GridError("no measured slews to set the grid from")
    for value in slews:
        if not math.isfinite(value) or value <= 0:
            raise GridError(f"measured slew {value!r} is not a positive number")
    return log_points(min(slews) / margin, max(slews) * margin)


def load_grid(drive: float = 1.0) -> list[float]:
    """Every cell's grid starts at the least load, because a driver's ring stage can drive no more than a
    drive-1 gate and its wire (cm_inv_16's tap stage drives 4.6 fF); the top scales with the drive."""
    if not drive > 0:
        raise GridError(f"drive {drive!r} must be positive")
    return log_points(LOADS_F[0], min(LOADS_F[1] * drive, LOAD_CAP_F))
