# ============================================================================
# post_core.py    conversion gain of the mixer with its drawn core extracted
# ============================================================================

import sys

from kakra.post_conv import conversion_gain_db
from kakra.spectrum import read_wrdata, run_post

DATA_FILE = "core.dat"
IF_HZ     = 100e6


def measure(folder):
    path = folder / DATA_FILE
    return {"cg_db": conversion_gain_db(read_wrdata(path), path, IF_HZ)}, []


if __name__ == "__main__":
    sys.exit(run_post("post_core", measure))
