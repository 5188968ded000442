# ============================================================================
# post_band.py    conversion gain and flatness over the band
# ============================================================================

import math
import sys
from collections.abc import Mapping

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


def measure(folder):
    figures = {}
    for rf_mhz in RF_MHZ:
        path = folder / f"band_{rf_mhz}.dat"
        figures[f"cg_{rf_mhz}_db"] = conversion_gain_db(read_wrdata(path), path)
    figures["flatness_db"] = flatness_db(figures)
    return figures, []


if __name__ == "__main__":
    sys.exit(run_post("post_band", measure))
