# ============================================================================
# test_stress.py    rawfile reading and device voltage stress
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kakra.errors import MeasurementError
from kakra.rawfile import read_raw
from kakra.stress import (Device, Stress, bias_sources, inject_fingers, lowest_vce,
                          parse_listing, saturation_margin, saturation_vector, stress,
                          tail_units, worst, worst_vce, worst_vgs)

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
LISTING = CASES / "stress_flat.txt"
RAW     = CASES / "stress_vce.raw"

# Headroom case: points at 0, 1, 3, 4 and 5 ns. The 1 ns point holds the
# lowest value of every headroom figure, which the LO window (from 2 ns in
# the post, 3 ns here) must leave out.
HEADROOM_LISTING = CASES / "headroom_flat.txt"
HEADROOM_RAW     = CASES / "headroom_vce.raw"
LO_FROM_S        = 3e-9


def binary_raw(path, names, table, points=None):
    """Write a real binary rawfile the way ngspice lays it out."""
    lines = ["Title: round trip", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}",
             f"No. Points: {points or len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Binary:")
    header = ("\n".join(lines) + "\n").encode()
    path.write_bytes(header + np.asarray(table, dtype="<f8").tobytes())
    return path


# ----------------------------------------------------------------------------
# Rawfile
# ----------------------------------------------------------------------------

def test_ascii_rawfile():
    waves = read_raw(RAW)
    assert len(waves) == 13
    assert waves["time"].tolist() == [0.0, 1e-9, 2e-9, 3e-9]
    assert waves["v(xdut.xbias.pg)"].tolist() == [1.5, 1.4, 1.3, 1.6]
    assert waves["i(vdd)"][1] == -0.013


def test_binary_rawfile_round_trip(tmp_path):
    names = ["time", "v(xdut.base_p)", "v(xdut.xcore.em_p)"]
    table = np.array([[0.0, 0.9, 0.1], [1e-12, 0.95, 0.15], [2e-12, 0.97, -0.2]])
    waves = read_raw(binary_raw(tmp_path / "a.raw", names, table))
    assert list(waves) == names
    for index, name in enumerate(names):
        assert np.array_equal(waves[name], table[:, index])


def test_truncated_rawfiles_fail(tmp_path):
    names = ["time", "v(a)"]
    table = np.array([[0.0, 1.0], [1e-12, 2.0]])
    binary_raw(tmp_path / "short.raw", names, table)
    data = (tmp_path / "short.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-3])
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "short.raw")

    with pytest.raises(MeasurementError):
        read_raw(binary_raw(tmp_path / "count.raw", names, table, points=3))

    lines = RAW.read_text().splitlines()
    (tmp_path / "short_ascii.raw").write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "short_ascii.raw")


@pytest.mark.parametrize("change", [
    ("Flags: real", "Flags: complex"),
    ("No. Variables: 13", "No. Variables: 12"),
    ("\t1.400000000000000e+00", "\tnan"),
    ("\t1.400000000000000e+00", "\tabc"),
])
def test_garbled_rawfiles_fail(tmp_path, change):
    text = RAW.read_text()
    assert change[0] in text
    (tmp_path / "bad.raw").write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "bad.raw")


def test_missing_and_empty_rawfile_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "empty.raw")


# ----------------------------------------------------------------------------
# Listing
# ----------------------------------------------------------------------------

def test_listing_devices():
    devices = parse_listing(LISTING)
    kinds = {device.name: device.kind for device in devices}
    assert kinds == {
        "q.xdut.xcore.xquad.xq3a.qnpn13g2": "npn",
        "q.xdut.xcore.xgm.xq1a.qnpn13g2":   "npn",
        "q.xdut.xbias.xq9.qnpn13g2":        "npn",
        "n.xdut.xbias.xm1.nsg13_hv_nmos":   "nmos",
        "n.xdut.xifbuf.xm3.nsg13_hv_nmos":  "nmos",
        "n.xdut.xbias.xm5.nsg13_hv_pmos":   "pmos",
    }
    quad = devices[0]
    assert quad.nodes == {"c": "xdut.if_p", "b": "xdut.xcore.lo_p", "e": "xdut.xcore.em_p"}
    assert devices[-1].nodes == {"d": "xdut.xbias.n2", "g": "xdut.xbias.pg",
                                 "s": "vdd", "b": "vdd"}


