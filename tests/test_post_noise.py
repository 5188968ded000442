# ============================================================================
# test_post_noise.py   noise bench post command
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from kakra import post_noise
from kakra.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CORE = ("kakra_core.spice", "kakra_gm.spice", "kakra_inject.spice", "kakra_quad.spice")

K = 1.380649e-23
Q = 1.602176634e-19
T = 300.15
GAIN_DB = 8.0
LO_V = 0.3

# one device per term, V^2/Hz in each dump
DEVICES = {
    "source":      ["rrfp", "rrfn"],
    "shunt_match": ["n.xrfin.xr3.nr1"],
    "gm":          ["q.xcore.xgm.xq1a.qnpn13g2"],
    "inject":      ["n.xcore.xinj.xm1.nsg13_hv_pmos"],
    "quad":        ["q.xcore.xquad.xq3a.qnpn13g2"],
    "lo_source":   ["rlop"],
    "loads_trim":  ["n.xload.xrl1.nr1"],
    "buffer":      ["q.xbuf.xq7.qnpn13g2"],
    "bias":        ["n.xbias.xmn0.nsg13_hv_nmos"],
}
SIDEBAND = {"source": 1e-18, "shunt_match": 1e-19, "gm": 1e-17, "inject": 1e-18,
            "quad": 5e-18, "lo_source": 0.0, "loads_trim": 2e-18, "buffer": 1e-19, "bias": 0.0}
UPPER = dict(SIDEBAND, source=1.2e-18, gm=2e-17)
SWITCHED = {"source": 3e-19, "shunt_match": 1e-20, "gm": 4e-17, "inject": 4e-18,
            "quad": 2e-19, "lo_source": 1e-21, "loads_trim": 6e-19, "buffer": 8e-20, "bias": 1e-22}
BALANCED = dict(SWITCHED, quad=3e-18, lo_source=1e-20)


def write_dump(path, frequency, densities):
    lines = [f"frequency = {frequency:e}"]
    total = 0.0
    for term, devices in DEVICES.items():
        for device in devices:
            share = densities[term] / len(devices)
            total += share
            lines.append(f"onoise_{device} = {math.sqrt(share):e}")
            lines.append(f"onoise_{device}_thermal = {math.sqrt(share):e}")
    lines.append(f"onoise_spectrum = {math.sqrt(total):e}")
    path.write_text("\n".join(lines) + "\n")


def write_transient(path, if_hz=100e6):
    time = np.linspace(0, 15e-9, 60001)
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** ((-40 + GAIN_DB) / 10))
    if_p = 1.4 + amplitude / 2 * np.sin(2 * np.pi * if_hz * time)
    quad_p = 2.0 + LO_V / 2 * np.sin(2 * np.pi * (12.2e9 - if_hz) * time)
    rows = np.column_stack([time, if_p, 2.8 - if_p, quad_p, 4.0 - quad_p])
    np.savetxt(path, rows, header="time v(if_p) v(if_n) v(quad_p) v(quad_n)", comments="")


POLES_HZ = {0: 1.5e9, 8: 2.2e9, 15: 3.4e9}


def write_node(path, pole_hz, ohm=1250.0):
    frequency = np.logspace(7, 10, 121)
    impedance = ohm / np.sqrt(1 + (frequency / pole_hz) ** 2)
    rows = np.column_stack([frequency, impedance])
    np.savetxt(path, rows, header="frequency mag(v(load_p)-v(load_n))", comments="")


@pytest.fixture(params=[100, 1000])
def folder(tmp_path, request):
    if_hz = request.param * 1e6
    write_dump(tmp_path / "noise_switched_if.txt", if_hz, SWITCHED)
    write_dump(tmp_path / "noise_balanced_if.txt", if_hz, BALANCED)
    write_dump(tmp_path / "noise_switched_lsb.txt", 12.2e9 - 2 * if_hz, SIDEBAND)
    write_dump(tmp_path / "noise_switched_usb.txt", 12.2e9, UPPER)
    write_transient(tmp_path / "noise_tran.dat", if_hz)
    for code, pole in POLES_HZ.items():
        write_node(tmp_path / f"node_code{code:02d}.txt", pole)
    (tmp_path / "run.log").write_text(f"bench_if_mhz = {request.param}\n")
    (tmp_path / "cells.spice").write_text("".join((ROOT / "ip" / name).read_text() for name in CORE))
    return tmp_path


def expected_factor():
    source = 2 * K * T * 10 ** (GAIN_DB / 10)
    rf = (sum(SIDEBAND[term] + UPPER[term] for term in ("shunt_match", "gm", "inject"))
          / (SIDEBAND["source"] + UPPER["source"]))
    added = rf * source + (math.pi ** 2 / 8 - 1) * (1 + rf) * source
    added += sum(SWITCHED[term] for term in ("loads_trim", "buffer", "bias")) / 50
    alpha = 2 / math.pi * math.asin(4 * K * T / Q / LO_V)
    added += sum(alpha * BALANCED[term] + (1 - alpha) * SWITCHED[term]
                 for term in ("quad", "lo_source")) / 50
    return 1 + added / source, alpha


