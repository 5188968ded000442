# ============================================================================
# test_vce_bench.py    saturation probes of the vce bench
# ============================================================================

from pathlib import Path

import pytest

from kakra.errors import MeasurementError
from kakra.vce_bench import DECK, probe_deck, saturation_devices

ROOT      = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "tests" / "cases" / "core_extracted.spice"


def netlist(tmp_path, bias=True):
    path = tmp_path / "cells.spice"
    text = EXTRACTED.read_text()
    if bias:
        text += (ROOT / "ip" / "kakra_bias.spice").read_text()
    path.write_text(text)
    return path


def test_saturation_devices(tmp_path):
    names = saturation_devices(netlist(tmp_path))
    assert names[-2:] == ["n.xdut.xcore.x0.nsg13_hv_pmos", "n.xdut.xcore.x1.nsg13_hv_pmos"]
    sources = names[:-2]
    assert {f"n.xdut.xbias.xmt{unit}.nsg13_hv_nmos" for unit in range(1, 9)} <= set(sources)
    assert {"n.xdut.xbias.xmn1.nsg13_hv_nmos", "n.xdut.xbias.xmn2.nsg13_hv_nmos",
            "n.xdut.xbias.xmp1.nsg13_hv_pmos"} <= set(sources)

    # diode-connected devices set a gate and are no current source
    for diode in ("xmn0", "xmtr"):
        assert f"n.xdut.xbias.{diode}.nsg13_hv_nmos" not in sources
    for diode in ("xmp0", "xmpi"):
        assert f"n.xdut.xbias.{diode}.nsg13_hv_pmos" not in sources


def test_saturation_devices_need_both_blocks(tmp_path):
    with pytest.raises(MeasurementError, match="kakra_bias"):
        saturation_devices(netlist(tmp_path, bias=False))


def test_probe_deck_saves_before_the_transient():
    text = probe_deck((ROOT / DECK).read_text(), ["n.a.nsg13_hv_nmos", "n.b.nsg13_hv_pmos"])
    lines = text.splitlines()
    save = lines.index("save all @n.a.nsg13_hv_nmos[vdss] @n.b.nsg13_hv_pmos[vdss]")
    assert lines[save + 1].startswith("tran ")


def test_probe_deck_needs_one_transient():
    deck = (ROOT / DECK).read_text()
    transient = next(line for line in deck.splitlines() if line.startswith("tran "))
    with pytest.raises(MeasurementError):
        probe_deck(deck.replace(transient, ""), ["n.a.nsg13_hv_nmos"])
    with pytest.raises(MeasurementError):
        probe_deck(deck.replace(transient, transient + "\n" + transient), ["n.a.nsg13_hv_nmos"])
