# ============================================================================
# post_conv.py    conversion bench figures from its data files
# ============================================================================

import math

import numpy as np

from kakra.errors import MeasurementError
from kakra.spectrum import (column, column_by_suffix, dbm, mean_in_window,
                            min_in_window, read_wrdata, tone_amplitude)

RF_HZ            = 12.2e9
WINDOW_START_S   = 5e-9
WINDOW_STOP_S    = 15e-9
LOAD_OHM         = 50.0
RF_AVAILABLE_DBM = -40.0
DATA_FILE        = "conv.dat"

DEVICE_FILE      = "conv_devices.dat"

# Differential EMF of the RF source, peak
RF_EMF_V = math.sqrt(8 * 50 * 1e-3 * 10 ** (RF_AVAILABLE_DBM / 10))


# ----------------------------------------------------------------------------
# Shared with the band bench
# ----------------------------------------------------------------------------

def if_voltage(data, path):
    return column(data, "v(if_p)", path) - column(data, "v(if_n)", path)


def lo_hz(if_hz, rf_hz=RF_HZ):
    """LO of a run, one IF below the RF."""
    return rf_hz - if_hz


def tone_dbm(data, freq_hz, path):
    amplitude = tone_amplitude(data["time"], if_voltage(data, path), freq_hz,
                               WINDOW_START_S, WINDOW_STOP_S)
    return dbm(amplitude, LOAD_OHM)


def if_tone(time, signal, window, path, if_hz, rf_hz=RF_HZ):
    """IF amplitude, fitted with an offset, a ramp and the LO and RF feedthrough,
    because the window may hold a single IF period."""
    amplitude = tone_amplitude(time, signal, if_hz, *window, drift=True,
                               beside=(lo_hz(if_hz, rf_hz), rf_hz))
    if amplitude <= 0:
        raise MeasurementError(f"{path}: no IF tone")
    return amplitude


def conversion_gain_db(data, path, if_hz, rf_hz=RF_HZ):
    amplitude = if_tone(data["time"], if_voltage(data, path), (WINDOW_START_S, WINDOW_STOP_S),
                        path, if_hz, rf_hz)
    return dbm(amplitude, LOAD_OHM) - RF_AVAILABLE_DBM


# ----------------------------------------------------------------------------
# Conversion bench
# ----------------------------------------------------------------------------

def terminal_sum(data, devices, terminal, path):
    """Sum of one terminal current, [ie] or [ic], over quad devices."""
    total = 0
    for device in devices:
        total = total + column_by_suffix(data, f"{device}.qnpn13g2[{terminal}]", path)
    return total


def pair_current(data, devices, path):
    """Current into one quad pair, from the emitter [ie] columns."""

    # ngspice gives [ie] as the current into the emitter, which is negative
    # in normal operation, so the sum is negated.
    return -terminal_sum(data, devices, "ie", path)


# ----------------------------------------------------------------------------
# Gain split at the block boundaries
# ----------------------------------------------------------------------------

def gain_split(data, path, pairs, sides, if_hz):
    """Gain terms of the input network, transconductor, quad, load and buffer.

    Their product is the conversion gain: input (base over source EMF) times
    transconductance (RF current into the quad over base voltage) times quad
    efficiency (IF over RF current) times load (IF voltage over current)
    times buffer, with the factor 2 of EMF to available voltage. pairs and
    sides name the quad devices by emitter pair and by collector side.
    """
    time = data["time"]
    window = (WINDOW_START_S, WINDOW_STOP_S)

    def tone(signal, freq_hz):
        if freq_hz == if_hz:
            return if_tone(time, signal, window, path, if_hz)
        amplitude = tone_amplitude(time, signal, freq_hz, *window)
        if amplitude <= 0:
            raise MeasurementError(f"{path}: no tone at {freq_hz:g} Hz in a split term")
        return amplitude

    base = column_by_suffix(data, "v(xdut.base_p)", path) - column_by_suffix(data, "v(xdut.base_n)", path)
    load = column_by_suffix(data, "v(xdut.load_p)", path) - column_by_suffix(data, "v(xdut.load_n)", path)
    pair = [pair_current(data, pairs[net], path) for net in ("em_p", "em_n")]
    collector = [terminal_sum(data, sides[net], "ic", path) for net in ("if_p", "if_n")]
    rf_current = tone((pair[0] - pair[1]) / 2, RF_HZ)
    if_current = tone((collector[0] - collector[1]) / 2, if_hz)
    base_volts = tone(base, RF_HZ)
    load_volts = tone(load, if_hz)

    return {
        "split_input_db":  20 * math.log10(base_volts / RF_EMF_V),
        "split_gm_ms":     1e3 * rf_current / base_volts,
        "split_quad_db":   20 * math.log10(if_current / rf_current),
        "split_load_ohm":  load_volts / if_current,
        "split_buffer_db": 20 * math.log10(tone(if_voltage(data, path), if_hz) / load_volts),
    }


def read_data(folder):
    """Node and device columns of one conv run, on one time axis."""
    nodes = read_wrdata(folder / DATA_FILE)
    devices = read_wrdata(folder / DEVICE_FILE)
    if len(nodes["time"]) != len(devices["time"]) or not np.array_equal(nodes["time"], devices["time"]):
        raise MeasurementError(f"{folder}: {DATA_FILE} and {DEVICE_FILE} have different time points")
    shared = (set(nodes) & set(devices)) - {"time"}
    if shared:
        raise MeasurementError(f"{folder}: columns {sorted(shared)} in both data files")
    return {**nodes, **devices}


def measure(folder, pairs, sides, if_hz):
    path = folder / DATA_FILE
    data = read_data(folder)
    time = data["time"]
    window = (WINDOW_START_S, WINDOW_STOP_S)

    # Supply power
    # i(vdd) flows into the + terminal of the source, so it is negated.
    supply = column(data, "v(vdd)", path) * -column(data, "i(vdd)", path)
    power_mw = mean_in_window(time, supply, *window) * 1e3

    # Quad pair currents
    pair = [pair_current(data, devices, path) for devices in pairs.values()]
    iq_min_ma = min(min_in_window(time, current, *window) for current in pair) * 1e3
    iq_ma = np.mean([mean_in_window(time, current, *window) for current in pair]) * 1e3

    figures = {
        "cg_db":       conversion_gain_db(data, path, if_hz),
        "lo_leak_dbm": tone_dbm(data, lo_hz(if_hz), path),
        "power_mw":    power_mw,
        "iq_min_ma":   iq_min_ma,
        "iq_ma":       float(iq_ma),
    }
    figures.update(gain_split(data, path, pairs, sides, if_hz))
    return figures
