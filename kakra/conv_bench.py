# ============================================================================
# conv_bench.py  conversion bench with probes on the core's devices
# ============================================================================

import re
import sys
from pathlib import Path

from kakra.bench import (assemble, bench_if_mhz, environment, header, line_index, print_figures,
                         run_command, run_ngspice, set_if_mode)
from kakra.errors import MeasurementError
from kakra.netlist import core_devices, quad_groups
from kakra.post_conv import DATA_FILE, DEVICE_FILE, measure

DECK       = "benches/conv.sp"
CORE_PATH  = "xdut.xcore."
OP_FIGURE  = re.compile(r"^(op_\w+) = (\S+)\s*$")



def _quad_vectors(devices):
    return [f"@q.{CORE_PATH}{device.path}.qnpn13g2[{terminal}]"
            for device in devices if device.role == "quad" for terminal in ("ie", "ic")]


def _operating_point(devices):
    """Lines that print the transconductor and injection currents of side p.

    Magic may draw a PMOS finger with drain and source swapped. The PSP model
    orients each finger by its terminal voltages, so [ids] is positive in
    either case and is summed as it is.
    """
    gm = [f"@q.{CORE_PATH}{device.path}.qnpn13g2[ic]" for device in devices
          if device.role == "gm" and device.model == "npn13g2" and device.nodes[0] == "em_p"]
    inject = []
    for device in devices:
        if device.role == "inject" and device.model == "sg13_hv_pmos" and "em_p" in device.nodes[::2]:
            inject.append(f"@n.{CORE_PATH}{device.path}.nsg13_hv_pmos[ids]")
    if not gm or not inject:
        raise MeasurementError("no transconductor or injection device on side p")
    return [f"let op_gm_ma = 1000*({' + '.join(gm)})",
            f"let op_inj_ma = 1000*({' + '.join(inject)})",
            'echo "op_gm_ma = $&op_gm_ma"',
            'echo "op_inj_ma = $&op_inj_ma"']


def _anchor(lines, pattern, what):
    return line_index(lines, pattern, what, DECK)


def probe_deck(deck_text, devices):
    """The conv deck with the core's device probes added."""
    lines = deck_text.splitlines()
    vectors = " ".join(_quad_vectors(devices))

    # After the data file and its continuation lines
    write = _anchor(lines, rf"^wrdata\s+{re.escape(DATA_FILE)}\b", "node data file")
    end = write + 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        end += 1
    lines[end:end] = [f"wrdata {DEVICE_FILE} {vectors}"]

    transient = _anchor(lines, r"^tran\s", "transient")
    lines[transient:transient] = [f"save {vectors}"]

    point = _anchor(lines, r"^op$", "operating point")
    lines[point + 1:point + 1] = _operating_point(devices)
    return "\n".join(lines) + "\n"


def operating_point(log_path):
    """The op_ figures that the deck echoes into its log."""
    figures = {}
    for line in Path(log_path).read_text(errors="replace").splitlines():
        match = OP_FIGURE.match(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{log_path}: unusable line {line.strip()!r}") from None
    missing = {"op_gm_ma", "op_inj_ma"} - set(figures)
    if missing:
        raise MeasurementError(f"{log_path}: no {', '.join(sorted(missing))}")
    return figures


def main():
    if_mhz = bench_if_mhz()
    root = Path.cwd()
    folder = Path(environment("SIGNOFF_DIR"))
    netlist = environment("SIGNOFF_NETLIST")
    header_text = header(Path(environment("SIGNOFF_HEADER")).read_text())
    devices = core_devices(netlist)
    pairs, sides = quad_groups(devices)

    deck = set_if_mode((root / DECK).read_text(), if_mhz)
    text = assemble(probe_deck(deck, devices), header_text, netlist, root)
    path = run_ngspice(text, folder / "conv", DATA_FILE)

    figures = operating_point(path.parent / "run.log")
    figures.update(measure(path.parent, pairs, sides, if_mhz * 1e6))
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(run_command("conv_bench", main))
