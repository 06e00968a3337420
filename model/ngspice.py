# ============================================================================
# ngspice.py -- batch ngspice runs of a command bench
# ============================================================================
import os
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor

# signoff already runs one worker per CPU, and two ngspice runs sharing one
# core each took 1.5 times the CPU time of a run alone. A bench therefore
# runs at most half as many ngspice processes at once as the CPUs it was
# given, and one below four CPUs.
CORES = len(os.sched_getaffinity(0))
SLOTS = max(1, CORES // 2)
_slots = threading.BoundedSemaphore(SLOTS)

FAILURE_MARKERS = ("Error:", "error:", "simulation(s) aborted", "Timestep too small")


class RunError(Exception):
    pass


def run(deck, log):
    """ngspice -b on deck, in the deck's folder, into log; the exit code."""
    folder = os.path.dirname(os.path.abspath(deck))
    with _slots, open(log, "w") as handle:
        return subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode


def run_checked(deck):
    """One deck; its log beside it, or an error."""
    log = os.path.splitext(deck)[0] + ".log"
    code = run(deck, log)
    with open(log) as handle:
        text = handle.read()
    if code != 0:
        raise RunError(f"ngspice failed on {deck} (exit {code}), see {log}")
    for marker in FAILURE_MARKERS:
        if marker in text:
            raise RunError(f"{marker} in {log}")
    return text


def run_all(decks):
    """Every deck, side by side within the slots; their logs in order, or
    the first error once all have ended."""
    if not decks:
        return []
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = [pool.submit(run_checked, deck) for deck in decks]
    errors = [future.exception() for future in futures if future.exception()]
    if errors:
        raise errors[0]
    return [future.result() for future in futures]
