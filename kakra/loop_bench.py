# ============================================================================
# loop_bench.py  return ratio of the IF buffer's cross-coupled pull-downs
# ============================================================================

import re
import sys
from pathlib import Path

from kakra.bench import (assemble, bench_if_mhz, echoed, environment, header, print_figures,
                         run_command, run_ngspice, set_if_mode)
from kakra.errors import MeasurementError

DECK        = "benches/loop.sp"
CELL        = "kakra_ifbuf"
LOOP_CELL   = "kakra_ifbuf_loop"
LOOP_FILE   = "kakra_ifbuf_loop.spice"
BREAKS      = {"em_p": ("drive_n", "cap_p"), "em_n": ("drive_p", "cap_n")}
FIGURES     = ("loop_gain_dm_max", "loop_gain_cm_max")


def loop_cell(netlist_text):
    """The buffer with each coupling cap cut from the emitter that drives it.

    The emitters are the buffer's output ports. The caps' freed ends become
    ports, cap_p then cap_n, after the buffer's own.
    """
    lines = netlist_text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"^\.subckt\s+{CELL}\s", line.strip(), re.IGNORECASE)]
    if len(starts) != 1:
        raise MeasurementError(f"netlist holds {len(starts)} subcircuits {CELL}, need one")
    start = starts[0]
    stop = next((index for index in range(start, len(lines))
                 if re.match(rf"^\.ends\b", lines[index].strip(), re.IGNORECASE)), None)
    if stop is None:
        raise MeasurementError(f"{CELL} has no .ends")

    cell = lines[start:stop + 1]
    ports = cell[0].split()[2:]
    missing = [emitter for emitter in BREAKS if emitter not in ports]
    if missing:
        raise MeasurementError(f"{CELL} has no port {', '.join(missing)}")
    cell[0] = re.sub(rf"\b{CELL}\b", LOOP_CELL, cell[0]) + " " + " ".join(
        cut for _, cut in BREAKS.values())
    cell[-1] = f".ends {LOOP_CELL}"
    for emitter, (gate, cut) in BREAKS.items():
        found = [index for index, line in enumerate(cell)
                 if re.match(rf"^\S+\s+{emitter}\s+{gate}\s+cap_cmim\b", line.strip(), re.IGNORECASE)]
        if len(found) != 1:
            raise MeasurementError(f"{CELL} has {len(found)} cmim from {emitter} to {gate}, need one")
        words = cell[found[0]].split()
        words[1] = cut
        cell[found[0]] = " ".join(words)
    return "\n".join(cell) + "\n"


def main():
    if_mhz = bench_if_mhz()
    root = Path.cwd()
    folder = Path(environment("SIGNOFF_DIR")) / "loop"
    netlist = environment("SIGNOFF_NETLIST")
    header_text = header(Path(environment("SIGNOFF_HEADER")).read_text())

    folder.mkdir(parents=True)
    variant = folder / LOOP_FILE
    variant.write_text(loop_cell(Path(netlist).read_text(errors="replace")))
    deck = set_if_mode((root / DECK).read_text(), if_mhz)
    include = f".include {LOOP_FILE}"
    if deck.count(include) != 1:
        raise MeasurementError(f"{DECK}: no single line '{include}'")
    deck = deck.replace(include, f".include {variant}")
    path = run_ngspice(assemble(deck, header_text, netlist, root), folder / "run", "run.log")

    figures = echoed(path, FIGURES)
    figures["loop_gain_max"] = max(figures[name] for name in FIGURES)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(run_command("loop_bench", main))
