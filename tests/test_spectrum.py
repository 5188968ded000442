# ============================================================================
# test_spectrum.py    text waveform reader and tone measurement
# ============================================================================

import math

import numpy as np
import pytest

from kakra.errors import MeasurementError
from kakra.spectrum import (dbm, mean_in_window, min_in_window, read_wrdata,
                            tone_amplitude, tone_phasor)

START_S = 5e-9
STOP_S  = 15e-9


def uneven_time(stop_s=15e-9, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-12, 1.0e-12, int(stop_s / 0.5e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop_s - 0.1e-12], stop_s)


def two_tone(time, phase=0.0):
    return (1.44 + 7.9e-3 * np.sin(2 * np.pi * 100e6 * time + phase)
            + 0.05e-3 * np.cos(2 * np.pi * 12.1e9 * time + 2 * phase))


# ----------------------------------------------------------------------------
# Tone amplitude
# ----------------------------------------------------------------------------

def test_two_tone_amplitudes():
    time = uneven_time()
    signal = two_tone(time)
    low = tone_amplitude(time, signal, 100e6, START_S, STOP_S)
    high = tone_amplitude(time, signal, 12.1e9, START_S, STOP_S)
    assert low == pytest.approx(7.9e-3, rel=1e-3)
    assert high == pytest.approx(0.05e-3, rel=1e-3)
    assert tone_amplitude(time, signal, 12.2e9, START_S, STOP_S) < 1e-7


def test_phase_does_not_change_amplitude():
    time = uneven_time()
    for phase in (0.7, 2.5, -1.9):
        signal = two_tone(time, phase)
        low = tone_amplitude(time, signal, 100e6, START_S, STOP_S)
        high = tone_amplitude(time, signal, 12.1e9, START_S, STOP_S)
        assert low == pytest.approx(7.9e-3, rel=1e-3)
        assert high == pytest.approx(0.05e-3, rel=1e-3)


def test_phasor_refers_phase_to_time_zero():
    time = uneven_time()
    sine = tone_phasor(time, 2e-3 * np.sin(2 * np.pi * 12.2e9 * time), 12.2e9, START_S, STOP_S)
    cosine = tone_phasor(time, -3e-3 * np.cos(2 * np.pi * 12.2e9 * time), 12.2e9, START_S, STOP_S)
    assert sine == pytest.approx(-2e-3j, abs=2e-6)
    assert cosine == pytest.approx(-3e-3, abs=3e-6)


def test_ku_band_tone_level_within_hundredth_db():
    time = uneven_time()
    signal = 3e-3 * np.sin(2 * np.pi * 12.2e9 * time)
    level = dbm(tone_amplitude(time, signal, 12.2e9, START_S, STOP_S), 50)
    assert level == pytest.approx(dbm(3e-3, 50), abs=0.01)


def test_window_must_hold_whole_cycles():
    time = uneven_time()
    signal = two_tone(time)
    with pytest.raises(MeasurementError):
        tone_amplitude(time, signal, 100e6, START_S, 14e-9)
    with pytest.raises(MeasurementError):
        tone_amplitude(time, signal, 150e6, START_S, STOP_S)


def test_window_outside_data_or_tone_too_high():
    time = uneven_time()
    signal = two_tone(time)
    with pytest.raises(MeasurementError):
        tone_amplitude(time, signal, 100e6, 6e-9, 16e-9)
    with pytest.raises(MeasurementError):
        tone_amplitude(time, signal, 6e12, START_S, STOP_S)


def test_dbm_of_known_tone():
    assert dbm(1.0, 50) == pytest.approx(10.0)
    assert dbm(-1e-3, 50) == pytest.approx(-50.0)
    for amplitude, load in ((0.0, 50), (math.nan, 50), (1.0, 0), (1.0, -50)):
        with pytest.raises(MeasurementError):
            dbm(amplitude, load)


# ----------------------------------------------------------------------------
# Window mean and minimum
# ----------------------------------------------------------------------------

def test_mean_and_min_in_window():
    time = uneven_time()
    ramp = 2.0 + 1e8 * time
    assert mean_in_window(time, ramp, START_S, STOP_S) == pytest.approx(3.0, rel=1e-9)

    signal = 1e-3 + 0.4e-3 * np.sin(2 * np.pi * 12.1e9 * time)
    signal[time < 4e-9] = -5e-3
    assert mean_in_window(time, signal, START_S, STOP_S) == pytest.approx(1e-3, rel=1e-3)
    assert min_in_window(time, signal, START_S, STOP_S) == pytest.approx(0.6e-3, rel=1e-3)


# ----------------------------------------------------------------------------
# Reading wrdata files
# ----------------------------------------------------------------------------

HEADER = " time            v(if_p)         i(vdd)\n"


