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

# Progress within a run. ngspice 45 prints no progress of its own in batch
# mode, so a deck can echo a line starting with "ended" after each analysis,
# and the log, which ngspice flushes as it goes, is read for those lines.
MARK  = re.compile(r'^[ \t]*echo[ \t]+"?ended[ \t]', re.IGNORECASE | re.MULTILINE)
ENDED = re.compile(rb"^ended[ \t]")
POLL  = 0.5

_environment = threading.Lock()


class SpiceError(RuntimeError):
    killed = False      # ngspice was ended by a signal


@dataclass
class Run:
    folder: Path
    log:    str
    traces: dict = field(default_factory=dict)


def marks(deck_text):
    """Analyses of a deck that echo a line as they end."""
    return len(MARK.findall(deck_text))


class LogMarks:
    """Count of the "ended" lines in a growing log, read from where the last look stopped."""

    def __init__(self, path):
        self.path = Path(path)
        self.offset = 0
        self.rest = b""
        self.count = 0

    def read(self):
        try:
            with open(self.path, "rb") as handle:
                handle.seek(self.offset)
                chunk = handle.read()
        except FileNotFoundError:
            return self.count
        self.offset += len(chunk)
        lines = (self.rest + chunk).split(b"\n")
        self.rest = lines.pop()
        self.count += sum(1 for line in lines if ENDED.match(line))
        return self.count


def _watch(log, watch, stop):
    marks, reported = LogMarks(log), 0
    while True:
        last = stop.wait(POLL)
        count = marks.read()
        if count != reported:
            reported = count
            watch(count)
        if last:
            return


def run(deck_text, folder, timeout=TIMEOUT, kit=pdk.KIT, watch=None):
    """Run one deck in its own folder and return the log and any raw traces.

    watch(ended), if given, is called from a thread of its own with the count of
    analyses that have ended, each time it grows."""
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
    stop = threading.Event()
    watcher = None
    if watch is not None:
        watcher = threading.Thread(target=_watch, args=(log, watch, stop), daemon=True)
        watcher.start()
    try:
        with open(folder / CONSOLE, "w") as console:
            code = NGspiceSimulator.run(deck, timeout=timeout, stdout=console,
                                        stderr=subprocess.STDOUT, cwd=folder)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s in {folder}") from None
    finally:
        stop.set()
        if watcher is not None:
            watcher.join()

    # result checks
    if not log.is_file():
        error = SpiceError(f"ngspice wrote no log in {folder} (exit code {code})")
        error.killed = code < 0
        raise error
    text = log.read_text(errors="replace")
    if code != 0:
        error = SpiceError(f"ngspice exited with code {code} in {folder}:\n{_tail(text)}")
        error.killed = code < 0
        raise error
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
