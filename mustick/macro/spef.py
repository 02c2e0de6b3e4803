"""Total capacitance of each net of the routed block, from OpenROAD's SPEF."""

from __future__ import annotations

import math
import re
from pathlib import Path

SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


class SpefError(ValueError):
    pass


def read_spef(path: Path) -> dict:
    """Total capacitance of every net of a SPEF file, in F, by its name after *NAME_MAP."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SpefError(f"{path}: {error}") from None
    unit, names, totals, in_map = None, {}, {}, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        where = f"{path}:{number}"
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in SPEF_UNITS:
                raise SpefError(f"{where}: cannot read '{line.strip()}'")
            unit = _spef_number(words[1], where) * SPEF_UNITS[words[2].upper()]
        elif words[0] == "*NAME_MAP":
            in_map = True
        elif in_map and re.fullmatch(r"\*\d+", words[0]):
            if len(words) != 2 or words[0] in names:
                raise SpefError(f"{where}: cannot read the name map entry '{line.strip()}'")
            names[words[0]] = words[1]
        elif words[0].startswith("*"):
            in_map = False
            if words[0] == "*D_NET":
                if len(words) != 3:
                    raise SpefError(f"{where}: cannot read '{line.strip()}'")
                if unit is None:
                    raise SpefError(f"{where}: *D_NET before *C_UNIT")
                if words[1].startswith("*") and words[1] not in names:
                    raise SpefError(f"{where}: {words[1]} is not in the name map")
                name = re.sub(r"\\(.)", r"\1", names.get(words[1], words[1]))
                if name in totals:
                    raise SpefError(f"{where}: net {name} is given twice")
                totals[name] = _spef_number(words[2], where) * unit
    if not totals:
        raise SpefError(f"{path}: no *D_NET")
    return totals


def _spef_number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise SpefError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise SpefError(f"{where}: '{text}' is not a capacitance")
    return value


def net_loads(spef: dict, nets: list, path: Path) -> dict:
    """Each net's total capacitance; every net must be in the SPEF."""
    if missing := [net for net in dict.fromkeys(nets) if net not in spef]:
        raise SpefError(f"{path}: no net {', '.join(missing)}")
    return {net: spef[net] for net in nets}
