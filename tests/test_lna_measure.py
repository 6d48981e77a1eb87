# ------------------------------------------------------------------------------
# test_lna_measure.py  figures of the sp, noise and ip1db benches
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from vouko.measure import MeasureError, fom, noise
from vouko.measure import lna as measure

BAND = np.linspace(1e9, 3e9, 51)
WIDE = np.logspace(8, 10, 81)


def wrdata(scale, vectors, scale_name="frequency"):
    """Text in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names, columns = [scale_name], [scale]
    for name, values in vectors.items():
        values = np.broadcast_to(values, scale.shape)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    rows = [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    return " " + "  ".join(names) + "\n" + "\n".join(rows) + "\n"


def two_port_pair(s11=0.2, s21=5.0, s12=0.01, s22=0.3, n_gain=1.0):
    """Two equal, uncoupled two-ports, 1 to 3 and 2 to 4; the n side's gain is scaled."""
    s = np.zeros((4, 4), complex)
    s[0, 0] = s[1, 1] = s11
    s[2, 2] = s[3, 3] = s22
    s[2, 0], s[3, 1] = s21, s21 * n_gain
    s[0, 2], s[1, 3] = s12, s12
    return s


def write_sp(folder, mode, matrix):
    for sweep, grid in (("band", BAND), ("wide", WIDE)):
        vectors = {f"S_{i + 1}_{j + 1}": np.full(grid.shape, matrix[i, j], complex)
                   for i in range(4) for j in range(4)}
        (folder / f"sp_{mode}_{sweep}.txt").write_text(wrdata(grid, vectors))


