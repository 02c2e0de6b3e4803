"""The slow tail of mustick_cm_nand2_1's stack node (finding DR-17) at tt, 25 C and ss, -40 C.

With A high, B falls in 1 ns and Y rises into 1 fF. The node between the two pull-downs then
charges through the A device long after Y has settled. The run prints that node's voltage at
fixed times and when it comes within 1 mV of its level at 2 s.
Run from the repository: .venv/bin/python doc/design_review/dr17_middle_node.py
"""

import argparse
from pathlib import Path

from mustick.spice import echo, header, parse_measures, prepare_folder, run_deck

CELL, VDD, STOP = "mustick_cm_nand2_1", 0.40, 2.0
CORNERS = (("tt", 25), ("ss", -40))
TIMES = (("10u", 10e-6), ("100u", 100e-6), ("1m", 1e-3), ("10m", 10e-3), ("100m", 0.1), ("500m", 0.5))
NAMES = (*(f"v{label}" for label, _ in TIMES), "vend", "tsettled", "yend")


def deck(netlist, process, temp, folder):
    lines = [*header(f"{CELL} stack node after B falls with A high, {process}, {temp} C, {VDD:g} V", process),
             f".temp {temp}", f".include {netlist.resolve()}",
             f"VDD vdd 0 {VDD:g}", f"VA a 0 {VDD:g}", f"VB b 0 pwl(0 {VDD:g} 1n {VDD:g} 2n 0)",
             f"X1 a b 0 0 vdd vdd y {CELL}", "CL y 0 1f",
             ".control", f"tran 1n {STOP:g} 0 {STOP / 20000:g}",
             *(f"meas tran v{label} find v(x1.mid) at={time:g}" for label, time in TIMES),
             f"meas tran vend find v(x1.mid) at={STOP * 0.999:g}", "let target = vend - 1e-3",
             "meas tran tsettled when v(x1.mid)=$&target rise=1",
             f"meas tran yend find v(y) at={STOP * 0.999:g}",
             *(line for name in NAMES for line in echo(f"{name}_out", name)), ".endc", ".end", ""]
    path = folder / f"mid_{process}.spice"
    path.write_text("\n".join(lines))
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, default=Path("build/design_review/dr17_middle_node"))
    args = parser.parse_args()

    for process, temp in CORNERS:
        folder = prepare_folder(args.out / process)
        text = run_deck(deck(args.netlists / f"{CELL}.spice", process, temp, folder))
        found = parse_measures(text, [f"{name}_out" for name in NAMES])
        levels = ", ".join(f"{found[f'v{label}_out'] * 1e3:.1f} mV at {label}s" for label, _ in TIMES)
        print(f"{process}, {temp} C: Y ends at {found['yend_out'] * 1e3:.1f} mV, stack node {levels}, "
              f"{found['vend_out'] * 1e3:.1f} mV at {STOP:g} s, within 1 mV of that after "
              f"{found['tsettled_out'] * 1e3:.3g} ms")


if __name__ == "__main__":
    main()
