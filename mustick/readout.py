"""Readout bench: each ring selected in turn, its frequency at out against its own.

signoff runs this once per corner, with the extracted cells in $SIGNOFF_NETLIST and the corner's
models in $SIGNOFF_HEADER. Each run holds the whole macro, one ring selected and en raised after
the operating point, for a window of that ring's Liberty-predicted periods at the corner. The
frequency at out must equal the frequency at the ring's tap, and every other ring's tap must not
move from its stopped level. Figures: readout_error_pct once per ring, and readout_deselected_pct.
"""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from mustick import block, ro
from mustick.ring import crossings, read_wave
from mustick.spice import STEP_LIMIT, SpiceError, prepare_folder, run_deck

WIRE = 1e-15                      # on every net of the macro
OUT_LOAD = 2e-15                  # a bare pin
SETTLE_PERIODS = 1                # predicted periods before counting
COUNT_PERIODS = 5                 # predicted periods counted
STEPS_PER_PERIOD = 200            # largest time step, as a share of the predicted period
START = 0.01                      # en rises after this share of a period
OP_ITERATIONS = 500


class ReadoutError(SpiceError):
    pass


def probe(net: str) -> str:
    return f"v(xm.{block.spice_name(net)})"


def deck(macro: block.Macro, ports: dict, ring: block.Structure, period: float, vdd: float, header: str,
         netlist: str, wave: str) -> str:
    rings = [one for one in macro.structures if one.kind == "ring"]
    start, stop = START * period, (START + SETTLE_PERIODS + COUNT_PERIODS) * period
    step = period / STEPS_PER_PERIOD
    subckt = block.spice_subckt(macro, ports).splitlines()
    nets = sorted({block.spice_name(net) for one in macro.instances for net in one.pins.values()}
                  - {f"sel{bit}" for bit in range(block.SEL_BITS)} - {"en", "chain_in", "out"})
    subckt[-1:-1] = [f"cw_{net} {net} vgnd {WIRE:g}" for net in nets]
    lines = [f"* readout bench: {ring.name} selected (code {ring.code})", f'.include "{header}"', f'.include "{netlist}"',
             *subckt, "",
             f"xm {' '.join(f'sel{bit}' for bit in range(block.SEL_BITS))} en chain_in out vpwr 0 {block.TOP}",
             "vpwr vpwr 0 {vdd}", "vchain chain_in 0 0", f"cout out 0 {OUT_LOAD:g}",
             f"ven en 0 pwl(0 0 {start:.6g} 0 {2 * start:.6g} {{vdd}})"]
    lines += [f"vsel{bit} sel{bit} 0 {'{vdd}' if ring.code >> bit & 1 else 0}" for bit in range(block.SEL_BITS)]
    # At ss and -40 C ngspice's 100 operating-point iterations ran out, and its fallbacks left nets
    # between the rails that took a millisecond to settle. Every net starts at its logic level, and
    # from there Newton's method converges within 500 iterations.
    given = {f"sel[{bit}]": ring.code >> bit & 1 for bit in range(block.SEL_BITS)} | {"en": 0, "chain_in": 0}
    levels = block.static_levels(macro, ports, given)
    lines += ["", f".option itl1={OP_ITERATIONS}",
              *(f".nodeset v({'out' if net == 'out' else f'xm.{block.spice_name(net)}'})={level * vdd:g}"
                for net, level in sorted(levels.items()) if net not in given)]
    probes = ["v(out)", probe(ring.output)] + [probe(one.output) for one in rings if one is not ring]
    lines += ["", ".control", f"stop after {STEP_LIMIT}", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {wave} {' '.join(probes)}", ".endc", ".end", ""]
    return "\n".join(lines)


def frequency(time: list, values: list, vdd: float, after: float) -> float | None:
    """From the rising mid-supply crossings after a time; None with fewer than two periods."""
    period = ro.whole_period([t for t in crossings(time, values, vdd / 2, True) if t >= after])
    return None if period is None else 1 / period


def error_pct(at_out: float | None, own: float | None) -> float:
    if own is None:
        raise ReadoutError("the selected ring did not oscillate at its tap")
    if at_out is None:
        return 100.0
    return 100 * abs(at_out - own) / own


def drift_pct(values: list, level: int, vdd: float) -> float:
    """Largest distance from a logic level, in % of VDD."""
    if not values:
        raise ReadoutError("no samples")
    return max(abs(value - level * vdd) for value in values) / vdd * 100


def measure(macro: block.Macro, ports: dict, ring: block.Structure, period: float, vdd: float,
            folder: Path, header: str, netlist: str) -> tuple[float, float]:
    rings = [one for one in macro.structures if one.kind == "ring"]
    wave = f"readout_{ring.name}.txt"
    path = folder / f"readout_{ring.name}.spice"
    path.write_text(deck(macro, ports, ring, period, vdd, header, netlist, wave))
    run_deck(path)
    names = ["time", "v(out)", probe(ring.output)] + [probe(one.output) for one in rings if one is not ring]
    time, out, tap, *others = read_wave(folder / wave, tuple(names))
    after = (START + SETTLE_PERIODS) * period
    error = error_pct(frequency(time, out, vdd, after), frequency(time, tap, vdd, after))
    stopped = [one for one in rings if one is not ring]
    return error, max((drift_pct(values, one.stopped[one.output], vdd) for one, values in zip(stopped, others)), default=0.0)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m mustick.readout", description=__doc__.splitlines()[0])
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--lib-dir", default="views/lib")
    parser.add_argument("names", nargs="+", metavar="CELL")
    options = parser.parse_args(argv)
    try:
        folder = prepare_folder(Path(os.environ["SIGNOFF_DIR"]) / "readout")
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        print(f"error: the bench runs under signoff, which sets SIGNOFF_*: {error}", file=sys.stderr)
        return 2
    try:
        macro = block.build(options.names, options.cells)
        ports = block.read_cells(options.names, options.cells)
        library = ro.Library(Path(options.lib_dir) / f"mustick__{corner}.lib")
        worst = 0.0
        for ring in (one for one in macro.structures if one.kind == "ring"):
            stages = ro.macro_ring(macro, ring, ports).stages
            period = ro.predict(library, stages, {stage.net: WIRE for stage in stages}).period
            error, drift = measure(macro, ports, ring, period, vdd, folder, header, netlist)
            print(f"* {ring.name}: predicted period {period * 1e6:.4g} us")
            print(f"readout_error_pct = {error:.4g}")
            worst = max(worst, drift)
        print(f"readout_deselected_pct = {worst:.4g}")
    except (block.BlockError, ro.RoError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
