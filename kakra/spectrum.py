# ============================================================================
# spectrum.py    text waveforms, tone amplitudes and post output
# ============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

from kakra.errors import MeasurementError

GRID_STEP_S = 0.1e-12
CYCLE_TOLERANCE = 1e-6


# ----------------------------------------------------------------------------
# Text waveforms
# ----------------------------------------------------------------------------

def read_wrdata(path, scale="time"):
    """Columns of an ngspice wrdata file (single scale, vector names)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasurementError(f"{path}: no header line starting with {scale!r}")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column name in header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} values, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: non-numeric value") from None
    table = np.array(rows, dtype=float).reshape(-1, len(names))
    if len(table) < 2:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: NaN or inf in data")

    # Duplicate time points
    # ngspice repeats a time point at a breakpoint, so exact repeats are
    # dropped (first kept) while a step back in time is refused.
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise MeasurementError(f"{path}: time decreases")
    table = table[np.concatenate(([True], step > 0))]
    if len(table) < 2:
        raise MeasurementError(f"{path}: fewer than two time points")

    return {name: table[:, index].copy() for index, name in enumerate(names)}


def column(data, name, path="data"):
    """One column by exact name, case-insensitive."""
    matches = [key for key in data if key.lower() == name.lower()]
    if len(matches) != 1:
        raise MeasurementError(f"{path}: no single column named {name}")
    return data[matches[0]]


def column_by_suffix(data, suffix, path="data"):
    """One column whose hierarchical name ends in the given suffix."""
    suffix = suffix.lower()
    matches = [key for key in data
               if key.lower() == suffix or key.lower().endswith("." + suffix)]
    if len(matches) != 1:
        found = "no" if not matches else f"{len(matches)}"
        raise MeasurementError(f"{path}: {found} columns ending in {suffix}")
    return data[matches[0]]


# ----------------------------------------------------------------------------
# Window resampling
# ----------------------------------------------------------------------------

def _check_window(time, signal, start_s, stop_s):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise MeasurementError("time and signal must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("NaN or inf in waveform")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if not stop_s > start_s:
        raise MeasurementError(f"empty window {start_s:g} s to {stop_s:g} s")

    # Window ends are compared with a sub-femtosecond slack because the
    # printed time values carry only eight digits.
    slack = 1e-3 * GRID_STEP_S
    if start_s < time[0] - slack or stop_s > time[-1] + slack:
        raise MeasurementError(
            f"window {start_s:g} s to {stop_s:g} s lies outside the data "
            f"({time[0]:g} s to {time[-1]:g} s)")
    return time, signal


def _grid(start_s, stop_s):
    count = math.ceil((stop_s - start_s) / GRID_STEP_S - 1e-9)
    return start_s + (stop_s - start_s) * np.arange(count + 1) / count


def tone_phasor(time, signal, freq_hz, start_s, stop_s, drift=False, beside=()):
    """Complex amplitude of the tone at freq_hz within [start_s, stop_s).

    The phase is referred to t = 0, so sin(2 pi f t) reads -1j. With drift,
    the tone is fitted together with an offset, a straight ramp and the
    tones named in beside. A settling tail of a fraction of a millivolt
    across a window of one IF period would otherwise read as several percent
    of the IF tone. The ramp is not orthogonal to other tones of the window,
    so every strong one must be fitted beside it.
    """
    time, signal = _check_window(time, signal, start_s, stop_s)
    for freq in (freq_hz, *beside):
        if not (math.isfinite(freq) and 0 < freq < 0.5 / GRID_STEP_S):
            raise MeasurementError(f"tone at {freq:g} Hz cannot be resolved")
        cycles = freq * (stop_s - start_s)
        if round(cycles) < 1 or abs(cycles - round(cycles)) > CYCLE_TOLERANCE * cycles:
            raise MeasurementError(
                f"window holds {cycles:.6f} cycles of {freq:g} Hz, not a whole number")
    if beside and not drift:
        raise MeasurementError("tones beside the fitted one need the drift fit")
    if len(set((freq_hz, *beside))) != 1 + len(beside):
        raise MeasurementError("a tone is named twice in the fit")

    grid = _grid(start_s, stop_s)[:-1]
    values = np.interp(grid, time, signal)
    if not drift:
        return complex(2 * np.sum(values * np.exp(-2j * np.pi * freq_hz * grid)) / len(grid))

    # Least squares on offset, ramp and each tone's cosine and sine
    ramp = (grid - start_s) / (stop_s - start_s) - 0.5
    columns = [np.ones_like(grid), ramp]
    for freq in (freq_hz, *beside):
        phase = 2 * np.pi * freq * grid
        columns += [np.cos(phase), np.sin(phase)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]
    return complex(coefficients[2], -coefficients[3])


def tone_amplitude(time, signal, freq_hz, start_s, stop_s, drift=False, beside=()):
    """Peak amplitude of the tone at freq_hz within [start_s, stop_s)."""
    return abs(tone_phasor(time, signal, freq_hz, start_s, stop_s, drift, beside))


def mean_in_window(time, signal, start_s, stop_s):
    """Time-weighted mean over [start_s, stop_s]."""
    time, signal = _check_window(time, signal, start_s, stop_s)
    values = np.interp(_grid(start_s, stop_s), time, signal)
    return float((np.sum(values) - 0.5 * (values[0] + values[-1]))
                 / (len(values) - 1))


def min_in_window(time, signal, start_s, stop_s):
    """Lowest value of the interpolated waveform over [start_s, stop_s]."""
    time, signal = _check_window(time, signal, start_s, stop_s)
    inside = signal[(time > start_s) & (time < stop_s)]
    ends = np.interp([start_s, stop_s], time, signal)
    return float(min(np.min(ends), np.min(inside, initial=np.inf)))


def dbm(amplitude, load_ohm):
    """Power of a sinusoid of peak amplitude in a resistor, in dBm."""
    if not (math.isfinite(load_ohm) and load_ohm > 0):
        raise MeasurementError(f"load of {load_ohm} ohm is not usable")
    if not (math.isfinite(amplitude) and amplitude != 0):
        raise MeasurementError(f"tone amplitude {amplitude} has no power in dBm")
    return 10 * math.log10(amplitude**2 / (2 * load_ohm) / 1e-3)


# ----------------------------------------------------------------------------
# Post command output
# ----------------------------------------------------------------------------

def run_folder():
    """Run folder named by SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def run_post(program, measure):
    """Print the figures of measure(folder), or fail with a message."""
    try:
        figures, notes = measure(run_folder())
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
    except MeasurementError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)
    return 0
