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
from kakra.trim import (LoadParameters, TrimReadingError, filter_transfer, gain_step_db,
                        load_admittance, trim)

PARAMS = LoadParameters()
STEPS  = [gain_step_db(code, PARAMS) for code in range(16)]
MODES  = {mhz: LoadParameters(if_mhz=mhz) for mhz in (100, 1000)}
ROOT   = Path(__file__).resolve().parents[1]

# steps from mid code at 27 C and typical sheets, codes 0, 4, 7, 9, 15
KNOWN_STEPS = {
    100:  (1.5040, 0.7209, 0.1810, -0.1678, -1.1258),
    1000: (1.6797, 0.8063, 0.2232, -0.1727, -1.2254),
}
KNOWN_CODES = (0, 4, 7, 9, 15)


class Part:
    """Simulated part with a gain law per code, counting the readings."""

    def __init__(self, law):
        self.law = law
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.law(code)


def model_part(mid_gain, slope=1.0, params=PARAMS):
    steps = [gain_step_db(code, params) for code in range(16)]
    return Part(lambda code: mid_gain + slope * steps[code])


def local_half_step(gains, code):
    steps = [abs(gains[code] - gains[other]) for other in (code - 1, code + 1) if 0 <= other < 16]
    return max(steps) / 2


# ----------------------------------------------------------------------------
# Load network by nodal analysis
# ----------------------------------------------------------------------------

def drift(first, second, celsius):
    return 1 + first * (celsius - 27) + second * (celsius - 27) ** 2


def nodal_impedance(code, params):
    """Impedance of one side of the load, from the admittance matrix of its
    every node: load, buffer input, mode branch, unit inner nodes and drains."""
    omega = 2 * math.pi * (1e9 if params.if_mhz == 1000 else 1e8)
    rppd = params.rppd_sheet / 260.0
    rsil = params.rsil_sheet / 7.0
    rppd_t = rppd * drift(*params.unit_tc, params.temperature)
    r_load = (params.r_load * ((1 - params.load_rsil) * rppd + params.load_rsil * rsil)
              * drift(*params.load_tc, params.temperature))
    r_pulldown = params.r_pulldown * params.rhigh_sheet / 1360.0
    cmim = params.cmim_scale

    names = ["load", "base", "mode_mid", "mode_drain"]
    names += [f"{kind}{bit}" for bit in range(4) for kind in ("inner", "drain")]
    index = {name: number for number, name in enumerate(names)}
    matrix = np.zeros((len(names), len(names)), dtype=complex)

    def element(first, second, admittance):
        for node in (first, second):
            if node is not None:
                matrix[index[node], index[node]] += admittance
        if first is not None and second is not None:
            matrix[index[first], index[second]] -= admittance
            matrix[index[second], index[first]] -= admittance

    def capacitor(first, second, farad):
        element(first, second, 1j * omega * farad)

    element("load", None, 1 / r_load)
    capacitor("load", None, params.c_node)
    element("load", "base", 1 / (params.r_filter * rppd_t))
    element("base", None, params.g_buffer)
    capacitor("base", None, params.c_buffer)
    for bit in range(4):
        units = 2 ** bit
        capacitor("load", f"inner{bit}", units * params.c_unit * cmim)
        element(f"inner{bit}", None, 1 / r_pulldown)
        capacitor(f"inner{bit}", None, units * params.c_mid)
        element(f"inner{bit}", f"drain{bit}", units / (params.r_unit * rppd_t))
        capacitor(f"inner{bit}", f"drain{bit}", units * params.c_phase * cmim)
        if code >> bit & 1:
            element(f"drain{bit}", None, 1 / params.r_on[bit])
        else:
            capacitor(f"drain{bit}", None, params.c_drain[bit])
    capacitor("load", "mode_drain", params.c_if * cmim)
    capacitor("load", "mode_mid", params.c_mode * cmim)
    capacitor("mode_mid", None, params.c_mode_mid)
    element("mode_mid", "mode_drain", 1 / (params.r_mode * rppd_t))
    if params.if_mhz == 100:
        element("mode_drain", None, 1 / params.r_on_mode)
    else:
        element("mode_drain", None, 1 / r_pulldown)
        capacitor("mode_drain", None, params.c_drain_mode)

    current = np.zeros(len(names), dtype=complex)
    current[index["load"]] = 1.0
    return np.linalg.solve(matrix, current)[index["load"]]


