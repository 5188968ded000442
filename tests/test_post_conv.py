# ============================================================================
# test_post_conv.py    conversion bench figures
# ============================================================================

import math

import numpy as np
import pytest

from kakra import post_conv
from kakra.errors import MeasurementError

IF_AMPLITUDE_V = math.sqrt(2 * 50 * 1e-3 * 10 ** (-32 / 10))
LEAK_AMPLITUDE_V = math.sqrt(2 * 50 * 1e-3 * 10 ** (-50 / 10))

# Mean and 12.1 GHz swing of each emitter current, in A
QUAD_CURRENTS = {
    "xq3a": (0.60e-3, 0.20e-3), "xq3b": (0.40e-3, 0.10e-3),
    "xq4a": (0.55e-3, 0.20e-3), "xq4b": (0.45e-3, 0.10e-3),
    "xq5a": (0.65e-3, 0.05e-3), "xq5b": (0.55e-3, 0.05e-3),
    "xq6a": (0.60e-3, 0.05e-3), "xq6b": (0.60e-3, 0.05e-3),
}

# Gain split: base over EMF, transconductance, quad, load
# The RF current rides on the quad emitter currents, so the lowest pair
# current is 1.4 mA less its amplitude.
INPUT_DB = -6.0
GM_S     = 8e-3
QUAD_DB  = -4.0
LOAD_OHM = 800.0
EMF_V    = math.sqrt(8 * 50 * 1e-7)
BASE_V   = EMF_V * 10 ** (INPUT_DB / 20)
RF_A     = GM_S * BASE_V
IF_A     = RF_A * 10 ** (QUAD_DB / 20)
LOAD_V   = LOAD_OHM * IF_A

EXPECTED = {
    "cg_db":           8.0,
    "lo_leak_dbm":     -50.0,
    "power_mw":        39.6,
    "iq_min_ma":       1.4 - RF_A * 1e3,
    "iq_ma":           2.2,
    "split_input_db":  INPUT_DB,
    "split_gm_ms":     GM_S * 1e3,
    "split_quad_db":   QUAD_DB,
    "split_load_ohm":  LOAD_OHM,
    "split_buffer_db": 20 * math.log10(IF_AMPLITUDE_V / LOAD_V),
}


# ----------------------------------------------------------------------------
# Synthetic conv.dat
# ----------------------------------------------------------------------------

def conv_columns(prefix="@q.xdut.xcore.xquad.", swap_pairs=False, if_hz=100e6):
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.2e-12, 1.0e-12, 30000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < 15e-9 - 0.1e-12], 15e-9)

    lo_hz = 12.2e9 - if_hz
    lo = np.sin(2 * np.pi * lo_hz * time)
    half_if = (IF_AMPLITUDE_V * np.sin(2 * np.pi * if_hz * time + 0.4)
               + LEAK_AMPLITUDE_V * np.cos(2 * np.pi * lo_hz * time)
               + 2e-3 * np.sin(2 * np.pi * 12.2e9 * time)) / 2
    columns = {
        "time":    time,
        "v(if_p)": 1.44 + half_if,
        "v(if_n)": 1.44 - half_if,
        "v(vdd)":  np.full_like(time, 3.3),
        "i(vdd)":  -(12e-3 + 1e-3 * np.sin(2 * np.pi * if_hz * time)),
    }

    # Base and load nodes
    base = BASE_V * np.sin(2 * np.pi * 12.2e9 * time + 0.3) / 2
    load = LOAD_V * np.sin(2 * np.pi * if_hz * time - 0.7) / 2
    columns["v(xdut.base_p)"] = 1.0 + base
    columns["v(xdut.base_n)"] = 1.0 - base
    columns["v(xdut.load_p)"] = 2.3 + load
    columns["v(xdut.load_n)"] = 2.3 - load

    # Quad emitter and collector currents
    # A dip before the window must not reach iq_min_ma. Each device of the
    # em_p pair carries a quarter of the RF current and each device on if_p
    # a quarter of the IF current, with the opposite sign on the other side.
    names = list(QUAD_CURRENTS)
    if swap_pairs:
        names = names[4:] + names[:4]
    rf = RF_A * np.sin(2 * np.pi * 12.2e9 * time + 0.3)
    if_current = IF_A * np.sin(2 * np.pi * if_hz * time - 0.7)
    for device, (mean, swing) in zip(names, QUAD_CURRENTS.values()):
        rf_sign = 1 if device[2] in "34" else -1
        if_sign = 1 if device[2] in "35" else -1
        current = mean + swing * lo + rf_sign * rf / 4
        current[(time > 2e-9) & (time < 3e-9)] = 0.02e-3
        columns[f"{prefix}{device}.qnpn13g2[ie]"] = -current
        columns[f"{prefix}{device}.qnpn13g2[ic]"] = 0.99 * mean + if_sign * if_current / 4
    return columns


