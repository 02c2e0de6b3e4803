"""Tables and the written report of the static CMOS sweep."""

from __future__ import annotations

from mustick.sizing import judged
from mustick.sizing.cm_decks import CORNERS, SS, TEMPS, TT
from mustick.sizing.cm_rule import (FINALISTS, CellRun, Result, Unbalanced, balanced, choose, confirmation_shortfalls,
                                    corner_draws, corner_figures, draw_figures, finalists, first_confirmed, in_order,
                                    mismatch_shortfalls, nominal_shortfalls, ranking, shortfalls, tried, why,
                                    worst_per_temp, worst_sample)
from mustick.sizing.judged import Corner
from mustick.sizing.pn_cells import SizingError

def level_cell(result: Result, corner: Corner) -> str:
    vector, temp, value = result.worst_level(corner)
    return f"{value:.3g} ({temp} C, {result.candidate.topology.vector_label(vector)})"


def worst_nominal(result: Result) -> str:
    found = {corner: result.worst_level(corner) for corner in CORNERS}
    corner, (vector, temp, value) = max(found.items(), key=lambda item: item[1][2])
    return f"{value:.3g} ({corner.label}, {temp} C, {result.candidate.topology.vector_label(vector)})"


def mismatch_cell(result: Result) -> str:
    if result.mismatch_errors:
        return "run failed"
    if not result.mismatch:
        return ""
    topology = result.candidate.topology
    try:
        figures = draw_figures(result.mismatch, topology, judged.MARGIN, "mismatch")
    except SizingError:
        return "incomplete"
    return worst_sample([f.worst for f in figures.values()]).describe(topology)


def load_label(result: Result) -> str:
    return f"into a copy and {result.candidate.load * 1e15:g} fF"


