# ============================================================================
# post_noise.py   DSB noise figure estimate of the noise bench
# ============================================================================

import math
import sys

from kakra.bench import bench_temperature, deck_if_mhz
from kakra.errors import MeasurementError
from kakra.netlist import core_devices
from kakra.noise import dsb_noise, group_noise, read_noise_dump
from kakra.post_conv import WINDOW_START_S, WINDOW_STOP_S, conversion_gain_db, lo_hz
from kakra.spectrum import column, read_wrdata, run_post, tone_amplitude

KELVIN = 273.15

DUMPS = {
    "if_switched":    "noise_switched_if.txt",
    "lower_sideband": "noise_switched_lsb.txt",
    "upper_sideband": "noise_switched_usb.txt",
    "if_balanced":    "noise_balanced_if.txt",
}
TRANSIENT_FILE = "noise_tran.dat"
POLE_FILES     = {0: "node_code00.txt", 8: "node_code08.txt", 15: "node_code15.txt"}
POLE_DROP      = 1 / math.sqrt(2)

# device groups of the bench netlist
# The core's devices join gm, inject and quad by their role in the cells
# file, because the extraction renumbers them. Dummies join the block they
# are drawn with, and the extraction's float ties (1e15 ohm on unconnected
# metal, no noise at the output) join the quad.
NETLIST_FILE = "cells.spice"
TERMS = {
    "source":      ["rrfp", "rrfn"],
    "shunt_match": ["*.xrfin.*"],
    "gm":          [],
    "inject":      [],
    "quad":        [],
    "lo_source":   ["rlop", "rlon", "*.xloinp.*", "*.xloinn.*"],
    "loads_trim":  ["*.xload.*", "rt?", "rsel"],
    "buffer":      ["*.xbuf.*"],
    "bias":        ["*.xbias.*"],
}

SOURCE_TERM     = "source"
RF_TERMS        = ("shunt_match", "gm", "inject")
IF_TERMS        = ("loads_trim", "buffer", "bias")
SWITCHING_TERMS = ("quad", "lo_source")


def noise_terms(netlist):
    terms = {term: list(patterns) for term, patterns in TERMS.items()}
    for device in core_devices(netlist):
        role = device.role
        if role == "wiring":
            if device.model == "r":
                terms["quad"].append(f"*.xcore.{device.path}")
            continue
        if role == "dummy":
            role = "quad" if device.model == "npn13g2" else "inject"
        terms[role].append(f"*.xcore.{device.path}.*")
    return terms


def node_pole_hz(path):
    """The IF node's -3 dB frequency from its impedance sweep, referred to the
    sweep's first point, interpolated in log frequency and log impedance."""
    data = read_wrdata(path, "frequency")
    frequency = list(data["frequency"])
    impedance = list(column(data, "mag(v(load_p)-v(load_n))", path))
    if len(frequency) < 2 or not all(map(math.isfinite, (*frequency, *impedance))):
        raise MeasurementError(f"{path}: unusable sweep")
    if min(impedance) <= 0 or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise MeasurementError(f"{path}: sweep is not rising in frequency or has no impedance")
    level = impedance[0] * POLE_DROP
    for index in range(1, len(frequency)):
        if impedance[index] < level:
            low, high = impedance[index - 1], impedance[index]
            share = math.log(low / level) / math.log(low / high)
            return math.exp(math.log(frequency[index - 1])
                            + share * math.log(frequency[index] / frequency[index - 1]))
    raise MeasurementError(f"{path}: impedance never falls 3 dB below its first point")


def temperature_k():
    return bench_temperature() + KELVIN


def measure(folder, temperature=None):
    if temperature is None:
        temperature = temperature_k()

    # gain and LO swing of the mixer run
    if_hz = deck_if_mhz(folder) * 1e6
    path = folder / TRANSIENT_FILE
    data = read_wrdata(path)
    gain = conversion_gain_db(data, path, if_hz)
    lo_base = column(data, "v(quad_p)", path) - column(data, "v(quad_n)", path)
    lo_amplitude = tone_amplitude(data["time"], lo_base, lo_hz(if_hz), WINDOW_START_S,
                                  WINDOW_STOP_S)

    # noise dumps
    terms = noise_terms(folder / NETLIST_FILE)
    grouped = {}
    for label, name in DUMPS.items():
        _, densities = read_noise_dump(folder / name)
        grouped[label] = group_noise(densities, terms)

    result = dsb_noise(**grouped, rf_terms=RF_TERMS, if_terms=IF_TERMS,
                       switching_terms=SWITCHING_TERMS, source_term=SOURCE_TERM,
                       gain_db=gain, temperature_k=temperature,
                       lo_amplitude_v=lo_amplitude)

    figures = {
        "nf_dsb_db":    result["nf_db"],
        "nf_gain_db":   gain,
        "nf_lo_base_v": lo_amplitude,
        "nf_alpha":     result["alpha"],
    }
    for term, ohm in result["terms_ohm"].items():
        figures[f"nf_{term}_ohm"] = ohm
    for code, name in POLE_FILES.items():
        figures[f"if_pole_code{code:02d}_ghz"] = node_pole_hz(folder / name) / 1e9
    figures["if_pole_ghz"] = min(figures[f"if_pole_code{code:02d}_ghz"] for code in POLE_FILES)
    notes = ["nf_dsb_db is an estimate from .noise, not a periodic noise analysis"]
    return figures, notes


if __name__ == "__main__":
    sys.exit(run_post("post_noise", measure))
