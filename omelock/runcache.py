"""Reuse of ngspice runs whose inputs are unchanged, within one build.

Several benches make the same block run at a corner (the loop bench and the model bench both run the
TDC transfer), and the faults check reruns the model bench on a patched copy of the project in which
most block runs read no patched line. A run is keyed by what ngspice reads: the deck with every
project file it includes written in place and whole-line comments left out, of the subcircuits
defined there only those that the deck instantiates (directly or through other subcircuits), kit
files by path, the folder's .spiceinit with the project root taken out, and the names of the output
files. A run whose key is stored gets its log and output files copied into its folder and costs no
CPU; one that fails is not stored. Two processes asking for the same key run it once: the second
waits for the first.

The store is the folder named by OMELOCK_RUN_CACHE; where that is unset, every run is made.
"""

import fcntl
import hashlib
import json
import os
import re
import shutil
import threading
from pathlib import Path

ENVIRONMENT = "OMELOCK_RUN_CACHE"
VERSION = "1"
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(?:\s+(\S+))?", re.IGNORECASE)


class Uncacheable(ValueError):
    """A deck whose inputs cannot all be read, so its run is made every time."""


def logical_lines(text):
    """Lines with continuation lines joined; blank lines and whole-line comments dropped."""
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("*"):
            continue
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip():
            lines.append(raw.rstrip())
    return lines


def expand(path, roots, kit, seen=()):
    """Logical lines of path with project includes written in place; kit includes stay as markers."""
    path = Path(path)
    if path in seen:
        raise Uncacheable(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise Uncacheable(f"cannot read {path}: {error}") from None
    lines = []
    for line in logical_lines(text):
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        name = match.group(2).strip("\"'")
        target = resolve(name, [path.parent, *roots])
        if target is None:
            raise Uncacheable(f"{path}: cannot find the included file {name}")
        if kit and str(target).startswith(str(kit)):
            lines.append(f"kit {match.group(1).lower()} {target} {match.group(3) or ''}".rstrip())
            continue
        section = match.group(3)
        lines.append(f"begin {match.group(1).lower()} {section or ''}".rstrip())
        lines += expand(target, roots, kit, (*seen, path))
        lines.append("end include")
    return lines


def resolve(name, folders):
    candidate = Path(name)
    if candidate.is_absolute():
        return candidate.resolve() if candidate.is_file() else None
    for folder in folders:
        found = Path(folder) / name
        if found.is_file():
            return found.resolve()
    return None


def instance_model(line):
    """The subcircuit that an X line instantiates: its last positional token."""
    tokens = [token for token in line.split()[1:] if "=" not in token and not token.endswith(":")]
    return tokens[-1].lower() if tokens else None


def split_subcircuits(lines):
    """Top-level lines and {name: [definition lines, ...]} of every .subckt in lines."""
    top, definitions, current = [], {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            if current is not None:
                raise Uncacheable(f"nested subcircuit {words[1]}")
            current = [line]
            definitions.setdefault(words[1].lower(), []).append(current)
        elif current is not None:
            current.append(line)
            if keyword == ".ends":
                current = None
        else:
            top.append(line)
    if current is not None:
        raise Uncacheable("a subcircuit without .ends")
    return top, definitions


def reachable(top, definitions):
    """Names of the defined subcircuits that the top-level lines instantiate, directly or not."""
    found, waiting = set(), [instance_model(line) for line in top if line.lstrip()[:1].lower() == "x"]
    while waiting:
        name = waiting.pop()
        if name is None or name in found or name not in definitions:
            continue
        found.add(name)
        for body in definitions[name]:
            waiting += [instance_model(line) for line in body[1:] if line.lstrip()[:1].lower() == "x"]
    return found


def key(deck, folder, outputs, root, kit=None):
    """Hex key of a run of deck in folder writing outputs; raises Uncacheable where an input can't be read."""
    folder = Path(folder)
    roots = [folder, Path(root)]
    lines = expand(Path(deck), roots, kit)
    top, definitions = split_subcircuits(lines)
    digest = hashlib.sha256()

    def add(text):
        digest.update(text.encode())
        digest.update(b"\n")

    add(f"version {VERSION}")
    init = folder / ".spiceinit"
    if init.is_file():
        add(init.read_text().replace(str(Path(root).resolve()), "<root>"))
    for name in outputs:
        add(f"output {name}")
    for line in top:
        add(line)
    for name in sorted(reachable(top, definitions)):
        for body in definitions[name]:
            for line in body:
                add(line)
    return digest.hexdigest()


class Store:
    """A folder of stored runs, one subfolder a key, each with the log, the outputs and meta.json."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.reused = 0
        self.counter = threading.Lock()

    def run(self, deck, folder, outputs, runner, root, kit=None, log_name=None):
        """runner() makes the run and returns (log text, CPU seconds); returns the same, with 0 s for a reused run."""
        folder = Path(folder)
        log = folder / (log_name or Path(deck).with_suffix(".log").name)
        try:
            found = key(deck, folder, outputs, root, kit)
        except Uncacheable:
            return runner()
        self.folder.mkdir(parents=True, exist_ok=True)
        entry = self.folder / found
        with open(self.folder / f"{found}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if (entry / "meta.json").is_file():
                for name in outputs:
                    shutil.copyfile(entry / name, folder / name)
                text = (entry / "log").read_text(errors="replace")
                log.write_text(text)
                with self.counter:
                    self.reused += 1
                return text, 0.0
            text, seconds = runner()
            partial = self.folder / f"{found}.partial-{os.getpid()}-{threading.get_ident()}"
            shutil.rmtree(partial, ignore_errors=True)
            partial.mkdir()
            for name in outputs:
                shutil.copyfile(folder / name, partial / name)
            (partial / "log").write_text(text)
            (partial / "meta.json").write_text(json.dumps({"deck": str(deck), "cpu_s": seconds}) + "\n")
            os.rename(partial, entry)
            return text, seconds


_stores = {}
_stores_lock = threading.Lock()


def store():
    """The store that OMELOCK_RUN_CACHE names, or None."""
    folder = os.environ.get(ENVIRONMENT)
    if not folder:
        return None
    with _stores_lock:
        return _stores.setdefault(folder, Store(folder))


def reused():
    """Runs reused from the store by this process."""
    found = store()
    return found.reused if found else 0
