"""Views of the test macro from its description: the structural Verilog, the SPICE subcircuit that
the benches simulate, and the placement plan that the flow reads."""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

from mustick import cell as cell_format
from mustick.macro.block import TAPER, TOP, BlockError, Macro, Structure, build

SITE_UM = 0.46

# plan: sites left free in each group row for the placer, and the logic rows' fill
ROW_SPARE_SITES = 12
LOGIC_UTILISATION = 0.5
LEAST_LOGIC_ROWS = 2

# The flow's tapcell -distance 14 puts a row's taps 60 sites apart, and 30 apart in the first and
# last rows, at offsets that the plan does not know. A group steps over each tap, and a cell of
# over half a pitch steps over most of them, so a row is sized for the worst offset.
TAP_SITES = 1
TAP_PITCH_SITES = 60
EDGE_TAP_PITCH_SITES = 30


def verilog(macro: Macro, generated: str) -> str:
    lines = [f"// {generated}", f"module {TOP} ({', '.join(name for name, _ in macro.inputs + macro.outputs)});"]
    for kind, group in (("input", macro.inputs), ("output", macro.outputs)):
        lines += [f"  {kind} {f'[{width - 1}:0] ' if width > 1 else ''}{name};" for name, width in group]
    ports = {name for name, _ in macro.inputs + macro.outputs}
    nets = dict.fromkeys(net for one in macro.instances for net in one.pins.values()
                         if net not in ports and not net.startswith("sel["))
    lines += [f"  wire {net};" for net in nets] + [""]
    for one in macro.instances:
        lines.append(f"  {one.cell} {one.name} (" + ", ".join(f".{pin}({net})" for pin, net in one.pins.items()) + ");")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def spice_name(net: str) -> str:
    return net.replace("[", "").replace("]", "")


def spice_subckt(macro: Macro, ports: dict) -> str:
    """The macro as one subcircuit over the cells, in each cell's kit port order."""
    pins = [f"{name}{bit}" if width > 1 else name for name, width in macro.inputs for bit in range(width)]
    pins += [name for name, _ in macro.outputs] + ["vpwr", "vgnd"]
    lines = [f".subckt {TOP} {' '.join(pins)}"]
    for one in macro.instances:
        inputs, outputs, _ = ports[one.cell]
        nodes = [spice_name(one.pins[pin]) for pin in inputs] + ["vgnd", "vgnd", "vpwr", "vpwr"]
        nodes += [spice_name(one.pins[pin]) for pin in outputs]
        lines.append(f"x{one.name} {' '.join(nodes)} {one.cell}")
    lines.append(f".ends {TOP}")
    return "\n".join(lines) + "\n"


def lef_width(path: Path) -> float:
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"{path}: {error}") from None
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    if not match:
        raise BlockError(f"{path}: no SIZE line")
    return float(match[1])


def sites(cell: str, lef_dir: Path) -> int:
    width = lef_width(lef_dir / f"{cell}.lef") / SITE_UM
    if abs(width - round(width)) > 1e-6:
        raise BlockError(f"{cell} is {width:g} sites wide")
    return round(width)


def group(structure: Structure, leaves: dict) -> list:
    """A structure's cells in row order, with the readout's first gate beside its output's driver:
    left of a ring, whose folded order starts at the tap's stage, and right of a chain or bank."""
    leaf = leaves[f"mux_{structure.name}"]
    return [leaf, *structure.instances] if structure.kind == "ring" else [*structure.instances, leaf]


def taper(macro: Macro) -> list:
    """The taper's cells from out inwards, cm_inv_16 first."""
    found = [one for one in macro.logic if one.cell in TAPER and one.name.startswith("taper_")]
    return sorted(found, key=lambda one: -TAPER.index(one.cell))


def ring_tree(macro: Macro) -> tuple:
    """The mux gates on the rings' readout paths: (in-order list of the rings' first readout gates
    and the gates that merge rings alone, gates that join rings to the other structures from the
    rings towards out). In the in-order list each merging gate lies between its two inputs' subtrees."""
    driving = {one.pins["Y"]: one for one in macro.logic}
    firsts = {f"mux_{one.name}": one.kind for one in macro.structures}
    joining = []

    def walk(net: str, depth: int) -> tuple:
        """(in-order list, holds a ring, holds another structure) of the subtree that drives net."""
        one = driving.get(net)
        if one is None or not one.name.startswith("mux_"):
            raise BlockError(f"the readout net {net} is not driven by a mux gate")
        if one.name in firsts:
            ring = firsts[one.name] == "ring"
            return [one] if ring else [], ring, not ring
        parts = [walk(one.pins[pin], depth + 1) for pin in ("A", "B") if pin in one.pins]
        rings, others = any(part[1] for part in parts), any(part[2] for part in parts)
        if rings and others:
            joining.append((depth, one))
            return [*parts[0][0], *(found for part in parts[1:] for found in part[0])], rings, others
        if not rings:
            return [], rings, others
        return [*parts[0][0], one, *(found for part in parts[1:] for found in part[0])], rings, others

    order, rings, _ = walk(taper(macro)[-1].pins["A"], 0)
    if not rings:
        raise BlockError("no ring reaches the taper")
    return order, [one for _, one in sorted(joining, key=lambda pair: -pair[0])]


