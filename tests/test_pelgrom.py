# ------------------------------------------------------------------------------
# test_pelgrom.py  hand mismatch model against ngspice samples
# ------------------------------------------------------------------------------

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from vouko import prims, spice
from vouko.measure import figures, mirror
from vouko.model import pelgrom
from vouko.pdk import KitError

RATIO        = [1, 2, 2, 4]
UNIT         = prims.Unit(2, 1)
UNIT_CURRENT = 10e-6
SUPPLY       = 1.2
STEP         = 0.01
SEEDS        = range(1, 31)
WORKERS      = 4
FACTOR       = 1.3


# ------------------------------------------------------------------------------
# Hand model
# ------------------------------------------------------------------------------

def test_unit_and_ratio_sigma_of_one_case():
    # Kit nmos values 3.9 mV um, 0.5 % um, 4 nm and 2 nm, at W 2 um, L 1 um,
    # gm/ID 10 /V and root area sqrt(2) um:
    #   gm/ID sigma_Vt  = 10 * 0.0039 / 1.41421 = 0.027577, squared 7.605e-4
    #   sigma_beta      = 0.005 / 1.41421       = 0.0035355, squared 1.25e-5
    #   dw/w, dl/l      = 4e-9 / 2e-6, 2e-9 / 1e-6 = 0.002 each, squared 4e-6 each
    #   unit sigma      = sqrt(7.81e-4) * 100 = 2.79464 %
    #   ratio 2 : 1     = 2.79464 * sqrt(1/2 + 1/1) = 3.42272 %
    assert pelgrom.unit_sigma_pct("nmos", 2, 1, 10) == pytest.approx(2.79464, abs=1e-5)
    assert pelgrom.ratio_sigma_pct("nmos", 2, 1, 10, 2, 1) == pytest.approx(3.42272, abs=1e-5)


def test_multiplier_narrows_area_terms_only():
    # m = 4 quarters the delvto and factuo variances and leaves 8e-6 from dw, dl
    expected = math.sqrt((7.605e-4 + 1.25e-5) / 4 + 8e-6) * 100
    assert pelgrom.unit_sigma_pct("nmos", 2, 1, 10, m=4) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("arguments", [
    ("nmos", 0, 1, 10),
    ("nmos", 2, -1, 10),
    ("nmos", 2, 1, 0),
    ("nmos", 2, 1, float("nan")),
    ("nmos", 2, 1, 10, 0),
    ("hvnmos", 2, 1, 10),
])
def test_unit_sigma_rejects_invalid_input(arguments):
    with pytest.raises(ValueError):
        pelgrom.unit_sigma_pct(*arguments)


@pytest.mark.parametrize("n_out, n_ref", [(0, 1), (2, 0), (-2, 1)])
def test_ratio_sigma_rejects_invalid_counts(n_out, n_ref):
    with pytest.raises(ValueError):
        pelgrom.ratio_sigma_pct("nmos", 2, 1, 10, n_out, n_ref)


def test_missing_parameter_is_named(tmp_path):
    edited = tmp_path / pelgrom.MISMATCH_FILE
    lines = pelgrom.mismatch_file().read_text().splitlines()
    edited.write_text("\n".join(line for line in lines if "lv_pmos_factuo_mm" not in line))

    assert pelgrom.mismatch_params("nmos", edited).factuo > 0
    with pytest.raises(KitError, match="sg13g2_lv_pmos_factuo_mm"):
        pelgrom.mismatch_params("pmos", edited)


