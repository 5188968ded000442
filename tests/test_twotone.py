# ============================================================================
# test_twotone.py    two-tone products and third-order intercept
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from kakra import twotone_bench
from kakra.errors import MeasurementError
from kakra.spectrum import dbm
from kakra.twotone import (WINDOW_S, SlopeError, intercept, tone_emf_v, tone_powers,
                            twotone_levels)
from kakra.twotone_bench import DECK, set_tone_level

ROOT = Path(__file__).resolve().parents[1]

LOAD_OHM   = 50.0
IF_LOW_HZ  = 100e6
SPACING_HZ = 20e6
START_S    = 5e-9
STOP_S     = 55e-9
TIME       = np.arange(0, 55001) * 1e-12
LEVELS_DBM = (-35.0, -30.0, -25.0)

# Memoryless cubic, output and input on the same resistance
A1 = 2.5
A3 = -40.0


def peak_v(level_dbm):
    return math.sqrt(2 * LOAD_OHM * 1e-3 * 10 ** (level_dbm / 10))


def cubic_iip3_dbm(a1, a3):
    return dbm(math.sqrt(4 / 3 * abs(a1 / a3)), LOAD_OHM)


def drive(level_dbm, if_hz=IF_LOW_HZ):
    return peak_v(level_dbm) * (np.cos(2 * np.pi * if_hz * TIME)
                                + np.cos(2 * np.pi * (if_hz + SPACING_HZ) * TIME))


def readings(response, levels=LEVELS_DBM, if_hz=IF_LOW_HZ):
    pairs = [twotone_levels(TIME, response(drive(level, if_hz)), LOAD_OHM, if_hz, SPACING_HZ,
                            START_S, STOP_S) for level in levels]
    return list(levels), [pair[0] for pair in pairs], [pair[1] for pair in pairs]


def cubic(a1, a3):
    return lambda x: a1 * x + a3 * x**3


def tones(amplitudes):
    """Sum of cosines, {frequency: peak amplitude}."""
    return sum(amplitude * np.cos(2 * np.pi * freq * TIME + 0.3 * index)
               for index, (freq, amplitude) in enumerate(amplitudes.items()))


# ----------------------------------------------------------------------------
# Tone powers
# ----------------------------------------------------------------------------

def test_tone_powers_in_given_order():
    signal = tones({100e6: 0.2, 120e6: 0.1, 140e6: 1e-3})
    powers = tone_powers(TIME, signal, LOAD_OHM, (140e6, 100e6, 120e6), START_S, STOP_S)
    expected = [dbm(1e-3, LOAD_OHM), dbm(0.2, LOAD_OHM), dbm(0.1, LOAD_OHM)]
    assert powers == pytest.approx(expected, abs=1e-3)


def test_tone_powers_refuse_no_tones_or_bad_load():
    signal = tones({100e6: 0.2})
    with pytest.raises(MeasurementError):
        tone_powers(TIME, signal, LOAD_OHM, [], START_S, STOP_S)
    with pytest.raises(MeasurementError):
        tone_powers(TIME, signal, 0.0, [100e6], START_S, STOP_S)


# ----------------------------------------------------------------------------
# Worst fundamental and product
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("low_first", [True, False])
def test_weaker_fundamental_and_stronger_product(low_first):
    strong, weak = (0.2, 0.1) if low_first else (0.1, 0.2)
    small, large = (1e-3, 3e-3) if low_first else (3e-3, 1e-3)
    signal = tones({100e6: strong, 120e6: weak, 80e6: small, 140e6: large})
    fundamental, im3 = twotone_levels(TIME, signal, LOAD_OHM, IF_LOW_HZ, SPACING_HZ,
                                      START_S, STOP_S)
    assert fundamental == pytest.approx(dbm(0.1, LOAD_OHM), abs=1e-3)
    assert im3 == pytest.approx(dbm(3e-3, LOAD_OHM), abs=1e-3)