def ring_rows(macro: Macro) -> tuple:
    """Rows of the rings and the taper, from the bottom: each ring's row holds the gates that follow
    its first readout gate in the tree's in-order list, left of that gate, so every gate sits within a
    few rows of its inputs. The taper's row follows the row of the ring gate that feeds the joining
    gate nearest out, and starts with the joining gates, so that the net to out's pin on the left
    edge is the long one, beside its 100 fF. A ring in two rows takes the row above its first as well."""
    order, joining = ring_tree(macro)
    structures = {f"mux_{one.name}": one for one in macro.structures}
    rows = []
    for one in order:
        if one.name in structures:
            rows.append(([], one, structures[one.name]))
        elif not rows:
            raise BlockError(f"{one.name} comes before every ring's first readout gate")
        else:
            rows[-1][0].append(one)
    row_of = {one.pins["Y"]: k for k, (gates, leaf, _) in enumerate(rows) for one in [*gates, leaf]}
    feeds = [one.pins["A"] for one in taper(macro)[-1:]] if not joining else \
        [net for one in reversed(joining) for pin, net in one.pins.items() if pin != "Y"]
    top = next((row_of[net] for net in feeds if net in row_of), None)
    if top is None:
        raise BlockError("no ring row holds a gate that feeds the taper or a joining gate")
    groups = []
    for k, (gates, leaf, structure) in enumerate(rows):
        fold = structure.fold or len(structure.instances)
        groups.append((structure.name, [*gates, leaf, *structure.instances[:fold]]))
        if structure.fold:
            groups.append((f"{structure.name}_upper", structure.instances[fold:]))
        if k == top:
            groups.append(("taper", [*joining, *reversed(taper(macro))]))
    return groups


def stepped_sites(widths: list, pitch: int) -> int:
    """Sites that cells of these widths take, abutted from a row's start and stepping over taps
    every pitch sites, at the worst offset of the taps."""
    if max(widths) > pitch - TAP_SITES:
        raise BlockError(f"a cell of {max(widths)} sites does not fit between taps {pitch} sites apart")
    worst = 0
    for offset in range(pitch):
        x = 0
        for width in widths:
            while True:
                tap = offset + (x - offset) // pitch * pitch
                if tap + TAP_SITES <= x:
                    tap += pitch
                if tap >= x + width:
                    break
                x = tap + TAP_SITES
            x += width
        worst = max(worst, x)
    return worst


def plan(macro: Macro, lef_dir: Path, generated: str) -> str:
    """Tcl for the flow: core rows and sites, each group's row and order, and the row beside which
    out's pin sits on the left edge, that of the taper. The chains and banks take the bottom rows,
    the rings with the readout tree and the taper the next, and the decoder and the rest of the mux
    the logic rows at the top."""
    width = {cell: sites(cell, lef_dir) for cell in dict.fromkeys(one.cell for one in macro.instances)}
    leaves = {one.name: one for one in macro.logic}
    groups = [(structure.name, group(structure, leaves)) for structure in macro.structures if structure.kind != "ring"]
    groups += ring_rows(macro)
    # the first row has the edge's taps, and the logic rows take the last
    used = [stepped_sites([width[one.cell] for one in members], EDGE_TAP_PITCH_SITES if row == 0 else TAP_PITCH_SITES)
            for row, (_, members) in enumerate(groups)]
    row_sites = max(used) + ROW_SPARE_SITES
    grouped = {one.name for _, members in groups for one in members}
    logic_sites = sum(width[one.cell] for one in macro.logic if one.name not in grouped)
    logic_rows = max(LEAST_LOGIC_ROWS, math.ceil(logic_sites / (row_sites * LOGIC_UTILISATION)))
    out_row = next(row for row, (name, _) in enumerate(groups) if name == "taper")
    lines = [f"# {generated}", f"set plan(rows) {len(groups) + logic_rows}", f"set plan(sites) {row_sites}",
             f"set plan(edge_pins) {{{{out {out_row}}}}}", "set plan(groups) {"]
    for row, (name, members) in enumerate(groups):
        lines.append(f"  {{{name} {row} {{{' '.join(one.name for one in members)}}}}}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    found = cell_format.cells_option(argv, "python -m mustick.macro.views [--cells DIR] LEF_DIR OUT_DIR CELL...", 3)
    if found is None:
        return 2
    cells_dir, words = found
    lef_dir, out, cells = Path(words[0]), Path(words[1]), words[2:]
    generated = f"Generated by `python -m mustick.macro.views {' '.join(argv)}`; do not edit."
    try:
        macro = build(cells, cells_dir)
        texts = {f"{TOP}.v": verilog(macro, generated), "plan.tcl": plan(macro, lef_dir, generated)}
    except BlockError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
