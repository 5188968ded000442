# ============================================================================
# post_load.py   load impedance and trim steps against the equation
# ============================================================================

import math
import sys

from kakra.bench import bench_supply, bench_temperature, deck_if_mhz, echoed
from kakra.errors import MeasurementError
from kakra.fit import PROCESS
from kakra.spectrum import run_post
from kakra.trim import CODES, LoadParameters, gain_step_db

DATA_FILE = "load_z.txt"
MID_CODE  = 8


def read_table(path):
    """Impedance and buffer gain by code from the load bench."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    if not lines or lines[0].split() != ["code", "impedance_ohm", "buffer_gain"]:
        raise MeasurementError(f"{path}: missing header line")

    table = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            code, impedance, gain = float(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise MeasurementError(f"{path}:{number}: cannot parse {line!r}") from None
        if (len(fields) != 3 or not code.is_integer()
                or not all(map(math.isfinite, (impedance, gain)))):
            raise MeasurementError(f"{path}:{number}: unusable line {line!r}")
        if impedance <= 0 or gain <= 0:
            raise MeasurementError(f"{path}:{number}: non-positive value")
        if int(code) in table:
            raise MeasurementError(f"{path}:{number}: code {code} repeated")
        table[int(code)] = (impedance, gain)
    if sorted(table) != list(CODES):
        raise MeasurementError(f"{path}: codes {sorted(table)}, not 0 to 15")
    return table


def measure(folder, temperature=None, supply=None):
    if temperature is None:
        temperature = bench_temperature()
    if supply is None:
        supply = bench_supply()
    if_mhz = deck_if_mhz(folder)
    echoes = echoed(folder / "run.log", list(PROCESS.values()))
    process = {name: echoes[echo] for name, echo in PROCESS.items()}
    table = read_table(folder / DATA_FILE)
    reference = table[MID_CODE][0]
    gain = [20 * math.log10(table[code][0] / reference) for code in CODES]
    steps = [gain[code] - gain[code + 1] for code in CODES[:-1]]
    params = LoadParameters(temperature=temperature, if_mhz=if_mhz, vdd=supply, **process)
    error = max(abs(gain[code] - gain_step_db(code, params, reference=MID_CODE)) for code in CODES)

    figures = {
        "load_mid_ohm":            reference,
        "trim_up_db":              gain[0],
        "trim_down_db":            gain[-1],
        "trim_step_min_db":        min(steps),
        "trim_step_max_db":        max(steps),
        "trim_equation_error_db":  error,
        "buffer_gain_db":          20 * math.log10(table[MID_CODE][1]),
    }
    return figures, []


if __name__ == "__main__":
    sys.exit(run_post("post_load", measure))
