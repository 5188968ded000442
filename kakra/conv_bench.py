# ============================================================================
# conv_bench.py  conversion bench with probes on the core's devices
# ============================================================================

import math
import re
import sys
from pathlib import Path

from kakra.bench import (assemble, bench_if_mhz, echoed, environment, header, line_index,
                         print_figures, run_command, run_ngspice, set_if_mode)
from kakra.errors import MeasurementError
from kakra.netlist import COLLECTORS, core_devices, flatten, quad_groups, read_subcircuits
from kakra.post_conv import DATA_FILE, DEVICE_FILE, lo_hz, measure, terminal_sum
from kakra.spectrum import mean_in_window, read_wrdata

DECK       = "benches/conv.sp"
CORE_PATH  = "xdut.xcore."
OP_FIGURE  = re.compile(r"^(op_\w+) = (\S+)\s*$")

# settling run
SETTLE_FILE    = "settle.dat"
SETTLE_STOP_S  = 2e-9
SETTLE_FROM_S  = 1e-9
LOAD_NODES     = {"if_p": "xdut.load_p", "if_n": "xdut.load_n"}
LOAD_CELL      = "kakra_load"
LOAD_PATH      = "xdut.xload."
RF_SOURCE      = re.compile(r"^(Vrf[pn]\s+\S+\s+\S+\s+sin\(\s*\S+\s+)(\S+)(\s.*)$", re.IGNORECASE)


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


# ----------------------------------------------------------------------------
# Settled start
# ----------------------------------------------------------------------------

def _side_sum(side):
    return " + ".join(f"@q.{CORE_PATH}{path}.qnpn13g2[ic]" for path in side)


def settle_deck(deck_text, sides):
    """The conv deck as a 2 ns settling run, RF off and LO on.

    Its log holds the supply, each load node and each IF side's quad current
    at the LO-still operating point, and settle.dat the side currents once
    the LO switches.
    """
    lines = deck_text.splitlines()
    sources = 0
    for index, line in enumerate(lines):
        match = RF_SOURCE.match(line.strip())
        if match:
            lines[index] = match.group(1) + "0" + match.group(3)
            sources += 1
    if sources != 2:
        raise MeasurementError(f"{DECK}: {sources} RF sources, need two")
    start = _anchor(lines, r"^\.control$", "control section")
    stop = _anchor(lines, r"^\.endc$", "end of the control section")

    vectors = " ".join(f"@q.{CORE_PATH}{path}.qnpn13g2[ic]" for net in COLLECTORS
                       for path in sides[net])
    control = [".control", "set num_threads=1", "op",
               "let settle_vdd = v(vdd)", 'echo "settle_vdd = $&settle_vdd"']
    for net in COLLECTORS:
        control += [f"let settle_v0_{net} = v({LOAD_NODES[net]})",
                    f"let settle_i0_{net} = {_side_sum(sides[net])}",
                    f'echo "settle_v0_{net} = $&settle_v0_{net}"',
                    f'echo "settle_i0_{net} = $&settle_i0_{net}"']
    control += [f"save {vectors}", f"tran 1p {SETTLE_STOP_S:g} 0 1p",
                "set wr_singlescale", "set wr_vecnames", f"wrdata {SETTLE_FILE} {vectors}", ".endc"]
    return "\n".join(lines[:start] + control + lines[stop + 1:]) + "\n"


