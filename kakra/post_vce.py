# ============================================================================
# post_vce.py    device stress and headroom figures from the vce bench
# ============================================================================

import sys

from kakra.rawfile import read_raw
from kakra.spectrum import run_post
from kakra.stress import (bias_sources, inject_fingers, lowest_vce, needed_vectors, parse_listing,
                          saturation_margin, saturation_vector, stress, tail_units, worst_vce,
                          worst_vgs)

LISTING_FILE  = "flat.txt"
RAW_FILE      = "vce.raw"
TAIL_NODE     = "xdut.tail"
BIAS_PREFIX   = "n.xdut.xbias."
EMITTER_NODES = ("xdut.xcore.em_p", "xdut.xcore.em_n")

# The LO starts with the transient, so the headroom figures skip its first
# 2 ns. The stress maxima take the whole run, LO-still start included.
LO_FROM_S = 2e-9


def gate_stress(folder):
    """Worst gate-source and gate-drain stress of the HV MOS in a run that
    saved every node, with the MOS count."""
    devices = parse_listing(folder / LISTING_FILE)
    waves = read_raw(folder / RAW_FILE, needed_vectors(devices))
    vgs, count = worst_vgs(stress(devices, waves))
    vgd, _ = worst_vgs(stress(devices, waves, drain=True))
    return vgs, vgd, count


def measure(folder):
    devices = parse_listing(folder / LISTING_FILE)
    tail = tail_units(devices, TAIL_NODE)
    inject = inject_fingers(devices, EMITTER_NODES)
    sources = bias_sources(devices, BIAS_PREFIX, TAIL_NODE)
    names = needed_vectors(devices) + ["time"]
    names += [saturation_vector(device.name) for device in tail + inject + sources]
    waves = read_raw(folder / RAW_FILE, names)

    results = stress(devices, waves)
    vce, npn_count = worst_vce(results)
    vgs, mos_count = worst_vgs(results)
    vgd, _ = worst_vgs(stress(devices, waves, drain=True))
    lowest, checked = lowest_vce(devices, waves, LO_FROM_S)
    tail_margin, tail_count = saturation_margin(tail, waves, LO_FROM_S)
    inject_margin, inject_count = saturation_margin(inject, waves, LO_FROM_S)
    bias_margin, source_count = saturation_margin(sources, waves, LO_FROM_S)

    figures = {
        "vce_max_v":       vce.volts,
        "vgs_max_v":       vgs.volts,
        "vgd_max_v":       vgd.volts,
        "vce_min_v":       lowest.volts,
        "tail_margin_v":   tail_margin.volts,
        "inject_margin_v": inject_margin.volts,
        "bias_margin_v":   bias_margin.volts,
    }
    notes = [
        f"vce worst {vce.name} of {npn_count} npn13G2",
        f"vgs worst {vgs.name} of {mos_count} HV MOS",
        f"vgd worst {vgd.name} of {mos_count} HV MOS",
        f"vce lowest {lowest.name} of {checked} npn13G2 over the LO period",
        f"tail margin worst {tail_margin.name} of {tail_count} units",
        f"injection margin worst {inject_margin.name} of {inject_count} fingers",
        f"bias margin worst {bias_margin.name} of {source_count} sources",
    ]
    return figures, notes


if __name__ == "__main__":
    sys.exit(run_post("post_vce", measure))
