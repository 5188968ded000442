# ============================================================================
# test_fit.py    model fit from synthetic block bench outputs
# ============================================================================

import math

import numpy as np
import pytest

from kakra import fit
from kakra.errors import MeasurementError
from kakra.trim import filter_transfer, load_admittance

G1        = 3.83e-3
G3        = 3.4e-4
Z_IN      = 51.3 - 0.5j
BAND_LOW  = 3.832e-3
BAND_HIGH = 3.821e-3

EFFICIENCY = 0.5957
LOAD_OHM   = 407.9
LO_PIN_V   = 0.3507
P1         = 325.8
P3         = 1.05e8
BUFFER_100 = 1.2003

QUAD_LOG = """sheet_rppd = 286
sheet_rsil = 7.98
sheet_rhigh = 1700
cmim_scale = 1.1
op_supply_a = 0.0145866
op_out_v = 1.50424
op_iref_v = 1.31746
ac_buffer_50 = 0.665717
ac_buffer_100 = {:.6f}
"""
IF_MODES_HZ = (100e6, 1e9)
SLOW = {"rppd_sheet": 286.0, "rsil_sheet": 7.98, "rhigh_sheet": 1700.0, "cmim_scale": 1.1}


# Waveforms are written on a 0.5 ps grid, whose linear interpolation reads
# a 12 GHz tone about 1e-4 low, so RF figures are held to 1e-3.

def write_columns(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.12e")


def sine(time, amplitude, freq_hz, phase=0.0):
    return amplitude * np.sin(2 * np.pi * freq_hz * time + phase)


# ----------------------------------------------------------------------------
# Synthetic bench folders
# ----------------------------------------------------------------------------

def gm_folder(tmp_path, g3=G3):
    tmp_path.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, 12e-9 + 0.25e-12, 0.5e-12)

    # band run: pins carry EMF Z/(Z + 50) with the source's phase
    current = sum(sine(time, g * fit.GM_BAND_EMF, freq)
                  for g, freq in ((BAND_LOW, 11.7e9), (G1, 12.2e9), (BAND_HIGH, 12.7e9)))
    share = Z_IN / (Z_IN + 50)
    pins = fit.GM_BAND_EMF * abs(share) * np.sin(2 * np.pi * 12.2e9 * time + np.angle(share))
    write_columns(tmp_path / "gm_band.dat", {"time": time, "v(rf_p)": pins / 2,
                                             "v(rf_n)": -pins / 2, "gm_p": current,
                                             "gm_n": -current})

    # level sweep, EMF per side in the name
    for name, side in (("100m", 0.1), ("178m", 0.178), ("316m", 0.316)):
        emf = 2 * side
        amplitude = G1 * emf - 0.75 * g3 * emf**3
        current = sine(time, amplitude, 12.2e9)
        write_columns(tmp_path / f"gm_{name}.dat", {"time": time, "v(rf_p)": 0 * time,
                                                    "v(rf_n)": 0 * time, "gm_p": current,
                                                    "gm_n": -current})
    return tmp_path


def quad_folder(tmp_path, p3=P3, buffer_100=BUFFER_100, if_hz=100e6):
    tmp_path.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, 15e-9 + 0.25e-12, 0.5e-12)
    for name, level in (("25u", 25e-6), ("250u", 250e-6), ("450u", 450e-6)):
        collector = sine(time, EFFICIENCY * level, if_hz)
        load = sine(time, 2 * LOAD_OHM * EFFICIENCY * level, if_hz)
        output = sine(time, P1 * level - 0.75 * p3 * level**3, if_hz)
        lo = sine(time, LO_PIN_V, fit.RF_HZ - if_hz)
        write_columns(tmp_path / f"quad_{name}.dat", {
            "time": time, "v(if_p)": 1.5 + output / 2, "v(if_n)": 1.5 - output / 2,
            "v(load_p)": 2.3 + load / 2, "v(load_n)": 2.3 - load / 2,
            "i(vcolp)": 1.7e-3 + collector, "i(vcoln)": 1.7e-3 - collector,
            "v(lo_p)": 2.0 + lo / 2, "v(lo_n)": 2.0 - lo / 2})
    (tmp_path / "run.log").write_text(QUAD_LOG.format(0.665717 * buffer_100))
    return tmp_path


