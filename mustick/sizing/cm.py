"""Sizing sweep for the static CMOS cells mustick_cm_inv_1, mustick_cm_nand2_1, mustick_cm_nor2_1 and the drivers mustick_cm_inv_4 and mustick_cm_inv_16.

The candidates of a cell share DC decks, a few dozen to a deck per judged corner, with one
instance per input vector and an operating point per temperature. They give every static
level, the static current of each vector at tt and the on-currents that size the transient
window. Each candidate then gets a transient deck at tt 25 C and at ss -40 C that times every input
between two copies of the cell. The balanced candidates that qualify get a mismatch deck of
200 instances per judged corner, and the finalists, in the rule's order, one of 1,000 until one
keeps every sample within the limit. A failed run or a missing measure leaves its candidate in
the table with the error, never chosen.
"""

from __future__ import annotations

import argparse
import time
from pathlib import Path

from mustick import spice
from mustick.sizing import judged
from mustick.sizing.cm_cells import CELLS, N_LENGTHS, N_WIDTHS, P_LENGTHS, P_WIDTHS, Candidate, candidates, commit, committed
from mustick.sizing.cm_decks import (BENCH_TEMPS, CORNERS, Draw, draw_parts, merge_draws, on_currents, simulate_mismatch,
                                     simulate_static, simulate_transient)
from mustick.sizing.cm_report import chosen_or_none, report, table
from mustick.sizing.cm_rule import (RULE, CellRun, Result, confirmation_shortfalls, finalists, mismatch_batch,
                                    static_shortfalls)
from mustick.sizing.judged import Corner
from mustick.sizing.pn import attempt
from mustick.spice import SpiceError, run_pool

# ngspice's time grows faster than the deck: all 432 inverter candidates in one deck took 192 s
# and 4 GB at tt, and a deck of 72 takes 4 s. A driver's deck holds as many fingers, so fewer
# candidates.
GROUP = 72


def progress(stage: str, began: float) -> None:
    print(f"[{time.monotonic() - began:6.0f} s] {stage}", flush=True)


def run_draws(runs: list[tuple[Result, Corner]], samples: int, seed: int, jobs: int, out: Path) -> list[tuple[Draw | None, str | None]]:
    calls, owners = [], []
    for index, (result, corner) in enumerate(runs):
        for part_samples, part_seed in draw_parts(result.candidate, samples, seed):
            calls.append((simulate_mismatch, result.candidate, corner, part_samples, part_seed))
            owners.append(index)
    parts = [[] for _ in runs]
    for index, outcome in zip(owners, run_pool(attempt, calls, jobs, out)):
        parts[index].append(outcome)
    found = []
    for outcomes in parts:
        errors = [error for _, error in outcomes if error]
        found.append((None, "; ".join(errors)) if errors else (merge_draws([draw for draw, _ in outcomes]), None))
    return found


def confirm(runs: list[CellRun], jobs: int, out: Path, began: float) -> None:
    """Confirm each cell's finalists in order until one passes, the committed sizings in the first round."""
    position = {run.cell: 0 for run in runs}
    first = True
    while True:
        batch, advanced = [], False
        for run in runs:
            order, _ = finalists(run.results)
            index = position[run.cell]
            done = any(not confirmation_shortfalls(r) for r in order[:index])
            if done or index >= len(order):
                continue
            batch.append(order[index])
            position[run.cell] = index + 1
            advanced = True
        if first:
            batch += [run.committed for run in runs]
            first = False
        pending = []
        for result in batch:
            if not result.confirmation and not result.confirmation_errors and all(result is not r for r in pending):
                pending.append(result)
        if not advanced and not pending:
            return
        if not pending:
            continue

        work = [(result, corner) for result in pending for corner in CORNERS]
        progress(f"confirmation: {', '.join(r.candidate.name for r in pending)}, {len(work)} decks", began)
        for (result, corner), (draw, error) in zip(work, run_draws(work, judged.CONFIRM_SAMPLES, judged.CONFIRM_SEED, jobs, out)):
            if error:
                result.confirmation_errors.append(error)
            else:
                result.confirmation[corner] = draw