# ----------------------------------------------------------------------------
# Gain-versus-code model
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mhz", [100, 1000])
def test_known_steps(mhz):
    params = MODES[mhz]
    steps = [gain_step_db(code, params) for code in range(16)]
    assert steps[8] == 0.0
    assert [steps[code] for code in KNOWN_CODES] == pytest.approx(KNOWN_STEPS[mhz], abs=1e-4)
    assert all(high > low for high, low in zip(steps, steps[1:]))
    assert gain_step_db(3, params, reference=3) == 0.0
    assert gain_step_db(0, params, reference=15) == pytest.approx(
        KNOWN_STEPS[mhz][0] - KNOWN_STEPS[mhz][-1], abs=2e-4)


def test_modes_differ():
    # the 1 GHz range is wider, by 0.18 dB at code 0, and its mid code sits above the 100 MHz one
    assert KNOWN_STEPS[1000][0] > KNOWN_STEPS[100][0] + 0.1
    assert abs(load_admittance(8, MODES[1000])) < abs(load_admittance(8, MODES[100]))


@pytest.mark.parametrize("mhz", [100, 1000])
@pytest.mark.parametrize("temperature", [-40.0, 27.0, 85.0])
@pytest.mark.parametrize("code", [0, 5, 8, 10, 15])
def test_network_by_nodal_analysis(mhz, temperature, code):
    params = LoadParameters(temperature=temperature, if_mhz=mhz)
    assert 1 / load_admittance(code, params) == pytest.approx(nodal_impedance(code, params),
                                                              rel=1e-9)


SLOW = {"rppd_sheet": 286.0, "rsil_sheet": 7.98, "rhigh_sheet": 1700.0, "cmim_scale": 1.1}
FAST = {"rppd_sheet": 234.0, "rsil_sheet": 6.02, "rhigh_sheet": 1020.0, "cmim_scale": 0.9}


@pytest.mark.parametrize("mhz", [100, 1000])
@pytest.mark.parametrize("process", [SLOW, FAST])
def test_process_by_nodal_analysis(mhz, process):
    params = LoadParameters(temperature=27.0, if_mhz=mhz, **process)
    for code in (0, 7, 15):
        assert 1 / load_admittance(code, params) == pytest.approx(
            nodal_impedance(code, params), rel=1e-9)


@pytest.mark.parametrize("name, value", [("rppd_sheet", 286.0), ("rsil_sheet", 7.7),
                                         ("rhigh_sheet", 1700.0), ("cmim_scale", 1.1)])
def test_each_process_term_counts(name, value):
    for params in MODES.values():
        other = replace(params, **{name: value})
        assert abs(gain_step_db(0, other) - gain_step_db(0, params)) > 1e-4


def test_process_moves_the_load():
    # 10 % more resistance raises the mid-code load, more at 100 MHz than at 1 GHz
    for mhz, low, high in ((100, 1.06, 1.11), (1000, 1.03, 1.08)):
        params = MODES[mhz]
        raised = replace(params, rppd_sheet=286.0, rsil_sheet=7.7)
        ratio = abs(load_admittance(8, params)) / abs(load_admittance(8, raised))
        assert low < ratio < high


def test_filter_transfer():
    for params in MODES.values():
        omega = 2 * math.pi * params.frequency
        expected = 1 / (1 + params.r_filter * (params.g_buffer + 1j * omega * params.c_buffer))
        assert filter_transfer(params) == pytest.approx(expected, rel=1e-12)
    assert abs(filter_transfer(MODES[1000])) < abs(filter_transfer(MODES[100])) < 1
    slow = LoadParameters(**SLOW)
    assert abs(filter_transfer(slow)) < abs(filter_transfer(PARAMS))


