# ============================================================================
# npn13g2.py     npn13G2 cells from the kit's KLayout PCell, one GDS each
# ============================================================================
#
# Magic's own npn13G2 generator draws cells that the kit's DRC deck refuses,
# so the core reads the kit's PCell, flattened, from build/layout/.
#
# usage: $PYTHON_EXE layout/npn13g2.py OUTDIR NX [NX ...]
#        writes OUTDIR/npn13g2_nxN.gds with top cell npn13g2_nxN

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import pya                # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library


def write_npn(folder, nx):
    """One npn13G2 of nx emitters, flattened into its own GDS."""
    layout = pya.Layout()
    pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    if pcell is None or pcell.bbox().empty():
        raise SystemExit(f"npn13g2.py: the kit's PCell drew no npn13G2 for Nx {nx}")
    top = layout.create_cell(f"npn13g2_nx{nx}")
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)
    path = os.path.join(folder, f"npn13g2_nx{nx}.gds")
    layout.write(path)
    return path


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: npn13g2.py OUTDIR NX [NX ...]")
    os.makedirs(sys.argv[1], exist_ok=True)
    for nx in sys.argv[2:]:
        print(write_npn(sys.argv[1], int(nx)))
