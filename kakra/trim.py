# ============================================================================
# trim.py        gain-versus-code model and conversion gain trim
# ============================================================================
"""Conversion gain trim through the 4-bit IF load array.

Each side of the IF load is RL in parallel with the node capacitance, the
buffer input behind its filter resistor, C_IF, the mode branch and four
trim branches. Bit k is a resistor R_k from each load node to a midpoint,
and an sg13_hv_pmos switch joins the two midpoints. The midpoints are the
differential IF's virtual ground, so per side an on switch is half its
on-resistance to ground, and an off switch leaves each midpoint on its
junction capacitance, which still loads the node at 1 GHz. C_IF and the
mode branch (R_M with its own switch) are built the same way and are on in
the 100 MHz mode. The switches' on-resistance follows temperature and
supply, because their gate sits at a fixed fraction of vdd and their
source at the load node's level. The IF signal current drives the node,
so the gain follows 1/|Y(code)| at the mode's IF. Code 0 gives the highest
gain.

The trim measures the gain at the mid code, predicts every code from the
model's gain step, applies the code nearest the target and measures it. A
miss of more than half the local step re-anchors the prediction on that
reading. The load values are those of the Verilog-A model, read from its
parameter file, so the two never differ.
"""

import math
import numbers
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from kakra.errors import MeasurementError

CODES         = range(16)
BITS          = 4
IF_MODES      = (100.0, 1000.0)   # MHz, the first has the mode switch on
READING_MIN   = -20.0   # dB
READING_MAX   = 40.0    # dB

LOAD_FILE = Path(__file__).resolve().parents[1] / "model" / "kakra_load.vams"
PARAMETER = re.compile(r"^parameter\s+real\s+(\w+)\s*=\s*(\S+?)\s*"
                       r"(?:from\s*[\[(][^;]*[\])]\s*)?;\s*(?://.*)?$")
LOAD_NAMES = ("r_load", "load_rsil", "load_tc1", "load_tc2", "rppd_typical", "rsil_typical",
              "rhigh_typical", "rppd_sheet", "rsil_sheet", "rhigh_sheet", "cmim_scale", "r_bit0",
              "r_bit1", "r_bit2", "r_bit3", "unit_tc1", "unit_tc2", "r_on0", "r_on1", "r_on2",
              "r_on3", "ron_tc1", "ron_tc2", "ron_vc1", "ron_vc2", "ron_tvc", "c_off0", "c_off1",
              "c_off2", "c_off3", "r_mode", "r_on_mode", "c_off_mode", "c_if", "r_on_cif",
              "c_cif_off", "r_pulldown", "c_node", "r_filter", "g_buffer", "c_buffer")


class TrimReadingError(MeasurementError):
    """A gain reading that cannot be used to pick a code."""


# ----------------------------------------------------------------------------
# Load parameters shared with the Verilog-A model
# ----------------------------------------------------------------------------

