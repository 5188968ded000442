# ============================================================================
# test_trim.py   tests of the gain-versus-code model and trim
# ============================================================================

import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from kakra.errors import MeasurementError
from kakra.trim import (LoadParameters, TrimReadingError, gain_step_db,
                        load_admittance, trim)

PARAMS = LoadParameters()
STEPS  = [gain_step_db(code, PARAMS) for code in range(16)]
ROOT   = Path(__file__).resolve().parents[1]


class Part:
    """Simulated part with a gain law per code, counting the readings."""

    def __init__(self, law):
        self.law = law
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.law(code)


def model_part(mid_gain, slope=1.0):
    return Part(lambda code: mid_gain + slope * STEPS[code])


def local_half_step(gains, code):
    steps = [abs(gains[code] - gains[other]) for other in (code - 1, code + 1) if 0 <= other < 16]
    return max(steps) / 2


# ----------------------------------------------------------------------------
# Gain-versus-code model
# ----------------------------------------------------------------------------

def test_default_steps():
    assert STEPS[8] == 0.0
    assert STEPS[0] == pytest.approx(2.1376, abs=1e-4)
    assert STEPS[15] == pytest.approx(-1.5170, abs=1e-4)
    assert all(high > low for high, low in zip(STEPS, STEPS[1:]))
    assert gain_step_db(3, PARAMS, reference=3) == 0.0
    assert gain_step_db(0, PARAMS, reference=15) == pytest.approx(2.1376 + 1.5170, abs=2e-4)


def series_to_parallel(resistance, capacitance, omega):
    """Conductance and susceptance of a series R-C."""
    denominator = 1 + (omega * resistance * capacitance) ** 2
    conductance = omega ** 2 * capacitance ** 2 * resistance / denominator
    susceptance = omega * capacitance / denominator
    return conductance, susceptance


def magnitude_by_hand(code, params):
    omega = 2 * math.pi * params.frequency
    conductance = 1 / params.r_load + params.g_buffer
    susceptance = omega * (params.c_if + params.c_buffer)
    for bit in range(4):
        units = 2 ** bit
        resistance = params.r_unit / units
        if not code >> bit & 1:
            resistance += params.r_pulldown
        g, b = series_to_parallel(resistance, units * params.c_unit, omega)
        conductance += g
        susceptance += b
    return math.hypot(conductance, susceptance)


@pytest.mark.parametrize("code", [0, 5, 10, 15])
def test_ideal_switch_by_hand(code):
    ideal = replace(PARAMS, r_on=(0.0,) * 4, c_drain=(0.0,) * 4, g_buffer=1e-4)
    expected = 20 * math.log10(magnitude_by_hand(8, ideal) / magnitude_by_hand(code, ideal))
    assert gain_step_db(code, ideal) == pytest.approx(expected, abs=1e-12)
    assert abs(load_admittance(code, ideal)) == pytest.approx(magnitude_by_hand(code, ideal), rel=1e-12)


def test_bad_code():
    for code in (-1, 16, 2.0, True, "3"):
        with pytest.raises(ValueError):
            load_admittance(code, PARAMS)


# ----------------------------------------------------------------------------
# Trim on model parts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mid_gain, code", [(6.0, 0), (7.0, 4), (8.0, 8), (9.3, 14), (9.6, 15)])
def test_exact_model(mid_gain, code):
    part = model_part(mid_gain)
    result = trim(part, PARAMS)
    gains = [mid_gain + step for step in STEPS]
    assert min(range(16), key=lambda c: abs(gains[c] - 8.0)) == code
    assert result.status == "trimmed"
    assert result.code == code
    assert result.gain_db == pytest.approx(gains[code])
    assert abs(result.gain_db - 8.0) <= local_half_step(gains, code)
    assert len(part.calls) == (1 if code == 8 else 2)
    assert result.readings == [(c, pytest.approx(gains[c])) for c in part.calls]


@pytest.mark.parametrize("slope", [0.8, 1.2])
@pytest.mark.parametrize("mid_gain", [6.6, 7.0, 9.2])
def test_slope_mismatch(mid_gain, slope):
    part = model_part(mid_gain, slope)
    result = trim(part, PARAMS)
    gains = [mid_gain + slope * step for step in STEPS]
    assert result.status == "trimmed"
    assert result.code == min(range(16), key=lambda c: abs(gains[c] - 8.0))
    assert abs(result.gain_db - 8.0) <= local_half_step(gains, result.code)
    assert len(part.calls) <= 4


def test_reanchor_needed():
    # 7.0 dB at slope 1.2 misses at code 4 (8.21 dB) and settles on 5
    part = model_part(7.0, 1.2)
    result = trim(part, PARAMS)
    assert part.calls == [8, 4, 5]
    assert result.code == 5


@pytest.mark.parametrize("mid_gain", [4.0, 11.5])
def test_out_of_range(mid_gain):
    part = model_part(mid_gain)
    result = trim(part, PARAMS)
    assert result.status == "out_of_range"
    assert result.code is None
    assert result.gain_db == mid_gain
    assert part.calls == [8]


