# ============================================================================
# test_plots.py    sign-off run reader of the datasheet plots
# ============================================================================

import importlib.util
import math
from pathlib import Path

import pytest

from kakra.errors import MeasurementError
from kakra.trim import LoadParameters, gain_step_db

ROOT = Path(__file__).resolve().parents[1]

source = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(source)
source.loader.exec_module(plots)

CORNERS = {"tt": (3.3, 27), "slow": (3.0, -40), "fast": (3.6, 85)}
MID_DB  = {"tt": 8.0, "slow": 8.2, "fast": 7.6}
RF_MHZ  = (11700, 11900, 12200, 12500, 12700)


# ----------------------------------------------------------------------------
# Small run folder
# ----------------------------------------------------------------------------

def write(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_run(folder):
    spec = folder / "spec"
    write(folder / "netlists" / "kakra_core.spice",
          ["* kakra_core, extracted by Magic", ".subckt kakra_core a b", ".ends"])
    for offset, (corner, (vdd, temp)) in enumerate(CORNERS.items()):
        mid = MID_DB[corner]
        write(spec / "conv" / corner / "header.spice",
              [f"* run at {corner}", f".temp {temp}", f".param vdd={vdd}"])
        write(spec / "conv" / corner / "command.log", ["op_gm_ma = 3.02", f"cg_db = {mid}"])
        write(spec / "band" / corner / "post.log",
              [f"cg_{mhz}_db = {mid + 0.01 * (2 - index)}" for index, mhz in enumerate(RF_MHZ)]
              + ["flatness_db = 0.04"])

        # impedance doubles from code 8 down to code 0
        write(spec / "load" / corner / "load_z.txt",
              ["code impedance_ohm buffer_gain"]
              + [f"{code} {400 * 2 ** ((8 - code) / 8)} 0.66" for code in range(16)])

        for end, held in ((-40, mid + 0.2), (85, mid - 0.4)):
            write(spec / "trim" / f"{corner}_temp_{end}" / "command.log",
                  ["trim reading code  8 gives 7.994 dB at 27 C and 3.3 V", "trim_code = 8",
                   f"cg_trim_27c_db = {mid}", f"cg_trim_mid_db = {mid}",
                   f"cg_trimmed_db = {held}"])

        terms = [f"nf_{term}_ohm = {10.0 * (index + 1) + offset}"
                 for index, term in enumerate(plots.NOISE_TERMS)]
        write(spec / "noise" / corner / "post.log",
              ["nf_dsb_db = 15.6", "nf_gain_db = 7.99"] + terms
              + ["nf_dsb_db is an estimate from .noise, not a periodic noise analysis"])


# ----------------------------------------------------------------------------
# Good run
# ----------------------------------------------------------------------------

def test_good_run_is_read(tmp_path):
    write_run(tmp_path)
    run = plots.read_run(tmp_path)
    assert list(run) == ["tt", "slow", "fast"]

    slow = run["slow"]
    assert slow["label"] == "slow (3.0 V, -40 C)"
    assert slow["band_db"] == pytest.approx([8.22, 8.21, 8.2, 8.19, 8.18])
    assert slow["measured_db"][8] == pytest.approx(8.2)
    assert slow["measured_db"][0] == pytest.approx(8.2 + 20 * math.log10(2))
    assert slow["measured_db"][15] < slow["measured_db"][14] < 8.2

    # equation at the corner's own temperature
    cold = gain_step_db(0, LoadParameters(temperature=-40.0))
    assert slow["equation_db"][0] == pytest.approx(8.2 + cold)
    assert abs(cold - gain_step_db(0, LoadParameters(temperature=27.0))) > 1e-3
    assert slow["equation_db"][8] == pytest.approx(8.2)

    assert slow["trim_code"] == 8
    assert list(slow["trimmed_db"]) == [-40, 27, 85]
    assert list(slow["trimmed_db"].values()) == pytest.approx([8.4, 8.2, 7.8])
    assert run["fast"]["noise_ohm"][0] == pytest.approx(12.0)
    assert run["tt"]["noise_ohm"][-1] == pytest.approx(10.0 * len(plots.NOISE_TERMS))


# ----------------------------------------------------------------------------
# Damaged runs
# ----------------------------------------------------------------------------

def drop_line(path, start):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith(start)) + "\n")


