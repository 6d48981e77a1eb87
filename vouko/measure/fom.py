# ------------------------------------------------------------------------------
# fom.py  LNA figures of merit FOM1 and FOM2
# ------------------------------------------------------------------------------

import math

from vouko.measure.figures import MeasureError, number, positive


def _gain_over_noise(gain_db, nf_db):
    gain = 10 ** (number(gain_db, "gain") / 20)
    excess = 10 ** (number(nf_db, "noise figure") / 10) - 1
    if excess <= 0:
        raise MeasureError(f"noise figure must be above 0 dB, got {nf_db:g} dB")
    return gain / excess


def fom1_db(gain_db, bandwidth_ghz, power_mw, nf_db):
    """20 log10(G BW / (P (F - 1))), G a voltage ratio, BW in GHz, P in mW."""
    bandwidth = positive(bandwidth_ghz, "bandwidth")
    power = positive(power_mw, "power")
    return 20 * math.log10(_gain_over_noise(gain_db, nf_db) * bandwidth / power)


def fom2_db(gain_db, ip1db_dbm, power_mw, nf_db):
    """20 log10(G IP1dB / (P (F - 1))), G a voltage ratio, IP1dB in mW, P in mW."""
    compression = 10 ** (number(ip1db_dbm, "IP1dB") / 10)
    power = positive(power_mw, "power")
    return 20 * math.log10(_gain_over_noise(gain_db, nf_db) * compression / power)