def table(results: list[Result]) -> str:
    if not results:
        return "(none)"
    topology = results[0].candidate.topology
    vectors = "/".join(topology.vectors)
    rows = [
        f"| n W/L | p W/L | sites | gate area, um2 | tpd tt 25 C rise / fall, ns, {load_label(results[0])} "
        f"| tpd ss -40 C rise / fall, us "
        f"| rise/fall tt | worst level, % of VDD (corner, C, vector) "
        f"| worst of {judged.SAMPLES} mismatch samples, % of VDD "
        f"| leakage tt 25 C, {''.join(topology.inputs)}={vectors}, pA | notes |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        candidate = result.candidate
        cells = [candidate.n.size, candidate.p.size, str(candidate.sites), f"{candidate.gate_area:.4g}"]
        try:
            for corner, scale in ((TT, 1e9), (SS, 1e6)):
                cells.append(" / ".join(f"{d * scale:.4g}" for d in result.delays(corner)))
            cells.append(f"{result.balance():.3g}")
            cells.append(worst_nominal(result))
            cells.append(mismatch_cell(result))
            cells.append(" / ".join(f"{i * 1e12:.3g}" for i in result.leakage().values()))
        except SizingError:
            cells += [""] * (10 - len(cells))
        cells.append("; ".join(shortfalls(result)).replace("|", "/"))
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def describe(result: Result) -> str:
    candidate = result.candidate
    rise_tt, fall_tt = result.delays(TT)
    rise_ss, fall_ss = result.delays(SS)
    lines = [
        f"n nfet_01v8_lvt {candidate.n.size}, p pfet_01v8 {candidate.p.size}, {candidate.sites} sites, "
        f"gate area {candidate.gate_area:.4g} um2",
        f"  delays driving {load_label(result)}",
        f"  tt 25 C: rise {rise_tt * 1e9:.4g} ns, fall {fall_tt * 1e9:.4g} ns, rise/fall {result.balance():.3g}",
        f"  ss -40 C: rise {rise_ss * 1e6:.4g} us, fall {fall_ss * 1e6:.4g} us",
        "  worst nominal level, % of VDD: " + ", ".join(f"{c.label} {level_cell(result, c)}" for c in CORNERS),
        f"  worst of {judged.SAMPLES} mismatch samples: {mismatch_cell(result)}",
        "  static current at tt 25 C: " + ", ".join(
            f"{candidate.topology.vector_label(v)} {i * 1e12:.3g} pA" for v, i in result.leakage().items()),
    ]
    return "\n".join(lines)


def confirmation_table(result: Result) -> str:
    """Per judged corner, the worst confirmation sample and the samples over the limit."""
    if result.confirmation_errors:
        return "\n".join(f"confirmation run failed: {error}" for error in result.confirmation_errors)
    topology = result.candidate.topology
    rows = [f"| corner | worst of {judged.CONFIRM_SAMPLES} samples, % of VDD (C, vector, sample) "
            f"| samples over {judged.LIMIT:g}% |", "|---|---|---|"]
    for corner in CORNERS:
        if corner not in result.confirmation:
            rows.append(f"| {corner.label} | no figures | |")
            continue
        try:
            figures = corner_figures(result.confirmation[corner], topology, judged.LIMIT)
        except SizingError as error:
            rows.append(f"| {corner.label} | figures incomplete: {error} | |")
            continue
        sample = figures.worst
        rows.append(f"| {corner.label} | {sample.distance:.3g} ({sample.temp} C, "
                    f"{topology.vector_label(sample.vector)}, {sample.index}) | {figures.over} |")
    return "\n".join(rows)


def temperature_table(result: Result) -> str:
    """The worst confirmation sample at each judged corner and temperature."""
    topology = result.candidate.topology
    rows = ["| corner | " + " | ".join(f"{t} C, % of VDD (vector, sample)" for t in TEMPS) + " |",
            "|---" * (len(TEMPS) + 1) + "|"]
    for draw in corner_draws(result.confirmation, "confirmation"):
        found = worst_per_temp(draw, topology)
        rows.append(f"| {draw.corner.label} | " + " | ".join(
            f"{s.distance:.3g} ({topology.vector_label(s.vector)}, {s.index})" for s in found.values()) + " |")
    return "\n".join(rows)


def cost_table(pick: Result, label: str, run: CellRun) -> str:
    """The picked sizing against the committed one."""
    def figures(result: Result, sites: int) -> list:
        candidate = result.candidate
        try:
            leakage = list(result.leakage().values())
            return [candidate.n.size, candidate.p.size, sites, candidate.gate_area,
                    result.delays(TT), result.delays(SS), leakage]
        except SizingError as error:
            return [candidate.n.size, candidate.p.size, sites, candidate.gate_area, None, None, None, str(error)]

    vectors = "/".join(pick.candidate.topology.vectors)
    rows = [f"| | n W/L | p W/L | sites | gate area, um2 | tpd tt 25 C rise / fall, ns, {load_label(pick)} "
            f"| tpd ss -40 C rise / fall, us "
            f"| static current tt 25 C, {''.join(pick.candidate.topology.inputs)}={vectors}, pA |",
            "|---|---|---|---|---|---|---|---|"]
    ours, theirs = figures(pick, pick.candidate.sites), figures(run.committed, run.committed_sites)
    for name, row in ((label, ours), ("committed", theirs)):
        if row[4] is None:
            rows.append(f"| {name} | {row[0]} | {row[1]} | {row[2]} | {row[3]:.4g} | figures incomplete: {row[7]} | | |")
            continue
        rows.append(f"| {name} | {row[0]} | {row[1]} | {row[2]} | {row[3]:.4g} "
                    f"| {' / '.join(f'{d * 1e9:.4g}' for d in row[4])} | {' / '.join(f'{d * 1e6:.4g}' for d in row[5])} "
                    f"| {' / '.join(f'{i * 1e12:.3g}' for i in row[6])} |")
    if ours[4] is not None and theirs[4] is not None:
        ratio = lambda a, b: " / ".join(f"{x / y:.3g}" for x, y in zip(a, b))
        rows.append(f"| {label} / committed | | | {ours[2] / theirs[2]:.3g} | {ours[3] / theirs[3]:.3g} "
                    f"| {ratio(ours[4], theirs[4])} | {ratio(ours[5], theirs[5])} | {ratio(ours[6], theirs[6])} |")
    return "\n".join(rows)


def finalist_lines(order: list[Result]) -> list[str]:
    lines = []
    for result in tried(order):
        verdict = "dropped" if confirmation_shortfalls(result) else "confirmed"
        lines.append(f"{verdict}: {result.candidate.name}")
        if result.confirmation_errors or len(result.confirmation) < len(CORNERS):
            lines.append("  " + "; ".join(confirmation_shortfalls(result)))
        else:
            topology = result.candidate.topology
            figures = draw_figures(result.confirmation, topology, judged.LIMIT, "confirmation")
            lines.append(f"  worst sample {worst_sample([f.worst for f in figures.values()]).describe(topology)}")
            lines.append(f"  samples over {judged.LIMIT:g}%: " + ", ".join(
                f"{corner.label} {f.over}" for corner, f in figures.items()))
    return lines


def report(run: CellRun) -> str:
    cell, results = run.cell, run.results
    lines = [f"== {cell}: {len(results)} candidates"]
    failed = [r for r in results if r.errors]
    lines.append(f"{len(failed)} candidates failed a run and cannot be chosen" + (":" if failed else ""))
    for result in failed:
        lines += [f"  FAILED {result.candidate.name}: {error}" for error in result.errors]

    timed = [r for r in run.timed if any(r is g for g in results)]
    lines.append(f"Delay decks ran for the {len(timed)} candidates whose static levels and sites pass, since no other "
                 f"can be chosen, and for the committed sizing; the other {len(results) - len(timed)} were skipped.")
    nominal = [r for r in results if not nominal_shortfalls(r)]
    count = sum(balanced(r.balance()) for r in nominal)
    pool = run.mismatch_pool
    lines.append(f"{len(nominal)} candidates qualify on nominal levels, delays and sites, {count} of them balanced.")
    extra = sum(not balanced(r.balance()) for r in pool)
    if count and not extra and in_order(results):
        lines.append(f"Mismatch decks ran for {len(pool)} of those {count} balanced candidates, one at a time from the "
                     f"fastest at ss -40 C, until no candidate left could enter the rule's order ahead of a finalist "
                     f"still to confirm or confirmed; the other {len(results) - len(pool)} were skipped.")
    elif count and not extra:
        lines.append(f"Mismatch decks ran for those {len(pool)} balanced candidates only, since no other can be "
                     f"chosen; the other {len(results) - len(pool)} were skipped.")
    elif count:
        lines.append(f"Mismatch decks ran for the {count} balanced candidates, and since none kept the margin, for "
                     f"{extra} best-balanced others, {FINALISTS} at a time in order of balance until one kept it; "
                     f"the other {len(results) - len(pool)} were skipped.")
    else:
        lines.append(f"None is balanced, so mismatch decks ran for the {len(pool)} best-balanced nominal qualifiers, "
                     f"{FINALISTS} at a time in order of balance until one kept the margin; the other "
                     f"{len(results) - len(pool)} were skipped.")
    passing = [r for r in pool if not mismatch_shortfalls(r)]
    lines += [f"{len(passing)} of them keep every one of {judged.SAMPLES} samples within {judged.MARGIN:g}% of its rail.",
              "", "Mismatch candidates, fastest at ss -40 C first:", "",
              table(sorted(pool, key=Result.slower_delay)), ""]

    order = finalists(results)[0]
    lines += [f"Finalists confirmed on {judged.CONFIRM_SAMPLES} samples of seed {judged.CONFIRM_SEED}, in order:"]
    lines += finalist_lines(order) or ["  (none)"]
    lines.append("")

    pick, label = None, "chosen"
    try:
        ranked = ranking(results)
        pick = first_confirmed(ranked)
        lines.append("chosen: " + describe(pick))
        later = ranked[ranked.index(pick) + 1:]
        if later:
            lines += ["runner-up: " + describe(later[0]), f"why: {why(pick, later[0])}"]
        else:
            lines.append("no runner-up: no later candidate passes the rule's first four steps")
    except Unbalanced as error:
        lines.append(f"no sizing chosen: {error}")
        try:
            pick, label = first_confirmed(order), "best-balanced"
            lines.append("best-balanced candidate that passes mismatch and confirmation (not chosen): " + describe(pick))
        except SizingError as reason:
            if not order:
                reason = f"no nominal qualifier keeps every one of {judged.SAMPLES} samples within {judged.MARGIN:g}% of its rail"
            lines.append(f"no best-balanced candidate passes mismatch and confirmation: {reason}")
    except SizingError as error:
        lines.append(f"no sizing chosen: {error}")

    if pick is not None:
        lines += ["", f"worst confirmation sample of the {label} sizing at each corner and temperature:", "",
                  temperature_table(pick), "", confirmation_table(pick)]

    current = run.committed
    reasons = shortfalls(current)
    lines += ["", f"committed at {run.committed_at}: n {current.candidate.n.size}, p {current.candidate.p.size}, "
              f"{run.committed_sites} sites; "
              + ("qualifies before confirmation" if not reasons else "misses: " + "; ".join(reasons)),
              f"committed sizing on the confirmation deck ({judged.CONFIRM_SAMPLES} samples, seed {judged.CONFIRM_SEED}):",
              "", confirmation_table(current)]
    if pick is not None:
        lines += ["", f"cost of the {label} sizing against the committed one:", "", cost_table(pick, label, run)]
    return "\n".join(lines)


def chosen_or_none(run: CellRun) -> Result | None:
    try:
        return choose(run.results)
    except SizingError:
        return None
