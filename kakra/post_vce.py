# ============================================================================
# post_vce.py    device voltage stress figures from the vce bench
# ============================================================================

import sys

from kakra.rawfile import read_raw
from kakra.spectrum import run_post
from kakra.stress import needed_vectors, parse_listing, stress, worst_vce, worst_vgs

LISTING_FILE = "flat.txt"
RAW_FILE     = "vce.raw"


def measure(folder):
    devices = parse_listing(folder / LISTING_FILE)
    results = stress(devices, read_raw(folder / RAW_FILE, needed_vectors(devices)))
    vce, npn_count = worst_vce(results)
    vgs, mos_count = worst_vgs(results)

    figures = {"vce_max_v": vce.volts, "vgs_max_v": vgs.volts}
    notes = [
        f"vce worst {vce.name} of {npn_count} npn13G2",
        f"vgs worst {vgs.name} of {mos_count} HV MOS",
    ]
    return figures, notes


if __name__ == "__main__":
    sys.exit(run_post("post_vce", measure))
