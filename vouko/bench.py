# ------------------------------------------------------------------------------
# bench.py  post scripts of the signed-off benches
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from vouko.measure import MeasureError
from vouko.measure import bias as bias_measure
from vouko.measure import mirror as mirror_measure


def _run_log():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the bench log cannot be found")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"no run.log in the bench folder {folder}")
    return log.read_text(errors="replace")


def mirror():
    print(f"ratio_err_pct = {mirror_measure.from_log(_run_log()):.4f}")


def bias():
    from vouko import design

    try:
        point = design.load()
    except design.DesignError as error:
        raise MeasureError(str(error)) from None
    for name, value in bias_measure.from_log(_run_log(), point).items():
        print(f"{name} = {value:.5g}")


POSTS = {"mirror": mirror, "bias": bias}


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
