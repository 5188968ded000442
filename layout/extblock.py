# ============================================================================
# extblock.py    adds the kit's EXTBlock (111/0) over every rppd body
# ============================================================================
#
# Magic writes an rppd as its body on 128/0 with poly only at the heads and
# no EXTBlock, so the kit's decks see no resistor. In every cell that holds
# 128/0, EXTBlock is drawn as the merged union of 5/0 and 128/0 grown by
# 0.2 um (Rppd.d asks for 0.18 um).
#
# usage: $PYTHON_EXE layout/extblock.py IN.gds OUT.gds

import os
import sys

import klayout.db as db

RPPD_BODY = (128, 0)
POLY      = (5, 0)
EXTBLOCK  = (111, 0)
GROW_UM   = 0.2


def add_extblock(source, target):
    if not os.path.isfile(source) or os.path.getsize(source) == 0:
        raise SystemExit(f"extblock.py: {source} is missing or empty; see magic.log beside it")
    layout = db.Layout()
    layout.read(source)
    body = layout.layer(*RPPD_BODY)
    poly = layout.layer(*POLY)
    block = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))

    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(body))
        if bodies.is_empty():
            continue
        region = (bodies + db.Region(cell.shapes(poly))).merged().sized(grow)
        cell.shapes(block).insert(region)
        count += 1
    if count == 0:
        raise SystemExit(f"extblock.py: no rppd body (128/0) in {source}")
    layout.write(target)
    print(f"extblock.py: EXTBlock added in {count} cells, {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: extblock.py IN.gds OUT.gds")
    add_extblock(sys.argv[1], sys.argv[2])
