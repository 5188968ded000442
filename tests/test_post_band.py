# ============================================================================
# test_post_band.py    band bench post command and flatness
# ============================================================================

import math

import numpy as np
import pytest

from kakra.errors import MeasurementError
from kakra.post_band import flatness_db


GAINS_DB = {11700: 7.1, 11900: 8.3, 12200: 8.0, 12500: 7.6, 12700: 6.9}


# ----------------------------------------------------------------------------
# Synthetic band files
# ----------------------------------------------------------------------------

def write_band(folder, rf_mhz, gain_db, if_mhz=100):
    rng = np.random.default_rng(rf_mhz)
    steps = rng.uniform(0.2e-12, 1.0e-12, 30000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < 15e-9 - 0.1e-12], 15e-9)

    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** ((gain_db - 40) / 10))
    lo_hz = (rf_mhz - if_mhz) * 1e6
    half_if = (amplitude * np.sin(2 * np.pi * if_mhz * 1e6 * time - 1.1)
               + 1e-3 * np.sin(2 * np.pi * lo_hz * time)) / 2
    table = np.column_stack((time, 1.44 + half_if, 1.44 - half_if))
    np.savetxt(folder / f"band_{rf_mhz}.dat", table, fmt="%.8e",
               header="time v(if_p) v(if_n)", comments=" ")


# ----------------------------------------------------------------------------
# Post command
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("if_mhz", [100, 1000])
def test_band_figures(tmp_path, post_figures, if_mhz):
    for rf_mhz, gain_db in GAINS_DB.items():
        write_band(tmp_path, rf_mhz, gain_db, if_mhz)
    (tmp_path / "run.log").write_text(f"bench_if_mhz = {if_mhz}\n")
    code, figures, error = post_figures("kakra.post_band", tmp_path)
    assert code == 0, error

    assert len(figures) == 6
    for rf_mhz, gain_db in GAINS_DB.items():
        assert figures[f"cg_{rf_mhz}_db"] == pytest.approx(gain_db, abs=0.01)
    assert figures["flatness_db"] == pytest.approx(1.4, abs=0.01)


def test_missing_band_file_fails(tmp_path, post_figures):
    for rf_mhz, gain_db in GAINS_DB.items():
        if rf_mhz != 12500:
            write_band(tmp_path, rf_mhz, gain_db)
    (tmp_path / "run.log").write_text("bench_if_mhz = 100\n")
    code, figures, error = post_figures("kakra.post_band", tmp_path)
    assert code != 0 and not figures and "band_12500.dat" in error


@pytest.mark.parametrize("log", ["", "bench_if_mhz = 300\n"])
def test_band_needs_a_built_mode(tmp_path, post_figures, log):
    for rf_mhz, gain_db in GAINS_DB.items():
        write_band(tmp_path, rf_mhz, gain_db)
    (tmp_path / "run.log").write_text(log)
    code, figures, error = post_figures("kakra.post_band", tmp_path)
    assert code != 0 and not figures and "bench_if_mhz" in error


# ----------------------------------------------------------------------------
# Flatness
# ----------------------------------------------------------------------------

def test_flatness_with_extremes_at_either_end():
    rising = [6.9, 7.4, 7.8, 8.1, 8.6]
    assert flatness_db(rising) == pytest.approx(1.7)
    assert flatness_db(rising[::-1]) == pytest.approx(1.7)
    assert flatness_db({"cg_11700_db": -0.5, "cg_12700_db": 1.0}) == pytest.approx(1.5)
    assert flatness_db({"cg_11700_db": 1.0, "cg_12700_db": -0.5}) == pytest.approx(1.5)


@pytest.mark.parametrize("gains", [[], [7.5], {"cg_12200_db": 7.5}, [7.5, math.nan],
                                   [math.inf, 7.5]])
def test_flatness_rejects_bad_gains(gains):
    with pytest.raises(MeasurementError):
        flatness_db(gains)
