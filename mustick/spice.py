"""ngspice decks, runs, measures and waveforms shared by the sizing sweep, the characteriser and the benches.

A deck includes the corner's model files directly, which loads in a fraction of the time
that a `.lib` call of the combined library takes. Each worker of a pool has its own run
folder with a .spiceinit that holds ngspice to one thread. Measures are echoed as
`mustick NAME VALUE` lines, and a missing, repeated or garbled one, or any ngspice error,
raises SpiceError.
"""

from __future__ import annotations

import math
import multiprocessing
import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

MODELS = "sky130A/libs.tech/combined/continuous"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n"
OPTIONS = "abstol=1e-16 gmin=1e-16 reltol=1e-4"
STEP_LIMIT = 20000

MEASURE = re.compile(r"^mustick ([a-z0-9_]+) (\S+)$")
# "alter: too many args" is all that ngspice says when it keeps a source's old vector
NGSPICE_FAULT = re.compile(
    r"error|fail|interrupted|abort|too small|singular|not available|unknown|too many args",
    re.IGNORECASE,
)
# ngspice falls back to true gmin stepping after this notice, and a failure there is an error
NGSPICE_NOTICES = ("Warning: Dynamic gmin stepping failed",)
# what ngspice prints after the error that stopped it
NGSPICE_CLOSING = ("Error: incomplete or empty netlist", "ERROR: fatal error in ngspice")


class SpiceError(RuntimeError):
    pass


class StepLimitError(SpiceError):
    pass


def models_folder() -> Path:
    """The kit's model folder under $PDK_ROOT, read at each call."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise SpiceError("PDK_ROOT is not set; it names the folder that holds the sky130A kit")
    folder = Path(root) / MODELS
    if not folder.is_dir():
        raise SpiceError(f"PDK_ROOT is {root}, which has no {MODELS}")
    return folder


def header(title: str, process: str, seed: int | None = None, options: str = OPTIONS) -> list[str]:
    """Title, the corner's model files and the options; a seed turns on device mismatch."""
    if process not in PROCESSES:
        raise SpiceError(f"unknown process corner '{process}'")
    models = models_folder()
    mismatch = 0 if seed is None else 1
    lines = [
        f"* {title}",
        f".param MC_MM_SWITCH={mismatch} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {models}/parameters_fet_{process}.spice",
        f".include {models}/parameters_res_nom.spice",
        f".include {models}/parameters_cap_nom.spice",
        f".include {models}/models_global.spice",
        f".include {models}/models_fet.spice",
        f".option {options}" + ("" if seed is None else f" seed={seed}"),
    ]
    return lines


def signoff_environment() -> dict:
    """The variables that signoff sets for a command bench, with SIGNOFF_VDD read as a supply."""
    names = ("CORNER", "DIR", "VDD", "HEADER", "NETLIST")
    if missing := [f"SIGNOFF_{name}" for name in names if f"SIGNOFF_{name}" not in os.environ]:
        raise SpiceError(f"{', '.join(missing)} not set; the bench runs under signoff")
    found = {name: os.environ[f"SIGNOFF_{name}"] for name in names}
    try:
        found["VDD"] = float(found["VDD"])
    except ValueError:
        raise SpiceError(f"SIGNOFF_VDD '{found['VDD']}' is not a number") from None
    if not math.isfinite(found["VDD"]) or found["VDD"] <= 0:
        raise SpiceError(f"SIGNOFF_VDD {found['VDD']} is not a supply")
    return found


def echo(name: str, expression: str) -> list[str]:
    return [f"let {name} = {expression}", f"echo mustick {name} $&{name}"]