# ----------------------------------------------------------------------------
# Curve fits
# ----------------------------------------------------------------------------

def test_cubic_fit_recovers_known_terms_and_sign():
    drive = np.array([0.01, 0.2, 0.35, 0.6])
    p1, p3 = fit.cubic_fit(drive, 4e-3 * drive - 0.75 * 3e-4 * drive**3)
    assert p1 == pytest.approx(4e-3, rel=1e-9)
    assert p3 == pytest.approx(3e-4, rel=1e-9)

    # an expansive curve gives a negative p3, twice as large gives twice
    _, expansive = fit.cubic_fit(drive, 4e-3 * drive + 0.75 * 3e-4 * drive**3)
    _, double = fit.cubic_fit(drive, 4e-3 * drive - 0.75 * 6e-4 * drive**3)
    assert expansive == pytest.approx(-3e-4, rel=1e-9)
    assert double == pytest.approx(6e-4, rel=1e-9)


@pytest.mark.parametrize("drive, response", [
    ([0.1, 0.2], [1.0]),
    ([0.1, 0.1], [1.0, 1.0]),
    ([0.1], [1.0]),
    ([0.1, float("nan")], [1.0, 2.0]),
    ([0.1, 0.2], [1.0, float("inf")]),
    ([0.0, 0.2], [1.0, 2.0]),
])
def test_cubic_fit_refuses_garbled_levels(drive, response):
    with pytest.raises(MeasurementError):
        fit.cubic_fit(drive, response)


def test_tanh_fundamental_limits():
    assert fit.tanh_fundamental(1e-3) == pytest.approx(1e-3, rel=1e-5)
    assert fit.tanh_fundamental(1e4) == pytest.approx(4 / math.pi, rel=1e-3)


def test_switching_ratio_round_trip_and_limits():
    for ratio in (0.5, 2.7, 20.0):
        efficiency = fit.tanh_fundamental(ratio) / 2
        assert fit.switching_ratio(efficiency) == pytest.approx(ratio, rel=1e-6)
    for efficiency in (0.0, -0.1, 2 / math.pi, 0.7, float("nan")):
        with pytest.raises(MeasurementError):
            fit.switching_ratio(efficiency)


def test_pole_from_band_edges():
    pole = 40e9

    def gain(freq):
        return 1 / math.sqrt(1 + (freq / pole) ** 2)

    assert fit.pole_hz(11.7e9, gain(11.7e9), 12.7e9, gain(12.7e9)) == pytest.approx(pole, rel=1e-6)
    assert fit.pole_hz(11.7e9, 1.0, 12.7e9, 1.01) == fit.NO_POLE_HZ
    with pytest.raises(MeasurementError):
        fit.pole_hz(11.7e9, 1.0, 12.7e9, 0.9)
    with pytest.raises(MeasurementError):
        fit.pole_hz(12.7e9, 1.0, 11.7e9, 0.99)


def test_cascade_iip3():
    # transconductor alone: EMF^2 = 4/3 g1/g3
    alone = fit.source_iip3_dbm(G1, G3, P1, 0.0)
    emf_squared = 4 / 3 * G1 / G3
    assert alone == pytest.approx(10 * math.log10(emf_squared / 400 / 1e-3), abs=1e-9)

    # two equal stages lose 3 dB, a doubled p3 loses 3 dB
    matched_p3 = 4 / 3 * P1 * G1**-2 / emf_squared
    assert fit.source_iip3_dbm(G1, G3, P1, matched_p3) == pytest.approx(alone - 3.0103, abs=1e-3)
    quad = fit.source_iip3_dbm(G1, 0.0, P1, P3)
    assert fit.source_iip3_dbm(G1, 0.0, P1, 2 * P3) == pytest.approx(quad - 3.0103, abs=1e-3)
    with pytest.raises(MeasurementError):
        fit.source_iip3_dbm(G1, 0.0, P1, 0.0)


