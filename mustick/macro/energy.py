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


def load_current(bank_step: float, loads: int = BANK_LOADS) -> float:
    """One load's static current from a bank's output-low less output-high supply current."""
    if not math.isfinite(bank_step) or bank_step <= 0:
        raise EnergyError(f"a bank's current step must be positive, not {bank_step:g} A")
    if loads < 1:
        raise EnergyError(f"a bank needs at least one load, not {loads}")
    return bank_step / loads


def energy_per_cycle(vdd: float, frequency: float, running: float, stopped: float,
                     conducting: int, load: float) -> float:
    """Whole supply energy per period (J) of a ring: VDD (I_run - I_stop + N I_load) / f."""
    for name, value in (("vdd", vdd), ("frequency", frequency)):
        if not math.isfinite(value) or value <= 0:
            raise EnergyError(f"{name} must be positive, not {value:g}")
    for name, value in (("running current", running), ("stopped current", stopped), ("load current", load)):
        if not math.isfinite(value) or value < 0:
            raise EnergyError(f"{name} must be a current of at least 0 A, not {value:g}")
    if conducting < 0:
        raise EnergyError(f"a stopped ring has no fewer than 0 conducting loads, not {conducting}")
    whole = running - stopped + conducting * load
    if whole <= 0:
        raise EnergyError(f"the ring's own current comes to {whole:g} A, so the currents do not belong together")
    return vdd * whole / frequency
