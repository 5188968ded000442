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

# steps from mid code at 27 C, 3.3 V and typical sheets, codes 0, 4, 7, 9, 15
KNOWN_STEPS = {
    100:  (1.7436, 0.8303, 0.2024, -0.1948, -1.2878),
    1000: (1.6180, 0.7907, 0.2502, -0.1481, -1.2231),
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


def switch_factor(params):
    """On-resistance over its value at 27 C and 3.3 V, from the fitted law."""
    tc1, tc2, vc1, vc2, tvc = params.ron_drift
    warm, supply = params.temperature - 27, params.vdd - 3.3
    return math.exp(tc1 * warm + tc2 * warm**2 + vc1 * supply + vc2 * supply**2
                    + tvc * warm * supply)


def nodal_impedance(code, params):
    """Impedance of one side of the load, from the admittance matrix of both
    sides of the kakra_load netlist driven by opposite currents: load nodes,
    buffer inputs, C_IF inner nodes, mode and trim midpoints."""
    omega = 2 * math.pi * (1e9 if params.if_mhz == 1000 else 1e8)
    rppd = params.rppd_sheet / 260.0
    rsil = params.rsil_sheet / 7.0
    rppd_t = rppd * drift(*params.unit_tc, params.temperature)
    r_load = (params.r_load * ((1 - params.load_rsil) * rppd + params.load_rsil * rsil)
              * drift(*params.load_tc, params.temperature))
    r_pulldown = params.r_pulldown * params.rhigh_sheet / 1360.0
    cmim = params.cmim_scale
    factor = switch_factor(params)
    mode_on = params.if_mhz == 100

    names = [f"{node}_{side}" for side in "pn"
             for node in ["if", "base", "cif", "midm"] + [f"mid{bit}" for bit in range(4)]]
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

    # each side to ground, vdd being AC ground
    for side in "pn":
        node = f"if_{side}"
        element(node, None, 1 / r_load)
        capacitor(node, None, params.c_node)
        element(node, f"base_{side}", 1 / (params.r_filter * rppd_t))
        element(f"base_{side}", None, params.g_buffer)
        capacitor(f"base_{side}", None, params.c_buffer)
        capacitor(node, f"cif_{side}", params.c_if * cmim)
        element(f"cif_{side}", None, 1 / r_pulldown)
        capacitor(f"cif_{side}", None, params.c_cif_off)
        element(node, f"midm_{side}", 1 / (params.r_mode * rppd_t))
        capacitor(f"midm_{side}", None, params.c_off_mode)
        for bit in range(4):
            element(node, f"mid{bit}_{side}", 1 / (params.r_bit[bit] * rppd_t))
            capacitor(f"mid{bit}_{side}", None, params.c_off[bit])

    # switches, each from side p to side n
    if mode_on:
        element("cif_p", "cif_n", 1 / params.r_on_cif)
        element("midm_p", "midm_n", 1 / (params.r_on_mode * factor))
    for bit in range(4):
        if code >> bit & 1:
            element(f"mid{bit}_p", f"mid{bit}_n", 1 / (params.r_on[bit] * factor))

    current = np.zeros(len(names), dtype=complex)
    current[index["if_p"]] = 1.0
    current[index["if_n"]] = -1.0
    voltage = np.linalg.solve(matrix, current)
    assert voltage[index["if_n"]] == pytest.approx(-voltage[index["if_p"]], rel=1e-12)
    return voltage[index["if_p"]]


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
    # the off midpoints narrow the 1 GHz range, by 0.13 dB at code 0, and its mid code sits
    # above the 100 MHz one
    assert KNOWN_STEPS[100][0] > KNOWN_STEPS[1000][0] + 0.1
    assert abs(load_admittance(8, MODES[1000])) < abs(load_admittance(8, MODES[100]))


@pytest.mark.parametrize("mhz", [100, 1000])
@pytest.mark.parametrize("temperature, vdd", [(-40.0, 3.6), (27.0, 3.3), (85.0, 3.0),
                                              (85.0, 3.6), (-40.0, 2.7)])
@pytest.mark.parametrize("code", [0, 5, 8, 10, 15])
def test_network_by_nodal_analysis(mhz, temperature, vdd, code):
    params = LoadParameters(temperature=temperature, if_mhz=mhz, vdd=vdd)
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


@pytest.mark.parametrize("name, value, modes", [("rppd_sheet", 286.0, (100, 1000)),
                                                ("rsil_sheet", 7.7, (100, 1000)),
                                                ("rhigh_sheet", 1700.0, (1000,)),
                                                ("cmim_scale", 1.1, (100, 1000))])
def test_each_process_term_counts(name, value, modes):
    for mhz in modes:
        params = MODES[mhz]
        other = replace(params, **{name: value})
        assert abs(gain_step_db(0, other) - gain_step_db(0, params)) > 1e-4


def test_pulldown_shorted_in_the_100mhz_mode():
    # the on C_IF switch, 80 ohm a side, sits across the 130 kohm pull-downs
    params = MODES[100]
    other = replace(params, rhigh_sheet=1700.0)
    assert abs(gain_step_db(0, other) - gain_step_db(0, params)) < 1e-5
    assert abs(gain_step_db(0, replace(MODES[1000], rhigh_sheet=1700.0))
               - gain_step_db(0, MODES[1000])) > 5e-4


def test_process_moves_the_load():
    # 10 % more resistance raises the mid-code load, more at 100 MHz than at 1 GHz
    for mhz, expected in ((100, 1.0939), (1000, 1.0829)):
        params = MODES[mhz]
        raised = replace(params, rppd_sheet=286.0, rsil_sheet=7.7)
        ratio = abs(load_admittance(8, params)) / abs(load_admittance(8, raised))
        assert ratio == pytest.approx(expected, abs=1e-4)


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


@pytest.mark.parametrize("vdd", [2.5, 3.3, 4.0, np.float64(3.0), 3])
def test_supply_in_range(vdd):
    assert LoadParameters(vdd=vdd).vdd == vdd


@pytest.mark.parametrize("vdd", [2.49, 4.01, 0.0, -3.3, math.nan, math.inf, "3.3", None, True])
def test_supply_out_of_range_refused(vdd):
    with pytest.raises(ValueError):
        LoadParameters(vdd=vdd)
    with pytest.raises(ValueError):
        replace(PARAMS, vdd=vdd)


# ----------------------------------------------------------------------------
# Switch on-resistance against temperature and supply
# ----------------------------------------------------------------------------

STILL = {"load_tc": (0.0, 0.0), "unit_tc": (0.0, 0.0)}


def scaled_switches(params, factor):
    """The load at 27 C and 3.3 V with every PMOS switch scaled by factor."""
    return replace(params, temperature=27.0, vdd=3.3,
                   r_on=tuple(factor * value for value in params.r_on),
                   r_on_mode=factor * params.r_on_mode)


def same_load(first, second):
    return all(load_admittance(code, first) == pytest.approx(load_admittance(code, second),
                                                             rel=1e-12, abs=0)
               for code in (0, 1, 8, 15))


@pytest.mark.parametrize("mhz", [100, 1000])
@pytest.mark.parametrize("drift, temperature, vdd, factor", [
    ((math.log(2) / 50, 0, 0, 0, 0),        77.0, 3.3, 2.0),
    ((math.log(2) / 50, 0, 0, 0, 0),       -23.0, 3.3, 0.5),
    ((0, math.log(2) / 2500, 0, 0, 0),     -23.0, 3.3, 2.0),
    ((0, 0, -math.log(2) / 0.5, 0, 0),      27.0, 3.8, 0.5),
    ((0, 0, -math.log(2) / 0.5, 0, 0),      27.0, 2.8, 2.0),
    ((0, 0, 0, math.log(2) / 0.25, 0),      27.0, 2.8, 2.0),
    ((0, 0, 0, 0, math.log(2) / 5),         37.0, 3.8, 2.0),
    ((0, 0, 0, 0, math.log(2) / 5),         17.0, 3.8, 0.5),
    ((0, 0, 0, 0, math.log(2) / 5),         37.0, 3.3, 1.0),
    ((0, 0, 0, 0, math.log(2) / 5),         27.0, 3.8, 1.0),
])
def test_switch_law_doubles_and_halves(mhz, drift, temperature, vdd, factor):
    params = replace(MODES[mhz], ron_drift=drift, temperature=temperature, vdd=vdd, **STILL)
    assert same_load(params, scaled_switches(params, factor))
    assert not same_load(params, scaled_switches(params, 2 * factor))
    assert not same_load(params, scaled_switches(params, factor / 2))


# on-resistance over its 27 C, 3.3 V value, from the coefficients of the parameter file
@pytest.mark.parametrize("temperature, vdd, factor", [
    (85.0, 3.0, 1.70205), (-40.0, 3.6, 0.67364), (27.0, 2.5, 2.61069), (27.0, 4.0, 0.72804),
    (85.0, 3.3, 1.23972), (-40.0, 3.3, 0.78981),
])
def test_switch_law_known_factors(temperature, vdd, factor):
    params = replace(LoadParameters(temperature=temperature, vdd=vdd), **STILL)
    assert switch_factor(params) == pytest.approx(factor, abs=1e-5)
    assert same_load(params, scaled_switches(params, switch_factor(params)))


def test_switch_law_leaves_the_cif_switch():
    # the C_IF switch is an NMOS with its gate at 0.85 vdd and is not on the PMOS fit
    params = replace(LoadParameters(temperature=85.0, vdd=3.0), **STILL)
    assert not same_load(params, replace(scaled_switches(params, switch_factor(params)),
                                         r_on_cif=switch_factor(params) * params.r_on_cif))


# code 15 step against supply at 27 C
@pytest.mark.parametrize("mhz, steps", [
    (100,  {2.7: -1.2617, 3.0: -1.2785, 3.3: -1.2878, 3.6: -1.2928, 4.0: -1.2954}),
    (1000, {2.7: -1.1814, 3.0: -1.2080, 3.3: -1.2231, 3.6: -1.2313, 4.0: -1.2357}),
])
def test_code_15_step_moves_with_supply(mhz, steps):
    found = {vdd: gain_step_db(15, LoadParameters(if_mhz=mhz, vdd=vdd)) for vdd in steps}
    assert found == pytest.approx(steps, abs=1e-4)
    assert all(low > high for low, high in zip(found.values(), list(found.values())[1:]))


def test_bad_code():
    for code in (-1, 16, 2.0, True, "3"):
        with pytest.raises(ValueError):
            load_admittance(code, PARAMS)


# ----------------------------------------------------------------------------
# Trim on model parts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mhz, mid_gain, code", [
    (100, 6.2, 0), (100, 6.4, 1), (100, 7.0, 3), (100, 8.0, 8), (100, 9.0, 13), (100, 9.2, 14),
    (100, 9.35, 15),
    (1000, 6.35, 0), (1000, 6.4, 0), (1000, 7.0, 3), (1000, 8.0, 8), (1000, 8.6, 11),
    (1000, 9.25, 15),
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


@pytest.mark.parametrize("mhz, mid_gain, code", [(100, 6.85, 3), (1000, 6.85, 2)])
def test_other_mode_picks_another_code(mhz, mid_gain, code):
    # readings of one mode trimmed with the other mode's steps miss the code
    other = MODES[1100 - mhz]
    part = model_part(mid_gain, params=MODES[mhz])
    result = trim(part, other, extra_codes=0)
    assert part.calls[1] != code
    assert result.code != code


# A reading within half the part's own step ends the trim, so a part 20 %
# flatter or steeper than the model still lands on its nearest code.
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


@pytest.mark.parametrize("mhz, mid_gains", [(100, (4.0, 11.5)), (1000, (6.2, 9.3, 9.4))])
def test_out_of_range(mhz, mid_gains):
    for mid_gain in mid_gains:
        part = model_part(mid_gain, params=MODES[mhz])
        result = trim(part, MODES[mhz])
        assert result.status == "out_of_range"
        assert result.code is None
        assert result.gain_db == mid_gain
        assert part.calls == [8]


@pytest.mark.parametrize("mhz, top, bottom", [(100, 1.8615, -1.3739), (1000, 1.6968, -1.2923)])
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


@pytest.mark.parametrize("mhz, low_edge, high_edge", [(100, 6.13855, 9.37388),
                                                      (1000, 6.30322, 9.29233)])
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
    # code 14 reads 8.38 dB and code 15 would still be above 8.2 dB
    part = model_part(9.05, 0.6)
    result = trim(part, PARAMS)
    assert part.calls == [8, 14]
    assert result.status == "out_of_range"
    assert result.code is None
    assert result.gain_db == pytest.approx(9.05 + 0.6 * STEPS[14])


@pytest.mark.parametrize("gain_3, gain_4, best", [(8.2, 7.75, 3), (8.25, 7.8, 4)])
def test_best_code_either_order(gain_3, gain_4, best):
    # 3 overshoots, 4 undershoots and the prediction points back at 3
    table = {8: 7.0, 3: gain_3, 4: gain_4}
    part = Part(table.__getitem__)
    result = trim(part, PARAMS)
    assert part.calls == [8, 3, 4]
    assert result.status == "trimmed"
    assert result.code == best
    assert result.gain_db == table[best]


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
    # slope 0.6 down to code 4 and 0.3 above it: codes 4, 2 and 1 read
    # 7.698, 7.832 and 7.901 dB, and every reading spends the budget
    def law(code):
        if code >= 4:
            return 7.2 + 0.6 * STEPS[code]
        return 7.2 + 0.6 * STEPS[4] + 0.3 * (STEPS[code] - STEPS[4])

    part = Part(law)
    result = trim(part, PARAMS, extra_codes=2)
    assert part.calls == [8, 4, 2, 1]
    assert result.code == 1
    assert result.gain_db == pytest.approx(7.901, abs=1e-3)

    part = Part(law)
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
