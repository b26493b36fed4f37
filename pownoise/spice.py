# ----------------------------------------------------------------------------
# spice.py   ngspice batch runs and their printed figures
# ----------------------------------------------------------------------------
"""One ngspice deck runs in its own folder, beside a copy of the kit's
.spiceinit, and gives back the figures it printed as "name = value" lines.
"""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit

KIT       = kit.NAME
KIT_ROOT  = kit.root().parent
SPICEINIT = kit.spiceinit()

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

# ngspice reports most failures on its output and still exits with 0
ERROR = re.compile(
    r"\berror\b|\bfatal\b|\baborted\b|timestep too small|singular matrix"
    r"|no such vector|could not find|unknown subckt|not converge",
    re.IGNORECASE)


class SpiceError(RuntimeError):
    """An ngspice run that failed or did not print a figure it must."""


@dataclass
class Job:
    """One deck for run_many, with the figures it must print."""
    deck:    str
    figures: list
    folder:  Path
    seed:    int = 1
    name:    str = ""


def run(deck, figures, folder, *, seed=1, ngspice="ngspice", name=""):
    """Run `deck` in `folder` and return every figure it printed.

    Each name in `figures` must be printed with a finite number. A name
    printed more than once keeps its last value. Errors name the deck by
    `name`, or by its folder.
    """
    folder = Path(folder)
    label = name or str(folder)
    try:
        return _run(deck, figures, folder, seed, ngspice)
    except SpiceError as error:
        raise SpiceError(f"deck {label}: {error}") from None


def _run(deck, figures, folder, seed, ngspice):
    executable = shutil.which(ngspice)
    if executable is None:
        raise SpiceError(f"ngspice not found: {ngspice}")
    if not SPICEINIT.is_file():
        raise SpiceError(f"kit start-up file missing: {SPICEINIT}")

    # Run folder
    folder.mkdir(parents=True, exist_ok=True)
    init = SPICEINIT.read_text()
    (folder / ".spiceinit").write_text(
        f"{init}\nset num_threads=1\nset rndseed={int(seed)}\n")
    (folder / "run.sp").write_text(deck)
    log = folder / "run.log"

    # Simulation
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(KIT_ROOT))
    with log.open("w") as out:
        result = subprocess.run([executable, "-b", "run.sp"], cwd=folder, env=env,
                                stdin=subprocess.DEVNULL, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode}; see {log}")
    errors = [line.strip() for line in text.splitlines()
              if ERROR.search(line) and not FIGURE.match(line)]
    if errors:
        raise SpiceError(f"ngspice reported: {errors[0]}; see {log}")

    return parse(text, figures, log)


def run_many(jobs, executor=None, ngspice="ngspice"):
    """Run every Job and return their figures in the order given.

    The runs go through `executor`, any concurrent.futures executor (a Dask
    client's among them), or through threads, one a core, when it is None.
    The first failed run raises its SpiceError once every run has ended.
    """
    jobs = list(jobs)
    own = executor is None
    if own:
        executor = ThreadPoolExecutor(max_workers=os.cpu_count() or 1)
    try:
        futures = [executor.submit(run, job.deck, job.figures, job.folder,
                                   seed=job.seed, ngspice=ngspice, name=job.name)
                   for job in jobs]
        outcomes = []
        for future in futures:
            try:
                outcomes.append(future.result())
            except SpiceError as error:
                outcomes.append(error)
    finally:
        if own:
            executor.shutdown()

    failures = [outcome for outcome in outcomes if isinstance(outcome, SpiceError)]
    if failures:
        more = f" (and {len(failures) - 1} more)" if len(failures) > 1 else ""
        raise SpiceError(f"{failures[0]}{more}")
    return outcomes


def parse(text, figures, source="the log"):
    """Figures printed in `text`; every name in `figures` must be among them."""
    printed, raw = {}, {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            raw[match.group(1)] = match.group(2)

    for name, value in raw.items():
        try:
            number = float(value)
        except ValueError:
            if name in figures:
                raise SpiceError(f"{name} = {value} is not a number; see {source}") from None
            continue
        if not math.isfinite(number):
            if name in figures:
                raise SpiceError(f"{name} = {value} is not finite; see {source}")
            continue
        printed[name] = number

    missing = [name for name in figures if name not in printed]
    if missing:
        raise SpiceError(f"not printed: {', '.join(missing)}; see {source}")
    return printed


def read_columns(path, names, rows):
    """Named columns of a file written by wrdata, as float arrays.

    The deck sets wr_singlescale and wr_vecnames, so the first line names the
    scale and then every vector. Each name in `names` must be there with
    exactly `rows` finite numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"data file missing: {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()
             if line.strip()]
    if not lines:
        raise SpiceError(f"data file empty: {path}")

    header, body = lines[0], lines[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise SpiceError(f"{path}: no column {', '.join(missing)}")
    if len(body) != rows:
        raise SpiceError(f"{path}: {len(body)} rows where {rows} were expected")
    if any(len(line) != len(header) for line in body):
        raise SpiceError(f"{path}: a row does not have {len(header)} columns")

    try:
        table = np.array(body, dtype=float)
    except ValueError:
        raise SpiceError(f"{path}: a value is not a number") from None
    if not np.isfinite(table).all():
        raise SpiceError(f"{path}: a value is not finite")
    return {name: table[:, header.index(name)] for name in names}
