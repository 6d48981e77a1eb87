# ------------------------------------------------------------------------------
# opt_interrupt.py  vouko opt lna on a slow stand-in, to be interrupted
# ------------------------------------------------------------------------------

import sys
import time

from vouko import cli
from vouko.opt import lna as opt

GOOD = {"sp.gain_comm_db": 18.0, "noise.nf_comm_db": 4.0, "ip1db.lift_db": 7.5,
        "sp.s11_comm_db": -11.0, "sp.s11_radar_db": -11.0, "sp.k_comm_min": 50.0,
        "sp.k_radar_min": 50.0, "sp.gain_step_db": 4.0, "sp.k_cc_comm_min": 20.0,
        "sp.k_cc_radar_min": 20.0, "noise.idd_comm_ma": 12.0, "noise.idd_radar_ma": 13.0,
        "noise.fom1_comm_db": -3.0, "ip1db.lift_open_db": 5.0}


def evaluate(core, bias, folder, corners, texts):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "started").write_text("")
    for _ in range(600):
        time.sleep(0.1)
    return {"typ": dict(GOOD), "slow": dict(GOOD)}


if __name__ == "__main__":
    opt.evaluate = evaluate
    sys.exit(cli.main(["opt", "lna", "--trials", "4", "--seed", "5", "--jobs", "2", "--storage", sys.argv[1]]))