def test_levels_refuse_bad_spacing_or_waveform():
    signal = tones({100e6: 0.2, 120e6: 0.1, 80e6: 1e-3, 140e6: 1e-3})
    with pytest.raises(MeasurementError):
        twotone_levels(TIME, signal, LOAD_OHM, IF_LOW_HZ, 0.0, START_S, STOP_S)
    with pytest.raises(MeasurementError):
        twotone_levels(TIME, signal, LOAD_OHM, IF_LOW_HZ, 150e6, START_S, STOP_S)
    broken = signal.copy()
    broken[20000] = np.nan
    with pytest.raises(MeasurementError):
        twotone_levels(TIME, broken, LOAD_OHM, IF_LOW_HZ, SPACING_HZ, START_S, STOP_S)
    with pytest.raises(MeasurementError):
        twotone_levels(TIME, signal, LOAD_OHM, IF_LOW_HZ, SPACING_HZ, START_S, 60e-9)


def test_empty_waveform_fails():
    with pytest.raises(MeasurementError):
        twotone_levels([], [], LOAD_OHM, IF_LOW_HZ, SPACING_HZ, START_S, STOP_S)


# ----------------------------------------------------------------------------
# Intercept of a known cubic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("if_hz", [100e6, 1e9])
def test_cubic_intercept_recovered(if_hz):
    result = intercept(*readings(cubic(A1, A3), if_hz=if_hz))
    assert result.iip3_dbm == pytest.approx(cubic_iip3_dbm(A1, A3), abs=0.1)
    assert result.im3_slope == pytest.approx(3.0, abs=0.01)
    assert result.fundamental_slope == pytest.approx(1.0, abs=0.02)
    assert result.gain_db == pytest.approx(20 * math.log10(A1), abs=0.1)


def test_window_holds_whole_cycles_in_both_modes():
    # tones, products and LO of both modes on the 20 MHz grid
    start, stop = WINDOW_S
    for if_hz in (100e6, 1e9):
        for freq in (if_hz - SPACING_HZ, if_hz, if_hz + SPACING_HZ, if_hz + 2 * SPACING_HZ,
                     12.2e9, 12.2e9 + SPACING_HZ, 12.2e9 - if_hz):
            cycles = freq * (stop - start)
            assert cycles == pytest.approx(round(cycles), abs=1e-6)


def test_doubled_cubic_term_lowers_intercept_by_3db():
    reference = intercept(*readings(cubic(A1, A3)))
    doubled = intercept(*readings(cubic(A1, 2 * A3)))
    assert doubled.iip3_dbm == pytest.approx(cubic_iip3_dbm(A1, 2 * A3), abs=0.1)
    assert reference.iip3_dbm - doubled.iip3_dbm == pytest.approx(10 * math.log10(2), abs=0.1)


def test_expansive_cubic_gives_same_magnitude():
    compressive = intercept(*readings(cubic(A1, A3)))
    expansive = intercept(*readings(cubic(A1, -A3)))
    assert expansive.iip3_dbm == pytest.approx(cubic_iip3_dbm(A1, -A3), abs=0.1)
    assert expansive.iip3_dbm == pytest.approx(compressive.iip3_dbm, abs=0.1)
    assert expansive.fundamental_slope > 1.0 > compressive.fundamental_slope


def test_level_order_does_not_matter():
    levels, fundamental, im3 = readings(cubic(A1, A3))
    forward = intercept(levels, fundamental, im3)
    backward = intercept(levels[::-1], fundamental[::-1], im3[::-1])
    assert backward == forward


# ----------------------------------------------------------------------------
# Outside the slope-3 region
# ----------------------------------------------------------------------------

def test_limiter_in_compression_fails():
    swing = 0.3

    def limiter(x):
        return swing * np.tanh(A1 * x / swing)

    intercept(*readings(limiter, (-30.0, -25.0, -20.0)))
    with pytest.raises(MeasurementError, match="IM3 slope"):
        intercept(*readings(limiter, (-20.0, -10.0, 0.0)))


def test_cubic_near_intercept_fails():
    with pytest.raises(MeasurementError, match="fundamental slope"):
        intercept(*readings(cubic(A1, A3), (-15.0, -10.0, -5.0)))


