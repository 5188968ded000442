# ============================================================================
# rawfile.py    ngspice rawfile vectors through spicelib
# ============================================================================

from pathlib import Path

import numpy as np
from spicelib import RawRead

from kakra.errors import MeasurementError


def read_raw(path, names=None):
    """Vectors of the first plot of an ngspice rawfile, keyed by name.

    With names given, only those vectors are read, which keeps a rawfile of
    the whole extracted mixer (about a thousand vectors) fast to read.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise MeasurementError(f"{path}: empty file")

    # spicelib raises a range of exception types on a damaged file, so any
    # failure of the reader is reported as an unusable rawfile.
    wanted = None if names is None else sorted(set(names))
    try:
        raw = RawRead(str(path), traces_to_read=wanted, dialect="ngspice", verbose=False)
        listed = raw.get_raw_property("Variables")
        flags = raw.get_raw_property("Flags")
        variables = int(raw.get_raw_property("No. Variables"))
        points = int(raw.get_raw_property("No. Points"))
    except Exception as error:
        raise MeasurementError(f"{path}: unusable rawfile ({type(error).__name__}: {error})") from None

    if "complex" in str(flags).lower():
        raise MeasurementError(f"{path}: flags '{flags}', need real data")
    if variables != len(listed):
        raise MeasurementError(f"{path}: {len(listed)} variables listed, header says {variables}")
    if len(set(listed)) != len(listed):
        raise MeasurementError(f"{path}: repeated variable name")
    missing = sorted(set(wanted or ()) - set(listed))
    if missing:
        raise MeasurementError(f"{path}: no vector {', '.join(missing[:5])}")

    try:
        waves = {name: np.asarray(raw.get_wave(name)) for name in (wanted or listed)}
    except Exception as error:
        raise MeasurementError(f"{path}: unusable rawfile ({type(error).__name__}: {error})") from None
    for name, wave in waves.items():
        if np.iscomplexobj(wave) or wave.ndim != 1:
            raise MeasurementError(f"{path}: {name} is not a real vector")
        if len(wave) != points:
            raise MeasurementError(f"{path}: {name} has {len(wave)} of {points} points")
        if not np.all(np.isfinite(wave)):
            raise MeasurementError(f"{path}: NaN or inf in {name}")
    return waves
