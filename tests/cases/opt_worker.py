# ------------------------------------------------------------------------------
# opt_worker.py  one worker process of a stand-in sizing study
# ------------------------------------------------------------------------------

import os
import sys
import time
from pathlib import Path

from vouko.opt import lna as opt

GOOD = {"sp.gain_comm_db": 18.0, "noise.nf_comm_db": 4.0, "ip1db.lift_db": 7.5,
        "sp.s11_comm_db": -11.0, "sp.s11_radar_db": -11.0, "sp.k_comm_min": 50.0,
        "sp.k_radar_min": 50.0, "sp.gain_step_db": 4.0, "sp.k_cc_comm_min": 20.0,
        "sp.k_cc_radar_min": 20.0, "noise.idd_comm_ma": 12.0, "noise.idd_radar_ma": 13.0,
        "noise.fom1_comm_db": -3.0, "ip1db.lift_open_db": 5.0}


def evaluate(core, bias, folder):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "calls.txt", "a") as calls:
        calls.write(f"{os.getpid()}\n")
    time.sleep(0.3)
    found = {"typ": dict(GOOD), "slow": dict(GOOD)}
    for corner in found.values():
        corner["noise.idd_radar_ma"] = core.device["stg2"].w / 3
    return found


if __name__ == "__main__":
    url, root, trials = sys.argv[1], Path(sys.argv[2]), int(sys.argv[3])
    opt.optimise(trials, 7, 2, root=root, url=url, evaluate_point=evaluate, stream=open(os.devnull, "w"))
