"""Codes of a ramp: raw and corrected words, and their error from the best-fit line."""
import numpy as np

from . import correct

DOUT_PER_LSB = 4      # DOUT is in units of LSB/4


def ramp(vref=0.4, n=96):
    """The specification's ramp: n steps of vin from -Vref + LSB/2 to +Vref - LSB/2."""
    lsb = 2 * vref / 128
    return np.linspace(-vref + lsb / 2, vref - lsb / 2, n)


def best_fit_error(vin, code_lsb):
    """Error of each code from the least-squares line through (vin, code), in LSB."""
    vin = np.asarray(vin, float)
    code = np.asarray(code_lsb, float)
    slope, offset = np.polyfit(vin, code, 1)
    return code - (slope * vin + offset)


def max_err_lsb(vin, dout):
    """Largest magnitude of the best-fit error of DOUT words (LSB/4 each), in LSB."""
    return float(np.max(np.abs(best_fit_error(vin, np.asarray(dout) / DOUT_PER_LSB))))


def raw_dout(decisions):
    """DOUT with the ideal tables (G = 2) for each sample ((d1..d5), f): the raw code."""
    ideal = correct.Tables()
    return [correct.correct(ideal, 1, d, f)[0] for d, f in decisions]


def quantise_ideal(vin, vref=0.4):
    """Decisions of an ideal converter (G = 2, thresholds +/-Vref/4, flash at 0, +/-Vref/2)."""
    out = []
    for x in np.atleast_1d(vin):
        ds = []
        for _ in range(5):
            d = 1 if x > vref / 4 else (-1 if x < -vref / 4 else 0)
            ds.append(d)
            x = 2 * (x - d * vref / 2)
        f = int(x > -vref / 2) + int(x > 0) + int(x > vref / 2)
        out.append((tuple(ds), f))
    return out