def write(path, text):
    path.write_text(text)
    return path


def test_read_columns_and_repeated_time(tmp_path):
    path = write(tmp_path / "a.dat", HEADER
                 + " 0.0e+00  1.44  -1.4e-02\n"
                 + " 5.0e-15  1.45  -1.5e-02\n"
                 + " 5.0e-15  1.46  -1.6e-02\n"
                 + " 1.0e-14  1.47  -1.7e-02\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "v(if_p)", "i(vdd)"]
    assert data["time"].tolist() == [0.0, 5e-15, 1e-14]
    assert data["v(if_p)"].tolist() == [1.44, 1.45, 1.47]


@pytest.mark.parametrize("body", [
    "",
    " 0.0 1.44 -1.4e-02\n 1.0e-14 1.45 -1.5e-02\n",
    HEADER,
    HEADER + " 0.0 1.44 -1.4e-02\n",
    HEADER + " 0.0 1.44 -1.4e-02\n 1.0e-14 1.45\n",
    HEADER + " 0.0 1.44 -1.4e-02\n 1.0e-14 1.45 abc\n",
    HEADER + " 0.0 1.44 -1.4e-02\n 1.0e-14 nan -1.5e-02\n",
    HEADER + " 0.0 1.44 -1.4e-02\n 1.0e-14 1.45 inf\n",
    HEADER + " 0.0 1.44 -1.4e-02\n 2.0e-14 1.45 -1.5e-02\n 1.0e-14 1.46 -1.6e-02\n",
], ids=["empty", "no header", "header only", "one row", "ragged",
        "text", "nan", "inf", "time backwards"])
def test_garbled_files_raise(tmp_path, body):
    path = write(tmp_path / "bad.dat", body)
    with pytest.raises(MeasurementError):
        read_wrdata(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.dat")


# ----------------------------------------------------------------------------
# Tone with a settling tail
# ----------------------------------------------------------------------------

def settling(time, drift_v, phase=0.4, lo_v=2e-3):
    """IF tone on a falling tail, with LO and RF feedthrough."""
    return (1.44 + 5.0e-3 * np.sin(2 * np.pi * 100e6 * time + phase)
            + drift_v * np.exp(-time / 20e-9)
            + lo_v * np.cos(2 * np.pi * 12.1e9 * time)
            + 1e-3 * np.sin(2 * np.pi * 12.2e9 * time))


def test_drift_fit_reads_the_tone_on_a_tail():
    time = uneven_time()
    signal = settling(time, 1e-3)
    fitted = tone_amplitude(time, signal, 100e6, START_S, STOP_S, drift=True,
                            beside=(12.1e9, 12.2e9))
    plain = tone_amplitude(time, signal, 100e6, START_S, STOP_S)
    assert fitted == pytest.approx(5.0e-3, rel=2e-3)
    assert abs(plain / 5.0e-3 - 1) > 0.01


@pytest.mark.parametrize("phase", [0.4, -2.0])
def test_drift_fit_follows_the_tone_not_the_tail(phase):
    time = uneven_time()
    small = tone_amplitude(time, settling(time, 1e-3, phase) - 2.5e-3 * np.sin(
        2 * np.pi * 100e6 * time + phase), 100e6, START_S, STOP_S, drift=True,
        beside=(12.1e9, 12.2e9))
    assert small == pytest.approx(2.5e-3, rel=4e-3)


def test_drift_fit_keeps_the_phase():
    time = uneven_time()
    phasor = tone_phasor(time, 2e-3 * np.sin(2 * np.pi * 100e6 * time) + 0.1 * time / 15e-9,
                         100e6, START_S, STOP_S, drift=True)
    assert phasor == pytest.approx(-2e-3j, abs=1e-6)


def test_feedthrough_left_out_of_the_fit_moves_the_reading():
    time = uneven_time()
    signal = settling(time, 0.0, lo_v=20e-3)
    alone = tone_amplitude(time, signal, 100e6, START_S, STOP_S, drift=True)
    beside = tone_amplitude(time, signal, 100e6, START_S, STOP_S, drift=True,
                            beside=(12.1e9, 12.2e9))
    assert beside == pytest.approx(5.0e-3, rel=1e-3)
    assert abs(alone / 5.0e-3 - 1) > 2e-3


@pytest.mark.parametrize("drift, beside", [(False, (12.1e9,)), (True, (100e6,)),
                                           (True, (12.15e9 + 1e6,))])
def test_drift_fit_refuses_bad_tone_lists(drift, beside):
    time = uneven_time()
    with pytest.raises(MeasurementError):
        tone_amplitude(time, settling(time, 1e-3), 100e6, START_S, STOP_S, drift=drift,
                       beside=beside)
