# ============================================================================
# test_model_bench.py   model bench deck edits and model figures
# ============================================================================

import math
from pathlib import Path

import pytest

from kakra import model_bench
from kakra.errors import MeasurementError
from kakra.netlist import Device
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


def equation_gains(temperature_c, mid=4.2):
    params = LoadParameters(temperature=temperature_c)
    return {code: mid * 10 ** (gain_step_db(code, params) / 20) for code in range(16)}


def test_model_steps_against_the_equation(tmp_path):
    gains = equation_gains(85.0)
    write_steps(tmp_path, gains)
    assert model_bench.model_steps(tmp_path, 85.0) < 1e-6

    # the same steps read at another temperature, and one step doubled
    assert model_bench.model_steps(tmp_path, -40.0) > 0.05
    gains[15] = gains[15] / 10 ** (gain_step_db(15, LoadParameters(temperature=85.0)) / 20)
    write_steps(tmp_path, gains)
    assert model_bench.model_steps(tmp_path, 85.0) == pytest.approx(
        -gain_step_db(15, LoadParameters(temperature=85.0)), abs=1e-6)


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
        model_bench.model_steps(tmp_path, 27.0)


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