def test_listing_without_devices_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasurementError):
        parse_listing(tmp_path / "empty.txt")

    npn_only = [line for line in LISTING.read_text().splitlines()
                if "hv_" not in line]
    (tmp_path / "npn_only.txt").write_text("\n".join(npn_only))
    with pytest.raises(MeasurementError):
        parse_listing(tmp_path / "npn_only.txt")

    with pytest.raises(MeasurementError):
        parse_listing(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Stress
# ----------------------------------------------------------------------------

def test_case_maxima():
    results = stress(parse_listing(LISTING), read_raw(RAW))
    volts = {result.name: result.volts for result in results}
    assert volts["q.xdut.xcore.xquad.xq3a.qnpn13g2"] == pytest.approx(2.1)
    assert volts["q.xdut.xcore.xgm.xq1a.qnpn13g2"] == pytest.approx(0.8)
    assert volts["q.xdut.xbias.xq9.qnpn13g2"] == pytest.approx(0.85)
    assert volts["n.xdut.xifbuf.xm3.nsg13_hv_nmos"] == pytest.approx(1.2)

    # PMOS gate-source as a magnitude
    assert volts["n.xdut.xbias.xm5.nsg13_hv_pmos"] == pytest.approx(2.0)

    vce, npn_count = worst_vce(results)
    vgs, mos_count = worst_vgs(results)
    assert (vce.name, npn_count) == ("q.xdut.xcore.xquad.xq3a.qnpn13g2", 3)
    assert (vgs.name, mos_count) == ("n.xdut.xbias.xm5.nsg13_hv_pmos", 3)
    assert vce.volts == pytest.approx(2.1) and vgs.volts == pytest.approx(2.0)


def test_worst_in_both_orders():
    low = Stress("q.xdut.xq1.qnpn13g2", "npn", 1.1)
    high = Stress("q.xdut.xq2.qnpn13g2", "npn", 1.4)
    gate = Stress("n.xdut.xm1.nsg13_hv_nmos", "nmos", 3.0)
    for results in ([low, high, gate], [gate, high, low]):
        assert worst_vce(results) == (high, 2)
        assert worst_vgs(results) == (gate, 1)
    with pytest.raises(MeasurementError):
        worst([low, high], ("pmos",))


def test_worst_device_follows_waveforms():
    devices = [Device("q.a", "npn", {"c": "c1", "b": "b", "e": "0"}),
               Device("q.b", "npn", {"c": "c2", "b": "b", "e": "0"})]
    waves = {"v(c1)": np.array([1.0, 1.3]), "v(c2)": np.array([1.2, 0.9])}
    assert worst_vce(stress(devices, waves))[0].name == "q.a"
    waves["v(c1)"], waves["v(c2)"] = waves["v(c2)"], waves["v(c1)"]
    assert worst_vce(stress(devices, waves))[0].name == "q.b"


def test_missing_node_fails():
    waves = read_raw(RAW)
    del waves["v(xdut.xbias.pg)"]
    with pytest.raises(MeasurementError, match="xdut.xbias.pg"):
        stress(parse_listing(LISTING), waves)


# ----------------------------------------------------------------------------
# Post command
# ----------------------------------------------------------------------------

def run_post(folder):
    return subprocess.run(
        [sys.executable, "-m", "kakra.post_vce"], cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True, text=True)


def test_post_vce(tmp_path):
    shutil.copy(HEADROOM_LISTING, tmp_path / "flat.txt")
    shutil.copy(HEADROOM_RAW, tmp_path / "vce.raw")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr

    lines = result.stdout.splitlines()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in lines if " = " in line)}
    assert figures == pytest.approx({"vce_max_v": 1.4, "vgs_max_v": 1.6, "vgd_max_v": 1.7,
                                     "vce_min_v": 0.4,
                                     "tail_margin_v": 0.4, "inject_margin_v": 0.35,
                                     "bias_margin_v": 2.3})
    notes = [line for line in lines if "=" not in line]
    assert notes == [
        "vce worst q.xdut.xcore.xgm_xq1a.qnpn13g2 of 3 npn13G2",
        "vgs worst n.xdut.xcore.x1.nsg13_hv_pmos of 5 HV MOS",
        "vgd worst n.xdut.xbias.xmn3.nsg13_hv_nmos of 5 HV MOS",
        "vce lowest q.xdut.xcore.x49.qnpn13g2 of 2 npn13G2 over the LO period",
        "tail margin worst n.xdut.xbias.xmt1.nsg13_hv_nmos of 1 units",
        "injection margin worst n.xdut.xcore.x4.nsg13_hv_pmos of 2 fingers",
        "bias margin worst n.xdut.xbias.xmn3.nsg13_hv_nmos of 1 sources",
    ]