@pytest.mark.parametrize("margin_db, status", [(0.01, "trimmed"), (-0.01, "out_of_range")])
def test_range_edges(margin_db, status):
    # half an end step beyond code 0 (2.282 dB) and code 15 (-1.616 dB)
    top = STEPS[0] + (STEPS[0] - STEPS[1]) / 2
    bottom = STEPS[15] - (STEPS[14] - STEPS[15]) / 2
    assert top == pytest.approx(2.2824, abs=1e-4)
    assert bottom == pytest.approx(-1.6162, abs=1e-4)

    low = trim(model_part(8.0 - top + margin_db), PARAMS)
    high = trim(model_part(8.0 - bottom - margin_db), PARAMS)
    assert (low.status, high.status) == (status, status)
    if status == "trimmed":
        assert (low.code, high.code) == (0, 15)


@pytest.mark.parametrize("margin_db, status", [(1e-5, "trimmed"), (-1e-5, "out_of_range")])
def test_mid_reading_edges(margin_db, status):
    # mid-code readings of 5.71761 and 9.61624 dB reach the ends
    low = trim(model_part(5.71761 + margin_db), PARAMS)
    high = trim(model_part(9.61624 - margin_db), PARAMS)
    assert (low.status, high.status) == (status, status)
    if status == "trimmed":
        assert (low.code, high.code) == (0, 15)
        assert abs(low.gain_db - 8.0) <= (STEPS[0] - STEPS[1]) / 2
        assert abs(high.gain_db - 8.0) <= (STEPS[14] - STEPS[15]) / 2


def test_out_of_range_after_reanchor():
    # code 14 reads 8.51 dB and code 15 would still be above 8.2 dB
    part = model_part(9.3, 0.6)
    result = trim(part, PARAMS)
    assert part.calls == [8, 14]
    assert result.status == "out_of_range"
    assert result.code is None
    assert result.gain_db == pytest.approx(9.3 + 0.6 * STEPS[14])


@pytest.mark.parametrize("gain_4, gain_6, best", [(8.5, 7.4, 4), (8.6, 7.55, 6)])
def test_best_code_either_order(gain_4, gain_6, best):
    # 4 overshoots, 6 undershoots and the prediction points back at 4
    table = {8: 7.0, 4: gain_4, 6: gain_6}
    part = Part(table.__getitem__)
    result = trim(part, PARAMS)
    assert part.calls == [8, 4, 6]
    assert result.status == "trimmed"
    assert result.code == best
    assert result.gain_db == table[best]


@pytest.mark.parametrize("extra_codes", [0, 1, 2, 3])
def test_reading_budget(extra_codes):
    rng = np.random.default_rng(7)
    for _ in range(200):
        mid_gain = rng.uniform(4.0, 12.0)
        slope = rng.uniform(0.3, 2.0)
        ripple = rng.normal(0.0, 0.3, 16)
        part = model_part(mid_gain, slope)
        part.law = lambda code, law=part.law: law(code) + ripple[code]
        result = trim(part, PARAMS, extra_codes=extra_codes)
        assert len(part.calls) <= 2 + extra_codes
        assert len(set(part.calls)) == len(part.calls)
        if result.status == "trimmed":
            assert (result.code, result.gain_db) in result.readings


def test_budget_used_up():
    # slope 0.6 from 7.0 dB needs codes 4, 3 and 2
    part = model_part(7.0, 0.6)
    assert trim(part, PARAMS, extra_codes=2).code == 2
    assert part.calls == [8, 4, 3, 2]

    part = model_part(7.0, 0.6)
    result = trim(part, PARAMS, extra_codes=0)
    assert part.calls == [8, 4]
    assert result.status == "trimmed"
    assert result.code == 4


# ----------------------------------------------------------------------------
# Reading checks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, "abc", "8.0", None, True,
                                 99.0, 40.5, -20.5, [8.0]])
@pytest.mark.parametrize("position", [0, 1])
def test_garbled_reading(bad, position):
    readings = [7.0, 8.1]
    readings[position] = bad
    part = Part(lambda code: readings[len(part.calls) - 1])
    with pytest.raises(TrimReadingError) as caught:
        trim(part, PARAMS)
    assert isinstance(caught.value, MeasurementError)
    assert len(part.calls) == position + 1


def test_numpy_reading():
    part = Part(lambda code: np.float64(8.0))
    result = trim(part, PARAMS)
    assert (result.status, result.code, result.gain_db) == ("trimmed", 8, 8.0)


# ----------------------------------------------------------------------------
# Imports
# ----------------------------------------------------------------------------

def test_trim_does_not_import_lot():
    # a fresh interpreter, because this session has imported kakra.lot already
    script = "import sys, kakra.trim; print(*sorted(name for name in sys.modules if 'kakra' in name))"
    finished = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True)
    assert finished.returncode == 0, finished.stderr
    modules = finished.stdout.split()
    assert "kakra.trim" in modules
    assert "kakra.lot" not in modules

    # run as a module too, where the lot command used to be imported
    command = [sys.executable, "-X", "importtime", "-m", "kakra.trim"]
    finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    imported = [line.split("|")[-1].strip() for line in finished.stderr.splitlines()
                if line.startswith("import time:")]
    assert "kakra.errors" in imported
    assert "kakra.lot" not in imported
