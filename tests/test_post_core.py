# ============================================================================
# test_post_core.py    core bench post command
# ============================================================================

import math

import numpy as np
import pytest


GAIN_DB = 7.6


# ----------------------------------------------------------------------------
# Synthetic core.dat
# ----------------------------------------------------------------------------

def if_amplitude_v(gain_db):
    """Differential IF peak for a -40 dBm RF input into 50 ohm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** ((gain_db - 40) / 10))


def write_core(folder, amplitude_v):
    rng = np.random.default_rng(11)
    steps = rng.uniform(0.2e-12, 1.0e-12, 30000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < 15e-9 - 0.1e-12], 15e-9)

    # LO feedthrough and a start-up step before the window must not count.
    half_if = (amplitude_v * np.sin(2 * np.pi * 100e6 * time + 0.7)
               + 2e-3 * np.sin(2 * np.pi * 12.1e9 * time)
               + 0.05 * (time < 2e-9)) / 2
    table = np.column_stack((time, 1.45 + half_if, 1.45 - half_if))
    np.savetxt(folder / "core.dat", table, fmt="%.8e",
               header="time v(if_p) v(if_n)", comments=" ")


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

def test_known_gain(tmp_path, post_figures):
    write_core(tmp_path, if_amplitude_v(GAIN_DB))
    code, figures, error = post_figures("kakra.post_core", tmp_path)
    assert code == 0, error
    assert set(figures) == {"cg_db"}
    assert figures["cg_db"] == pytest.approx(GAIN_DB, abs=0.01)


def test_half_amplitude_reads_6_db_lower(tmp_path, post_figures):
    write_core(tmp_path, if_amplitude_v(GAIN_DB) / 2)
    code, figures, error = post_figures("kakra.post_core", tmp_path)
    assert code == 0, error
    assert figures["cg_db"] == pytest.approx(GAIN_DB - 20 * math.log10(2), abs=0.01)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path, post_figures):
    code, figures, error = post_figures("kakra.post_core", tmp_path)
    assert code != 0 and not figures and "core.dat" in error


def test_garbled_file_fails(tmp_path, post_figures):
    write_core(tmp_path, if_amplitude_v(GAIN_DB))
    lines = (tmp_path / "core.dat").read_text().splitlines()
    lines[700] = lines[700].replace("e", "x", 1)
    (tmp_path / "core.dat").write_text("\n".join(lines) + "\n")
    code, figures, error = post_figures("kakra.post_core", tmp_path)
    assert code != 0 and not figures and "core.dat" in error


def test_missing_column_fails(tmp_path, post_figures):
    write_core(tmp_path, if_amplitude_v(GAIN_DB))
    lines = (tmp_path / "core.dat").read_text().splitlines()
    lines = [" ".join(line.split()[:2]) for line in lines]
    (tmp_path / "core.dat").write_text("\n".join(lines) + "\n")
    code, figures, error = post_figures("kakra.post_core", tmp_path)
    assert code != 0 and not figures and "v(if_n)" in error