def test_post_vce_missing_raw_fails(tmp_path):
    shutil.copy(HEADROOM_LISTING, tmp_path / "flat.txt")
    result = run_post(tmp_path)
    assert result.returncode != 0 and not result.stdout and "vce.raw" in result.stderr


def test_post_vce_without_tail_or_saturation_vector_fails(tmp_path):
    # the first case has no tail unit
    shutil.copy(LISTING, tmp_path / "flat.txt")
    shutil.copy(RAW, tmp_path / "vce.raw")
    result = run_post(tmp_path)
    assert result.returncode != 0 and not result.stdout

    # a saturation vector dropped from the rawfile
    shutil.copy(HEADROOM_LISTING, tmp_path / "flat.txt")
    text = HEADROOM_RAW.read_text().replace("[vdss])", "[vdsx])", 1)
    (tmp_path / "vce.raw").write_text(text)
    result = run_post(tmp_path)
    assert result.returncode != 0 and not result.stdout and "vdss" in result.stderr


def test_rawfile_subset_and_missing_vector():
    waves = read_raw(RAW, ["v(xdut.xbias.pg)", "time"])
    assert set(waves) == {"time", "v(xdut.xbias.pg)"}
    assert waves["v(xdut.xbias.pg)"].tolist() == [1.5, 1.4, 1.3, 1.6]
    with pytest.raises(MeasurementError):
        read_raw(RAW, ["v(absent)"])


# ----------------------------------------------------------------------------
# Headroom over the LO period
# ----------------------------------------------------------------------------

def headroom():
    devices = parse_listing(HEADROOM_LISTING)
    return devices, read_raw(HEADROOM_RAW)


def test_headroom_device_groups():
    devices, _ = headroom()
    names = lambda chosen: [device.name for device in chosen]
    assert names(tail_units(devices, "xdut.tail")) == ["n.xdut.xbias.xmt1.nsg13_hv_nmos"]
    assert names(inject_fingers(devices, ("xdut.xcore.em_p", "xdut.xcore.em_n"))) == [
        "n.xdut.xcore.x1.nsg13_hv_pmos", "n.xdut.xcore.x4.nsg13_hv_pmos"]

    # the diode-connected replica and the tail unit are no bias sources
    assert names(bias_sources(devices, "n.xdut.xbias.", "xdut.tail")) == [
        "n.xdut.xbias.xmn3.nsg13_hv_nmos"]
    assert saturation_vector("n.xdut.xbias.xmt1.nsg13_hv_nmos") == \
        "v(@n.xdut.xbias.xmt1.nsg13_hv_nmos[vdss])"