@pytest.mark.parametrize("im3_top, fundamental_top, passes", [
    (-52.0, -12.0, True),      # slopes 3.0 and 1.0
    (-57.5, -12.0, False),     # IM3 slope 2.45
    (-46.5, -12.0, False),     # IM3 slope 3.55
    (-52.0, -9.5, False),      # fundamental slope 1.25
    (-52.0, -14.5, False),     # fundamental slope 0.75
])
def test_slope_limits(im3_top, fundamental_top, passes):
    levels, fundamental, im3 = [-30.0, -20.0], [-22.0, fundamental_top], [-82.0, im3_top]
    if passes:
        result = intercept(levels, fundamental, im3)
        assert result.iip3_dbm == pytest.approx(0.0)
        assert result.gain_db == pytest.approx(8.0)
    else:
        with pytest.raises(MeasurementError):
            intercept(levels, fundamental, im3)


# IF-port readings of the model with one tenth of the buffer pull-downs, at
# tt and 11.7 GHz: the lowest IM3 lies on the floor near -110 dBm, and 5 dB
# up the three readings follow slope 3
FLOOR_LEVELS_DBM  = [-42.614, -37.614, -32.614, -27.614]
FLOOR_FUNDAMENTAL = [-44.23, -39.28, -34.46, -30.05]
FLOOR_IM3         = [-109.27, -89.41, -74.24, -59.20]


def test_floor_reading_is_a_slope_error():
    with pytest.raises(SlopeError, match="IM3 slope"):
        intercept(FLOOR_LEVELS_DBM[:3], FLOOR_FUNDAMENTAL[:3], FLOOR_IM3[:3])
    result = intercept(FLOOR_LEVELS_DBM[1:], FLOOR_FUNDAMENTAL[1:], FLOOR_IM3[1:])
    assert result.im3_slope == pytest.approx(3.02, abs=0.01)
    assert -13.5 < result.iip3_dbm < -12.0
    assert issubclass(SlopeError, MeasurementError)


# ----------------------------------------------------------------------------
# Garbled readings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("levels, fundamental, im3", [
    ([-35, -30, -25], [-27, math.nan, -17], [-95, -80, -65]),
    ([-35, -30, -25], [-27, -22, -17], [-95, -80, math.inf]),
    ([math.nan, -30, -25], [-27, -22, -17], [-95, -80, -65]),
    ([], [], []),
    ([-30], [-22], [-80]),
    ([-35, -30, -25], [-27, -22], [-95, -80, -65]),
    ([-35, -30], [-27, -22, -17], [-95, -80, -65]),
    ([-35, -30, -30], [-27, -22, -22], [-95, -80, -80]),
    ([-35, -30, -25], [-27, "low", -17], [-95, -80, -65]),
    (-30, -22, -80),
])
def test_garbled_readings_fail(levels, fundamental, im3):
    with pytest.raises(MeasurementError):
        intercept(levels, fundamental, im3)


# ----------------------------------------------------------------------------
# Bench deck
# ----------------------------------------------------------------------------

def test_tone_level_matches_conversion_bench():
    assert tone_emf_v(-40.0) == pytest.approx(3.162e-3, rel=1e-3)
    assert tone_emf_v(-20.0) == pytest.approx(10 * tone_emf_v(-40.0))


def test_bench_refuses_the_1ghz_mode(monkeypatch):
    # the deck runs the 100 MHz IF only, so the other mode stops before any run
    monkeypatch.setenv("SIGNOFF_IF_MHZ", "1000")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError, match="100 MHz IF only"):
        twotone_bench.main()


def test_deck_tone_level_set_once():
    deck = (ROOT / DECK).read_text()
    text = set_tone_level(deck, -30.0)
    assert ".param tone_v = 0.01\n" in text
    assert text.count("tone_v =") == 1
    with pytest.raises(MeasurementError):
        set_tone_level(deck.replace(".param tone_v", "* .param tone_v"), -30.0)
    with pytest.raises(MeasurementError):
        set_tone_level(deck + ".param tone_v = 1m\n", -30.0)