@pytest.mark.parametrize("mhz, frequency, mode_on", [(100, 1e8, True), (1000, 1e9, False),
                                                     (100.0, 1e8, True), (np.float64(1000), 1e9, False)])
def test_mode_sets_frequency_and_switch(mhz, frequency, mode_on):
    params = LoadParameters(if_mhz=mhz)
    assert (params.frequency, params.mode_on, params.if_mhz) == (frequency, mode_on, float(mhz))
    assert LoadParameters().if_mhz == 100.0


@pytest.mark.parametrize("mhz", [0, 10, 500, 999.9, 1e4, -100, math.nan, math.inf, "100", None,
                                 True])
def test_unbuilt_mode_refused(mhz):
    with pytest.raises(ValueError):
        LoadParameters(if_mhz=mhz)
    with pytest.raises(ValueError):
        replace(PARAMS, if_mhz=mhz)


def test_bad_code():
    for code in (-1, 16, 2.0, True, "3"):
        with pytest.raises(ValueError):
            load_admittance(code, PARAMS)


# ----------------------------------------------------------------------------
# Trim on model parts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mhz, mid_gain, code", [
    (100, 6.4, 0), (100, 7.0, 3), (100, 8.0, 8), (100, 9.0, 14), (100, 9.2, 15),
    (1000, 6.4, 0), (1000, 7.0, 3), (1000, 8.0, 8), (1000, 8.6, 11), (1000, 9.3, 15),
])
def test_exact_model(mhz, mid_gain, code):
    params = MODES[mhz]
    part = model_part(mid_gain, params=params)
    result = trim(part, params)
    gains = [mid_gain + gain_step_db(c, params) for c in range(16)]
    assert min(range(16), key=lambda c: abs(gains[c] - 8.0)) == code
    assert result.status == "trimmed"
    assert result.code == code
    assert result.gain_db == pytest.approx(gains[code])
    assert abs(result.gain_db - 8.0) <= local_half_step(gains, code)
    assert len(part.calls) == (1 if code == 8 else 2)
    assert result.readings == [(c, pytest.approx(gains[c])) for c in part.calls]


@pytest.mark.parametrize("mhz, mid_gain, code", [(100, 6.95, 2), (1000, 6.95, 3)])
def test_other_mode_picks_another_code(mhz, mid_gain, code):
    # readings of one mode trimmed with the other mode's steps miss the code
    other = MODES[1100 - mhz]
    part = model_part(mid_gain, params=MODES[mhz])
    result = trim(part, other, extra_codes=0)
    assert part.calls[1] != code
    assert result.code != code


@pytest.mark.parametrize("mhz", [100, 1000])
@pytest.mark.parametrize("slope", [0.8, 1.2])
@pytest.mark.parametrize("mid_gain", [7.0, 7.4, 8.55])
def test_slope_mismatch(mhz, mid_gain, slope):
    params = MODES[mhz]
    part = model_part(mid_gain, slope, params)
    result = trim(part, params)
    gains = [mid_gain + slope * gain_step_db(code, params) for code in range(16)]
    assert result.status == "trimmed"
    assert result.code == min(range(16), key=lambda c: abs(gains[c] - 8.0))
    assert abs(result.gain_db - 8.0) <= local_half_step(gains, result.code)
    assert len(part.calls) <= 4


@pytest.mark.parametrize("mhz, mid_gain, calls", [(100, 7.05, [8, 3, 4]), (1000, 7.0, [8, 3, 4])])
def test_reanchor_needed(mhz, mid_gain, calls):
    # slope 1.2 misses its first code and settles one code up
    part = model_part(mid_gain, 1.2, MODES[mhz])
    result = trim(part, MODES[mhz])
    assert part.calls == calls
    assert result.code == calls[-1]


@pytest.mark.parametrize("mhz, mid_gains", [(100, (4.0, 11.5)), (1000, (6.2, 9.4))])
def test_out_of_range(mhz, mid_gains):
    for mid_gain in mid_gains:
        part = model_part(mid_gain, params=MODES[mhz])
        result = trim(part, MODES[mhz])
        assert result.status == "out_of_range"
        assert result.code is None
        assert result.gain_db == mid_gain
        assert part.calls == [8]


