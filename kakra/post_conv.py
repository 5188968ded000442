# ============================================================================
# post_conv.py    conversion bench figures from conv.dat
# ============================================================================

import sys

import numpy as np

from kakra.spectrum import (column, column_by_suffix, dbm, mean_in_window,
                            min_in_window, read_wrdata, run_post,
                            tone_amplitude)

RF_HZ            = 12.2e9
LO_HZ            = 12.1e9
IF_HZ            = 100e6
WINDOW_START_S   = 5e-9
WINDOW_STOP_S    = 15e-9
LOAD_OHM         = 50.0
RF_AVAILABLE_DBM = -40.0
DATA_FILE        = "conv.dat"

QUAD_PAIRS = {
    "em_p": ("xq3a", "xq3b", "xq4a", "xq4b"),
    "em_n": ("xq5a", "xq5b", "xq6a", "xq6b"),
}


# ----------------------------------------------------------------------------
# Shared with the band bench
# ----------------------------------------------------------------------------

def if_voltage(data, path):
    return column(data, "v(if_p)", path) - column(data, "v(if_n)", path)


def tone_dbm(data, freq_hz, path):
    amplitude = tone_amplitude(data["time"], if_voltage(data, path), freq_hz,
                               WINDOW_START_S, WINDOW_STOP_S)
    return dbm(amplitude, LOAD_OHM)


def conversion_gain_db(data, path):
    return tone_dbm(data, IF_HZ, path) - RF_AVAILABLE_DBM


# ----------------------------------------------------------------------------
# Conversion bench
# ----------------------------------------------------------------------------

def pair_current(data, devices, path):
    """Current into one quad pair, from the emitter [ie] columns."""

    # ngspice gives [ie] as the current into the emitter, which is negative
    # in normal operation, so the sum is negated.
    total = 0
    for device in devices:
        total = total + column_by_suffix(data, f"{device}.qnpn13g2[ie]", path)
    return -total


def measure(folder):
    path = folder / DATA_FILE
    data = read_wrdata(path)
    time = data["time"]
    window = (WINDOW_START_S, WINDOW_STOP_S)

    # Supply power
    # i(vdd) flows into the + terminal of the source, so it is negated.
    supply = column(data, "v(vdd)", path) * -column(data, "i(vdd)", path)
    power_mw = mean_in_window(time, supply, *window) * 1e3

    # Quad pair currents
    pairs = [pair_current(data, devices, path) for devices in QUAD_PAIRS.values()]
    iq_min_ma = min(min_in_window(time, pair, *window) for pair in pairs) * 1e3
    iq_ma = np.mean([mean_in_window(time, pair, *window) for pair in pairs]) * 1e3

    figures = {
        "cg_db":       conversion_gain_db(data, path),
        "lo_leak_dbm": tone_dbm(data, LO_HZ, path),
        "power_mw":    power_mw,
        "iq_min_ma":   iq_min_ma,
        "iq_ma":       float(iq_ma),
    }
    return figures, []


if __name__ == "__main__":
    sys.exit(run_post("post_conv", measure))