def k_closed(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - s11 ** 2 - s22 ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


# ------------------------------------------------------------------------------
# sp
# ------------------------------------------------------------------------------

def test_sp_figures_of_a_known_pair(tmp_path):
    write_sp(tmp_path, "comm", two_port_pair())
    write_sp(tmp_path, "radar", two_port_pair(s21=3.0))
    figures = measure.sp_figures(tmp_path)
    assert figures["gain_comm_db"] == pytest.approx(20 * math.log10(5))
    assert figures["gain_radar_db"] == pytest.approx(20 * math.log10(3))
    assert figures["s11_comm_db"] == pytest.approx(20 * math.log10(0.2))
    assert figures["k_comm_min"] == pytest.approx(k_closed(0.2, 5.0, 0.01, 0.3))
    assert figures["k_radar_min"] == pytest.approx(k_closed(0.2, 3.0, 0.01, 0.3))
    assert figures["imbalance_db"] == pytest.approx(0, abs=1e-9)
    assert figures["imbalance_deg"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("comm_gain, radar_gain", [(5.0, 3.0), (3.0, 5.0)])
def test_gain_step_is_comm_less_radar(tmp_path, comm_gain, radar_gain):
    write_sp(tmp_path, "comm", two_port_pair(s21=comm_gain))
    write_sp(tmp_path, "radar", two_port_pair(s21=radar_gain))
    figures = measure.sp_figures(tmp_path)
    assert figures["gain_step_db"] == pytest.approx(20 * math.log10(comm_gain / radar_gain))


def test_common_mode_k_follows_the_cross_path(tmp_path):
    # a path from each input to the other side's output adds to Scc21 and subtracts from Sdd21
    matrix = two_port_pair(s21=2.0)
    matrix[2, 1] = matrix[3, 0] = 1.0
    write_sp(tmp_path, "comm", matrix)
    write_sp(tmp_path, "radar", two_port_pair())
    figures = measure.sp_figures(tmp_path)
    assert figures["k_comm_min"] == pytest.approx(k_closed(0.2, 1.0, 0.01, 0.3))
    assert figures["k_cc_comm_min"] == pytest.approx(k_closed(0.2, 3.0, 0.01, 0.3))
    assert figures["k_cc_radar_min"] == pytest.approx(k_closed(0.2, 5.0, 0.01, 0.3))


@pytest.mark.parametrize("uneven", ["comm", "radar"])
def test_imbalance_takes_the_worse_mode(tmp_path, uneven):
    for mode in ("comm", "radar"):
        write_sp(tmp_path, mode, two_port_pair(n_gain=0.9 if mode == uneven else 1.0))
    figures = measure.sp_figures(tmp_path)
    assert figures["imbalance_db"] == pytest.approx(-20 * math.log10(0.9))


def test_sp_fails_on_a_missing_file(tmp_path):
    write_sp(tmp_path, "comm", two_port_pair())
    with pytest.raises(MeasureError, match="sp_radar_band.txt"):
        measure.sp_figures(tmp_path)


def test_sp_fails_on_a_garbled_row(tmp_path):
    write_sp(tmp_path, "comm", two_port_pair())
    write_sp(tmp_path, "radar", two_port_pair())
    band = tmp_path / "sp_radar_band.txt"
    lines = band.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    band.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure.sp_figures(tmp_path)


def test_sp_fails_when_a_port_is_missing(tmp_path):
    write_sp(tmp_path, "comm", two_port_pair())
    write_sp(tmp_path, "radar", two_port_pair())
    band = tmp_path / "sp_comm_band.txt"
    vectors = {f"S_{i + 1}_{j + 1}": np.full(BAND.shape, 0.1 + 0j)
               for i in range(4) for j in range(4) if (i, j) != (3, 3)}
    band.write_text(wrdata(BAND, vectors))
    with pytest.raises(MeasureError):
        measure.sp_figures(tmp_path)


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------

SPOT = np.linspace(1e9, 3e9, 21)
DECADES = np.logspace(7, math.log10(2e10), 131)


def band_pass(frequency, peak=2.5, centre=2e9, quality=1.0):
    """EMF-to-output gain of a first-order band-pass; its 3 dB span is centre / quality."""
    return peak / (1 + 1j * quality * (frequency / centre - centre / frequency))


def write_noise(folder, mode, factor, idd_ma):
    gain = band_pass(SPOT)
    source = math.sqrt(4 * noise.BOLTZMANN * noise.T0 * 100) * abs(gain)
    onoise = source * math.sqrt(factor - 1)
    (folder / f"noise_{mode}.txt").write_text(wrdata(SPOT, {"onoise_spectrum": onoise}))
    (folder / f"noise_gain_{mode}.txt").write_text(wrdata(SPOT, {"gain": gain}))
    (folder / f"noise_wide_{mode}.txt").write_text(wrdata(DECADES, {"gain": band_pass(DECADES)}))
    return f"idd_{mode}_ma = {idd_ma}\n"


def test_noise_figures_of_a_known_amplifier(tmp_path):
    log = "vdd_v = 1.2\n" + write_noise(tmp_path, "comm", 2.0, 11.0) + write_noise(tmp_path, "radar", 3.0, 10.0)
    figures = measure.noise_figures(tmp_path, log)
    gain_db = 20 * math.log10(2 * abs(band_pass(2.4e9)))
    assert figures["nf_comm_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert figures["nf_radar_db"] == pytest.approx(10 * math.log10(3), abs=1e-6)
    assert figures["gain_comm_db"] == pytest.approx(gain_db)
    assert figures["bw_comm_ghz"] == pytest.approx(2.0, rel=0.02)
    assert figures["power_delta_pct"] == pytest.approx(10.0)
    assert figures["fom1_comm_db"] == pytest.approx(
        fom.fom1_db(gain_db, figures["bw_comm_ghz"], 11.0 * 1.2, 10 * math.log10(2)))


def test_noise_fails_without_the_supply_voltage(tmp_path):
    log = write_noise(tmp_path, "comm", 2.0, 11.0) + write_noise(tmp_path, "radar", 2.0, 10.0)
    with pytest.raises(MeasureError, match="vdd_v"):
        measure.noise_figures(tmp_path, log)


def test_noise_fails_without_a_mode_current(tmp_path):
    write_noise(tmp_path, "comm", 2.0, 11.0)
    write_noise(tmp_path, "radar", 2.0, 10.0)
    with pytest.raises(MeasureError, match="idd_radar_ma"):
        measure.noise_figures(tmp_path, "vdd_v = 1.2\nidd_comm_ma = 11\n")


def test_noise_fails_when_the_spot_misses_the_centre(tmp_path):
    log = "vdd_v = 1.2\n" + write_noise(tmp_path, "comm", 2.0, 11.0) + write_noise(tmp_path, "radar", 2.0, 10.0)
    shifted = SPOT + 1e7
    (tmp_path / "noise_comm.txt").write_text(wrdata(shifted, {"onoise_spectrum": np.full(21, 1e-8)}))
    with pytest.raises(MeasureError, match="no point at"):
        measure.noise_figures(tmp_path, log)


# ------------------------------------------------------------------------------
# ip1db
# ------------------------------------------------------------------------------

FREQ, START, STEP, LEVELS, HOLD = 2.4e9, -40.0, 1.0, 36, 16
SCHEDULE = (f"ip1db_freq_hz = {FREQ}\nip1db_start_dbm = {START}\nip1db_step_db = {STEP}\n"
            f"ip1db_levels = {LEVELS}\nip1db_hold = {HOLD}\n")


def cubic_wave(g1, g3):
    """Output of a cubic stage i = g1 v + g3 v^3 into 100 ohm, driven by the stepped source."""
    points = 32
    time = np.arange(LEVELS * HOLD * points + 1) / (FREQ * points)
    level = np.minimum(np.floor(time * FREQ / HOLD), LEVELS - 1)
    power = 1e-3 * 10 ** ((START + STEP * level) / 10)
    emf = np.sqrt(8 * 100 * power) * np.sin(2 * math.pi * FREQ * time)
    drive = emf / 2
    return time, 100 * (g1 * drive + g3 * drive ** 3)


def cubic_ip1db(g1, g3):
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * abs(g1 / g3))
    return 10 * math.log10((2 * amplitude) ** 2 / (8 * 100) / 1e-3)


def write_wave(folder, mode, g1, g3):
    time, wave = cubic_wave(g1, g3)
    (folder / f"ip1db_{mode}.txt").write_text(wrdata(time, {"vout": wave}, scale_name="time"))


def test_ip1db_and_lift_of_two_cubics(tmp_path):
    write_wave(tmp_path, "comm", 0.05, -2.0)
    write_wave(tmp_path, "radar", 0.02, -0.2)
    figures = measure.ip1db_figures(tmp_path, SCHEDULE)
    assert figures["ip1db_comm_dbm"] == pytest.approx(cubic_ip1db(0.05, -2.0), abs=0.05)
    assert figures["ip1db_radar_dbm"] == pytest.approx(cubic_ip1db(0.02, -0.2), abs=0.05)
    assert figures["lift_db"] == pytest.approx(cubic_ip1db(0.02, -0.2) - cubic_ip1db(0.05, -2.0), abs=0.1)
    assert figures["lift_db"] == pytest.approx(10 * math.log10(4), abs=0.1)


def test_ip1db_lift_changes_sign_with_the_modes(tmp_path):
    write_wave(tmp_path, "comm", 0.02, -0.2)
    write_wave(tmp_path, "radar", 0.05, -2.0)
    figures = measure.ip1db_figures(tmp_path, SCHEDULE)
    assert figures["lift_db"] == pytest.approx(-10 * math.log10(4), abs=0.1)


@pytest.mark.parametrize("log, words", [
    (SCHEDULE.replace("ip1db_hold = 16\n", ""), "ip1db_hold"),
    (SCHEDULE.replace("ip1db_levels = 36", "ip1db_levels = 35.5"), "whole number"),
    (SCHEDULE.replace("ip1db_step_db = 1.0", "ip1db_step_db = -1"), "positive"),
])
def test_ip1db_fails_on_a_bad_schedule(tmp_path, log, words):
    write_wave(tmp_path, "comm", 0.05, -2.0)
    write_wave(tmp_path, "radar", 0.02, -0.2)
    with pytest.raises(MeasureError, match=words):
        measure.ip1db_figures(tmp_path, log)


def test_ip1db_fails_when_the_sweep_never_compresses(tmp_path):
    write_wave(tmp_path, "comm", 0.05, -2.0)
    write_wave(tmp_path, "radar", 0.05, 0.0)
    with pytest.raises(MeasureError):
        measure.ip1db_figures(tmp_path, SCHEDULE)


def test_ip1db_fails_on_a_short_wave(tmp_path):
    write_wave(tmp_path, "comm", 0.05, -2.0)
    time, wave = cubic_wave(0.02, -0.2)
    half = len(time) // 2
    (tmp_path / "ip1db_radar.txt").write_text(wrdata(time[:half], {"vout": wave[:half]},
                                                     scale_name="time"))
    with pytest.raises(MeasureError):
        measure.ip1db_figures(tmp_path, SCHEDULE)


# ------------------------------------------------------------------------------
# ip1db, two-pass bench
# ------------------------------------------------------------------------------

SMALL_LEVELS, SMALL_HOLD, FINE_LEVELS, FINE_HOLD = 3, 16, 6, 32


def fine_log(first_comm, first_radar, passes=2):
    return (f"ip1db_freq_hz = {FREQ}\nip1db_low_dbm = {START}\nip1db_small_levels = {SMALL_LEVELS}\n"
            f"ip1db_small_hold = {SMALL_HOLD}\nip1db_fine_levels = {FINE_LEVELS}\n"
            f"ip1db_hold = {FINE_HOLD}\nip1db_passes = {passes}\n"
            f"ip1db_fine_first_comm_dbm = {first_comm}\nip1db_fine_first_radar_dbm = {first_radar}\n")


def write_fine_wave(folder, mode, g1, g3, first):
    """The cubic stage driven by -40, -39 and -38 dBm, then by 1 dB levels from first."""
    points = 32
    small = SMALL_LEVELS * SMALL_HOLD
    time = np.arange((small + FINE_LEVELS * FINE_HOLD) * points + 1) / (FREQ * points)
    periods = time * FREQ
    dbm = np.where(periods < small, START + np.floor(periods / SMALL_HOLD),
                   first + np.minimum(np.floor((periods - small) / FINE_HOLD), FINE_LEVELS - 1))
    emf = np.sqrt(8 * 100 * 1e-3 * 10 ** (dbm / 10)) * np.sin(2 * math.pi * FREQ * time)
    wave = 100 * (g1 * emf / 2 + g3 * (emf / 2) ** 3)
    (folder / f"ip1db_{mode}.txt").write_text(wrdata(time, {"vout": wave}, scale_name="time"))


def test_two_pass_ip1db_of_two_cubics_matches_the_staircase(tmp_path):
    write_fine_wave(tmp_path, "comm", 0.05, -2.0, -19)
    write_fine_wave(tmp_path, "radar", 0.02, -0.2, -13)
    figures = measure.ip1db_figures(tmp_path, fine_log(-19, -13))
    assert figures["ip1db_comm_dbm"] == pytest.approx(cubic_ip1db(0.05, -2.0), abs=0.05)
    assert figures["ip1db_radar_dbm"] == pytest.approx(cubic_ip1db(0.02, -0.2), abs=0.05)
    assert figures["lift_db"] == pytest.approx(10 * math.log10(4), abs=0.1)

    # the 36-level staircase reads the same crossing between the same two levels
    staircase = tmp_path / "staircase"
    staircase.mkdir()
    write_wave(staircase, "comm", 0.05, -2.0)
    write_wave(staircase, "radar", 0.02, -0.2)
    full = measure.ip1db_figures(staircase, SCHEDULE)
    for name in ("ip1db_comm_dbm", "ip1db_radar_dbm", "lift_db", "gain_tran_comm_db"):
        assert figures[name] == pytest.approx(full[name], abs=0.01)


def test_two_pass_lift_changes_sign_with_the_modes(tmp_path):
    write_fine_wave(tmp_path, "comm", 0.02, -0.2, -13)
    write_fine_wave(tmp_path, "radar", 0.05, -2.0, -19)
    figures = measure.ip1db_figures(tmp_path, fine_log(-13, -19))
    assert figures["lift_db"] == pytest.approx(-10 * math.log10(4), abs=0.1)


@pytest.mark.parametrize("first, words", [(-17, "start past the 1 dB point"),
                                          (-24, "never falls 1 dB")])
def test_two_pass_fails_when_the_fine_levels_miss_the_crossing(tmp_path, first, words):
    write_fine_wave(tmp_path, "comm", 0.05, -2.0, first)
    write_fine_wave(tmp_path, "radar", 0.02, -0.2, -13)
    with pytest.raises(MeasureError, match=words):
        measure.ip1db_figures(tmp_path, fine_log(first, -13))


@pytest.mark.parametrize("log, words", [
    (fine_log(-19, -13).replace("ip1db_fine_first_radar_dbm = -13\n", ""), "ip1db_fine_first_radar_dbm"),
    (fine_log(-19, -13).replace("ip1db_fine_levels = 6", "ip1db_fine_levels = 1"), "2 or more"),
    (fine_log(-19, -13).replace("ip1db_hold = 32", "ip1db_hold = 31.5"), "whole number"),
    (fine_log(-19, -13).replace("ip1db_small_hold = 16", "ip1db_small_hold = 4"), "5 or more"),
    (fine_log(-19, -13).replace("ip1db_small_levels = 3\n", ""), "ip1db_small_levels"),
    (fine_log(-38, -13), "inside the small-signal levels"),
    (fine_log(-19, -13, passes=3), "ip1db_passes must be 2"),
    (fine_log(-19, -13).replace("ip1db_freq_hz", "ip1db_freq"), "ip1db_freq_hz"),
])
def test_two_pass_fails_on_a_bad_schedule(tmp_path, log, words):
    write_fine_wave(tmp_path, "comm", 0.05, -2.0, -19)
    write_fine_wave(tmp_path, "radar", 0.02, -0.2, -13)
    with pytest.raises(MeasureError, match=words):
        measure.ip1db_figures(tmp_path, log)


def test_two_pass_fails_on_a_missing_wave(tmp_path):
    write_fine_wave(tmp_path, "comm", 0.05, -2.0, -19)
    with pytest.raises(MeasureError, match="ip1db_radar.txt"):
        measure.ip1db_figures(tmp_path, fine_log(-19, -13))