def test_lowest_vce_skips_dummies_and_the_lo_start():
    devices, waves = headroom()
    lowest, count = lowest_vce(devices, waves, LO_FROM_S)
    assert (lowest.name, count) == ("q.xdut.xcore.x49.qnpn13g2", 2)
    assert lowest.volts == pytest.approx(0.4)

    # from t = 0 the 1 ns point counts
    assert lowest_vce(devices, waves, 0)[0].volts == pytest.approx(0.2)


def test_saturation_margins():
    devices, waves = headroom()
    tail, _ = saturation_margin(tail_units(devices, "xdut.tail"), waves, LO_FROM_S)
    assert tail.volts == pytest.approx(0.4)

    # drain and source swapped on x4: the margin takes |Vds|
    inject, count = saturation_margin(inject_fingers(devices, ("xdut.xcore.em_p",)), waves,
                                      LO_FROM_S)
    assert (inject.name, count) == ("n.xdut.xcore.x4.nsg13_hv_pmos", 2)
    assert inject.volts == pytest.approx(0.35)
    assert saturation_margin(bias_sources(devices, "n.xdut.xbias.", "xdut.tail"), waves,
                             LO_FROM_S)[0].volts == pytest.approx(2.3)


def test_lowest_in_both_orders():
    devices = [Device("q.a", "npn", {"c": "c1", "b": "b", "e": "0"}),
               Device("q.b", "npn", {"c": "c2", "b": "b", "e": "0"}),
               Device("n.a", "nmos", {"d": "c1", "g": "b", "s": "0", "b": "0"}),
               Device("n.b", "nmos", {"d": "c2", "g": "b", "s": "0", "b": "0"})]
    waves = {"time": np.array([0.0, 1.0]), "v(c1)": np.array([0.9, 0.5]),
             "v(c2)": np.array([0.3, 0.7]), "v(b)": np.array([0.8, 0.8]),
             "v(@n.a[vdss])": np.array([0.1, 0.1]), "v(@n.b[vdss])": np.array([0.1, 0.1])}
    assert lowest_vce(devices, waves, 0.5)[0].name == "q.a"
    assert saturation_margin(devices[2:], waves, 0.5)[0].name == "n.a"
    waves["v(c1)"], waves["v(c2)"] = waves["v(c2)"], waves["v(c1)"]
    assert lowest_vce(devices, waves, 0.5)[0].name == "q.b"
    assert saturation_margin(devices[2:], waves, 0.5)[0].name == "n.b"


def test_headroom_without_input_fails():
    devices, waves = headroom()
    with pytest.raises(MeasurementError, match="no points"):
        lowest_vce(devices, waves, 1.0)
    with pytest.raises(MeasurementError, match="no MOS"):
        saturation_margin([], waves, LO_FROM_S)
    with pytest.raises(MeasurementError, match="no time"):
        lowest_vce(devices, {name: wave for name, wave in waves.items() if name != "time"},
                   LO_FROM_S)
    dummies = [device for device in devices if device.name == "q.xdut.xcore.x43.qnpn13g2"]
    with pytest.raises(MeasurementError, match="no npn13G2"):
        lowest_vce(dummies, waves, LO_FROM_S)


def test_gate_drain_stress_reads_the_drain():
    # gate 1.2 V, source 0, drain 2.9 V: 1.2 V gate-source and 1.7 V gate-drain
    devices = [Device("n1", "nmos", {"d": "a", "g": "b", "s": "0", "b": "0"}),
               Device("n2", "nmos", {"d": "b", "g": "a", "s": "0", "b": "0"})]
    waves = {"v(a)": np.array([2.9, 2.9]), "v(b)": np.array([1.2, 1.2])}
    source = {result.name: result.volts for result in stress(devices, waves)}
    drain = {result.name: result.volts for result in stress(devices, waves, drain=True)}
    assert source == pytest.approx({"n1": 1.2, "n2": 2.9})
    assert drain == pytest.approx({"n1": 1.7, "n2": 1.7})
