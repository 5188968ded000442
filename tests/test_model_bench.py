# ============================================================================
# test_model_bench.py   model bench deck edits and model figures
# ============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from kakra import model_bench
from kakra.bench import set_if_mode
from kakra.errors import MeasurementError
from kakra.netlist import Device
from kakra.post_band import RF_MHZ as BAND_MHZ
from kakra.trim import LoadParameters, gain_step_db
from kakra.twotone import available_dbm

ROOT = Path(__file__).resolve().parents[1]

HEADER = """* slow
.lib /kit/cornerHBT.lib hbt_wcs
.temp -40
.param vdd=3.0
"""

DEVICES = [
    Device("xgm_xq1a", "npn13g2", ("em_p", "base_p", "xgm_em_p1", "gnd"), "gm"),
    Device("xgm_xq1b", "npn13g2", ("em_p", "base_p", "xgm_em_p2", "gnd"), "gm"),
    Device("xgm_xq2a", "npn13g2", ("em_n", "base_n", "xgm_em_n1", "gnd"), "gm"),
    Device("x40", "npn13g2", ("if_n", "lo_n", "em_p", "gnd"), "quad"),
]


# ----------------------------------------------------------------------------
# Deck edits
# ----------------------------------------------------------------------------

def test_gm_probes_follow_every_transient():
    text = model_bench.gm_probes((ROOT / model_bench.GM_DECK).read_text(), DEVICES)
    lines = text.splitlines()
    transients = [index for index, line in enumerate(lines) if line.strip().startswith("tran ")]
    assert len(transients) == 2
    for index in transients:
        assert lines[index + 1].strip() == ("let gm_p = @q.xcore.xgm_xq1a.qnpn13g2[ic]"
                                            " + @q.xcore.xgm_xq1b.qnpn13g2[ic]")
        assert lines[index + 2].strip() == "let gm_n = @q.xcore.xgm_xq2a.qnpn13g2[ic]"
    assert "x40" not in text


def test_gm_probes_need_both_sides():
    with pytest.raises(MeasurementError):
        model_bench.gm_probes((ROOT / model_bench.GM_DECK).read_text(), DEVICES[:2])


def test_model_deck_levels_card_and_corner():
    text = model_bench.model_deck((ROOT / model_bench.MODEL_DECK).read_text(), HEADER,
                                  Path("/build/kakra_mixer.osdi"), Path("/run/card.mod"),
                                  [0.01, 0.02, 0.03])
    lines = text.splitlines()
    assert lines[0].startswith("KAKRA model")
    assert lines[1:6] == [".temp -40", ".param vdd=3.0", ".control",
                          "pre_osdi /build/kakra_mixer.osdi", ".endc"]
    assert "  foreach level 1.000000e-02 2.000000e-02 3.000000e-02" in lines
    assert ".include /run/card.mod" in lines
    assert ".lib" not in text


@pytest.mark.parametrize("deck", [model_bench.MODEL_DECK, model_bench.QUAD_DECK,
                                  model_bench.GM_DECK])
def test_decks_take_the_mode(deck):
    # one mode line, ifsel driven from it, and no IF or LO written as a number
    text = (ROOT / deck).read_text()
    assert re.findall(r"(?m)^\.param if_mhz=.*$", text) == [".param if_mhz=100"]
    assert "Vsel  selset 0 {ifsel_v}" in text
    assert re.search(r"(?m)^(NMIX|XLOAD) .* trim3 ifsel ", text)
    for fixed in ("12.1G", "100e6", "100 MHz below"):
        assert fixed not in text
    assert ".param if_mhz=1000\n" in set_if_mode(text, 1000)


def test_model_deck_in_the_1ghz_mode():
    deck = set_if_mode((ROOT / model_bench.MODEL_DECK).read_text(), 1000)
    text = model_bench.model_deck(deck, HEADER, Path("/a.osdi"), Path("/b.mod"), [0.01])
    assert text.count(".param if_mhz=1000") == 1
    assert "if_mhz=100\n" not in text


def test_model_deck_refuses_a_changed_deck():
    deck = (ROOT / model_bench.MODEL_DECK).read_text()
    for broken in (deck.replace("foreach level", "foreach step"),
                   deck.replace(".include kakra_fitted.mod", "")):
        with pytest.raises(MeasurementError):
            model_bench.model_deck(broken, HEADER, Path("/a.osdi"), Path("/b.mod"), [0.01])


def test_two_tone_levels_back_off_from_the_intercept():
    levels = model_bench.twotone_emf(-1.5)
    assert [available_dbm(level) for level in levels] == pytest.approx(
        [-31.5, -26.5, -21.5], abs=1e-9)

    # -40 dBm is 3.162 mV EMF a side
    assert available_dbm(3.162e-3) == pytest.approx(-40.0, abs=1e-3)


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------

def write_steps(folder, gains):
    lines = ["code gain"] + [f"{code} {gain:.9g}" for code, gain in gains.items()]
    (folder / "model_steps.txt").write_text("\n".join(lines) + "\n")


