# ------------------------------------------------------------------------------
# monte_carlo.py  seeded samples on a pool of workers
# ------------------------------------------------------------------------------

import math
import os
import sys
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
    of the run instead, so the log stays readable.
    """

    def __init__(self, label, count, stream=None, unit="samples"):
        self.label = label
        self.count = count
        self.unit = unit
        self.stream = sys.stderr if stream is None else stream
        self.terminal = hasattr(self.stream, "isatty") and self.stream.isatty()
        self.done = 0
        self.failed = 0
        self.note = ""
        self.start = time.monotonic()

    def step(self, passed):
        self.done += 1
        self.failed += 0 if passed else 1
        if self.terminal or (10 * self.done) // self.count > (10 * (self.done - 1)) // self.count:
            self.show()

    def show(self):
        elapsed = time.monotonic() - self.start
        failed = f"  {self.failed} failed" if self.failed else ""
        line = f"{self.label}  {self.done}/{self.count} {self.unit}{failed}{self.note}  {elapsed:.0f} s"
        self.stream.write(f"\r{line}\033[K" if self.terminal else f"{line}\n")
        self.stream.flush()

    def close(self):
        if self.terminal:
            self.stream.write("\n")
            self.stream.flush()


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
