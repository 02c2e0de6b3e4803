"""Stick-diagram compiler: places columns from the rule table, draws diffusion, gates,
contacts, pads and li1 routes in the sky130_fd_sc_hd row template, checks the result for
the spacings it owns, and writes GDS with gdstk. Every shape keeps its net, so the LEF
writer reads the same geometry.
"""

import math
import sys
from dataclasses import dataclass, field

import gdstk

from mustick.draw import rules as r
from mustick.draw import stick as stick_format
from mustick.draw.stick import StickError

RAILS = {"VGND": 0.0, "VPWR": r.CELL_HEIGHT}
PAD_LICON = (1.075, 1.245)                            # licon.9: centred in the npc band
LI_N_RANGE = (r.RAIL_LI_HALF + r.LI_SPACE,            # li.3 to the VGND rail
              PAD_LICON[0] - r.LI_SPACE)              # li.3 to a pad's li
LI_P_RANGE = (PAD_LICON[1] + r.LI_SPACE,
              r.CELL_HEIGHT - r.RAIL_LI_HALF - r.LI_SPACE)
BAND_Y = round((PAD_LICON[0] + PAD_LICON[1]) / 2, 3)
EPS = 1e-6


@dataclass
class Shape:
    layer: str
    rect: tuple          # x0, y0, x1, y1 in um
    net: str = ""
    line: int = 0        # the stick line that drew it, for routes


@dataclass
class Label:
    layer: str
    text: str
    x: float
    y: float