# ----------------------------------------------------------------------------
# Bench readers
# ----------------------------------------------------------------------------

def test_read_transconductor(tmp_path):
    result = fit.read_transconductor(gm_folder(tmp_path))
    assert result.g1 == pytest.approx(G1, rel=1e-3)
    assert result.g3 == pytest.approx(G3, rel=5e-3)
    assert result.z_in.real == pytest.approx(Z_IN.real, rel=1e-3)
    assert result.z_in.imag == pytest.approx(Z_IN.imag, abs=0.05)
    assert result.band_low == pytest.approx(BAND_LOW, rel=1e-3)
    assert result.band_high == pytest.approx(BAND_HIGH, rel=1e-3)


def test_read_transconductor_sign_of_third_order(tmp_path):
    result = fit.read_transconductor(gm_folder(tmp_path, g3=-G3))
    assert result.g3 == pytest.approx(-G3, rel=5e-3)


@pytest.mark.parametrize("if_hz", IF_MODES_HZ)
def test_read_quad(tmp_path, if_hz):
    result = fit.read_quad(quad_folder(tmp_path, if_hz=if_hz), if_hz)
    assert result.if_hz == if_hz
    assert result.efficiency == pytest.approx(EFFICIENCY, rel=1e-4)
    assert result.load_ohm == pytest.approx(LOAD_OHM, rel=1e-4)
    assert result.lo_pin_v == pytest.approx(LO_PIN_V, rel=1e-3)
    assert result.p1 == pytest.approx(P1, rel=1e-4)
    assert result.p3 == pytest.approx(P3, rel=2e-3)
    assert result.buffer_100 == pytest.approx(BUFFER_100, rel=1e-6)
    assert result.out_v == 1.50424
    assert result.process == SLOW
    assert result.compression[0] == pytest.approx(0.0, abs=1e-3)
    assert result.compression[1] == pytest.approx(
        20 * math.log10((1 - 0.75 * P3 * 450e-6**2 / P1) / (1 - 0.75 * P3 * 25e-6**2 / P1)),
        abs=1e-3)


