# ------------------------------------------------------------------------------
# bench.py  post scripts of the signed-off benches
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from vouko.measure import MeasureError
from vouko.measure import bias as bias_measure
from vouko.measure import headroom as headroom_measure
from vouko.measure import lna as lna_measure
from vouko.measure import loop as loop_measure
from vouko.measure import mirror as mirror_measure
from vouko.measure import pair as pair_measure


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the bench folder cannot be found")
    return Path(folder)


def _run_log():
    log = _folder() / "run.log"
    if not log.is_file():
        raise MeasureError(f"no run.log in the bench folder {log.parent}")
    return log.read_text(errors="replace")


def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def mirror():
    print(f"ratio_err_pct = {mirror_measure.from_log(_run_log()):.4f}")


def pair():
    # signoff writes the netlist of the run beside its deck as cells.spice
    cells = _folder() / "cells.spice"
    netlist = cells.read_text(errors="replace") if cells.is_file() else None
    _print(pair_measure.from_log(_run_log(), netlist))


def _design():
    from vouko import design

    try:
        return design.load()
    except design.DesignError as error:
        raise MeasureError(str(error)) from None


def bias():
    for name, value in bias_measure.from_log(_run_log(), _design()).items():
        print(f"{name} = {value:.5g}")


def headroom():
    for name, value in headroom_measure.from_log(_run_log(), _design()).items():
        print(f"{name} = {value:.5g}")


def loop():
    _print(loop_measure.figures(_folder()))


def sp():
    _print(lna_measure.sp_figures(_folder()))


def noise():
    _print(lna_measure.noise_figures(_folder(), _run_log()))


def ip1db():
    _print(lna_measure.ip1db_figures(_folder(), _run_log()))


def stage():
    from vouko import design
    from vouko.measure import stage as stage_measure

    # signoff writes the netlist of the run beside its deck as cells.spice
    cells = _folder() / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"no cells.spice in the bench folder {cells.parent}")
    try:
        core = design.load_core()
    except design.DesignError as error:
        raise MeasureError(str(error)) from None
    _print(stage_measure.figures(_run_log(), stage_measure.read_lists(_folder()),
                                 cells.read_text(errors="replace"), core, _design(), str(cells)))


POSTS = {"mirror": mirror, "pair": pair, "bias": bias, "headroom": headroom, "loop": loop, "sp": sp,
         "noise": noise, "ip1db": ip1db, "stage": stage}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in POSTS:
        print(f"usage: python3 -m vouko.bench {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    try:
        POSTS[argv[0]]()
    except MeasureError as error:
        print(f"bench {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
