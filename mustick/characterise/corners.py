"""Corners of the specification, read from the locked limits file."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from mustick import spice
from mustick.spice import PROCESSES

LIMITS = Path("signoff/mustick.limits.toml")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def as_dict(self) -> dict:
        return {"name": self.name, "process": self.process, "vdd": self.vdd, "temp": self.temp}

    def header(self, title: str, options: str = spice.OPTIONS) -> list[str]:
        """A deck's title, models and options at this corner, with its temperature and supply."""
        return [*spice.header(title, self.process, options=options), f".temp {self.temp:g}", f".param vdd={self.vdd:g}"]


def read(path: Path = LIMITS) -> dict[str, Corner]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: {error}") from None
    corners = {}
    for index, entry in enumerate(data.get("corner", []), 1):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {index}: missing or bad {error}") from None
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {corner.name}: unknown process '{corner.process}'")
        if not 0 < corner.vdd < 2:
            raise CornerError(f"{path}: corner {corner.name}: vdd {corner.vdd} V is out of range")
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"{path}: no [[corner]] entries")
    return corners
