"""Running ngspice in a run folder for the command benches."""

import os
import re
import subprocess
from pathlib import Path

from omelock import runcache

ROOT = Path(__file__).resolve().parent.parent
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
ERROR = re.compile(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|doAnalyses: TRAN:  Timestep too small|"
                   r"no such vector|could not find|cannot open|unknown subckt|Fatal", re.MULTILINE)


PRIORITY_STEP = 10  # nice steps; about nine times the CPU share of a run at the default priority


class SpiceError(RuntimeError):
    """An ngspice run that failed or left an error in its log."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise SpiceError("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root)


def write_spiceinit(folder, extra=()):
    """The kit's OSDI models and a source path that reaches the project root."""
    models = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {models / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
    lines += list(extra)
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, log_name=None, started=None, outputs=()):
    """Run one deck in batch mode in folder; return the log text and the CPU seconds it took.

    started, where given, receives the ngspice process as soon as it runs, so another thread can stop it.
    outputs, where given, names every file the run writes that its caller reads; the run may then be
    taken from the store of runs (omelock.runcache), and a reused run returns 0 CPU seconds.
    """
    store = runcache.store() if outputs else None
    if store is None:
        return ngspice(deck, folder, log_name, started)
    kit = os.environ.get("PDK_ROOT")
    return store.run(deck, folder, outputs, lambda: ngspice(deck, folder, log_name, started), ROOT,
                     Path(kit).resolve() if kit else None, log_name)


def ngspice(deck, folder, log_name=None, started=None):
    """Run one deck in batch mode in folder; return the log text and the CPU seconds it took."""
    folder = Path(folder)
    deck = Path(deck)
    log = folder / (log_name or deck.with_suffix(".log").name)
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        if started:
            started(process)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SpiceError(f"{deck.name}: ngspice exited with {process.returncode}, see {log}")
    match = ERROR.search(text)
    if match:
        raise SpiceError(f"{deck.name}: {match.group(0).strip()} in {log}")
    return text, usage.ru_utime + usage.ru_stime



def raise_priority(step=PRIORITY_STEP, pid=0):
    """Lower the nice value of a process (0: this thread, and so the runs it starts later) by step.

    Returns False, and changes nothing, where the system refuses it.
    """
    try:
        os.setpriority(os.PRIO_PROCESS, pid, os.getpriority(os.PRIO_PROCESS, pid) - step)
    except PermissionError:
        return False
    return True