def sweep(cells: list[str], jobs: int, out: Path, grids: dict[str, list[Candidate]] | None = None,
          root: Path = Path("cells"), revision: str | None = "HEAD") -> list[CellRun]:
    began = time.monotonic()
    grids = {cell: candidates(cell) for cell in cells} if grids is None else grids
    at = "the working tree" if revision is None else f"{revision} ({commit(root, revision)})"
    runs = []
    for cell in cells:
        results = [Result(c) for c in grids[cell]]
        candidate, sites = committed(cell, root, revision)
        drawn = next((r for r in results if r.candidate == candidate), None) or Result(candidate)
        runs.append(CellRun(cell, results, drawn, sites, committed_at=at))

    # every candidate and the committed sizing, if it is not in the grid
    everyone = {run.cell: run.results + ([run.committed] if all(run.committed is not r for r in run.results) else [])
                for run in runs}

    # static levels, one deck per group of candidates of a cell and corner
    calls, owners = [], []
    for cell, group_all in everyone.items():
        size = max(1, GROUP // CELLS[cell].drive)
        for first in range(0, len(group_all), size):
            group = group_all[first:first + size]
            for corner in CORNERS:
                calls.append((simulate_static, cell, corner, [r.candidate for r in group]))
                owners.append((group, corner))
    progress(f"static levels: {len(calls)} decks", began)
    for (group, corner), (measures, error) in zip(owners, run_pool(attempt, calls, jobs, out)):
        for k, result in enumerate(group):
            if error:
                result.errors.append(error)
            else:
                result.measures[corner] = measures[k]

    # Delays at tt 25 C and ss -40 C only where the static levels and the sites pass, since no
    # other candidate can be chosen, and for the committed sizing.
    calls, owners = [], []
    for run in runs:
        run.timed = [r for r in everyone[run.cell] if r is run.committed or not static_shortfalls(r)]
        for result in run.timed:
            for corner in BENCH_TEMPS:
                if corner not in result.measures:
                    continue
                up, down = on_currents(result.candidate.topology, result.measures[corner])
                calls.append((simulate_transient, result.candidate, corner, up, down))
                owners.append((result, corner))
    progress(f"delays: {len(calls)} decks", began)
    for (result, corner), (measures, error) in zip(owners, run_pool(attempt, calls, jobs, out)):
        if error:
            result.errors.append(error)
        else:
            result.measures[corner] |= measures

    first_round = True
    # Mismatch only for the candidates that can be chosen, the balanced nominal qualifiers, or
    # where none is balanced, for the best-balanced ones a batch at a time. A driver's
    # confirmation can call for more of its draws, so the two stages take turns.
    while True:
        drawn = False
        while True:
            work = []
            for run in runs:
                batch = mismatch_batch(run.results, run.mismatch_pool)
                run.mismatch_pool += batch
                work += [(result, corner) for result in batch for corner in CORNERS]
            if not work:
                break
            drawn = True
            progress(f"mismatch: {len(work) // len(CORNERS)} candidates, {len(work)} draws", began)
            for (result, corner), (draw, error) in zip(work, run_draws(work, judged.SAMPLES, judged.SEED, jobs, out)):
                if error:
                    result.mismatch_errors.append(error)
                else:
                    result.mismatch[corner] = draw

        if not drawn and not first_round:
            break
        first_round = False
        confirm(runs, jobs, out, began)

    progress("done", began)
    return runs


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(prog="python -m mustick.sizing.cm", description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", default=list(CELLS), help=f"cells (default: {' '.join(CELLS)})")
    parser.add_argument("--jobs", type=int, default=4, help="worker processes (default 4)")
    parser.add_argument("--out", type=Path, default=Path("build/sizing_cm"), help="run folder root")
    parser.add_argument("--n-lengths", type=float, nargs="+", default=N_LENGTHS, metavar="L",
                        help=f"nfet_01v8_lvt lengths in um (default {' '.join(map(str, N_LENGTHS))})")
    parser.add_argument("--p-lengths", type=float, nargs="+", default=P_LENGTHS, metavar="L",
                        help=f"pfet_01v8 lengths in um (default {' '.join(map(str, P_LENGTHS))})")
    parser.add_argument("--committed", default="HEAD", metavar="REV",
                        help="git revision of the committed stick diagrams, or 'worktree' (default HEAD)")
    args = parser.parse_args(argv)
    unknown = [cell for cell in args.cells if cell not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; known: {' '.join(CELLS)}")
    try:
        spice.models_folder()
    except SpiceError as error:
        raise SystemExit(f"python -m mustick.sizing.cm: {error}") from None

    began = time.monotonic()
    try:
        grids = {cell: candidates(cell, args.n_lengths, args.p_lengths) for cell in args.cells}
    except ValueError as error:
        parser.error(str(error))
    revision = None if args.committed == "worktree" else args.committed
    runs = sweep(args.cells, args.jobs, args.out, grids, revision=revision)
    args.out.mkdir(parents=True, exist_ok=True)
    print(RULE)
    grid = (f"grid: nfet_01v8_lvt W {' '.join(map(str, N_WIDTHS))}, L {' '.join(map(str, args.n_lengths))}; "
            f"pfet_01v8 W {' '.join(map(str, P_WIDTHS))}, L {' '.join(map(str, args.p_lengths))}")
    print(grid)
    for run in runs:
        text = report(run)
        (args.out / f"{run.cell}.md").write_text(
            f"# {run.cell} sizing sweep\n\n```\n{RULE}\n{grid}\n```\n\n{text}\n\n"
            f"## All candidates\n\n{table(run.results)}\n")
        print(f"\n{text}\nwhole table in {args.out / (run.cell + '.md')}")
    print(f"\nwall time {time.monotonic() - began:.0f} s with {args.jobs} workers")
    missing = [run.cell for run in runs if chosen_or_none(run) is None]
    if missing:
        raise SystemExit(f"no sizing chosen for {', '.join(missing)}")


if __name__ == "__main__":
    main()
