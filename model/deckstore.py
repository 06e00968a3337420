# ============================================================================
# deckstore.py -- a deck that ngspice reads the same way is simulated once
# ============================================================================
"""Store of ngspice runs, keyed by what ngspice reads.

Benches of one CI run simulate some decks twice: model_agreement runs the
transistor modulator at level 0.5 at each corner, as modulator_dc does, and
model_sine and model_agreement characterise the blocks at ss. signoff writes
each bench its own header and netlist, which differ only in comment lines,
and modulator_dc's header also sets the level that its deck sets again.

The key of a deck is the SHA-256 of

  - its text with every .include and .lib file read in, recursively, with
    comment lines and blank lines left out, and with a one-name .param line
    left out where a later .param line of the deck gives the same name the
    same value (ngspice then reads the same value everywhere);
  - the .spiceinit files that ngspice reads for the run, and the path, size
    and time of the ngspice binary.

The first bench to run a deck keeps its log and the files that the deck's
wrdata and write lines name under build/runs/KEY; a later deck with the same
key copies them into its own folder in place of simulating, and notes where
they came from in DECK.store. A lock file for each key lets one bench
simulate while another waits for it. `make signoff` empties build/runs
first, so each CI run simulates every deck it needs once.

A deck whose key can't be made (an include that isn't found) is simulated
and not stored, and says so on standard error.
"""

import fcntl
import hashlib
import os
import re
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STORE = os.path.join(ROOT, "build", "runs")

INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)", re.IGNORECASE)
OUTPUT = re.compile(r"^\s*(?:wrdata|write)\s+(\S+)", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"([A-Za-z_][\w]*)\s*=\s*(\S+)")


class Unkeyed(Exception):
    """The deck's key can't be made."""


# ---------------------------------------------------------------- key
def _expand(path, depth=0):
    """Lines that ngspice reads from path, with its included files read in
    (a .lib line with a file and a section reads the whole file)."""
    if depth > 20:
        raise Unkeyed(f"includes nested more than 20 deep at {path}")
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise Unkeyed(f"{path}: {error.strerror}") from None
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and not (line.lstrip()[:4].lower() == ".lib" and len(line.split()) < 3):
            name = match.group(1).strip("\"'")
            target = name if os.path.isabs(name) else os.path.join(os.path.dirname(path), name)
            if not os.path.isfile(target) and not os.path.isabs(name):
                target = os.path.join(ROOT, name)
            if not os.path.isfile(target):
                raise Unkeyed(f"{path} includes {name}, which is not found")
            out.extend(_expand(target, depth + 1))
            continue
        out.append(line)
    return out


def _single_param(line):
    """(name, value) of a .param line that sets one name, else None."""
    match = PARAM.match(line)
    if not match:
        return None
    pairs = ASSIGNMENT.findall(match.group(1))
    if len(pairs) != 1 or ASSIGNMENT.sub("", match.group(1)).strip():
        return None
    return pairs[0]


def normalised(path):
    """The lines of the deck that the key is made of."""
    lines = [line.rstrip() for line in _expand(os.path.abspath(path))]
    lines = [line for line in lines if line.strip() and not line.lstrip().startswith("*")]
    later = [set() for _ in lines]
    seen = set()
    for index in range(len(lines) - 1, -1, -1):
        later[index] = set(seen)
        match = PARAM.match(lines[index])
        if match:
            seen.update(ASSIGNMENT.findall(match.group(1)))
    return [line for index, line in enumerate(lines)
            if not (_single_param(line) and _single_param(line) in later[index])]


def _spiceinit_files(folder):
    """The .spiceinit files that ngspice reads for a run in folder."""
    places = [os.environ.get("SPICE_USERINIT_DIR"), os.environ.get("HOME"), folder]
    return [os.path.join(place, ".spiceinit") for place in places
            if place and os.path.isfile(os.path.join(place, ".spiceinit"))]


def key(path):
    digest = hashlib.sha256()
    for line in normalised(path):
        digest.update(line.encode() + b"\n")
    for init in _spiceinit_files(os.path.dirname(os.path.abspath(path))):
        with open(init, "rb") as handle:
            digest.update(b"spiceinit\n" + handle.read())
    binary = shutil.which("ngspice")
    if not binary:
        raise Unkeyed("ngspice is not on the PATH")
    status = os.stat(binary)
    digest.update(f"ngspice {os.path.realpath(binary)} {status.st_size} {status.st_mtime_ns}".encode())
    return digest.hexdigest()


def outputs(path):
    """Files that the deck's wrdata and write lines name."""
    with open(path) as handle:
        return sorted({match.group(1) for match in map(OUTPUT.match, handle) if match})


# ---------------------------------------------------------------- store
class Deck:
    """One deck: claim its key, then either copy the stored run or simulate
    and store it."""

    def __init__(self, path):
        self.path = os.path.abspath(path)
        self.folder = os.path.dirname(self.path)
        self.log = os.path.splitext(self.path)[0] + ".log"
        self.lock = None
        try:
            self.key = key(self.path)
            self.why = None
        except Unkeyed as error:
            self.key, self.why = None, str(error)

    def claim(self, block):
        """'run' (simulate, the key is held), 'stored' (copied in) or 'busy'
        (another bench holds the key)."""
        if self.key is None:
            print(f"deck store: {self.path} is simulated without a key: {self.why}", file=sys.stderr)
            return "run"
        os.makedirs(STORE, exist_ok=True)
        handle = open(os.path.join(STORE, self.key + ".lock"), "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | (0 if block else fcntl.LOCK_NB))
        except BlockingIOError:
            handle.close()
            return "busy"
        if os.path.isfile(os.path.join(STORE, self.key, "done")):
            try:
                self._copy_in()
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return "stored"
        self.lock = handle
        return "run"

    def _copy_in(self):
        place = os.path.join(STORE, self.key)
        for name in outputs(self.path):
            shutil.copyfile(os.path.join(place, "out", name), os.path.join(self.folder, name))
        shutil.copyfile(os.path.join(place, "log"), self.log)
        with open(os.path.join(place, "done")) as handle:
            origin = handle.read().strip()
        with open(os.path.splitext(self.path)[0] + ".store", "w") as handle:
            handle.write(f"key {self.key}\nlog and outputs copied from the run of {origin}\n")

    def store(self):
        """Keep the finished run's log and outputs, then free the key."""
        if self.key is None or self.lock is None:
            return
        place = os.path.join(STORE, self.key)
        temporary = place + f".{os.getpid()}"
        shutil.rmtree(temporary, ignore_errors=True)
        os.makedirs(os.path.join(temporary, "out"))
        for name in outputs(self.path):
            shutil.copyfile(os.path.join(self.folder, name), os.path.join(temporary, "out", name))
        shutil.copyfile(self.log, os.path.join(temporary, "log"))
        with open(os.path.join(temporary, "done"), "w") as handle:
            handle.write(self.path + "\n")
        shutil.rmtree(place, ignore_errors=True)
        os.rename(temporary, place)
        self.release()

    def release(self):
        if self.lock is not None:
            fcntl.flock(self.lock, fcntl.LOCK_UN)
            self.lock.close()
            self.lock = None