def test_known_noise_figure(folder):
    figures, notes = post_noise.measure(folder, temperature=T)
    factor, alpha = expected_factor()
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(factor), abs=0.01)
    assert figures["nf_alpha"] == pytest.approx(alpha, rel=1e-3)
    assert figures["nf_gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert figures["nf_lo_base_v"] == pytest.approx(LO_V, rel=1e-3)
    assert figures["nf_gm_ohm"] == pytest.approx(12.5 * 3e-17 / 2.2e-18, rel=1e-3)
    assert any("estimate" in note for note in notes)


def test_swapped_sidebands_give_the_same_figure(folder):
    first, _ = post_noise.measure(folder, temperature=T)
    lower = folder / "noise_switched_lsb.txt"
    upper = folder / "noise_switched_usb.txt"
    text = lower.read_text()
    lower.write_text(upper.read_text())
    upper.write_text(text)
    second, _ = post_noise.measure(folder, temperature=T)
    assert second["nf_dsb_db"] == pytest.approx(first["nf_dsb_db"], abs=1e-9)


def test_unknown_device_fails(folder):
    path = folder / "noise_switched_if.txt"
    path.write_text(path.read_text().replace("onoise_rlop =", "onoise_rstray ="))
    with pytest.raises(MeasurementError):
        post_noise.measure(folder, temperature=T)


@pytest.mark.parametrize("name", ["noise_balanced_if.txt", "noise_tran.dat"])
def test_missing_file_fails(folder, name):
    (folder / name).unlink()
    with pytest.raises(MeasurementError):
        post_noise.measure(folder, temperature=T)


def test_temperature_must_be_set(folder, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasurementError):
        post_noise.measure(folder)
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    with pytest.raises(MeasurementError):
        post_noise.measure(folder)


def test_core_terms_follow_the_extracted_roles():
    terms = post_noise.noise_terms(ROOT / "tests" / "cases" / "core_extracted.spice")
    assert "*.xcore.x49.*" in terms["quad"] and "*.xcore.x43.*" in terms["quad"]
    assert "*.xcore.xgm_xq1a.*" in terms["gm"] and "*.xcore.x16.*" in terms["gm"]
    assert "*.xcore.x1.*" in terms["inject"] and "*.xcore.x2.*" in terms["inject"]
    assert "*.xcore.rfloat0" in terms["quad"]
    assert not any("c0" in pattern for patterns in terms.values() for pattern in patterns)


def test_missing_cells_file_fails(folder):
    (folder / "cells.spice").unlink()
    with pytest.raises(MeasurementError):
        post_noise.measure(folder, temperature=T)


def test_schematic_wire_loads_join_no_term(tmp_path):
    cells = tmp_path / "cells.spice"
    text = "".join((ROOT / "ip" / name).read_text() for name in CORE)
    cells.write_text(text.replace(".ends kakra_core", "XW1 em_p gnd cparasitic c=15f\n.ends kakra_core"))
    terms = post_noise.noise_terms(cells)
    assert not any("xw1" in pattern for patterns in terms.values() for pattern in patterns)
    assert "*.xcore.xquad.xq3a.*" in terms["quad"]


# ----------------------------------------------------------------------------
# IF node pole
# ----------------------------------------------------------------------------

def test_node_pole_known_answer(folder):
    figures, _ = post_noise.measure(folder, temperature=T)
    # single poles, read within the sweep's log interpolation
    assert figures["if_pole_code00_ghz"] == pytest.approx(1.5, rel=2e-3)
    assert figures["if_pole_code15_ghz"] == pytest.approx(3.4, rel=2e-3)
    assert figures["if_pole_ghz"] == figures["if_pole_code00_ghz"]


def test_node_pole_takes_the_lowest_code_either_way(folder):
    write_node(folder / "node_code00.txt", 4.0e9)
    write_node(folder / "node_code15.txt", 1.2e9)
    figures, _ = post_noise.measure(folder, temperature=T)
    assert figures["if_pole_ghz"] == pytest.approx(1.2, rel=2e-3)


def test_node_pole_needs_a_fall(tmp_path):
    write_node(tmp_path / "flat.txt", 1e12)
    with pytest.raises(MeasurementError):
        post_noise.node_pole_hz(tmp_path / "flat.txt")


@pytest.mark.parametrize("text", ["", "frequency mag(v(load_p)-v(load_n))\n1e7 100\n",
                                  "frequency mag(v(load_p)-v(load_n))\n1e7 100\n2e7 x\n",
                                  "time mag(v(load_p)-v(load_n))\n1e7 100\n2e7 10\n",
                                  "frequency mag(v(load_p)-v(load_n))\n2e7 100\n1e7 10\n3e7 5\n"])
def test_garbled_node_sweep_fails(tmp_path, text):
    path = tmp_path / "node.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        post_noise.node_pole_hz(path)


def test_missing_node_sweep_fails(folder):
    (folder / "node_code08.txt").unlink()
    with pytest.raises(MeasurementError):
        post_noise.measure(folder, temperature=T)
