"""Largest change of any delay between two characterisations of the same cells on the same grid."""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

DELAYS = ("cell_rise_s", "cell_fall_s")
LIMIT_PCT = 1.0


class CompareError(ValueError):
    pass


def _load(path: Path) -> dict:
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CompareError(f"{path}: {error}") from None


def changes(base: dict, other: dict) -> list[tuple[float, str]]:
    """(percent, where) for every delay entry, the change taken against the larger of the
    entry's size and a hundredth of its table's largest delay, since a slow input can leave
    a delay near zero."""
    found = []
    arcs = {(a["related_pin"], a["pin"], a["when"]): a for a in other.get("arcs", [])}
    if not base.get("arcs"):
        raise CompareError(f"{base.get('cell')}: no arcs to compare")
    for arc in base["arcs"]:
        key = (arc["related_pin"], arc["pin"], arc["when"])
        twin = arcs.get(key)
        if twin is None:
            raise CompareError(f"{base.get('cell')}: arc {key} is missing from the second set")
        if twin["slews_s"] != arc["slews_s"] or twin["loads_f"] != arc["loads_f"]:
            raise CompareError(f"{base.get('cell')}: arc {key} has another grid")
        for table in DELAYS:
            rows, twin_rows = arc[table], twin[table]
            scale = max(abs(value) for row in rows for value in row) / 100
            for i, (row, twin_row) in enumerate(zip(rows, twin_rows, strict=True)):
                for j, (a, b) in enumerate(zip(row, twin_row, strict=True)):
                    percent = 100 * abs(b - a) / max(abs(a), scale)
                    found.append((percent, f"{base['cell']} {key[0]}->{key[1]} {table}[{i}][{j}] {a:.6g} -> {b:.6g} s"))
    return found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m mustick.characterise.compare", description=__doc__)
    parser.add_argument("base", type=Path, help="folder of the first characterisation")
    parser.add_argument("other", type=Path, help="folder of the second")
    args = parser.parse_args(argv)
    try:
        files = sorted(args.base.glob("*/*.json"))
        files = [path for path in files if path.name != "grid.json"]
        if not files:
            raise CompareError(f"{args.base}: no characterisation files")
        worst = (0.0, "")
        for path in files:
            found = changes(_load(path), _load(args.other / path.relative_to(args.base)))
            worst = max([worst, *found])
    except (CompareError, KeyError, ValueError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(f"largest delay change {worst[0]:.3g}% at {worst[1]}")
    return 0 if worst[0] <= LIMIT_PCT else 1


if __name__ == "__main__":
    sys.exit(main())