@dataclass
class Geometry:
    name: str
    width: float
    height: float
    ports: list
    pins: list                                   # signal pins, in port order
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    polygons: list = field(default_factory=list)      # (layer, points) of shapes that are no rectangles

    def add(self, layer, x0, y0, x1, y1, net="", line=0):
        rect = tuple(r.snap(v) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        self.shapes.append(Shape(layer, rect, net, line))

    def rects(self, layer, net=None):
        return [s.rect for s in self.shapes if s.layer == layer and (net is None or s.net == net)]


@dataclass
class Run:
    kind: str
    first: int
    last: int
    w: float
    y0: float
    y1: float


def _columns(stick):
    count = stick.columns
    tokens = {k: v[0] + ["."] * (count - len(v[0])) for k, v in stick.strips.items()}
    if count % 2 == 0:
        raise StickError(stick.path, stick.strips["n"][1], "a strip must end on a contact column")
    spans = []
    x = r.DIFF_SPACE / 2 + r.DIFF_ENCLOSE_LICON_END
    for column in range(count):
        if column % 2 == 0:
            width = r.LICON
        else:
            lengths = [stick.devices[tokens[k][column]].l for k in "np" if tokens[k][column] != "."]
            width = max(lengths, default=0.0)
            for k in "np":
                if tokens[k][column] == "." and tokens[k][column - 1] != "." and tokens[k][column + 1] != ".":
                    width = max(width, r.DIFF_SPACE + 2 * r.DIFF_ENCLOSE_LICON_END - 2 * r.LICON_GATE_SPACE)
            if width == 0.0:
                width = r.DIFF_SPACE + 2 * r.DIFF_ENCLOSE_LICON_END - 2 * r.LICON_GATE_SPACE
            x += r.LICON_GATE_SPACE
        spans.append((r.snap(x), r.snap(x + width)))
        x += width
        if column % 2 == 1:
            x += r.LICON_GATE_SPACE

    # a p gate in a hole of the hvtp band leaves a full hvtp width at the cell side
    plain = _plain_p_columns(stick, tokens)
    if plain:
        first = plain[0]
        edge = gate_edges(spans[first], stick.devices[tokens["p"][first]].l)[0]
        steps = max(0, math.ceil(round((HOLE_SIDE - edge) / r.GRID, 6)))
        spans = [(r.snap(a + steps * r.GRID), r.snap(b + steps * r.GRID)) for a, b in spans]
    return tokens, spans


def gate_edges(span, length):
    """A gate centred in its column, moved to the grid when half its length is off it."""
    left = r.snap((span[0] + span[1]) / 2 - length / 2)
    return left, r.snap(left + length)


HOLE_SIDE = r.VT_WIDTH + r.VT_ENCLOSE_GATE


def _plain_p_columns(stick, tokens):
    return [column for column, token in enumerate(tokens["p"])
            if column % 2 == 1 and token != "." and r.DEVICES[stick.devices[token].model]["vt"] is None]


def needed_width(stick):
    """The cell width that the strips need, in um, before rounding up to whole sites."""
    tokens, spans = _columns(stick)
    right = spans[-1][1] + r.DIFF_ENCLOSE_LICON_END + r.DIFF_SPACE / 2
    plain = _plain_p_columns(stick, tokens)
    if plain:
        last = plain[-1]
        right = max(right, gate_edges(spans[last], stick.devices[tokens["p"][last]].l)[1] + HOLE_SIDE)
    return r.snap(right)


def _runs(stick, tokens):
    runs = []
    for kind in "np":
        row, line = tokens[kind], stick.strips[kind][1]
        column = 0
        while column < len(row):
            if row[column] == ".":
                column += 1
                continue
            first = column
            while column + 1 < len(row) and row[column + 1] != ".":
                column += 1
            last = column
            if first % 2 or last % 2 or row[first] == "-" or row[last] == "-":
                raise StickError(stick.path, line, f"diffusion in columns {first} to {last} must start and end on a contact")
            widths = {stick.devices[row[c]].w for c in range(first + 1, last, 2)}
            if len(widths) != 1:
                raise StickError(stick.path, line, f"diffusion in columns {first} to {last} needs one device width, found {sorted(widths)}")
            w = widths.pop()
            vts = {r.DEVICES[stick.devices[row[c]].model]["vt"] for c in range(first + 1, last, 2)}
            if len(vts) != 1:
                raise StickError(stick.path, line, f"diffusion in columns {first} to {last} mixes threshold types")
            # a threshold layer keeps half its spacing from the rail edge, so flipped rows clear it
            vt = vts.pop()
            inset = r.VT_SPACE / 2 + r.VT_ENCLOSE_GATE if vt == "lvtn" else 0.0
            if kind == "n":
                y0 = max(r.NDIFF_BOTTOM, inset)
                y1 = y0 + w
                if y1 > PAD_LICON[0] - r.POLY_LICON_DIFF_SPACE + EPS:
                    raise StickError(stick.path, line, f"n width {w:g} does not fit under the pad band")
            else:
                if vt == "lvtn":
                    raise StickError(stick.path, line, "an lvt p device cannot sit in the row's hvtp band")
                y1 = r.PDIFF_TOP
                if vt is None:
                    # hvtp closes over the gate's hole, a full hvtp width below the rail
                    y1 = r.CELL_HEIGHT - r.VT_WIDTH - r.VT_ENCLOSE_GATE
                y0 = y1 - w
                if y0 < r.NWELL_BOTTOM + r.NWELL_ENCLOSE_PDIFF - EPS:
                    raise StickError(stick.path, line, f"p width {w:g} does not fit in the n-well")
            runs.append(Run(kind, first, last, w, r.snap(y0), r.snap(y1)))
            column += 1
    return runs


def _run_at(runs, kind, column):
    for run in runs:
        if run.kind == kind and run.first <= column <= run.last:
            return run
    return None


def _stripe(run):
    # li span over a contact column, clear of the rail and the pad band
    lo_limit, hi_limit = LI_N_RANGE if run.kind == "n" else LI_P_RANGE
    lo = max(run.y0 + r.DIFF_ENCLOSE_LICON, lo_limit + r.LI_ENCLOSE_LICON_END)
    hi = min(run.y1 - r.DIFF_ENCLOSE_LICON, hi_limit - r.LI_ENCLOSE_LICON_END)
    count = int((hi - lo + r.LICON_SPACE + EPS) // (r.LICON + r.LICON_SPACE))
    return lo, hi, count


def _level_y(stick, runs, node):
    if node.level == "gnd":
        return RAILS["VGND"]
    if node.level == "pwr":
        return RAILS["VPWR"]
    if node.level == "band":
        return BAND_Y
    if node.level in ("n", "p"):
        run = _run_at(runs, node.level, node.column)
        if run is None:
            run = min((x for x in runs if x.kind == node.level), key=lambda x: x.w, default=None)
        if run is None:
            raise StickError(stick.path, node.line, f"no {node.level} strip for level '{node.level}'")
        lo, hi, _ = _stripe(run)
        return r.snap((lo + hi) / 2)
    return float(node.level)


def compile_stick(stick):
    tokens, spans = _columns(stick)
    width = stick.sites * r.SITE_WIDTH
    right = needed_width(stick)
    if right > width + EPS:
        line = max(stick.strips.values(), key=lambda v: len(v[0]))[1]
        raise StickError(stick.path, line, f"strips need {right:.3f} um, wider than {stick.sites} sites ({width:.2f} um, line {stick.sites_line})")

    signals = [p for p in stick.ports if p not in ("VGND", "VNB", "VPB", "VPWR")]
    pins = [p for p in signals if any(route.pin and route.net == p for route in stick.routes)]
    for port in signals:
        if port not in pins:
            raise StickError(stick.path, stick.sites_line, f"port '{port}' has no pin line")
    geometry = Geometry(stick.name, r.snap(width), r.CELL_HEIGHT, list(stick.ports), pins)
    add = geometry.add
    runs = _runs(stick, tokens)

    # diffusion and contacts
    for run in runs:
        add("diff", spans[run.first][0] - r.DIFF_ENCLOSE_LICON_END, run.y0,
            spans[run.last][1] + r.DIFF_ENCLOSE_LICON_END, run.y1)
        lo, hi, count = _stripe(run)
        if count < 1:
            raise StickError(stick.path, stick.strips[run.kind][1], f"no room for a contact in the {run.kind} strip")
        pitch = r.LICON + r.LICON_SPACE
        start = (lo + hi) / 2 - (count * pitch - r.LICON_SPACE) / 2
        for column in range(run.first, run.last + 1, 2):
            net = tokens[run.kind][column]
            if net == "-":
                continue
            x0, x1 = spans[column]
            for index in range(count):
                y = r.snap(start + index * pitch)
                add("licon", x0, y, x1, y + r.LICON, net)
            add("li", x0, lo - r.LI_ENCLOSE_LICON_END, x1, hi + r.LI_ENCLOSE_LICON_END, net)

    # gates and pads
    gates = {}
    pad_poly = (PAD_LICON[0] - r.POLY_ENCLOSE_LICON_END, PAD_LICON[1] + r.POLY_ENCLOSE_LICON_END)
    for column in range(1, len(spans), 2):
        devices = [stick.devices[tokens[k][column]] for k in "np" if tokens[k][column] != "."]
        if len({d.gate for d in devices}) > 1:
            raise StickError(stick.path, stick.strips["p"][1], f"column {column} holds gates of two nets")
        x0, x1 = spans[column]
        centre = (x0 + x1) / 2
        for device in devices:
            kind = r.DEVICES[device.model]["type"]
            run = _run_at(runs, kind, column)
            g0, g1 = gate_edges((x0, x1), device.l)
            gates[device.name] = (g0, run.y0, g1, run.y1)
            if kind == "n":
                add("poly", g0, run.y0 - r.POLY_ENDCAP, g1, pad_poly[1], device.gate)
            else:
                add("poly", g0, pad_poly[0], g1, run.y1 + r.POLY_ENDCAP, device.gate)
            if device.name not in stick.pads:
                partner = [d for d in devices if d is not device and d.name in stick.pads]
                if not partner:
                    raise StickError(stick.path, device.line, f"device {device.name} has no pad")
                continue
            pad_column, pad_line = stick.pads[device.name]
            if pad_column >= len(spans):
                raise StickError(stick.path, pad_line, f"pad column {pad_column} is past the strips")
            p0, p1 = spans[pad_column]
            pad_centre = (p0 + p1) / 2
            lx0, lx1 = pad_centre - r.LICON / 2, pad_centre + r.LICON / 2
            side = r.POLY_ENCLOSE_LICON
            add("poly", min(lx0 - side, g0), pad_poly[0], max(lx1 + side, g1), pad_poly[1], device.gate)
            add("licon", lx0, PAD_LICON[0], lx1, PAD_LICON[1], device.gate)

    # li routes
    for route in stick.routes:
        points = [(sum(spans[n.column]) / 2 if n.column < len(spans) else None, _level_y(stick, runs, n)) for n in route.nodes]
        if any(x is None for x, _ in points):
            raise StickError(stick.path, route.line, "node column is past the strips")
        half_li = r.LI_WIDTH / 2
        segments = list(zip(points, points[1:])) or [(points[0], points[0])]
        for (xa, ya), (xb, yb) in segments:
            add("li", min(xa, xb) - half_li, min(ya, yb) - half_li, max(xa, xb) + half_li, max(ya, yb) + half_li, route.net, route.line)
            if route.pin:
                add("li_pin", min(xa, xb) - half_li, min(ya, yb) - half_li, max(xa, xb) + half_li, max(ya, yb) + half_li, route.net)
        if route.pin:
            (xa, ya), (xb, yb) = segments[0]
            geometry.labels.append(Label("li_label", route.net, r.snap((xa + xb) / 2), r.snap((ya + yb) / 2)))

    # pad li last, so that it can turn away from the routes
    drawn = set()
    for device in stick.devices.values():
        if device.name in stick.pads and stick.pads[device.name][0] not in drawn:
            drawn.add(stick.pads[device.name][0])
            _pad_li(geometry, stick, device, spans[stick.pads[device.name][0]])

    _row(geometry, stick, gates)
    _check_spacing(geometry, stick, "li", r.LI_SPACE)
    _check_connected(geometry, stick)
    _check_spacing(geometry, stick, "poly", r.POLY_SPACE)
    return geometry


def _pad_li(geometry, stick, device, span):
    centre = (span[0] + span[1]) / 2
    x0, y0, x1, y1 = r.snap(centre - r.LICON / 2), PAD_LICON[0], r.snap(centre + r.LICON / 2), PAD_LICON[1]
    ext = r.LI_ENCLOSE_LICON_END
    for rect in ((x0 - ext, y0, x1 + ext, y1), (x0, y0 - ext, x1, y1 + ext)):
        trial = Shape("li", rect, device.gate)
        if not _conflicts(geometry.shapes + [trial], "li", r.LI_SPACE, trial):
            geometry.add("li", *rect, device.gate)
            return
    raise StickError(stick.path, stick.pads[device.name][1], f"no room for the li of {device.name}'s pad")


def _region(rects):
    return gdstk.boolean([gdstk.rectangle((a, b), (c, d)) for a, b, c, d in rects], [], "or")


def _conflicts(shapes, layer, space, only=None):
    nets = {}
    for shape in shapes:
        if shape.layer == layer:
            nets.setdefault(shape.net, []).append(shape.rect)
    found = []
    for net, rects in nets.items():
        if only is not None and net != only.net:
            continue
        grown = gdstk.offset(_region(rects if only is None else [only.rect]), space - 0.001, join="miter")
        for other, other_rects in nets.items():
            if other == net or (only is None and other < net):
                continue
            if gdstk.boolean(grown, _region(other_rects), "and"):
                found.append((net, other))
    return found


def _check_spacing(geometry, stick, layer, space):
    found = _conflicts(geometry.shapes, layer, space)
    if found:
        a, b = found[0]
        line = stick.sites_line
        for shape in geometry.shapes:
            if shape.layer == layer and shape.net in (a, b) and shape.line and _conflicts(geometry.shapes, layer, space, shape):
                line = max(line, shape.line)
        raise StickError(stick.path, line, f"{layer} of nets {a} and {b} closer than {space} um")


CONNECTS = {("li", "li"), ("poly", "poly"), ("met1", "met1"), ("licon", "li"), ("licon", "poly"), ("mcon", "li"), ("mcon", "met1")}


def _touch(a, b):
    return a[0] <= b[2] + EPS and b[0] <= a[2] + EPS and a[1] <= b[3] + EPS and b[1] <= a[3] + EPS


def _check_connected(geometry, stick):
    nets = {}
    for shape in geometry.shapes:
        if shape.net and shape.layer in ("li", "poly", "met1", "licon", "mcon"):
            nets.setdefault(shape.net, []).append(shape)
    for net, shapes in nets.items():
        parent = list(range(len(shapes)))

        def root(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        for i, a in enumerate(shapes):
            for j in range(i + 1, len(shapes)):
                b = shapes[j]
                if ((a.layer, b.layer) in CONNECTS or (b.layer, a.layer) in CONNECTS) and _touch(a.rect, b.rect):
                    parent[root(i)] = root(j)
        pieces = len({root(i) for i in range(len(shapes))})
        if pieces > 1:
            line = next((route.line for route in stick.routes if route.net == net), stick.sites_line)
            raise StickError(stick.path, line, f"net {net} is drawn in {pieces} pieces")


def _row(geometry, stick, gates):
    add, width, height = geometry.add, geometry.width, geometry.height

    # rails
    for net, y in RAILS.items():
        add("met1", 0, y - r.RAIL_MET1_HALF, width, y + r.RAIL_MET1_HALF, net)
        add("li", 0, y - r.RAIL_LI_HALF, width, y + r.RAIL_LI_HALF, net)
        for site in range(stick.sites):
            x = r.MCON_RAIL_X + site * r.MCON_RAIL_PITCH
            add("mcon", x, y - r.MCON / 2, x + r.MCON, y + r.MCON / 2, net)

    # wells, implants, npc, markers
    add("nwell", -r.NWELL_SIDE, r.NWELL_BOTTOM, width + r.NWELL_SIDE, r.NWELL_TOP, "VPB")
    add("nsdm", 0, r.NSDM_BOTTOM, width, r.NSDM_TOP)
    add("psdm", 0, r.PSDM_BOTTOM, width, r.PSDM_TOP)
    add("npc", 0, r.NPC_BOTTOM, width, r.NPC_TOP)
    add("areaid_sc", 0, 0, width, height)
    add("boundary", 0, 0, width, height)

    # threshold adjust: the hvtp band, and one lvtn box over the lvt n gates
    kinds = {name: (r.DEVICES[d.model]["type"], r.DEVICES[d.model]["vt"]) for name, d in stick.devices.items()}
    _hvtp(geometry, stick, [gates[n] for n, (kind, vt) in kinds.items() if kind == "p" and vt != "hvtp"])
    lvt = [gates[n] for n, (kind, vt) in kinds.items() if vt == "lvtn"]
    if lvt:
        grow = r.VT_ENCLOSE_GATE
        box = (min(g[0] for g in lvt) - grow, min(g[1] for g in lvt) - grow,
               max(g[2] for g in lvt) + grow, max(g[3] for g in lvt) + grow)
        for name, (kind, vt) in kinds.items():
            if vt != "lvtn" and _touch(box, tuple(v + d for v, d in zip(gates[name], (-grow, -grow, grow, grow)))):
                raise StickError(stick.path, stick.devices[name].line, f"{name} lies within the lvtn of the lvt gates")
        add("lvtn", *box)

    # labels and pins
    site = r.MCON_RAIL_X + r.MCON / 2
    for net, layer, pin_layer, y in (("VGND", "met1_label", "met1_pin", 0.0), ("VPWR", "met1_label", "met1_pin", height),
                                     ("VNB", "pwell_label", "pwell_pin", 0.0), ("VPB", "nwell_label", "nwell_pin", height)):
        if net in stick.ports:
            geometry.labels.append(Label(layer, net, site, y))
            add(pin_layer, site - r.MCON / 2, y - r.MCON / 2, site + r.MCON / 2, y + r.MCON / 2, net)


def _hvtp(geometry, stick, plain):
    # The row's hvtp band runs the full width, as in the kit's cells, so that flipped rows
    # meet it edge to edge. Gates of other p devices sit in holes that keep hvtp.4 and
    # leave hvtp.1 widths at the sides and above.
    band = gdstk.rectangle((0, r.HVTP_BOTTOM), (geometry.width, r.HVTP_TOP))
    holes = []
    for x0, y0, x1, y1 in plain:
        holes.append(gdstk.rectangle((x0 - r.VT_ENCLOSE_GATE, r.HVTP_BOTTOM - 1), (x1 + r.VT_ENCLOSE_GATE, y1 + r.VT_ENCLOSE_GATE)))
    if holes:
        holes = gdstk.offset(gdstk.offset(holes, r.VT_SPACE / 2, join="miter"), -r.VT_SPACE / 2, join="miter")
        for hole in holes:
            (x0, _), (x1, _) = hole.bounding_box()
            if x0 < r.VT_WIDTH - EPS or x1 > geometry.width - r.VT_WIDTH + EPS:
                raise StickError(stick.path, stick.strips["p"][1], "a p gate outside the hvtp band is too near the cell side")
    for polygon in gdstk.boolean(band, holes, "not"):
        geometry.polygons.append(("hvtp", [tuple(r.snap(v) for v in point) for point in polygon.points]))


def write_gds(geometry, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(geometry.name)
    for shape in geometry.shapes:
        layer, datatype = r.LAYER[shape.layer]
        x0, y0, x1, y1 = shape.rect
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    for name, points in geometry.polygons:
        layer, datatype = r.LAYER[name]
        cell.add(gdstk.Polygon(points, layer=layer, datatype=datatype))
    for label in geometry.labels:
        layer, datatype = r.LAYER[label.layer]
        cell.add(gdstk.Label(label.text, (label.x, label.y), layer=layer, texttype=datatype))
    library.write_gds(path)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m mustick.draw.layout CELL.stick OUT.gds", file=sys.stderr)
        return 2
    try:
        geometry = compile_stick(stick_format.read(argv[0]))
    except StickError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_gds(geometry, argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
