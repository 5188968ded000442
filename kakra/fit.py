# ============================================================================
# fit.py         model parameters from the block benches
# ============================================================================
"""Parameters of model/kakra_mixer.va from the transconductor and quad benches.

The transconductor bench gives the signal current of the gm pair against the
RF source EMF, with the quad held on as its load. The quad bench drives an
RF current into the quad emitter nodes at the real LO swing and gives the
quad efficiency, the load, the buffer and their joint compression at the
mode's IF. Every current is per side and every voltage differential, peak.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import integrate, optimize

from kakra.bench import echoed
from kakra.errors import MeasurementError
from kakra.spectrum import column, read_wrdata, tone_amplitude, tone_phasor
from kakra.trim import LoadParameters, filter_transfer, load_admittance

SOURCE_OHM   = 50.0        # RF and LO sources, differential
IF_LOAD_OHM  = 50.0
RF_HZ        = 12.2e9
BAND_HZ      = (11.7e9, 12.7e9)
LO_EMF_V     = 2 * 0.1778
MID_CODE     = 8
NO_POLE_HZ   = 1e12

GM_WINDOW    = (2e-9, 12e-9)
QUAD_WINDOW  = (5e-9, 15e-9)
GM_BAND_FILE = "gm_band.dat"
GM_BAND_EMF  = 2 * 3.162e-3
GM_LEVEL     = re.compile(r"^gm_(\d+(?:\.\d+)?)m\.dat$")
QUAD_LEVEL   = re.compile(r"^quad_(\d+(?:\.\d+)?)u\.dat$")
QUAD_ECHOES  = ("op_supply_a", "op_out_v", "op_iref_v", "ac_buffer_50", "ac_buffer_100")
PROCESS      = {"rppd_sheet": "sheet_rppd", "rsil_sheet": "sheet_rsil",
                "rhigh_sheet": "sheet_rhigh", "cmim_scale": "cmim_scale"}
IREF_A       = 100e-6


@dataclass(frozen=True)
class Transconductor:
    g1:        float        # per-side current over differential EMF, S
    g3:        float        # third order against EMF, A/V^3
    z_in:      complex      # RF input impedance at 12.2 GHz, differential
    band_low:  float        # small-signal g at the band edges, S
    band_high: float


@dataclass(frozen=True)
class Quad:
    if_hz:      float       # IF of the mode
    efficiency: float       # IF collector current over RF emitter current
    load_ohm:   float       # load impedance per side at the IF
    buffer:     float       # buffer gain into 50 ohm, from the transient
    buffer_100: float       # AC buffer gain into 100 ohm over that into 50 ohm
    lo_pin_v:   float       # LO amplitude at the pins
    p1:         float       # IF voltage over RF current, ohm
    p3:         float       # its third order, V/A^3
    out_v:      float
    supply_a:   float
    iref_v:     float
    compression: tuple      # quad efficiency and buffer gain, top level over lowest, dB
    process:    dict        # sheets and cmim scale of the corner, as LoadParameters takes them


# ----------------------------------------------------------------------------
# Curve fits
# ----------------------------------------------------------------------------

def _finite_positive(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError(f"{what} must be finite and positive")
    return values


def cubic_fit(amplitudes, responses):
    """p1 and p3 of the fundamental y = p1 x - 3/4 p3 x^3, by least squares.

    The fit is made on y/x against x^2, so every level weighs alike. A
    compressive curve gives a positive p3.
    """
    amplitudes = _finite_positive(amplitudes, "drive amplitudes")
    responses = _finite_positive(responses, "responses")
    if len(amplitudes) != len(responses):
        raise MeasurementError(f"{len(amplitudes)} drive levels but {len(responses)} responses")
    if len(set(amplitudes)) < 2 or len(set(amplitudes)) != len(amplitudes):
        raise MeasurementError("the cubic fit needs two or more distinct drive levels")
    slope, intercept = np.polyfit(amplitudes**2, responses / amplitudes, 1)
    return float(intercept), float(-4 / 3 * slope)


def tanh_fundamental(ratio):
    """Fundamental of tanh(ratio sin t), peak, relative to a unit sine drive."""
    if not (math.isfinite(ratio) and ratio > 0):
        raise MeasurementError(f"switching ratio {ratio} is not positive")
    value, _ = integrate.quad(lambda angle: math.tanh(ratio * math.sin(angle)) * math.sin(angle),
                              0, math.pi, limit=200)
    return 2 / math.pi * value


def switching_ratio(efficiency):
    """LO amplitude over the tanh scale that converts with this efficiency.

    A hard switch converts 2/pi of the RF current to each IF sideband, so an
    efficiency at or above it has no tanh that gives it.
    """
    if not (math.isfinite(efficiency) and 0 < efficiency < 2 / math.pi * (1 - 1e-6)):
        raise MeasurementError(f"quad efficiency {efficiency} is outside 0 to 2/pi")
    return optimize.brentq(lambda ratio: tanh_fundamental(ratio) / 2 - efficiency,
                           1e-3, 1e4, xtol=1e-9)


def pole_hz(f_low, g_low, f_high, g_high):
    """One RF pole through the band-edge gains.

    A gain that does not fall across the band has no pole in it, and
    NO_POLE_HZ stands for one far away.
    """
    _finite_positive([f_low, g_low, f_high, g_high], "band-edge frequencies and gains")
    if not f_high > f_low:
        raise MeasurementError("band edges are not in order")
    ratio = (g_low / g_high) ** 2
    if ratio <= 1:
        return NO_POLE_HZ
    if ratio >= (f_high / f_low) ** 2:
        raise MeasurementError("gain falls faster across the band than one pole allows")
    return math.sqrt((f_high**2 - ratio * f_low**2) / (ratio - 1))


def source_iip3_dbm(g1, g3, p1, p3):
    """Cascade IIP3, available per tone, of the transconductor and the quad.

    The two third-order terms are added in magnitude, the worse case.
    """
    inverse = 0.0
    if g3 != 0:
        inverse += abs(g3) / (4 / 3 * g1)
    if p3 != 0:
        inverse += abs(p3) * g1**2 / (4 / 3 * p1)
    if inverse == 0:
        raise MeasurementError("neither stage has a third-order term")
    emf_squared = 1 / inverse
    return 10 * math.log10(emf_squared / (8 * SOURCE_OHM) / 1e-3)


# ----------------------------------------------------------------------------
# Bench readers
# ----------------------------------------------------------------------------

def _levels(folder, pattern, scale, what):
    levels = {}
    for path in Path(folder).iterdir():
        match = pattern.match(path.name)
        if match:
            levels[float(match.group(1)) * scale] = path
    if len(levels) < 2:
        raise MeasurementError(f"{folder}: {len(levels)} {what} files, need two or more")
    return dict(sorted(levels.items()))


def _gm_current(data, path):
    return (column(data, "gm_p", path) - column(data, "gm_n", path)) / 2


def read_transconductor(folder):
    folder = Path(folder)

    # small signal across the band
    path = folder / GM_BAND_FILE
    data = read_wrdata(path)
    current = _gm_current(data, path)
    pins = column(data, "v(rf_p)", path) - column(data, "v(rf_n)", path)
    gain = {freq: tone_amplitude(data["time"], current, freq, *GM_WINDOW) / GM_BAND_EMF
            for freq in (*BAND_HZ, RF_HZ)}
    pin = tone_phasor(data["time"], pins, RF_HZ, *GM_WINDOW)
    emf = -1j * GM_BAND_EMF
    if abs(emf - pin) == 0:
        raise MeasurementError(f"{path}: RF pins carry the whole EMF")
    z_in = SOURCE_OHM * pin / (emf - pin)

    # level sweep at 12.2 GHz
    emfs, currents = [GM_BAND_EMF], [gain[RF_HZ] * GM_BAND_EMF]
    for emf_side, path in _levels(folder, GM_LEVEL, 1e-3, "transconductor level").items():
        data = read_wrdata(path)
        emfs.append(2 * emf_side)
        currents.append(tone_amplitude(data["time"], _gm_current(data, path), RF_HZ, *GM_WINDOW))
    g1, g3 = cubic_fit(emfs, currents)
    return Transconductor(g1, g3, complex(z_in), gain[BAND_HZ[0]], gain[BAND_HZ[1]])


def read_quad(folder, if_hz):
    folder = Path(folder)
    echoes = echoed(folder / "run.log", QUAD_ECHOES + tuple(PROCESS.values()))
    lo_hz = RF_HZ - if_hz

    currents, outputs, readings = [], [], []
    for level, path in _levels(folder, QUAD_LEVEL, 1e-6, "quad level").items():
        data = read_wrdata(path)
        time = data["time"]

        def tone(signal, freq=if_hz):
            return tone_amplitude(time, signal, freq, *QUAD_WINDOW)

        output = tone(column(data, "v(if_p)", path) - column(data, "v(if_n)", path))
        collector = tone((column(data, "i(vcolp)", path) - column(data, "i(vcoln)", path)) / 2)
        load = tone(column(data, "v(load_p)", path) - column(data, "v(load_n)", path))
        lo_pin = tone(column(data, "v(lo_p)", path) - column(data, "v(lo_n)", path), lo_hz)
        if collector <= 0 or load <= 0:
            raise MeasurementError(f"{path}: no IF current or load voltage")
        currents.append(level)
        outputs.append(output)
        readings.append((collector / level, load / (2 * collector), output / load, lo_pin))

    p1, p3 = cubic_fit(currents, outputs)
    efficiency, load_ohm, buffer, lo_pin = readings[0]
    compression = (20 * math.log10(readings[-1][0] / efficiency),
                   20 * math.log10(readings[-1][2] / buffer))
    return Quad(if_hz, efficiency, load_ohm, buffer,
                echoes["ac_buffer_100"] / echoes["ac_buffer_50"], lo_pin, p1, p3,
                echoes["op_out_v"], echoes["op_supply_a"], echoes["op_iref_v"], compression,
                {name: echoes[echo] for name, echo in PROCESS.items()})


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

def load_parameters(quad, temperature_c, vdd=3.3):
    """The load equation in the quad bench's mode, at its corner's process."""
    return LoadParameters(temperature=temperature_c, if_mhz=quad.if_hz / 1e6, vdd=vdd,
                          **quad.process)


def model_parameters(transconductor, quad, nf_db, temperature_c, vdd=3.3):
    """Instance parameters of kakra_mixer.va at the bench corner."""
    if not (math.isfinite(nf_db) and nf_db > 0):
        raise MeasurementError(f"noise figure {nf_db} dB is not usable")

    # input and transconductor, referred to the source EMF
    r_in = transconductor.z_in.real
    if not r_in > 0:
        raise MeasurementError(f"RF input resistance {r_in} ohm is not positive")
    divider = r_in / (r_in + SOURCE_OHM)
    rf_pole = pole_hz(BAND_HZ[0], transconductor.band_low, BAND_HZ[1], transconductor.band_high)
    reach = divider / math.sqrt(1 + (RF_HZ / rf_pole) ** 2)
    noise_factor = 10 ** (nf_db / 10)

    # LO pins and switching
    share = quad.lo_pin_v / LO_EMF_V
    if not 0 < share < 1:
        raise MeasurementError(f"LO pins carry {share:.4f} of the EMF")
    r_lo = SOURCE_OHM * share / (1 - share)
    v_switch = quad.lo_pin_v / switching_ratio(quad.efficiency)

    # load against its equation at mid code, buffer from behind its filter
    load = load_parameters(quad, temperature_c, vdd)
    load_scale = quad.load_ohm * abs(load_admittance(MID_CODE, load))
    filter_share = abs(filter_transfer(load))

    # buffer output resistance from the 50 and 100 ohm gains
    ratio = quad.buffer_100
    if not 1 < ratio < 2:
        raise MeasurementError(f"buffer gain ratio {ratio} between 100 and 50 ohm is outside 1 to 2")
    r_out = 2 * IF_LOAD_OHM * (ratio - 1) / (4 - 2 * ratio)
    share_out = IF_LOAD_OHM / (IF_LOAD_OHM + 2 * r_out)
    base_volts = 2 * quad.load_ohm * quad.efficiency * filter_share

    return {
        "r_in":         r_in,
        "rf_pole":      rf_pole,
        "gm1":          transconductor.g1 / reach,
        "gm3":          transconductor.g3 / reach**3,
        "r_noise":      (noise_factor - 1) * SOURCE_OHM * divider**2,
        "r_lo":         r_lo,
        "v_switch":     v_switch,
        "load_scale":   load_scale,
        "buffer_gain":  quad.p1 / (share_out * base_volts),
        "buffer_cubic": quad.p3 / (share_out * base_volts**3),
        "r_out":        r_out,
        "v_out":        quad.out_v,
        "i_supply":     quad.supply_a,
        "r_iref":       quad.iref_v / IREF_A,
        **quad.process,
    }


def model_card(name, parameters):
    """An ngspice .model line for the compiled kakra_mixer."""
    fields = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    return f".model {name} kakra_mixer {fields}\n"
