# ============================================================================
# post_noise.py   DSB noise figure estimate of the noise bench
# ============================================================================

import sys

from kakra.bench import bench_temperature, deck_if_mhz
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
    notes = ["nf_dsb_db is an estimate from .noise, not a periodic noise analysis"]
    return figures, notes


if __name__ == "__main__":
    sys.exit(run_post("post_noise", measure))
