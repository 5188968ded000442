# ============================================================================
# test_netlist.py      core device roles from a netlist
# ============================================================================

from collections import Counter
from pathlib import Path

import pytest

from kakra.errors import MeasurementError
from kakra.netlist import core_devices, quad_groups

ROOT      = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "tests" / "cases" / "core_extracted.spice"


def schematic(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("".join((ROOT / "ip" / name).read_text() for name in
                            ("kakra_core.spice", "kakra_gm.spice", "kakra_inject.spice",
                             "kakra_quad.spice")))
    return path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_extracted_roles():
    devices = core_devices(EXTRACTED)
    roles = {device.path: device.role for device in devices}
    assert roles["x49"] == "quad" and roles["xgm_xq1a"] == "gm" and roles["x1"] == "inject"
    assert roles["x16"] == "gm" and roles["x36"] == "inject"
    assert roles["x43"] == "dummy" and roles["x2"] == "dummy"
    assert roles["c0"] == "wiring" and roles["rfloat0"] == "wiring"
    pairs, sides = quad_groups(devices)
    assert pairs == {"em_p": ["x40", "x49"], "em_n": ["x38", "x48"]}
    assert sides == {"if_p": ["x38", "x49"], "if_n": ["x40", "x48"]}


def test_schematic_hierarchy_is_flattened(tmp_path):
    devices = core_devices(schematic(tmp_path))
    assert Counter(device.role for device in devices) == {"gm": 16, "quad": 8, "inject": 4}
    by_path = {device.path: device for device in devices}
    assert by_path["xgm.xr1a"].nodes == ("xgm.em_p1", "tail", "gnd")
    assert by_path["xquad.xq4b"].nodes == ("if_n", "lo_n", "em_p", "gnd")
    pairs, sides = quad_groups(devices)
    assert pairs["em_n"] == ["xquad.xq5a", "xquad.xq5b", "xquad.xq6a", "xquad.xq6b"]
    assert sides["if_p"] == ["xquad.xq3a", "xquad.xq3b", "xquad.xq5a", "xquad.xq5b"]


# ----------------------------------------------------------------------------
# Bad netlists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    ("X49 if_p lo_p em_p", "X49 vdd lo_p em_p"),
    ("X13 xgm_em_n1 tail gnd rppd", "X13 stray tail gnd rppd"),
    ("X38 if_p lo_n em_n gnd npn13g2", "X38 if_p lo_n em_n npn13g2"),
    (".ends kakra_core", ""),
    (".subckt kakra_core", ".subckt kakra_other"),
    ("X38 if_p lo_n em_n gnd npn13g2 nx=2", "X38 if_p lo_n em_n gnd pnpmpa nx=2"),
])
def test_garbled_netlist_fails(tmp_path, change):
    text = EXTRACTED.read_text()
    assert change[0] in text
    path = tmp_path / "bad.spice"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(MeasurementError):
        core_devices(path)


def test_too_few_quad_devices_fail(tmp_path):
    text = "\n".join(line for line in EXTRACTED.read_text().splitlines()
                     if not line.startswith(("X48", "X49")))
    path = tmp_path / "short.spice"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        core_devices(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError):
        core_devices(tmp_path / "absent.spice")
