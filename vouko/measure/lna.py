# ------------------------------------------------------------------------------
# lna.py  figures of the sp, noise and ip1db benches of lna
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vouko.measure import compression, fom, noise, sparams
from vouko.measure.figures import MeasureError, figure, parse

MODES       = ("comm", "radar")
CENTRE      = 2.4e9
BAND        = (1e9, 3e9)
WIDE        = (0.1e9, 10e9)
SOURCE_OHM  = 100.0
LOAD_OHM    = 100.0


def _file(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise MeasureError(f"the bench wrote no {name} in {folder}")
    return path


def _db(value):
    return 20 * np.log10(abs(value))


# ------------------------------------------------------------------------------
# sp
# ------------------------------------------------------------------------------

def sp_mode(band_file, wide_file):
    """Figures of one mode from its band and wide sweeps of the four-port."""
    band, vectors = sparams.read_wrdata(band_file)
    single = sparams.four_port(vectors)
    dd = sparams.mixed_mode(single)[0]
    wide, vectors = sparams.read_wrdata(wide_file)
    wide_dd, wide_cc, _, _ = sparams.mixed_mode(sparams.four_port(vectors))

    gain = sparams.value_at(band, dd[:, 1, 0], CENTRE)
    s11, _ = sparams.largest_db(band, dd[:, 0, 0], *BAND)
    k_min, _ = sparams.smallest(wide, sparams.rollett_k(wide_dd), *WIDE)
    mu_min, _ = sparams.smallest(wide, sparams.mu(wide_dd), *WIDE)
    k_cc, _ = sparams.smallest(wide, sparams.rollett_k(wide_cc), *WIDE)
    imbalance_db, imbalance_deg = sparams.imbalance(sparams.value_at(band, single, CENTRE))
    return {"gain": _db(gain), "s11": s11, "k": k_min, "mu": mu_min, "k_cc": k_cc,
            "imbalance_db": imbalance_db, "imbalance_deg": imbalance_deg}


def sp_figures(folder):
    result = {}
    imbalance = {"db": [], "deg": []}
    for mode in MODES:
        values = sp_mode(_file(folder, f"sp_{mode}_band.txt"), _file(folder, f"sp_{mode}_wide.txt"))
        result[f"gain_{mode}_db"] = values["gain"]
        result[f"s11_{mode}_db"] = values["s11"]
        result[f"k_{mode}_min"] = values["k"]
        result[f"mu_{mode}_min"] = values["mu"]
        result[f"k_cc_{mode}_min"] = values["k_cc"]
        imbalance["db"].append(values["imbalance_db"])
        imbalance["deg"].append(values["imbalance_deg"])

    result["gain_step_db"] = result["gain_comm_db"] - result["gain_radar_db"]

    # the worse mode stands for the block
    result["imbalance_db"] = max(imbalance["db"])
    result["imbalance_deg"] = max(imbalance["deg"])
    return result


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------

def noise_mode(noise_file, gain_file, wide_file):
    """NF at the centre, gain and 3 dB band of one mode."""
    spot, spectra = sparams.read_wrdata(noise_file)
    if "onoise_spectrum" not in spectra:
        raise MeasureError(f"{noise_file} holds no onoise_spectrum")
    grid, gains = sparams.read_wrdata(gain_file)
    if "gain" not in gains:
        raise MeasureError(f"{gain_file} holds no gain")
    low, high = band_edges(wide_file)

    # gain is from the source EMF, so |Sdd21| is twice it between equal terminations
    onoise = sparams.value_at(spot, spectra["onoise_spectrum"], CENTRE)
    gain = sparams.value_at(grid, gains["gain"], CENTRE)
    nf = noise.noise_figure_db(onoise, gain, SOURCE_OHM, source_kelvin=0)
    return {"nf": nf, "gain": _db(2 * gain), "bw": (high - low) / 1e9}


def band_edges(wide_file):
    """Lower and upper 3 dB frequency in Hz of the wide gain sweep of the noise bench."""
    wide, vectors = sparams.read_wrdata(wide_file)
    if "gain" not in vectors:
        raise MeasureError(f"{wide_file} holds no gain")
    return sparams.bandwidth_3db(wide, _db(2 * vectors["gain"]))


def noise_figures(folder, log):
    figures = parse(log)
    vdd = figure(figures, "vdd_v")
    result = {}
    for mode in MODES:
        values = noise_mode(_file(folder, f"noise_{mode}.txt"), _file(folder, f"noise_gain_{mode}.txt"),
                            _file(folder, f"noise_wide_{mode}.txt"))
        result[f"nf_{mode}_db"] = values["nf"]
        result[f"gain_{mode}_db"] = values["gain"]
        result[f"bw_{mode}_ghz"] = values["bw"]
        result[f"idd_{mode}_ma"] = figure(figures, f"idd_{mode}_ma")
        result[f"fom1_{mode}_db"] = fom.fom1_db(values["gain"], values["bw"],
                                                result[f"idd_{mode}_ma"] * vdd, values["nf"])
    result["power_delta_pct"] = noise.power_delta_pct(result["idd_comm_ma"] * vdd,
                                                      result["idd_radar_ma"] * vdd)
    return result


# ------------------------------------------------------------------------------
# ip1db
# ------------------------------------------------------------------------------

def schedule(figures):
    """Frequency, first level, step, level count and hold periods printed by the bench."""
    freq = figure(figures, "ip1db_freq_hz")
    start = figure(figures, "ip1db_start_dbm")
    step = figure(figures, "ip1db_step_db")
    count = figure(figures, "ip1db_levels")
    hold = figure(figures, "ip1db_hold")
    for name, value in (("ip1db_levels", count), ("ip1db_hold", hold)):
        if value != int(value) or value < 1:
            raise MeasureError(f"{name} must be a whole number, got {value:g}")
    if freq <= 0 or step <= 0:
        raise MeasureError("ip1db_freq_hz and ip1db_step_db must be positive")
    return freq, start, step, int(count), int(hold)


def compression_curve(wave_file, freq, start, step, count, hold):
    """Available input and output power of every level, in dBm."""
    time, vectors = sparams.read_wrdata(wave_file)
    if "vout" not in vectors:
        raise MeasureError(f"{wave_file} holds no vout")
    amplitudes = compression.levels(time, np.real(vectors["vout"]), freq, hold / freq, count)
    pin = start + step * np.arange(count)
    return pin, compression.output_dbm(amplitudes, LOAD_OHM)


@dataclass(frozen=True)
class FineStaircase:
    """Input levels in dBm of the fine staircase of one mode, and the end of each level in seconds.

    The first small levels rise in 1 dB steps from the low level, and the
    others in 1 dB steps from the first fine level that the control block
    printed."""
    freq:  float
    pins:  np.ndarray
    ends:  np.ndarray
    small: int


def fine_schedule(figures, mode):
    freq = figure(figures, "ip1db_freq_hz")
    low = figure(figures, "ip1db_low_dbm")
    small = figure(figures, "ip1db_small_levels")
    small_hold = figure(figures, "ip1db_small_hold")
    count = figure(figures, "ip1db_fine_levels")
    hold = figure(figures, "ip1db_hold")
    first = figure(figures, f"ip1db_fine_first_{mode}_dbm")
    for name, value, least in (("ip1db_small_levels", small, 1), ("ip1db_small_hold", small_hold, 5),
                               ("ip1db_fine_levels", count, 2), ("ip1db_hold", hold, 5)):
        if value != int(value) or value < least:
            raise MeasureError(f"{name} must be a whole number of {least} or more, got {value:g}")
    if freq <= 0:
        raise MeasureError("ip1db_freq_hz must be positive")
    small, count = int(small), int(count)
    if first < low + small:
        raise MeasureError(f"the fine staircase of {mode} starts at {first:g} dBm, inside the "
                           f"small-signal levels {low:g} to {low + small - 1:g} dBm")

    pins = np.concatenate((low + np.arange(small), first + np.arange(count)))
    ends = np.concatenate((small_hold * np.arange(1, small + 1),
                           small * small_hold + hold * np.arange(1, count + 1))) / freq
    return FineStaircase(freq, pins, ends, small)


def fine_curve(wave_file, plan, periods=5):
    """Available input and output power of every fine level, in dBm, read over its last periods."""
    time, vectors = sparams.read_wrdata(wave_file)
    if "vout" not in vectors:
        raise MeasureError(f"{wave_file} holds no vout")
    wave = np.real(vectors["vout"])
    amplitudes = [compression.fundamental(time, wave, plan.freq, end - periods / plan.freq, end)[0]
                  for end in plan.ends]
    return plan.pins, compression.output_dbm(np.array(amplitudes), LOAD_OHM)


def two_pass_figures(folder, figures):
    """IP1dB of each mode from the fine staircase, against the mean gain of its small-signal levels."""
    result = {}
    for mode in MODES:
        plan = fine_schedule(figures, mode)
        pins, pout = fine_curve(_file(folder, f"ip1db_{mode}.txt"), plan)
        linear = float(np.mean(pout[:plan.small] - pins[:plan.small]))
        point, output = compression.ip1db_bracketed(pins[plan.small:], pout[plan.small:], linear)
        result[f"ip1db_{mode}_dbm"] = point
        result[f"op1db_{mode}_dbm"] = output
        result[f"gain_tran_{mode}_db"] = linear
    result["lift_db"] = result["ip1db_radar_dbm"] - result["ip1db_comm_dbm"]
    return result


def ip1db_figures(folder, log):
    """Figures of either ip1db bench: the two-pass bench prints ip1db_passes = 2."""
    figures = parse(log)
    if "ip1db_passes" in figures:
        if figure(figures, "ip1db_passes") != 2:
            raise MeasureError(f"ip1db_passes must be 2, got {figures['ip1db_passes']}")
        return two_pass_figures(folder, figures)
    plan = schedule(figures)
    result = {}
    for mode in MODES:
        pin, pout = compression_curve(_file(folder, f"ip1db_{mode}.txt"), *plan)
        point, output = compression.ip1db(pin, pout)
        result[f"ip1db_{mode}_dbm"] = point
        result[f"op1db_{mode}_dbm"] = output
        result[f"gain_tran_{mode}_db"] = float(np.mean(pout[:3] - pin[:3]))
    result["lift_db"] = result["ip1db_radar_dbm"] - result["ip1db_comm_dbm"]
    return result