def equation_gains(params, mid=4.2):
    return {code: mid * 10 ** (gain_step_db(code, params) / 20) for code in range(16)}


@pytest.mark.parametrize("mhz", [100, 1000])
def test_model_steps_against_the_equation(tmp_path, mhz):
    params = LoadParameters(temperature=85.0, if_mhz=mhz)
    gains = equation_gains(params)
    write_steps(tmp_path, gains)
    assert model_bench.model_steps(tmp_path, params) < 1e-6

    # the same steps read in the other mode, 0.16 dB apart at code 0, and one step doubled
    other = LoadParameters(temperature=85.0, if_mhz=1100 - mhz)
    assert model_bench.model_steps(tmp_path, other) > 0.1
    gains[15] = gains[15] / 10 ** (gain_step_db(15, params) / 20)
    write_steps(tmp_path, gains)
    assert model_bench.model_steps(tmp_path, params) == pytest.approx(
        -gain_step_db(15, params), abs=1e-6)


@pytest.mark.parametrize("text", [
    "",
    "code gain\n" + "".join(f"{code} 4.2\n" for code in range(15)),
    "code gain\n" + "".join(f"{code} 4.2\n" for code in range(16)) + "3 4.2\n",
    "code gain\n" + "".join(f"{code} {'nan' if code == 3 else 4.2}\n" for code in range(16)),
    "code gain\n" + "".join(f"{code} {'x' if code == 3 else 4.2}\n" for code in range(16)),
    "code gain\n" + "".join(f"{code} {-1 if code == 3 else 4.2}\n" for code in range(16)),
])
def test_model_steps_garbled(tmp_path, text):
    (tmp_path / "model_steps.txt").write_text(text)
    with pytest.raises(MeasurementError):
        model_bench.model_steps(tmp_path, LoadParameters())


# two tones through a memoryless cubic at the IF, EMF per side in the name
A1 = 1.6
A3 = -0.9


def write_twotone(folder, levels, if_hz):
    time = np.arange(99.99e-9, 150.0001e-9, 5e-12)
    for mhz in BAND_MHZ:
        for level in levels:
            drive = 2 * level * (np.cos(2 * np.pi * if_hz * time)
                                 + np.cos(2 * np.pi * (if_hz + 20e6) * time + 0.4))
            output = A1 * drive + A3 * drive**3
            table = np.column_stack([time, 1.5 + output / 2, 1.5 - output / 2])
            np.savetxt(folder / f"model_twotone_{mhz}_{level:.6e}.dat", table,
                       header="time v(if_p) v(if_n)", comments="", fmt="%.12e")


@pytest.mark.parametrize("if_hz", [100e6, 1e9])
def test_model_iip3_of_a_cubic(tmp_path, if_hz):
    levels = model_bench.twotone_emf(-2.0)
    write_twotone(tmp_path, levels, if_hz)
    results = model_bench.model_iip3(tmp_path, levels, if_hz)
    expected = 10 * math.log10(4 / 3 * abs(A1 / A3) / 400 / 1e-3)
    assert list(results) == list(BAND_MHZ)
    for result in results.values():
        assert result.iip3_dbm == pytest.approx(expected, abs=0.01)
        assert result.im3_slope == pytest.approx(3.0, abs=0.01)


def test_model_iip3_needs_the_mode_of_the_run(tmp_path):
    levels = model_bench.twotone_emf(-2.0)
    write_twotone(tmp_path, levels, 1e9)
    with pytest.raises(MeasurementError):
        model_bench.model_iip3(tmp_path, levels, 100e6)


def write_noise(folder, model, source):
    total = math.sqrt(model**2 + 2 * source**2)
    (folder / "model_noise.txt").write_text(
        "frequency = 1.0e+08\n"
        f"inoise_spectrum = 5.5e-09\n"
        f"onoise_nmix = {model:.10e}\n"
        f"onoise_nmix_input = {model:.10e}\n"
        f"onoise_rrfn = {source:.10e}\n"
        f"onoise_rrfn_thermal = {source:.10e}\n"
        f"onoise_rrfp = {source:.10e}\n"
        f"onoise_rrfp_thermal = {source:.10e}\n"
        f"onoise_spectrum = {total:.10e}\n")


def test_model_noise_figure(tmp_path):
    write_noise(tmp_path, 1.142506e-08, 1.353168e-09)
    expected = 10 * math.log10((1.142506e-08**2 + 2 * 1.353168e-09**2) / (2 * 1.353168e-09**2))
    assert model_bench.model_noise_db(tmp_path) == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(15.64, abs=0.01)


def test_model_noise_needs_the_source(tmp_path):
    write_noise(tmp_path, 1e-8, 1e-9)
    text = (tmp_path / "model_noise.txt").read_text()
    (tmp_path / "model_noise.txt").write_text(
        "\n".join(line for line in text.splitlines() if "rrfp" not in line) + "\n")
    with pytest.raises(MeasurementError):
        model_bench.model_noise_db(tmp_path)