def read_load_file(path=LOAD_FILE):
    """Values of the load parameter file that the Verilog-A model includes."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None

    values = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("//"):
            continue
        match = PARAMETER.match(line)
        if not match:
            raise MeasurementError(f"{path}:{number}: not a parameter line: {line!r}")
        name, text_value = match.group(1), match.group(2)
        try:
            value = float(text_value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {name} = {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {name} is not finite")
        if name in values:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        values[name] = value
    if set(values) != set(LOAD_NAMES):
        missing = sorted(set(LOAD_NAMES) - set(values))
        extra = sorted(set(values) - set(LOAD_NAMES))
        raise MeasurementError(f"{path}: missing {missing}, unknown {extra}")
    return values


_SHARED = read_load_file()
_TYPICAL = {name: _SHARED[f"{name}_typical"] for name in ("rppd", "rsil", "rhigh")}


def _shared(*names):
    values = tuple(_SHARED[name] for name in names)
    return values[0] if len(values) == 1 else values


@dataclass(frozen=True)
class LoadParameters:
    """One side of the IF load, values in ohm, farad, siemens and hertz.

    The values come from the parameter file of the Verilog-A model. RL is
    rppd in series with rsil and rises about 21 % from -40 to 85 C, while the
    rppd of the trim branches, R_M and the filter moves about 2 %, so both
    follow their own quadratic fit about 27 C (kit models, tt). The switch
    on-resistance follows its own fit in temperature and supply about 27 C
    and 3.3 V. The sheets and the cmim scale take the resistors and
    capacitors from the typical process to the part's; they stay typical
    unless a bench knows its corner's.
    """

    temperature:  float = 27.0
    if_mhz:       float = IF_MODES[0]
    vdd:          float = 3.3
    r_load:       float = _shared("r_load")
    load_rsil:    float = _shared("load_rsil")
    load_tc:      tuple = _shared("load_tc1", "load_tc2")
    rppd_sheet:   float = _shared("rppd_sheet")
    rsil_sheet:   float = _shared("rsil_sheet")
    rhigh_sheet:  float = _shared("rhigh_sheet")
    cmim_scale:   float = _shared("cmim_scale")
    r_bit:        tuple = _shared("r_bit0", "r_bit1", "r_bit2", "r_bit3")
    unit_tc:      tuple = _shared("unit_tc1", "unit_tc2")
    r_on:         tuple = _shared("r_on0", "r_on1", "r_on2", "r_on3")
    ron_drift:    tuple = _shared("ron_tc1", "ron_tc2", "ron_vc1", "ron_vc2", "ron_tvc")
    c_off:        tuple = _shared("c_off0", "c_off1", "c_off2", "c_off3")
    r_mode:       float = _shared("r_mode")
    r_on_mode:    float = _shared("r_on_mode")
    c_off_mode:   float = _shared("c_off_mode")
    c_if:         float = _shared("c_if")
    r_on_cif:     float = _shared("r_on_cif")
    c_cif_off:    float = _shared("c_cif_off")
    r_pulldown:   float = _shared("r_pulldown")
    c_node:       float = _shared("c_node")
    r_filter:     float = _shared("r_filter")
    g_buffer:     float = _shared("g_buffer")
    c_buffer:     float = _shared("c_buffer")

    def __post_init__(self):
        mode = self.if_mhz
        if isinstance(mode, bool) or not isinstance(mode, numbers.Real) or mode not in IF_MODES:
            built = " and ".join(f"{value:g}" for value in IF_MODES)
            raise ValueError(f"IF mode {mode!r} MHz is not built; the modes are {built} MHz")
        object.__setattr__(self, "if_mhz", float(mode))
        if not (isinstance(self.vdd, numbers.Real) and 2.5 <= self.vdd <= 4.0):
            raise ValueError(f"supply {self.vdd!r} V is outside 2.5 to 4.0 V")

    @property
    def frequency(self):
        """The IF of the mode, in hertz."""
        return self.if_mhz * 1e6

    @property
    def mode_on(self):
        """Whether the mode switch is on, as it is in the 100 MHz mode."""
        return self.if_mhz == IF_MODES[0]


@dataclass
class TrimResult:
    status:   str               # trimmed or out_of_range
    code:     int | None
    gain_db:  float
    readings: list              # (code, gain_db) in order


# ----------------------------------------------------------------------------
# Gain-versus-code model
# ----------------------------------------------------------------------------

def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or code not in CODES:
        raise ValueError(f"trim code {code!r} is not in 0..15")


def _drift(coefficients, celsius):
    if not math.isfinite(celsius):
        raise ValueError(f"temperature {celsius!r} is not finite")
    offset = celsius - 27.0
    first, second = coefficients
    return 1 + first * offset + second * offset**2


def _process(params):
    """Resistors, cmim and switches at the part's process, temperature and
    supply."""
    rppd = params.rppd_sheet / _TYPICAL["rppd"]
    rsil = params.rsil_sheet / _TYPICAL["rsil"]
    rppd_drift = rppd * _drift(params.unit_tc, params.temperature)
    warm = params.temperature - 27.0
    supply = params.vdd - 3.3
    tc1, tc2, vc1, vc2, tvc = params.ron_drift
    switch = math.exp(tc1 * warm + tc2 * warm**2 + vc1 * supply + vc2 * supply**2
                      + tvc * warm * supply)
    return {
        "r_load":     params.r_load * ((1 - params.load_rsil) * rppd + params.load_rsil * rsil)
                      * _drift(params.load_tc, params.temperature),
        "r_bit":      [value * rppd_drift for value in params.r_bit],
        "r_on":       [value * switch for value in params.r_on],
        "r_mode":     params.r_mode * rppd_drift,
        "r_on_mode":  params.r_on_mode * switch,
        "r_filter":   params.r_filter * rppd_drift,
        "r_pulldown": params.r_pulldown * params.rhigh_sheet / _TYPICAL["rhigh"],
        "c_if":       params.c_if * params.cmim_scale,
    }


def _buffer_input(params, omega):
    return params.g_buffer + 1j * omega * params.c_buffer


def _midpoint_branch(resistor, r_on, c_off, on, omega):
    """Admittance of a resistor to a midpoint that an on switch ties to the
    other side's, per side: half the on-resistance, beside the junction."""
    midpoint = 1j * omega * c_off + (2 / r_on if on else 0)
    return 1 / (resistor + 1 / midpoint)