def settled_loads(folder, sides, if_hz):
    """Each load node's DC step from the LO-still point to the LO switching,
    from a settling run.

    The loads carry the quad's side current and the trim units none, so the
    switched DC is vdd - (vdd - V_0) I_f / I_0, with V_0 and I_0 at the
    LO-still point and I_f the side current averaged over the whole LO
    periods that fit after SETTLE_FROM_S.
    """
    figures = echoed(folder / "run.log",
                     ["settle_vdd"] + [f"settle_{kind}_{net}" for net in COLLECTORS
                                       for kind in ("v0", "i0")])
    path = folder / SETTLE_FILE
    data = read_wrdata(path)
    lo = lo_hz(if_hz)
    stop = SETTLE_FROM_S + math.floor((SETTLE_STOP_S - SETTLE_FROM_S) * lo) / lo
    supply = figures["settle_vdd"]
    steps = {}
    for net in COLLECTORS:
        current = mean_in_window(data["time"], terminal_sum(data, sides[net], "ic", path),
                                 SETTLE_FROM_S, stop)
        still = figures[f"settle_i0_{net}"]
        if not (still > 0 and current > 0):
            raise MeasurementError(f"{path}: side {net} carries no quad current")
        v0 = figures[f"settle_v0_{net}"]
        steps[LOAD_NODES[net]] = (supply - v0) * (1 - current / still)
    return steps


def trim_unit_nodes(netlist):
    """Inner node of every trim unit and of the mode branch, by the load node
    that it hangs from.

    A unit is a cmim from the load cell's IF port to a node that also
    carries an rppd and no switch. C_IF's node is left out: its switch holds
    it in the 100 MHz mode, and in the 1 GHz mode it draws no current worth
    settling.
    """
    cells = read_subcircuits(netlist)
    if LOAD_CELL not in cells:
        raise MeasurementError(f"{netlist}: no {LOAD_CELL}")
    devices = flatten(cells, LOAD_CELL, netlist, LOAD_PATH)
    resistors = {node for device in devices if device.model == "rppd" for node in device.nodes[:2]}
    switched = {node for device in devices if device.model == "sg13_hv_nmos" for node in device.nodes}
    units = {}
    for port, node in LOAD_NODES.items():
        ends = [device.nodes[1] if device.nodes[0] == port else device.nodes[0]
                for device in devices if device.model == "cap_cmim" and port in device.nodes[:2]]
        units[node] = sorted({end for end in ends if end in resistors and end not in switched
                              and end.startswith(LOAD_PATH)})
        if not units[node]:
            raise MeasurementError(f"{netlist}: no trim unit on {port} of {LOAD_CELL}")
    return units


def hold_loads(deck_text, steps, units):
    """The deck with every trim unit's cap charged to its load node's
    switched DC.

    Each unit's inner node sits at 0 V, tied to ground through its resistor
    and switch or pull-down. Held at minus the load node's step at the
    LO-still operating point, its cap starts at the switched DC. The load
    nodes themselves are not held: ngspice's operating point can fail to
    converge with both held, and the caps are what settles slowly.
    """
    lines = deck_text.splitlines()
    start = _anchor(lines, r"^\.control$", "control section")
    held = [f"v({unit})={-steps[node]:.6f}" for node in LOAD_NODES.values() for unit in units[node]]
    return "\n".join(lines[:start] + [".ic " + " ".join(held)] + lines[start:]) + "\n"


def settled(deck_text, header_text, netlist, root, sides, folder, if_hz):
    """The deck with its trim units charged to the loads' switched DC, from a
    settling run in folder."""
    text = assemble(settle_deck(deck_text, sides), header_text, netlist, root)
    steps = settled_loads(run_ngspice(text, folder, SETTLE_FILE).parent, sides, if_hz)
    return hold_loads(deck_text, steps, trim_unit_nodes(netlist))


def main():
    if_mhz = bench_if_mhz()
    root = Path.cwd()
    folder = Path(environment("SIGNOFF_DIR"))
    netlist = environment("SIGNOFF_NETLIST")
    header_text = header(Path(environment("SIGNOFF_HEADER")).read_text())
    devices = core_devices(netlist)
    pairs, sides = quad_groups(devices)

    deck = set_if_mode((root / DECK).read_text(), if_mhz)
    deck = settled(deck, header_text, netlist, root, sides, folder / "settle", if_mhz * 1e6)
    text = assemble(probe_deck(deck, devices), header_text, netlist, root)
    path = run_ngspice(text, folder / "conv", DATA_FILE)

    figures = operating_point(path.parent / "run.log")
    figures.update(measure(path.parent, pairs, sides, if_mhz * 1e6))
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(run_command("conv_bench", main))
