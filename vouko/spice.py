# ------------------------------------------------------------------------------
# spice.py  ngspice runs with the kit's models
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import threading
from dataclasses import dataclass, field
from pathlib import Path

from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from vouko import pdk

DECK    = "deck.cir"
CONSOLE = "console.txt"
THREADS = "set num_threads=1"
# a guard against a hung run, far above the longest bench (ip1db, about 5 minutes)
TIMEOUT = 3600

# A control line that ngspice cannot parse (PPerror) is skipped with a note
# and the run goes on, so it is caught here as an error.
ERROR = re.compile(r"^[ \t]*(error|fatal)\b|simulation interrupted|simulation\(s\) aborted"
                   r"|vector \S+ is not available|^PPerror\b", re.IGNORECASE | re.MULTILINE)

_environment = threading.Lock()


class SpiceError(RuntimeError):
    pass


@dataclass
class Run:
    folder: Path
    log:    str
    traces: dict = field(default_factory=dict)


def run(deck_text, folder, timeout=TIMEOUT, kit=pdk.KIT):
    """Run one deck in its own folder and return the log and any raw traces."""
    if not NGspiceSimulator.is_available():
        raise SpiceError("ngspice was not found; put ngspice 45 on PATH")
    init = pdk.spiceinit(kit)
    if not init.is_file():
        raise SpiceError(f"kit {kit} has no ngspice start-up file {init}")

    # folder setup
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / DECK
    log, raw = deck.with_suffix(".log"), deck.with_suffix(".raw")
    for stale in (log, raw):
        stale.unlink(missing_ok=True)
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text(init.read_text().rstrip("\n") + "\n" + THREADS + "\n")

    # spicelib passes no environment to the child. PDK and OMP_NUM_THREADS are
    # set in this process instead and are inherited by every run.
    with _environment:
        for name, value in (("PDK", kit), ("OMP_NUM_THREADS", "1")):
            if os.environ.get(name) != value:
                os.environ[name] = value

    # simulation
    NGspiceSimulator.set_compatibility_mode(None)
    try:
        with open(folder / CONSOLE, "w") as console:
            code = NGspiceSimulator.run(deck, timeout=timeout, stdout=console,
                                        stderr=subprocess.STDOUT, cwd=folder)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s in {folder}") from None

    # result checks
    if not log.is_file():
        raise SpiceError(f"ngspice wrote no log in {folder} (exit code {code})")
    text = log.read_text(errors="replace")
    if code != 0:
        raise SpiceError(f"ngspice exited with code {code} in {folder}:\n{_tail(text)}")
    for source in (text, (folder / CONSOLE).read_text(errors="replace")):
        match = ERROR.search(source)
        if match:
            line = source[source.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0]
            raise SpiceError(f"ngspice reported an error in {folder}: {line.strip()}")

    traces = {}
    if raw.is_file():
        data = RawRead(raw, dialect="ngspice", verbose=False)
        traces = {name: data.get_wave(name) for name in data.get_trace_names()}
    return Run(folder, text, traces)


def _tail(text, lines=15):
    return "\n".join(text.strip().splitlines()[-lines:])
