# ============================================================================
# fit_load.py    fitted load parameters from the load bench at tt
# ============================================================================
"""Fit the capacitances and the buffer input of the load equation.

Reads the node impedance against code that the load bench writes at tt in
both IF modes (load_z.txt of each run) and prints the fitted lines of the
load parameter file. The resistors and switches are not fitted; they come
from the kit's models. The tables hold four numbers about the node's fixed
part, so four of its values are fitted and the buffer's input capacitance
behind the filter is held at its file value.

    python3 -m kakra.fit_load RUN_100MHZ/load_z.txt RUN_1GHZ/load_z.txt
"""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from kakra.errors import MeasurementError
from kakra.post_load import read_table
from kakra.trim import CODES, IF_MODES, LoadParameters, load_admittance

FEMTO = 1e-15

# fitted parameters, their scale and bounds in that scale
FITTED = {
    "c_node":     (FEMTO, 0.0, 200.0),
    "c_off0":     (FEMTO, 0.0, 50.0),
    "c_off1":     (FEMTO, 0.0, 50.0),
    "c_off2":     (FEMTO, 0.0, 50.0),
    "c_off3":     (FEMTO, 0.0, 80.0),
    "c_off_mode": (FEMTO, 0.0, 50.0),
    "c_cif_off":  (FEMTO, 0.0, 80.0),
    "g_buffer":   (1e-6, 0.0, 500.0),
}
OFFSETS = ("c_off0", "c_off1", "c_off2", "c_off3")


def parameters(values, if_mhz):
    fields = {}
    base = LoadParameters(if_mhz=if_mhz)
    offsets = list(base.c_off)
    for (name, (scale, _, _)), value in zip(FITTED.items(), values):
        if name in OFFSETS:
            offsets[OFFSETS.index(name)] = value * scale
        else:
            fields[name] = value * scale
    return dataclasses.replace(base, c_off=tuple(offsets), **fields)


def residuals(values, tables):
    errors = []
    for if_mhz, table in tables.items():
        params = parameters(values, if_mhz)
        for code in CODES:
            model = 1 / abs(load_admittance(code, params))
            errors.append(20 * math.log10(model / table[code][0]))
    return np.array(errors)


def fit(tables):
    start = [(low + high) / 4 for _, low, high in FITTED.values()]
    bounds = ([low for _, low, _ in FITTED.values()], [high for _, _, high in FITTED.values()])
    # Tolerances far under scipy's defaults, at which the end point moved
    # with the BLAS kernel by a few parts in 1e9 of the node impedance.
    result = least_squares(residuals, start, bounds=bounds, args=(tables,), x_scale="jac",
                           xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise MeasurementError(f"load fit did not converge: {result.message}")
    values = {name: value * scale for (name, (scale, _, _)), value in zip(FITTED.items(), result.x)}
    return values, float(np.max(np.abs(result.fun)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table_100mhz")
    parser.add_argument("table_1ghz")
    args = parser.parse_args(argv)
    tables = {IF_MODES[0]: read_table(Path(args.table_100mhz)),
              IF_MODES[1]: read_table(Path(args.table_1ghz))}
    values, worst = fit(tables)
    for name, value in values.items():
        print(f"{name:<14}= {value:.4g}")
    print(f"worst_error_db = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