def test_missing_figure_line_fails(tmp_path):
    write_run(tmp_path)
    drop_line(tmp_path / "spec" / "band" / "slow" / "post.log", "cg_12500_db")
    with pytest.raises(MeasurementError, match="no line 'cg_12500_db = value'"):
        plots.read_run(tmp_path)


@pytest.mark.parametrize("damage, message", [
    ("garbled",   "cg_db = 7.6x is not a number"),
    ("nan",       "cg_db = nan is not a number"),
    ("repeated",  "printed twice"),
    ("corner",    "noise/fast/post.log: cannot read"),
    ("codes",     "tt: the trim runs chose codes"),
    ("schematic", "not the extracted core"),
    ("header",    "not one usable line"),
])
def test_damaged_run_fails(tmp_path, damage, message):
    write_run(tmp_path)
    spec = tmp_path / "spec"
    conv = spec / "conv" / "fast" / "command.log"
    if damage == "garbled":
        conv.write_text("cg_db = 7.6x\n")
    elif damage == "nan":
        conv.write_text("cg_db = nan\n")
    elif damage == "repeated":
        conv.write_text("cg_db = 7.6\ncg_db = 7.9\n")
    elif damage == "corner":
        (spec / "noise" / "fast" / "post.log").unlink()
    elif damage == "codes":
        path = spec / "trim" / "tt_temp_85" / "command.log"
        path.write_text(path.read_text().replace("trim_code = 8", "trim_code = 9"))
    elif damage == "schematic":
        (tmp_path / "netlists" / "kakra_core.spice").write_text("* kakra_core schematic\n")
    elif damage == "header":
        drop_line(spec / "conv" / "slow" / "header.spice", ".temp")
    with pytest.raises(MeasurementError, match=message):
        plots.read_run(tmp_path)


# ----------------------------------------------------------------------------
# IF response in both modes
# ----------------------------------------------------------------------------

def write_sweeps(folder, transfer=lambda hz: 400 / math.sqrt(1 + (hz / 2e9) ** 2)):
    spec = folder / "spec"
    for name, gain in (("tt", 8.1), ("tt_if_mhz_1000", 7.9)):
        write(spec / "conv" / name / "command.log", [f"cg_db = {gain}"])
        points = [10e6 * 10 ** (index / 20) for index in range(55)]
        write(spec / "load" / name / "load_sweep.txt",
              ["frequency transfer_ohm"] + [f"{hz:.10e} {transfer(hz):.10e}" for hz in points])


def test_if_response_passes_through_each_modes_gain(tmp_path):
    write_sweeps(tmp_path)
    curves = plots.read_if_response(tmp_path)
    for mode, gain in ((100, 8.1), (1000, 7.9)):
        points = dict(curves[mode]["points"])
        at_if = min(points, key=lambda hz: abs(hz - mode * 1e6))
        assert points[at_if] == pytest.approx(gain, abs=1e-6)
    high = dict(curves[1000]["points"])
    top = max(high)
    expected = 7.9 + 20 * math.log10(math.sqrt(1 + 0.25) / math.sqrt(1 + (top / 2e9) ** 2))
    assert high[top] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("damage", ["header", "missing", "falling", "short"])
def test_damaged_sweep_fails(tmp_path, damage):
    write_sweeps(tmp_path)
    path = tmp_path / "spec" / "load" / "tt_if_mhz_1000" / "load_sweep.txt"
    lines = path.read_text().splitlines()
    if damage == "header":
        path.write_text("\n".join(["frequency z"] + lines[1:]) + "\n")
    elif damage == "missing":
        path.unlink()
    elif damage == "falling":
        path.write_text("\n".join(lines[:1] + lines[1:][::-1]) + "\n")
    elif damage == "short":
        path.write_text("\n".join(lines[:5]) + "\n")
    with pytest.raises(MeasurementError):
        plots.read_if_response(tmp_path)
