# ============================================================================
# test_post_load.py    load bench post command
# ============================================================================

import math

import pytest

from kakra import post_load
from kakra.errors import MeasurementError
from kakra.trim import LoadParameters, load_admittance

PARAMS = LoadParameters()


def write_table(path, impedances, gain=0.5, header="code impedance_ohm buffer_gain", if_mhz=100):
    lines = [header] + [f"{code} {value} {gain}" for code, value in enumerate(impedances)]
    path.write_text("\n".join(lines) + "\n")
    (path.parent / "run.log").write_text(f"bench_if_mhz = {if_mhz}\n")


def equation_impedances(scale=1.0, params=PARAMS):
    return [scale / abs(load_admittance(code, params)) for code in range(16)]


def test_equation_itself_gives_no_error(tmp_path):
    write_table(tmp_path / "load_z.txt", equation_impedances(0.9))
    figures, _ = post_load.measure(tmp_path, temperature=27.0)
    assert figures["trim_equation_error_db"] == pytest.approx(0, abs=1e-9)
    assert figures["load_mid_ohm"] == pytest.approx(0.9 / abs(load_admittance(8, PARAMS)))
    assert figures["trim_up_db"] > 1.5 and figures["trim_down_db"] < -1.0
    assert figures["buffer_gain_db"] == pytest.approx(20 * math.log10(0.5))


def test_known_error_and_steps(tmp_path):
    values = equation_impedances()
    values[3] *= 10 ** (0.2 / 20)
    write_table(tmp_path / "load_z.txt", values)
    figures, _ = post_load.measure(tmp_path, temperature=27.0)
    assert figures["trim_equation_error_db"] == pytest.approx(0.2, abs=1e-9)


def test_swapped_codes_show_as_a_negative_step(tmp_path):
    values = equation_impedances()
    values[4], values[5] = values[5], values[4]
    write_table(tmp_path / "load_z.txt", values)
    figures, _ = post_load.measure(tmp_path, temperature=27.0)
    assert figures["trim_step_min_db"] < 0
    assert figures["trim_step_max_db"] > 0.2


@pytest.mark.parametrize("damage", ["missing", "header", "short", "nan", "negative", "repeat",
                                    "fraction"])
def test_garbled_table_fails(tmp_path, damage):
    values = equation_impedances()
    path = tmp_path / "load_z.txt"
    if damage == "missing":
        pass
    elif damage == "header":
        write_table(path, values, header="code z")
    elif damage == "short":
        write_table(path, values[:15])
    elif damage == "nan":
        values[2] = float("nan")
        write_table(path, values)
    elif damage == "negative":
        values[2] = -values[2]
        write_table(path, values)
    elif damage == "repeat":
        write_table(path, values)
        path.write_text(path.read_text() + "3 400 0.5\n")
    elif damage == "fraction":
        write_table(path, values)
        path.write_text(path.read_text().replace("\n3 ", "\n3.5 "))
    with pytest.raises(MeasurementError):
        post_load.measure(tmp_path, temperature=27.0)


# ----------------------------------------------------------------------------
# Temperature
# ----------------------------------------------------------------------------

def test_hot_table_needs_the_hot_equation(tmp_path):
    hot = LoadParameters(temperature=85.0)
    write_table(tmp_path / "load_z.txt", equation_impedances(params=hot))
    figures, _ = post_load.measure(tmp_path, temperature=85.0)
    assert figures["trim_equation_error_db"] == pytest.approx(0, abs=1e-9)
    figures, _ = post_load.measure(tmp_path, temperature=-40.0)
    assert figures["trim_equation_error_db"] > 0.1


@pytest.mark.parametrize("table_mhz, read_mhz", [(1000, 100), (100, 1000)])
def test_table_needs_its_own_mode(tmp_path, table_mhz, read_mhz):
    params = LoadParameters(if_mhz=table_mhz)
    write_table(tmp_path / "load_z.txt", equation_impedances(params=params), if_mhz=table_mhz)
    figures, _ = post_load.measure(tmp_path, temperature=27.0)
    assert figures["trim_equation_error_db"] == pytest.approx(0, abs=1e-9)
    write_table(tmp_path / "load_z.txt", equation_impedances(params=params), if_mhz=read_mhz)
    figures, _ = post_load.measure(tmp_path, temperature=27.0)
    assert figures["trim_equation_error_db"] > 0.1


@pytest.mark.parametrize("log", ["", "bench_if_mhz = 500\n"])
def test_missing_or_unknown_mode_fails(tmp_path, log):
    write_table(tmp_path / "load_z.txt", equation_impedances())
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(MeasurementError):
        post_load.measure(tmp_path, temperature=27.0)


def test_load_rises_with_temperature():
    cold = abs(load_admittance(0, LoadParameters(temperature=-40.0)))
    hot = abs(load_admittance(0, LoadParameters(temperature=85.0)))
    assert 1 / hot > 1.1 / cold


def test_bench_temperature_from_environment(tmp_path, monkeypatch):
    write_table(tmp_path / "load_z.txt", equation_impedances())
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    figures, _ = post_load.measure(tmp_path)
    assert figures["trim_equation_error_db"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("text", [None, "warm", "nan"])
def test_missing_or_garbled_temperature_fails(tmp_path, monkeypatch, text):
    write_table(tmp_path / "load_z.txt", equation_impedances())
    if text is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", text)
    with pytest.raises(MeasurementError):
        post_load.measure(tmp_path)