@pytest.mark.parametrize("mhz, top, bottom", [(100, 1.6035, -1.2009), (1000, 1.7832, -1.3021)])
@pytest.mark.parametrize("margin_db, status", [(0.01, "trimmed"), (-0.01, "out_of_range")])
def test_range_edges(mhz, top, bottom, margin_db, status):
    # half an end step beyond code 0 and code 15
    params = MODES[mhz]
    steps = [gain_step_db(code, params) for code in range(16)]
    assert steps[0] + (steps[0] - steps[1]) / 2 == pytest.approx(top, abs=1e-4)
    assert steps[15] - (steps[14] - steps[15]) / 2 == pytest.approx(bottom, abs=1e-4)

    low = trim(model_part(8.0 - top + margin_db, params=params), params)
    high = trim(model_part(8.0 - bottom - margin_db, params=params), params)
    assert (low.status, high.status) == (status, status)
    if status == "trimmed":
        assert (low.code, high.code) == (0, 15)


@pytest.mark.parametrize("mhz, low_edge, high_edge", [(100, 6.39647, 9.20092),
                                                      (1000, 6.21681, 9.30214)])
@pytest.mark.parametrize("margin_db, status", [(1e-5, "trimmed"), (-1e-5, "out_of_range")])
def test_mid_reading_edges(mhz, low_edge, high_edge, margin_db, status):
    params = MODES[mhz]
    steps = [gain_step_db(code, params) for code in range(16)]
    low = trim(model_part(low_edge + margin_db, params=params), params)
    high = trim(model_part(high_edge - margin_db, params=params), params)
    assert (low.status, high.status) == (status, status)
    if status == "trimmed":
        assert (low.code, high.code) == (0, 15)
        assert abs(low.gain_db - 8.0) <= (steps[0] - steps[1]) / 2
        assert abs(high.gain_db - 8.0) <= (steps[14] - steps[15]) / 2


def test_out_of_range_after_reanchor():
    # code 14 reads 8.46 dB and code 15 would still be above 8.2 dB
    part = model_part(9.05, 0.6)
    result = trim(part, PARAMS)
    assert part.calls == [8, 14]
    assert result.status == "out_of_range"
    assert result.code is None
    assert result.gain_db == pytest.approx(9.05 + 0.6 * STEPS[14])


def test_best_code_either_order():
    # 3 overshoots, 6 undershoots and the prediction points back at 3
    table = {8: 7.0, 3: 8.5, 6: 7.4}
    part = Part(table.__getitem__)
    result = trim(part, PARAMS)
    assert part.calls == [8, 3, 6]
    assert result.status == "trimmed"
    assert result.code == 3
    assert result.gain_db == table[3]


@pytest.mark.parametrize("mhz", [100, 1000])
@pytest.mark.parametrize("extra_codes", [0, 1, 2, 3])
def test_reading_budget(mhz, extra_codes):
    rng = np.random.default_rng(7)
    for _ in range(200):
        mid_gain = rng.uniform(4.0, 12.0)
        slope = rng.uniform(0.3, 2.0)
        ripple = rng.normal(0.0, 0.3, 16)
        part = model_part(mid_gain, slope, MODES[mhz])
        part.law = lambda code, law=part.law: law(code) + ripple[code]
        result = trim(part, MODES[mhz], extra_codes=extra_codes)
        assert len(part.calls) <= 2 + extra_codes
        assert len(set(part.calls)) == len(part.calls)
        if result.status == "trimmed":
            assert (result.code, result.gain_db) in result.readings


def test_budget_used_up():
    # slope 0.6 from 7.3 dB needs codes 4, 3 and 2
    part = model_part(7.3, 0.6)
    assert trim(part, PARAMS, extra_codes=2).code == 2
    assert part.calls == [8, 4, 3, 2]

    part = model_part(7.3, 0.6)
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
