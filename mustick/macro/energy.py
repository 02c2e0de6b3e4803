"""Energy per cycle of a ring as the chip measures it.

The supply feeds the whole macro, so a ring's running current less the same supply with the
ring stopped leaves only its dynamic part: pseudo-NMOS stages draw static current in both
states. The stopped ring's own static current is added back as its conducting loads times
one load's current, which a static-current bank gives as its step over its load count.
"""

from __future__ import annotations

import math

BANK_LOADS = 16


class EnergyError(ValueError):
    pass


def _number(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EnergyError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def load_current(bank_step: float, loads: int = BANK_LOADS) -> float:
    """One load's static current from a bank's output-low less output-high supply current."""
    if _number("a bank's current step", bank_step) <= 0:
        raise EnergyError(f"a bank's current step must be positive, not {bank_step:g} A")
    if isinstance(loads, bool) or not isinstance(loads, int) or loads < 1:
        raise EnergyError(f"a bank needs at least one load, not {loads!r}")
    return bank_step / loads


def energy_per_cycle(vdd: float, frequency: float, running: float, stopped: float,
                     conducting: int, load: float) -> float:
    """Whole supply energy per period (J) of a ring: VDD (I_run - I_stop + N I_load) / f."""
    for name, value in (("vdd", vdd), ("frequency", frequency)):
        if _number(name, value) <= 0:
            raise EnergyError(f"{name} must be positive, not {value:g}")
    for name, value in (("running current", running), ("stopped current", stopped), ("load current", load)):
        if _number(name, value) < 0:
            raise EnergyError(f"{name} must be a current of at least 0 A, not {value:g}")
    if isinstance(conducting, bool) or not isinstance(conducting, int) or conducting < 0:
        raise EnergyError(f"a stopped ring's conducting loads are a whole number from 0, not {conducting!r}")
    whole = running - stopped + conducting * load
    if whole <= 0:
        raise EnergyError(f"the ring's own current comes to {whole:g} A, so the currents do not belong together")
    return vdd * whole / frequency
