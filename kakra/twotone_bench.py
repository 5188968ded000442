# ============================================================================
# twotone_bench.py  two-tone intercept run on the transistors
# ============================================================================

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kakra.bench import (assemble, bench_if_mhz, environment, header, print_figures, run_command,
                         run_ngspice, set_line)
from kakra.errors import MeasurementError
from kakra.post_conv import if_voltage
from kakra.spectrum import read_wrdata
from kakra.twotone import LOAD_OHM, SPACING_HZ, WINDOW_S, intercept, tone_emf_v, twotone_levels

DECK           = "benches/twotone.sp"
DECK_IF_MHZ    = 100.0
DATA_FILE      = "twotone.dat"
# Two 20 MHz-spaced tones at each level. With the pull-down buffer the IM3
# at -35 dBm lies near ngspice's own floor (reltol 1e-4), so the lowest
# level is -30 dBm, still over 20 dB below the intercept.
LEVELS_DBM     = (-30.0, -25.0, -20.0)
TONE_PARAM     = re.compile(r"^\.param\s+tone_v\s*=\s*\S+\s*$", re.IGNORECASE)


def set_tone_level(deck_text, level_dbm):
    """Deck text with both RF tones at level_dbm available, each."""
    return set_line(deck_text, TONE_PARAM, f".param tone_v = {tone_emf_v(level_dbm):.6g}", "tone_v")


def level_name(level_dbm):
    return f"{level_dbm:g}".replace("-", "m").replace(".", "p")


def main():
    # The deck ties ifsel to gnd and its LO to 12.1 GHz, so another mode would
    # read the 100 MHz IF under its rows.
    if_mhz = bench_if_mhz()
    if if_mhz != DECK_IF_MHZ:
        raise MeasurementError(f"{DECK} runs the {DECK_IF_MHZ:g} MHz IF only, "
                               f"not {if_mhz:g} MHz")
    root = Path.cwd()
    folder = Path(environment("SIGNOFF_DIR"))
    header_text = header(Path(environment("SIGNOFF_HEADER")).read_text())
    netlist = environment("SIGNOFF_NETLIST")
    deck = (root / DECK).read_text()

    def levels(level_dbm):
        text = assemble(set_tone_level(deck, level_dbm), header_text, netlist, root)
        path = run_ngspice(text, folder / f"tone_{level_name(level_dbm)}dbm", DATA_FILE)
        data = read_wrdata(path)
        return twotone_levels(data["time"], if_voltage(data, path), LOAD_OHM,
                              if_mhz * 1e6, SPACING_HZ, *WINDOW_S)

    # One ngspice a level, run side by side
    with ThreadPoolExecutor(max_workers=len(LEVELS_DBM)) as pool:
        readings = list(pool.map(levels, LEVELS_DBM))

    fundamental = [reading[0] for reading in readings]
    im3 = [reading[1] for reading in readings]
    result = intercept(LEVELS_DBM, fundamental, im3)

    figures = {}
    for level_dbm, (tone, product) in zip(LEVELS_DBM, readings):
        figures[f"fundamental_{level_name(level_dbm)}_dbm"] = tone
        figures[f"im3_{level_name(level_dbm)}_dbm"] = product
    figures.update({
        "iip3_dbm":          result.iip3_dbm,
        "im3_slope":         result.im3_slope,
        "fundamental_slope": result.fundamental_slope,
        "cg_twotone_db":     result.gain_db,
    })
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(run_command("twotone_bench", main))