def write_conv(folder, columns, order=None):
    """conv.dat with the node columns, conv_devices.dat with the device ones."""
    names = order or list(columns)
    for file_name, chosen in (("conv.dat", [name for name in names if not name.startswith("@")]),
                              ("conv_devices.dat", [name for name in names if name.startswith("@")])):
        chosen = ["time"] + [name for name in chosen if name != "time"]
        table = np.column_stack([columns[name] for name in chosen])
        header = " ".join(f"{name:<16}" for name in chosen)
        np.savetxt(folder / file_name, table, fmt="%.8e", header=header, comments=" ")


PAIRS = {"em_p": ["xquad.xq3a", "xquad.xq3b", "xquad.xq4a", "xquad.xq4b"],
         "em_n": ["xquad.xq5a", "xquad.xq5b", "xquad.xq6a", "xquad.xq6b"]}
SIDES = {"if_p": ["xquad.xq3a", "xquad.xq3b", "xquad.xq5a", "xquad.xq5b"],
         "if_n": ["xquad.xq4a", "xquad.xq4b", "xquad.xq6a", "xquad.xq6b"]}


def run_post(folder, pairs=PAIRS, sides=SIDES, if_hz=100e6):
    try:
        return 0, post_conv.measure(folder, pairs, sides, if_hz), ""
    except MeasurementError as error:
        return 1, {}, str(error)


def check(figures):
    assert set(figures) == set(EXPECTED)
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, rel=1e-3, abs=0.01), name


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("if_hz", [100e6, 1e9])
def test_known_figures(tmp_path, if_hz):
    write_conv(tmp_path, conv_columns(if_hz=if_hz))
    code, figures, error = run_post(tmp_path, if_hz=if_hz)
    assert code == 0, error
    check(figures)


@pytest.mark.parametrize("written, read", [(100e6, 1e9), (1e9, 100e6)])
def test_other_mode_reads_no_gain(tmp_path, written, read):
    write_conv(tmp_path, conv_columns(if_hz=written))
    code, figures, error = run_post(tmp_path, if_hz=read)
    assert code != 0 or figures["cg_db"] < EXPECTED["cg_db"] - 10


def test_column_order_and_prefix_do_not_matter(tmp_path):
    columns = conv_columns(prefix="@q.x1.xcore.xquad.")
    order = list(columns)
    order = ["time"] + order[:0:-1]
    write_conv(tmp_path, columns, order)
    code, figures, error = run_post(tmp_path)
    assert code == 0, error
    check(figures)


def test_lower_pair_on_either_side(tmp_path):
    write_conv(tmp_path, conv_columns(swap_pairs=True))
    code, figures, error = run_post(tmp_path)
    assert code == 0, error
    check(figures)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_split_terms_multiply_to_the_gain(tmp_path):
    write_conv(tmp_path, conv_columns())
    code, figures, error = run_post(tmp_path)
    assert code == 0, error
    product = (20 * math.log10(2) + figures["split_input_db"]
               + 20 * math.log10(figures["split_gm_ms"] * 1e-3)
               + figures["split_quad_db"] + 20 * math.log10(figures["split_load_ohm"])
               + figures["split_buffer_db"])
    assert product == pytest.approx(figures["cg_db"], abs=0.01)


def test_collectors_on_the_wrong_side_are_seen(tmp_path):
    columns = conv_columns()
    prefix = "@q.xdut.xcore.xquad."
    for device in ("xq4a", "xq5a"):
        columns[f"{prefix}{device}.qnpn13g2[ic]"] = -columns[f"{prefix}{device}.qnpn13g2[ic]"] + 2 * 0.99 * QUAD_CURRENTS[device][0]
    write_conv(tmp_path, columns)
    code, figures, error = run_post(tmp_path)
    assert code == 0, error
    assert figures["split_quad_db"] < QUAD_DB - 3


def test_missing_collector_column_fails(tmp_path):
    columns = conv_columns()
    del columns["@q.xdut.xcore.xquad.xq6a.qnpn13g2[ic]"]
    write_conv(tmp_path, columns)
    code, figures, error = run_post(tmp_path)
    assert code != 0 and not figures and "xq6a" in error


def test_missing_column_fails(tmp_path):
    columns = conv_columns()
    del columns["@q.xdut.xcore.xquad.xq5b.qnpn13g2[ie]"]
    write_conv(tmp_path, columns)
    code, figures, error = run_post(tmp_path)
    assert code != 0 and not figures and "xq5b" in error


def test_nan_fails(tmp_path):
    columns = conv_columns()
    columns["i(vdd)"][500] = np.nan
    write_conv(tmp_path, columns)
    code, figures, error = run_post(tmp_path)
    assert code != 0 and not figures and error


def test_missing_file_fails(tmp_path):
    code, figures, error = run_post(tmp_path)
    assert code != 0 and not figures and "conv.dat" in error