def test_missing_or_garbled_bench_output_fails(tmp_path):
    folder = gm_folder(tmp_path / "gm_missing")
    (folder / "gm_band.dat").unlink()
    with pytest.raises(MeasurementError):
        fit.read_transconductor(folder)

    folder = gm_folder(tmp_path / "gm_one_level")
    for name in ("gm_178m.dat", "gm_316m.dat"):
        (folder / name).unlink()
    (folder / "gm_100m.dat").write_text("time gm_p\n0 1\n")
    with pytest.raises(MeasurementError):
        fit.read_transconductor(folder)

    folder = quad_folder(tmp_path / "quad_nan")
    text = (folder / "quad_250u.dat").read_text().splitlines()
    text[100] = " ".join(["nan"] * len(text[100].split()))
    (folder / "quad_250u.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError):
        fit.read_quad(folder, 100e6)

    folder = quad_folder(tmp_path / "quad_log")
    (folder / "run.log").write_text("op_supply_a = 0.0145866\nop_out_v = 1.5\n")
    with pytest.raises(MeasurementError):
        fit.read_quad(folder, 100e6)

    folder = quad_folder(tmp_path / "quad_process")
    (folder / "run.log").write_text(QUAD_LOG.format(0.665717 * BUFFER_100).replace(
        "cmim_scale = 1.1\n", ""))
    with pytest.raises(MeasurementError):
        fit.read_quad(folder, 100e6)

    folder = quad_folder(tmp_path / "quad_text")
    (folder / "run.log").write_text(QUAD_LOG.format(0.665717 * BUFFER_100).replace("1.31746", "high"))
    with pytest.raises(MeasurementError):
        fit.read_quad(folder, 100e6)


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

def model_gain(parameters, quad, temperature_c):
    """Small-signal IF voltage over RF EMF, from the model's own equations."""
    divider = parameters["r_in"] / (parameters["r_in"] + fit.SOURCE_OHM)
    reach = divider / math.sqrt(1 + (fit.RF_HZ / parameters["rf_pole"]) ** 2)
    lo_pin = fit.LO_EMF_V * parameters["r_lo"] / (parameters["r_lo"] + fit.SOURCE_OHM)
    switched = fit.tanh_fundamental(lo_pin / parameters["v_switch"]) / 2
    load_params = fit.load_parameters(quad, temperature_c)
    load = parameters["load_scale"] / abs(load_admittance(8, load_params))
    base = abs(filter_transfer(load_params))
    share = fit.IF_LOAD_OHM / (fit.IF_LOAD_OHM + 2 * parameters["r_out"])
    return (parameters["gm1"] * reach * switched * 2 * load * base * parameters["buffer_gain"]
            * share)


@pytest.mark.parametrize("if_hz", IF_MODES_HZ)
def test_model_parameters_reproduce_the_benches(tmp_path, if_hz):
    transconductor = fit.read_transconductor(gm_folder(tmp_path / "gm"))
    quad = fit.read_quad(quad_folder(tmp_path / "quad", if_hz=if_hz), if_hz)
    parameters = fit.model_parameters(transconductor, quad, 15.64, -40.0)

    assert model_gain(parameters, quad, -40.0) == pytest.approx(transconductor.g1 * quad.p1,
                                                                rel=1e-6)
    assert parameters["r_out"] == pytest.approx(12.5, rel=0.01)
    divider = parameters["r_in"] / (parameters["r_in"] + 50)
    assert parameters["r_noise"] == pytest.approx((10**1.564 - 1) * 50 * divider**2, rel=1e-9)
    assert parameters["gm3"] > 0 and parameters["buffer_cubic"] > 0
    assert {name: parameters[name] for name in SLOW} == SLOW


def test_load_parameters_follow_the_quad_bench(tmp_path):
    quad = fit.read_quad(quad_folder(tmp_path, if_hz=1e9), 1e9)
    params = fit.load_parameters(quad, 85.0)
    assert (params.if_mhz, params.temperature) == (1000.0, 85.0)
    assert {name: getattr(params, name) for name in SLOW} == SLOW


def test_buffer_gain_from_behind_the_filter(tmp_path):
    # the same benches at 1 GHz lose more in the filter, so the buffer gains more
    transconductor = fit.read_transconductor(gm_folder(tmp_path / "gm"))
    gains = []
    for if_hz in IF_MODES_HZ:
        quad = fit.read_quad(quad_folder(tmp_path / f"quad_{if_hz:g}", if_hz=if_hz), if_hz)
        parameters = fit.model_parameters(transconductor, quad, 15.64, 27.0)
        share = abs(filter_transfer(fit.load_parameters(quad, 27.0)))
        gains.append(parameters["buffer_gain"] * share)
        assert parameters["buffer_cubic"] == pytest.approx(
            parameters["buffer_gain"] * quad.p3 / quad.p1
            / (2 * quad.load_ohm * quad.efficiency * share) ** 2, rel=1e-9)
    assert gains[0] == pytest.approx(gains[1], rel=1e-9)


def test_model_parameters_refuse_impossible_benches(tmp_path):
    transconductor = fit.read_transconductor(gm_folder(tmp_path / "gm"))
    quad = fit.read_quad(quad_folder(tmp_path / "quad", buffer_100=2.5), 100e6)
    with pytest.raises(MeasurementError):
        fit.model_parameters(transconductor, quad, 15.64, 27.0)
    quad = fit.read_quad(quad_folder(tmp_path / "quad_ok"), 100e6)
    with pytest.raises(MeasurementError):
        fit.model_parameters(transconductor, quad, float("nan"), 27.0)


def test_model_card_line():
    card = fit.model_card("kakra_fitted", {"r_in": 51.3, "gm3": -2.5e-3})
    assert card == ".model kakra_fitted kakra_mixer r_in=51.3 gm3=-0.0025\n"