def test_missing_file_is_named(tmp_path):
    with pytest.raises(KitError, match="absent.lib"):
        pelgrom.mismatch_params("nmos", tmp_path / "absent.lib")


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        pelgrom.mismatch_file("nokit")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench(cell, library, seed=None, scale=1.0):
    ratio = cell.recipe["ratio"]
    outputs = cell.ports[1:-1]
    lines = [
        f"* {cell.name} ratio bench",
        f".lib cornerMOSlv.lib {library}",
        cell.netlist,
        ".temp 27",
    ]
    if seed is not None:
        lines.append(f".options seed={seed}")

    # reference leg
    lines += [
        f"Vdd vdd 0 {SUPPLY}",
        "Vss vss 0 0",
        f"Iref vdd feed {UNIT_CURRENT * ratio[0] * scale:.6e}",
        "Vmref feed ref 0",
        f"Xdut {' '.join(cell.ports)} {cell.name}",
    ]

    # outputs held at the reference voltage
    for index, output in enumerate(outputs, start=1):
        lines += [f"Ehold{index} hold{index} 0 ref 0 1", f"Vm{index} hold{index} {output} 0"]

    # printed figures
    names = ["i_ref", "v_ref"]
    lines += [".control", "set numdgt=10", "op", "let i_ref = i(vmref)", "let v_ref = v(ref)"]
    for index, output in enumerate(outputs, start=1):
        lines += [f"let i_{output} = i(vm{index})", f"let ratio_{output} = {ratio[index] / ratio[0]}"]
        names += [f"i_{output}", f"ratio_{output}"]
    lines += ["print " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def spread(tmp_path_factory):
    cell = prims.mirror(RATIO, UNIT, "centroid", 1, True, name="bias_mirror")
    root = tmp_path_factory.mktemp("mirror_mc")
    jobs = {
        "low":  (bench(cell, "mos_tt", scale=1 - STEP), root / "nominal_low"),
        "high": (bench(cell, "mos_tt", scale=1 + STEP), root / "nominal_high"),
    }
    for seed in SEEDS:
        jobs[seed] = (bench(cell, "mos_tt_mismatch", seed=seed), root / f"seed{seed:02d}")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = dict(zip(jobs, pool.map(lambda job: spice.run(*job), jobs.values())))

    # gm/ID of the reference unit from d ln(I) / dVgs. The diode moves Vds with
    # Vgs, so this slope also holds gds/ID, a few percent of gm/ID at L 1 um.
    low, high = (figures.parse(runs[key].log) for key in ("low", "high"))
    gm_over_id = math.log((1 + STEP) / (1 - STEP)) / (high["v_ref"] - low["v_ref"])

    # sample sigma of each output against the hand model
    counts = {f"i_{port}": count for port, count in zip(cell.ports[1:-1], RATIO[1:])}
    errors = [mirror.errors_from_log(runs[seed].log) for seed in SEEDS]
    simulated = {name: float(np.std([sample[name] for sample in errors], ddof=1))
                 for name in counts}
    hand = {name: pelgrom.ratio_sigma_pct("nmos", UNIT.w, UNIT.l, gm_over_id,
                                          count, RATIO[0])
            for name, count in counts.items()}
    return {"gm_over_id": gm_over_id, "simulated": simulated, "hand": hand}


# ------------------------------------------------------------------------------
# Hand model against simulation
# ------------------------------------------------------------------------------

@pytest.mark.sim
@pytest.mark.parametrize("output", ["i_out1", "i_out2", "i_out3"])
def test_ratio_sigma_matches_simulation(spread, output):
    simulated, hand = spread["simulated"][output], spread["hand"][output]
    print(f"{output}  gm/ID {spread['gm_over_id']:.3f} /V  simulated {simulated:.3f} %  "
          f"hand {hand:.3f} %  ratio {simulated / hand:.3f}")
    assert 1 / FACTOR <= simulated / hand <= FACTOR, (
        f"{output}: simulated sigma {simulated:.3f} % against hand {hand:.3f} %")


@pytest.mark.sim
@pytest.mark.parametrize("body", [
    "Xdut a b missing_cell\n.control\nop\n.endc\n",
    "R1 a 0 1k\nI1 0 a 1m\n.control\nop\nprint v(a) missing_vector\n.endc\n",
])
def test_runner_voids_a_deck_with_an_error(tmp_path, body):
    with pytest.raises(spice.SpiceError):
        spice.run("* broken bench\n" + body + ".end\n", tmp_path / "broken")


def test_runner_fails_for_an_unknown_kit(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        spice.run("* empty\n.end\n", tmp_path / "nokit", kit="nokit")


def test_runner_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.NGspiceSimulator, "spice_exe", ["ngspice_absent"])
    with pytest.raises(spice.SpiceError, match="ngspice was not found"):
        spice.run("* empty\n.end\n", tmp_path / "absent")
