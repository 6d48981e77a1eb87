# ------------------------------------------------------------------------------
# monte_carlo.py  seeded samples on a pool of workers
# ------------------------------------------------------------------------------

import math
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field

import numpy as np

# ngspice takes .option seed from 1 to 2**31 - 1. Any other value is skipped
# with a warning and the run falls back to a seed of its own.
SEED_LOW  = 1
SEED_HIGH = 2 ** 31 - 1


class MonteCarloError(RuntimeError):
    pass


def sample_seed(seed, index):
    """ngspice seed of one sample, fixed by the run seed and the sample index.

    Neighbouring samples get unrelated seeds rather than seed + index, so two
    runs with nearby seeds share no samples.
    """
    for name, value in (("seed", seed), ("index", index)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ValueError(f"{name} must be a whole number of 0 or more, got {value!r}")
    state = np.random.SeedSequence([seed, index]).generate_state(1, np.uint64)[0]
    return SEED_LOW + int(state) % (SEED_HIGH - SEED_LOW + 1)


def default_jobs():
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0))
    return os.cpu_count() or 1


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

@dataclass
class Sample:
    index:   int
    seed:    int
    figures: dict = field(default_factory=dict)
    error:   str = ""

    @property
    def passed(self):
        return not self.error


class Progress:
    """One line on a stream, rewritten as samples finish.

    A stream that is no terminal (a make log) gets a fresh line at every tenth
    of the run instead, so the log stays readable. With analyses, the count of
    analyses marked in the decks of every item, the line also moves as each
    analysis of a running item ends.
    """

    def __init__(self, label, count, stream=None, unit="samples", analyses=0):
        self.label = label
        self.count = count
        self.unit = unit
        self.analyses = analyses
        self.stream = sys.stderr if stream is None else stream
        self.terminal = hasattr(self.stream, "isatty") and self.stream.isatty()
        self.done = 0
        self.failed = 0
        self.note = ""
        self.ended = {}
        self.start = time.monotonic()
        self.lock = threading.RLock()

    def step(self, passed):
        with self.lock:
            self.done += 1
            self.failed += 0 if passed else 1
            if self.terminal or _tenth(self.done, self.count) > _tenth(self.done - 1, self.count):
                self.show()

    def seen(self, key, ended):
        """Analyses ended so far in the run of one item; called from the thread that watches it."""
        with self.lock:
            before = sum(self.ended.values())
            self.ended[key] = ended
            after = sum(self.ended.values())
            if after != before and (self.terminal or
                                    _tenth(after, self.analyses) > _tenth(before, self.analyses)):
                self.show()

    def show(self):
        with self.lock:
            elapsed = time.monotonic() - self.start
            analyses = f", {sum(self.ended.values())}/{self.analyses} analyses" if self.analyses else ""
            failed = f"  {self.failed} failed" if self.failed else ""
            line = (f"{self.label}  {self.done}/{self.count} {self.unit}{analyses}{failed}{self.note}"
                    f"  {elapsed:.0f} s")
            self.stream.write(f"\r{line}\033[K" if self.terminal else f"{line}\n")
            self.stream.flush()

    def close(self):
        if self.terminal:
            with self.lock:
                self.stream.write("\n")
                self.stream.flush()


def _tenth(done, count):
    return (10 * done) // count if count else 0


def run(count, seed, simulate, jobs=None, label="mc", stream=None):
    """Run simulate(index, sample_seed) for samples 1 to count on jobs workers.

    Every sample comes back, in index order. A sample whose simulate raised
    carries the error text and no figures, and is never left out.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"sample count must be a whole number of 1 or more, got {count!r}")
    jobs = default_jobs() if jobs is None else jobs
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise ValueError(f"jobs must be a whole number of 1 or more, got {jobs!r}")

    samples = [Sample(index, sample_seed(seed, index)) for index in range(1, count + 1)]

    def done(sample, result, error):
        sample.figures = result if error is None else {}
        sample.error = "" if error is None else f"{type(error).__name__}: {error}".strip()

    gather(samples, lambda sample: simulate(sample.index, sample.seed), done, jobs,
           Progress(label, count, stream))
    return samples


def gather(items, work, done, jobs, progress):
    """Run work(item) for every item on jobs threads, calling done(item, result, error)
    as each finishes, with error None on success."""
    progress.show()

    # Workers are threads. Each waits on its own ngspice process, so the
    # interpreter lock is no limit.
    pool = ThreadPoolExecutor(max_workers=max(1, min(jobs, len(items))))
    try:
        futures = {pool.submit(work, item): item for item in items}
        for future in as_completed(futures):
            item = futures[future]
            try:
                result, error = future.result(), None
            except Exception as failure:
                result, error = None, failure
            done(item, result, error)
            progress.step(error is None)
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        progress.close()
        raise
    pool.shutdown(wait=True)
    progress.close()


# ------------------------------------------------------------------------------
# Estimates
# ------------------------------------------------------------------------------

def estimate(seconds, jobs):
    """Core time and wall time in seconds of runs taken in the order given by jobs
    workers, with no more workers than cores."""
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise ValueError(f"jobs must be a whole number of 1 or more, got {jobs!r}")
    if not seconds:
        raise ValueError("an estimate needs one run or more")
    for value in seconds:
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"a run time must be finite and 0 or more, got {value!r}")

    lanes = [0.0] * min(jobs, default_jobs(), len(seconds))
    for value in seconds:
        lanes[lanes.index(min(lanes))] += value
    return float(sum(seconds)), max(lanes)


def duration(seconds):
    """Seconds, minutes or hours, whichever reads best."""
    for unit, size, top in (("s", 1, 100), ("min", 60, 100), ("h", 3600, math.inf)):
        value = seconds / size
        if value < top:
            return f"{value:.1f} {unit}" if value < 10 else f"{value:.0f} {unit}"


def forecast(label, unit, seconds, jobs, timed):
    """The line printed before a run: its size, core time and wall time, and what the times are."""
    core, wall = estimate(seconds, jobs)
    count = len(seconds)
    return (f"{label}: {count} {unit if count != 1 else unit[:-1]} on {jobs} "
            f"{'jobs' if jobs != 1 else 'job'}, about {duration(core)} of core time and "
            f"{duration(wall)} of wall time ({timed})")


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Spread:
    figure:       str
    mean:         float
    sigma:        float
    worst:        float
    worst_sample: int

    @property
    def three_sigma(self):
        return self.mean + 3 * self.sigma


def spread(samples, figure):
    """Mean, sample sigma and worst sample of one figure over every sample."""
    failed = [sample.index for sample in samples if not sample.passed]
    if failed:
        raise MonteCarloError(f"{len(failed)} samples failed, first sample {failed[0]}")
    if len(samples) < 2:
        raise MonteCarloError("a sigma needs two samples or more")
    values = []
    for sample in samples:
        if figure not in sample.figures:
            raise MonteCarloError(f"sample {sample.index} has no figure {figure}")
        value = sample.figures[figure]
        if not math.isfinite(value):
            raise MonteCarloError(f"sample {sample.index} gives {figure} = {value}")
        values.append(value)

    values = np.array(values)
    worst = int(np.argmax(np.abs(values)))
    return Spread(figure, float(values.mean()), float(values.std(ddof=1)),
                  float(values[worst]), samples[worst].index)