def load_admittance(code, params):
    """Admittance of one side of the IF load at the given code, in siemens."""
    _check_code(code)
    omega = 2 * math.pi * params.frequency
    values = _process(params)

    # node, filter and buffer input
    admittance = 1 / values["r_load"] + 1j * omega * params.c_node
    admittance += 1 / (values["r_filter"] + 1 / _buffer_input(params, omega))

    # C_IF and the mode branch
    on = params.mode_on
    c_if_node = (1j * omega * params.c_cif_off + 1 / values["r_pulldown"]
                 + (2 / params.r_on_cif if on else 0))
    admittance += 1 / (1 / (1j * omega * values["c_if"]) + 1 / c_if_node)
    admittance += _midpoint_branch(values["r_mode"], values["r_on_mode"], params.c_off_mode, on,
                                   omega)

    # trim branches
    for bit in range(BITS):
        admittance += _midpoint_branch(values["r_bit"][bit], values["r_on"][bit],
                                       params.c_off[bit], code >> bit & 1, omega)
    return admittance


def filter_transfer(params):
    """Buffer input voltage over load node voltage at the mode's IF."""
    omega = 2 * math.pi * params.frequency
    return 1 / (1 + _process(params)["r_filter"] * _buffer_input(params, omega))


def gain_step_db(code, params, reference=8):
    """Gain at code relative to the reference code, in dB."""
    return 20 * math.log10(abs(load_admittance(reference, params))
                           / abs(load_admittance(code, params)))


# ----------------------------------------------------------------------------
# Trim procedure
# ----------------------------------------------------------------------------

def _check_reading(value, code):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimReadingError(f"code {code}: gain reading {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value) or not READING_MIN <= value <= READING_MAX:
        raise TrimReadingError(
            f"code {code}: gain reading {value} dB is outside {READING_MIN} to {READING_MAX} dB")
    return value


def _pick(anchor, anchor_gain, target_db, params, slope=1.0):
    """Code predicted nearest the target, or None when out of range."""
    predicted = [anchor_gain + slope * gain_step_db(code, params, reference=anchor)
                 for code in CODES]
    top = predicted[0] + (predicted[0] - predicted[1]) / 2
    bottom = predicted[-1] - (predicted[-2] - predicted[-1]) / 2
    if not bottom <= target_db <= top:
        return None
    return min(CODES, key=lambda code: abs(predicted[code] - target_db))


def _half_step(code, too_high, params):
    """Half the model step from code toward the target."""
    neighbour = code + 1 if too_high else code - 1
    if neighbour not in CODES:
        neighbour = 2 * code - neighbour
    return abs(gain_step_db(neighbour, params, reference=code)) / 2


def _slope(measured, mid_code, code, params):
    """The part's gain change from the mid code over the model's, or 1 where
    the readings cannot tell (no change predicted, or a change of the wrong
    sign)."""
    predicted = gain_step_db(code, params, reference=mid_code)
    if abs(predicted) < 1e-9:
        return 1.0
    slope = (measured[code] - measured[mid_code]) / predicted
    return slope if slope > 0 else 1.0


def trim(measure, params, target_db=8.0, mid_code=8, extra_codes=2):
    """Pick the trim code that brings the conversion gain nearest target_db.

    measure(code) applies the code and returns the conversion gain in dB.
    It is called at most 2 + extra_codes times.
    """
    _check_code(mid_code)
    if extra_codes < 0:
        raise ValueError(f"extra_codes {extra_codes} is negative")

    readings = []

    def read(code):
        gain = _check_reading(measure(code), code)
        readings.append((code, gain))
        return gain

    # anchor on the mid code
    measured = {mid_code: read(mid_code)}
    code = _pick(mid_code, measured[mid_code], target_db, params)

    # apply, measure, re-anchor
    # The stop test and the next pick scale the model's steps by the part's
    # own slope between the mid code and the applied code. A part flatter
    # than the model would otherwise stop one code from its nearest.
    budget = 1 + extra_codes
    while code is not None and code not in measured and budget > 0:
        gain = measured[code] = read(code)
        budget -= 1
        slope = _slope(measured, mid_code, code, params)
        if abs(gain - target_db) <= slope * _half_step(code, gain > target_db, params):
            break
        code = _pick(code, gain, target_db, params, slope)

    if code is None:
        return TrimResult("out_of_range", None, readings[-1][1], readings)
    best = min(measured, key=lambda code: abs(measured[code] - target_db))
    return TrimResult("trimmed", best, measured[best], readings)


# ----------------------------------------------------------------------------
# Former lot entry point
# ----------------------------------------------------------------------------

# The lot command lives in kakra.lot. Running this module fails rather than
# exiting 0 with nothing trimmed, because tester scripts may still call it.
if __name__ == "__main__":
    sys.exit("trim: the lot trim runs with python3 -m kakra.lot LOTFILE --if-mhz MHZ")
