# ============================================================================
# trim_bench.py  trim procedure run on the transistors
# ============================================================================

import sys
from pathlib import Path

from kakra.bench import (assemble, bench_if_mhz, environment, header, run_command, run_ngspice,
                         set_if_mode, set_trim_code)
from kakra.errors import MeasurementError
from kakra.post_conv import DATA_FILE, conversion_gain_db
from kakra.spectrum import read_wrdata
from kakra.trim import LoadParameters, trim

DECK      = "benches/conv.sp"
TRIM_TEMP = 27
TRIM_VDD  = 3.3
TARGET_DB = 8.0


def main():
    if_mhz = bench_if_mhz()
    root = Path.cwd()
    folder = Path(environment("SIGNOFF_DIR"))
    header_text = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = environment("SIGNOFF_NETLIST")
    deck = set_if_mode((root / DECK).read_text(), if_mhz)

    def gain(code, temp_c, vdd, label):
        corner = header(header_text, temp_c, vdd)
        text = assemble(set_trim_code(deck, code), corner, netlist, root)
        path = run_ngspice(text, folder / label, DATA_FILE)
        return conversion_gain_db(read_wrdata(path), path, if_mhz * 1e6)

    # trim at 27 C and 3.3 V on the corner's process
    result = trim(lambda code: gain(code, TRIM_TEMP, TRIM_VDD, f"trim_code{code:02d}"),
                  LoadParameters(if_mhz=if_mhz), target_db=TARGET_DB)
    for code, reading in result.readings:
        print(f"trim reading code {code:2d} gives {reading:.3f} dB at {TRIM_TEMP} C and {TRIM_VDD} V")
    if result.status != "trimmed":
        raise MeasurementError(f"part is out of trim range, mid code reads {result.readings[0][1]:.3f} dB")

    # code held at the corner's temperature and supply
    held = gain(result.code, None, None, "held")
    print(f"trim_code = {result.code}")
    print(f"cg_trim_27c_db = {result.gain_db:.4f}")
    print(f"cg_trim_mid_db = {result.readings[0][1]:.4f}")
    print(f"cg_trimmed_db = {held:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(run_command("trim_bench", main))
