import logging
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path
from typing import NamedTuple

import numpy as np
from spicelib.raw.raw_read import RawRead
from spicelib.sim.simulator import SpiceSimulatorError
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

# The kit's spinit asks for HSPICE compatibility. Each run takes one thread, as the workers share the cores.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
DECK = "deck.sp"

# Lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*(error|fatal)|\berror\b.*:|could not find|undefined|singular matrix|timestep too small|no convergence", re.I)

NGspiceSimulator.set_compatibility_mode("hsa")
logging.getLogger("spicelib").setLevel(logging.WARNING)


class SimulationError(Exception):
    pass


class Run(NamedTuple):
    name: str
    deck: str
    vectors: tuple[str, ...]


def available_cores():
    return len(os.sched_getaffinity(0))


def failure_lines(text):
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def read_raw(path, vectors):
    """The named vectors of an ngspice raw file, as arrays keyed by the names asked for."""
    try:
        raw = RawRead(path, traces_to_read="*", verbose=False)
    except Exception as error:
        raise SimulationError(f"{path}: cannot read raw file ({error})") from None
    names = {name.lower(): name for name in raw.get_trace_names()}
    waves = {}
    for vector in vectors:
        # An operating point names a device parameter v(@...), a sweep names it bare.
        found = [name for name in (vector.lower(), f"v({vector.lower()})") if name in names]
        if not found:
            raise SimulationError(f"{path}: vector {vector} is missing")
        wave = np.real(np.asarray(raw.get_wave(names[found[0]]), dtype=complex))
        if not np.all(np.isfinite(wave)):
            raise SimulationError(f"{path}: vector {vector} is not finite")
        waves[vector] = wave
    return waves


def simulate(run, folder):
    """Runs one deck in a folder of its own and returns its vectors."""
    folder = (Path(folder) / run.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / DECK
    deck.write_text(run.deck)
    try:
        code = NGspiceSimulator.run(deck, cwd=folder, exe_log=True)
    except (SpiceSimulatorError, OSError) as error:
        raise SimulationError(f"ngspice run {run.name} did not start: {error}") from None
    log = "".join(path.read_text(errors="replace") for path in sorted(folder.glob("*.log")))
    failures = failure_lines(log)
    if code != 0 or failures:
        reason = failures[0] if failures else f"exit code {code}"
        raise SimulationError(f"ngspice run {run.name} failed: {reason} (see {folder})")
    raw = deck.with_suffix(".raw")
    if not raw.is_file():
        raise SimulationError(f"ngspice run {run.name} wrote no raw file (see {folder})")
    return read_raw(raw, run.vectors)


def simulate_all(runs, folder, jobs=None, label="ngspice"):
    """Runs every deck on up to jobs workers and returns the vectors of each run, keyed by run name.

    Progress goes to stderr as runs done of runs planned. The first failure stops the batch."""
    runs = list(runs)
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise SimulationError("two runs share a name, and so a folder")
    jobs = max(1, min(jobs or available_cores(), len(runs) or 1))
    os.environ["OMP_NUM_THREADS"] = "1"
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, run, folder): run.name for run in runs}
        try:
            for done, future in enumerate(as_completed(futures), start=1):
                results[futures[future]] = future.result()
                print(f"{label}: {done} of {len(runs)} runs done ({futures[future]})", file=sys.stderr, flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return {name: results[name] for name in names}