def prepare_folder(folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def first_error(stdout: str, stderr: str) -> str:
    """ngspice's first error line, stdout before stderr: one that says error, else the first
    fault line. The closing lines of every failed run come last."""
    lines = [line.strip() for line in (stdout + "\n" + stderr).splitlines()]
    closing = [line for line in lines if line.startswith(NGSPICE_CLOSING)]
    lines = [line for line in lines if not line.startswith(NGSPICE_CLOSING)]
    for line in lines:
        if re.search(r"\berror\b", line, re.IGNORECASE):
            return line
    for line in lines:
        if NGSPICE_FAULT.search(line) and line not in NGSPICE_NOTICES:
            return line
    return closing[0] if closing else "no error line"


def run_deck(deck: Path) -> str:
    """Run one deck in its own folder and return ngspice's stdout and stderr together."""
    done = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
    )
    text = done.stdout + done.stderr
    log = deck.with_suffix(".log")
    log.write_text(text)
    if done.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with {done.returncode}: "
                         f"{first_error(done.stdout, done.stderr)} (log {log})")
    if re.search(r"condition met: stop\s+after", text):
        raise StepLimitError(f"{deck}: transient reached the limit of {STEP_LIMIT} time points")
    return text


def parse_measures(text: str, names) -> dict[str, float]:
    """The `mustick NAME VALUE` lines of a run, exactly the names expected, each once."""
    measures: dict[str, float] = {}
    for number, line in enumerate(text.splitlines(), 1):
        if NGSPICE_FAULT.search(line) and line.strip() not in NGSPICE_NOTICES:
            raise SpiceError(f"line {number}: ngspice reported '{line.strip()}'")
        if not line.startswith("mustick"):
            continue
        match = MEASURE.match(line.strip())
        if not match:
            raise SpiceError(f"line {number}: garbled measure line '{line.strip()}'")
        name, value = match.groups()
        try:
            number_value = float(value)
        except ValueError:
            raise SpiceError(f"line {number}: measure {name} is not a number: '{value}'") from None
        if not math.isfinite(number_value):
            raise SpiceError(f"line {number}: measure {name} is not finite: '{value}'")
        if name in measures:
            raise SpiceError(f"line {number}: measure {name} printed twice")
        measures[name] = number_value

    expected = set(names)
    missing = sorted(expected - measures.keys())
    if missing:
        raise SpiceError(f"missing measures: {', '.join(missing)}")
    extra = sorted(measures.keys() - expected)
    if extra:
        raise SpiceError(f"unexpected measures: {', '.join(extra)}")
    return measures


# waveforms

def read_wave(path: Path, names: tuple[str, ...]) -> tuple[list[float], ...]:
    """The named columns of a wrdata table written with wr_singlescale and wr_vecnames, time
    first and strictly increasing."""
    try:
        rows = path.read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"{path}: {error}") from None
    if not rows or tuple(rows[0].split()) != tuple(names):
        raise SpiceError(f"{path}: header is not '{' '.join(names)}'")
    columns: tuple[list[float], ...] = tuple([] for _ in names)
    for number, row in enumerate(rows[1:], 2):
        words = row.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(v) for v in values):
            raise SpiceError(f"{path}:{number}: garbled row '{row.strip()}'")
        if columns[0] and values[0] <= columns[0][-1]:
            raise SpiceError(f"{path}:{number}: time {values[0]:g} does not increase")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise SpiceError(f"{path}: fewer than two time points")
    return columns


def crossings(time: list[float], values: list[float], level: float, rising: bool) -> list[float]:
    """Times where values pass level in one direction, interpolated between points."""
    found = []
    for k in range(1, len(time)):
        before, after = values[k - 1], values[k]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return found


# worker pool, one run folder each

_worker_folder: Path | None = None


def _start_worker(root: str, counter) -> None:
    global _worker_folder
    with counter.get_lock():
        index = counter.value
        counter.value += 1
    _worker_folder = prepare_folder(Path(root) / f"worker{index}")


def _call_in_worker(function, args):
    return function(*args, _worker_folder)


def run_pool(function, jobs: list[tuple], workers: int, out: Path, finished=None) -> list:
    """function(*args, folder) for each args of jobs, in a pool whose workers own a folder each.
    finished(index), where given, is called in this process as each job ends."""
    if workers < 1:
        raise SpiceError("at least one worker is needed")
    counter = multiprocessing.Value("i", 0)
    with ProcessPoolExecutor(workers, initializer=_start_worker, initargs=(str(out), counter)) as pool:
        futures = [pool.submit(_call_in_worker, function, args) for args in jobs]
        if finished:
            index = {future: k for k, future in enumerate(futures)}
            for future in as_completed(futures):
                future.result()
                finished(index[future])
        return [future.result() for future in futures]
