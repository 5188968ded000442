# ============================================================================
# vce_bench.py   device stress bench with saturation probes
# ============================================================================

import sys
from pathlib import Path

from kakra.bench import (assemble, bench_if_mhz, environment, header, line_index, print_figures,
                         run_command, run_ngspice, set_if_mode, set_trim_code)
from kakra.errors import MeasurementError
from kakra.netlist import core_devices, flatten, read_subcircuits
from kakra.post_vce import RAW_FILE, gate_stress, measure
from kakra.spectrum import run_folder

DECK           = "benches/vce.sp"
BIAS_CELL      = "kakra_bias"
BIAS_PATH      = "xdut.xbias."
CORE_PATH      = "xdut.xcore."
UNBIASED_CODES = (0, 15)


def saturation_devices(netlist):
    """Listing names of the bias block's MOS current sources, tail units
    included, and of the injection fingers.

    The extraction renumbers the core's devices, so the fingers are found
    by their connections, as the conv bench finds its probes.
    """
    cells = read_subcircuits(netlist)
    if BIAS_CELL not in cells:
        raise MeasurementError(f"{netlist}: no {BIAS_CELL}")
    bias = [device for device in flatten(cells, BIAS_CELL, netlist, BIAS_PATH)
            if device.model in ("sg13_hv_nmos", "sg13_hv_pmos") and device.nodes[0] != device.nodes[1]]
    sources = [f"n.{device.path}.n{device.model}" for device in bias]
    inject = [f"n.{CORE_PATH}{device.path}.nsg13_hv_pmos" for device in core_devices(netlist)
              if device.role == "inject" and device.model == "sg13_hv_pmos"]
    if not sources or not inject:
        raise MeasurementError(f"{netlist}: {len(sources)} bias sources, {len(inject)} injection fingers")
    return sources + inject


def probe_deck(deck_text, names):
    """The vce deck saving every vector and each device's vdss."""
    lines = deck_text.splitlines()
    transient = line_index(lines, r"^tran\s", "transient", DECK)
    lines[transient:transient] = ["save all " + " ".join(f"@{name}[vdss]" for name in names)]
    return "\n".join(lines) + "\n"


def unbiased_deck(deck_text, code):
    """The vce deck at its operating point with iref open, at code."""
    lines = set_trim_code(deck_text, code).splitlines()
    reference = line_index(lines, r"^Iref\s+vdd\s+iref\s", "reference source", DECK)
    lines[reference] = "Iref  vdd iref 0"
    transient = line_index(lines, r"^tran\s", "transient", DECK)
    lines[transient] = "op"
    return "\n".join(lines) + "\n"


def main():
    if_mhz = bench_if_mhz()
    root = Path.cwd()
    netlist = environment("SIGNOFF_NETLIST")
    header_text = header(Path(environment("SIGNOFF_HEADER")).read_text())

    deck = probe_deck(set_if_mode((root / DECK).read_text(), if_mhz), saturation_devices(netlist))
    text = assemble(deck, header_text, netlist, root)
    path = run_ngspice(text, run_folder() / "vce", RAW_FILE)

    figures, notes = measure(path.parent)

    # unbiased core, as at power-up or with iref open
    # The load nodes then sit at vdd, so an on trim switch (code 15) sees
    # its highest gate-source voltage and an off driver (code 0) its highest
    # gate-drain voltage.
    for code in UNBIASED_CODES:
        text = assemble(unbiased_deck(deck, code), header_text, netlist, root)
        folder = run_ngspice(text, run_folder() / f"unbiased_code{code:02d}", RAW_FILE).parent
        vgs, vgd, _ = gate_stress(folder)
        figures[f"vgs_unbiased_code{code:02d}_v"] = vgs.volts
        figures[f"vgd_unbiased_code{code:02d}_v"] = vgd.volts
        notes += [f"vgs unbiased worst {vgs.name} at code {code}",
                  f"vgd unbiased worst {vgd.name} at code {code}"]
    figures["vgs_max_v"] = max(figures["vgs_max_v"],
                               *(figures[f"vgs_unbiased_code{code:02d}_v"] for code in UNBIASED_CODES))
    figures["vgd_max_v"] = max(figures["vgd_max_v"],
                               *(figures[f"vgd_unbiased_code{code:02d}_v"] for code in UNBIASED_CODES))
    print_figures(figures)
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(run_command("vce_bench", main))
