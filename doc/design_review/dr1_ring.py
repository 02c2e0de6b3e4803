"""The design review's five-stage pn_inv ring (findings DR-1 and DR-3) from the extracted cells.

One deck holds the running ring, a copy stopped with en low, and two single pn_inv stages, each on
its own supply. The operating point gives the static currents and the stopped levels, and one
transient gives the period and the running current over whole periods.
Run from the repository: .venv/bin/python doc/design_review/dr1_ring.py
"""

import argparse
from pathlib import Path

from mustick.benches.ring import charge, crossings, read_wave, whole_periods
from mustick.macro.energy import energy_per_cycle
from mustick.spice import echo, header, parse_measures, prepare_folder, run_deck

PN, NAND = "mustick_pn_inv_1", "mustick_cm_nand2_1"
VDD, WIRE, INVERTERS = 0.40, 1e-15, 4
SETTLE, STOP, STEP = 20e-6, 120e-6, 10e-9
STATIC = ("istop", "iload", "ihigh", *(f"stopped_n{k}" for k in range(INVERTERS + 1)))


def ring(prefix, supply, enable):
    """n0 is the enable stage's output, n1 to n4 the pn_inv outputs, 1 fF on each."""
    nodes = [f"{prefix}{k}" for k in range(INVERTERS + 1)]
    lines = [f"X{prefix}0 {nodes[-1]} {enable} 0 0 {supply} {supply} {nodes[0]} {NAND}"]
    lines += [f"X{prefix}{k} {nodes[k - 1]} 0 0 {supply} {supply} {nodes[k]} {PN}" for k in range(1, INVERTERS + 1)]
    return lines + [f"C{node} {node} 0 {WIRE:g}" for node in nodes]


def deck(netlists, folder):
    lines = [*header(f"five-stage {PN} ring with a {NAND} enable stage, tt, 25 C, {VDD:g} V", "tt"), ".temp 25",
             *(f".include {(netlists / f'{cell}.spice').resolve()}" for cell in (PN, NAND)),
             f"VRING vring 0 {VDD:g}", f"VEN en 0 {VDD:g}", *ring("n", "vring", "en"),
             f"VSTOP vstop 0 {VDD:g}", *ring("s", "vstop", "0"),
             f"VLOAD vload 0 {VDD:g}", f"VA a 0 {VDD:g}", f"XL a 0 0 vload vload yl {PN}",
             f"VHIGH vhigh 0 {VDD:g}", f"XH 0 0 0 vhigh vhigh yh {PN}",
             ".ic " + " ".join(f"v(n{k})={VDD * (k % 2):g}" for k in range(INVERTERS + 1)),
             ".control", "op", *echo("istop", "-i(vstop)"),
             *echo("iload", "-i(vload)"), *echo("ihigh", "-i(vhigh)"),
             *(line for k in range(INVERTERS + 1) for line in echo(f"stopped_n{k}", f"v(s{k})")),
             f"tran {STEP:g} {STOP:g} {SETTLE:g} {STEP:g}", "set wr_singlescale", "set wr_vecnames",
             "wrdata wave.txt v(n0) i(vring)", ".endc", ".end", ""]
    path = folder / "dr1_ring.spice"
    path.write_text("\n".join(lines))
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, default=Path("build/design_review/dr1_ring"))
    args = parser.parse_args()

    folder = prepare_folder(args.out)
    measures = parse_measures(run_deck(deck(args.netlists, folder)), STATIC)
    time, tap, supply = read_wave(folder / "wave.txt")
    rises = crossings(time, tap, VDD / 2, rising=True)
    periods = whole_periods(rises)
    period = (rises[-1] - rises[0]) / periods
    running = -charge(time, supply, rises[0], rises[-1]) / (rises[-1] - rises[0])

    # conducting loads: pn_inv stages of the stopped ring with their output low
    levels = [measures[f"stopped_n{k}"] for k in range(INVERTERS + 1)]
    conducting = sum(level < VDD / 2 for level in levels[1:])
    stopped, load = measures["istop"], measures["iload"]
    true = VDD * running * period
    difference = VDD * (running - stopped) * period
    added = energy_per_cycle(VDD, 1 / period, running, stopped, conducting, load)

    print(f"period {period * 1e6:.4f} us over {periods} periods, frequency {1e-3 / period:.4f} kHz")
    print(f"running current {running * 1e9:.4f} nA, stopped current {stopped * 1e9:.4f} nA")
    print(f"stopped levels n0 to n4: {', '.join(f'{level * 1e3:.1f}' for level in levels)} mV, "
          f"{conducting} conducting loads")
    print(f"one pn_inv stage: {load * 1e9:.4f} nA with its output low, {measures['ihigh'] * 1e12:.4f} pA with it high")
    print(f"true energy per cycle VDD I_run / f: {true * 1e15:.4f} fJ")
    print(f"VDD (I_run - I_stop) / f: {difference * 1e15:.4f} fJ ({true / difference:.3f}x less than true)")
    print(f"VDD (I_run - I_stop + {conducting} I_load) / f: {added * 1e15:.4f} fJ ({added / true - 1:+.2%} from true)")
    print(f"stopped current less {conducting} I_load: {(stopped - conducting * load) * 1e12:.4f} pA")


if __name__ == "__main__":
    main()
