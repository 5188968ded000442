# ============================================================================
# test_conv_bench.py   device probes of the conversion bench
# ============================================================================

from pathlib import Path

import numpy as np

import pytest

from kakra.conv_bench import operating_point, probe_deck
from kakra.errors import MeasurementError
from kakra.netlist import core_devices

ROOT    = Path(__file__).resolve().parents[1]
DEVICES = core_devices(ROOT / "tests" / "cases" / "core_extracted.spice")
DECK    = (ROOT / "benches" / "conv.sp").read_text()


def test_probes_follow_the_extracted_names():
    lines = probe_deck(DECK, DEVICES).splitlines()
    save = next(line for line in lines if line.startswith("save @q"))
    assert "@q.xdut.xcore.x49.qnpn13g2[ie]" in save and "@q.xdut.xcore.x38.qnpn13g2[ic]" in save
    assert "x43" not in save and "xgm_xq1a" not in save
    assert lines.index(save) == lines.index("tran 1p 15n 0 1p") - 1

    write = next(line for line in lines if line.startswith("wrdata conv_devices.dat"))
    assert write.split()[2:] == save.split()[1:]
    assert lines.index(write) > next(index for index, line in enumerate(lines)
                                     if line.startswith("wrdata conv.dat"))

    gm = next(line for line in lines if line.startswith("let op_gm_ma"))
    assert gm == "let op_gm_ma = 1000*(@q.xdut.xcore.xgm_xq1a.qnpn13g2[ic])"
    inject = next(line for line in lines if line.startswith("let op_inj_ma"))
    assert inject == "let op_inj_ma = 1000*(@n.xdut.xcore.x1.nsg13_hv_pmos[ids])"
    assert lines.index(gm) == lines.index("op") + 1


@pytest.mark.parametrize("anchor", ["tran 1p 15n 0 1p", "\nop\n", "wrdata conv.dat"])
def test_missing_or_repeated_anchor_fails(anchor):
    with pytest.raises(MeasurementError):
        probe_deck(DECK.replace(anchor, "\n* gone\n"), DEVICES)
    with pytest.raises(MeasurementError):
        probe_deck(DECK.replace(anchor, anchor + "\n" + anchor.strip() + "\n"), DEVICES)


def test_operating_point_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nop_gm_ma = 3.0226\nop_inj_ma = 1.3133\nop_em_v = 1.137\n")
    assert operating_point(log) == {"op_gm_ma": 3.0226, "op_inj_ma": 1.3133, "op_em_v": 1.137}


@pytest.mark.parametrize("text", ["op_gm_ma = 3.0\n", "op_gm_ma = 3.0\nop_inj_ma = 1.3.1\n", ""])
def test_garbled_or_missing_operating_point_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasurementError):
        operating_point(log)
