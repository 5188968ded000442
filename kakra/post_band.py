# ============================================================================
# post_band.py    conversion gain and flatness over the band
# ============================================================================

import math
import sys
from collections.abc import Mapping

from kakra.bench import deck_if_mhz
from kakra.errors import MeasurementError
from kakra.post_conv import conversion_gain_db
from kakra.spectrum import read_wrdata, run_post

RF_MHZ = (11700, 11900, 12200, 12500, 12700)


def flatness_db(gains):
    """Highest minus lowest gain."""
    values = list(gains.values()) if isinstance(gains, Mapping) else list(gains)
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise MeasurementError("flatness of a gain that is not a number") from None
    if len(values) < 2:
        raise MeasurementError(f"flatness needs two or more gains, got {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("flatness of a non-finite gain")
    return max(values) - min(values)


def band_gains(folder, if_hz, prefix="band"):
    """Conversion gain at each band tone, from PREFIX_MHZ.dat files."""
    gains = {}
    for rf_mhz in RF_MHZ:
        path = folder / f"{prefix}_{rf_mhz}.dat"
        gains[rf_mhz] = conversion_gain_db(read_wrdata(path), path, if_hz, rf_mhz * 1e6)
    return gains


def measure(folder):
    gains = band_gains(folder, deck_if_mhz(folder) * 1e6)
    figures = {f"cg_{rf_mhz}_db": gain for rf_mhz, gain in gains.items()}
    figures["flatness_db"] = flatness_db(gains)
    return figures, []


if __name__ == "__main__":
    sys.exit(run_post("post_band", measure))
