# ============================================================================
# test_post_conv.py    conversion bench post command
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

IF_AMPLITUDE_V = math.sqrt(2 * 50 * 1e-3 * 10 ** (-32 / 10))
LEAK_AMPLITUDE_V = math.sqrt(2 * 50 * 1e-3 * 10 ** (-50 / 10))

# Mean and 12.1 GHz swing of each emitter current, in A
QUAD_CURRENTS = {
    "xq3a": (0.60e-3, 0.20e-3), "xq3b": (0.40e-3, 0.10e-3),
    "xq4a": (0.55e-3, 0.20e-3), "xq4b": (0.45e-3, 0.10e-3),
    "xq5a": (0.65e-3, 0.05e-3), "xq5b": (0.55e-3, 0.05e-3),
    "xq6a": (0.60e-3, 0.05e-3), "xq6b": (0.60e-3, 0.05e-3),
}

EXPECTED = {
    "cg_db":       8.0,
    "lo_leak_dbm": -50.0,
    "power_mw":    39.6,
    "iq_min_ma":   1.4,
    "iq_ma":       2.2,
}


# ----------------------------------------------------------------------------
# Synthetic conv.dat
# ----------------------------------------------------------------------------

def conv_columns(prefix="@q.xdut.xcore.xquad.", swap_pairs=False):
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.2e-12, 1.0e-12, 30000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < 15e-9 - 0.1e-12], 15e-9)

    lo = np.sin(2 * np.pi * 12.1e9 * time)
    half_if = (IF_AMPLITUDE_V * np.sin(2 * np.pi * 100e6 * time + 0.4)
               + LEAK_AMPLITUDE_V * np.cos(2 * np.pi * 12.1e9 * time)
               + 2e-3 * np.sin(2 * np.pi * 12.2e9 * time)) / 2
    columns = {
        "time":    time,
        "v(if_p)": 1.44 + half_if,
        "v(if_n)": 1.44 - half_if,
        "v(vdd)":  np.full_like(time, 3.3),
        "i(vdd)":  -(12e-3 + 1e-3 * np.sin(2 * np.pi * 100e6 * time)),
    }

    # Quad emitter currents
    # A dip before the window must not reach iq_min_ma.
    names = list(QUAD_CURRENTS)
    if swap_pairs:
        names = names[4:] + names[:4]
    for device, (mean, swing) in zip(names, QUAD_CURRENTS.values()):
        current = mean + swing * lo
        current[(time > 2e-9) & (time < 3e-9)] = 0.02e-3
        columns[f"{prefix}{device}.qnpn13g2[ie]"] = -current
    return columns


def write_conv(folder, columns, order=None):
    names = order or list(columns)
    table = np.column_stack([columns[name] for name in names])
    header = " ".join(f"{name:<16}" for name in names)
    np.savetxt(folder / "conv.dat", table, fmt="%.8e", header=header, comments=" ")


def run_post(folder):
    result = subprocess.run(
        [sys.executable, "-m", "kakra.post_conv"], cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def check(figures):
    assert set(figures) == set(EXPECTED)
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, rel=1e-3, abs=0.01), name


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_known_figures(tmp_path):
    write_conv(tmp_path, conv_columns())
    code, figures, error = run_post(tmp_path)
    assert code == 0, error
    check(figures)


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
