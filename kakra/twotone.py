# ============================================================================
# twotone.py     two-tone products and third-order intercept
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from kakra.errors import MeasurementError
from kakra.spectrum import dbm, tone_amplitude

IM3_SLOPE             = 3.0
IM3_TOLERANCE         = 0.5
FUNDAMENTAL_SLOPE     = 1.0
FUNDAMENTAL_TOLERANCE = 0.2

# IF tones of both two-tone benches, at the mode's IF and 20 MHz above it,
# differential into 50 ohm
# The trim branches settle with up to 18 ns after the tones start, and their
# skirt reaches the IM3 bins, so the window opens at 100 ns.
SPACING_HZ            = 20e6
WINDOW_S              = (100e-9, 150e-9)
LOAD_OHM              = 50.0
SOURCE_OHM            = 50.0


class SlopeError(MeasurementError):
    """Two-tone readings outside the region of slopes 1 and 3."""


@dataclass(frozen=True)
class Intercept:
    iip3_dbm:          float
    im3_slope:         float    # dB/dB, lowest to highest level
    fundamental_slope: float    # dB/dB, lowest to highest level
    gain_db:           float


# ----------------------------------------------------------------------------
# Source levels
# ----------------------------------------------------------------------------

def tone_emf_v(level_dbm):
    """EMF peak of one tone on each side of the 50 ohm differential source."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (level_dbm / 10)) / 2


def available_dbm(emf_side_v):
    """Available power of one tone whose EMF peak on each side is given."""
    return 10 * math.log10((2 * emf_side_v) ** 2 / (8 * SOURCE_OHM) / 1e-3)


# ----------------------------------------------------------------------------
# Tone powers
# ----------------------------------------------------------------------------

def tone_powers(time, signal, load_ohm, freqs_hz, start_s, stop_s):
    """Power in dBm of each tone of a differential voltage across load_ohm."""
    freqs = list(freqs_hz)
    if not freqs:
        raise MeasurementError("no tone frequencies given")
    return [dbm(tone_amplitude(time, signal, freq, start_s, stop_s), load_ohm)
            for freq in freqs]


def twotone_levels(time, signal, load_ohm, if_low_hz, spacing_hz, start_s, stop_s):
    """Weaker fundamental and stronger third-order product, in dBm.

    The IF tones are at if_low_hz and if_low_hz + spacing_hz, and their
    third-order products at if_low_hz - spacing_hz and if_low_hz + 2 spacing_hz.
    """
    if not (math.isfinite(if_low_hz) and math.isfinite(spacing_hz)
            and 0 < spacing_hz < if_low_hz):
        raise MeasurementError(
            f"tones at {if_low_hz:g} Hz and {spacing_hz:g} Hz apart leave no lower product")
    fundamentals = tone_powers(time, signal, load_ohm,
                               (if_low_hz, if_low_hz + spacing_hz), start_s, stop_s)
    products = tone_powers(time, signal, load_ohm,
                           (if_low_hz - spacing_hz, if_low_hz + 2 * spacing_hz), start_s, stop_s)
    return min(fundamentals), max(products)


# ----------------------------------------------------------------------------
# Intercept
# ----------------------------------------------------------------------------

def _readings(levels_dbm, fundamental_dbm, im3_dbm):
    try:
        columns = [np.asarray(values, dtype=float)
                   for values in (levels_dbm, fundamental_dbm, im3_dbm)]
    except (TypeError, ValueError):
        raise MeasurementError("intercept of a reading that is not a number") from None
    if any(values.ndim != 1 for values in columns):
        raise MeasurementError("levels and readings must be lists of numbers")
    if len({len(values) for values in columns}) != 1:
        raise MeasurementError(
            f"{len(columns[0])} levels with {len(columns[1])} fundamentals "
            f"and {len(columns[2])} IM3 readings")
    if len(columns[0]) < 2:
        raise MeasurementError(f"intercept needs two or more levels, got {len(columns[0])}")
    if not all(np.all(np.isfinite(values)) for values in columns):
        raise MeasurementError("NaN or inf in the two-tone readings")

    order = np.argsort(columns[0], kind="stable")
    levels, fundamental, im3 = (values[order] for values in columns)
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError(f"input levels {levels.tolist()} are not distinct")
    return levels, fundamental, im3


def intercept(levels_dbm, fundamental_dbm, im3_dbm):
    """Input third-order intercept from readings at two or more input levels.

    Levels are the available input power of each tone. Lines of slope 1 and 3
    are fitted by least squares with the slopes held, and their crossing is
    referred to the input. Only powers are read, so an expansive third-order
    term gives the same intercept as a compressive one of the same size.
    """
    levels, fundamental, im3 = _readings(levels_dbm, fundamental_dbm, im3_dbm)

    # Slopes over the whole span
    span = levels[-1] - levels[0]
    im3_slope = float((im3[-1] - im3[0]) / span)
    fundamental_slope = float((fundamental[-1] - fundamental[0]) / span)
    if abs(im3_slope - IM3_SLOPE) > IM3_TOLERANCE:
        raise SlopeError(
            f"IM3 slope {im3_slope:.3f} dB/dB is outside {IM3_SLOPE:g} +- {IM3_TOLERANCE:g}, "
            f"levels {levels[0]:g} to {levels[-1]:g} dBm are not in the slope-3 region")
    if abs(fundamental_slope - FUNDAMENTAL_SLOPE) > FUNDAMENTAL_TOLERANCE:
        raise SlopeError(
            f"fundamental slope {fundamental_slope:.3f} dB/dB is outside "
            f"{FUNDAMENTAL_SLOPE:g} +- {FUNDAMENTAL_TOLERANCE:g}, "
            f"levels {levels[0]:g} to {levels[-1]:g} dBm are not in the slope-3 region")

    # Fixed-slope lines and their crossing
    gain_db = float(np.mean(fundamental - FUNDAMENTAL_SLOPE * levels))
    im3_offset_db = float(np.mean(im3 - IM3_SLOPE * levels))
    iip3_dbm = (gain_db - im3_offset_db) / (IM3_SLOPE - FUNDAMENTAL_SLOPE)
    return Intercept(iip3_dbm, im3_slope, fundamental_slope, gain_db)
