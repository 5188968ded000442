# ============================================================================
# test_post_load.py    load bench post command
# ============================================================================

import math

import pytest

from kakra import post_load
from kakra.errors import MeasurementError
from kakra.trim import LoadParameters, load_admittance

PARAMS = LoadParameters()
TYPICAL = {"sheet_rppd": 260.0, "sheet_rsil": 7.0, "sheet_rhigh": 1360.0, "cmim_scale": 1.0}
SLOW    = {"sheet_rppd": 286.0, "sheet_rsil": 7.98, "sheet_rhigh": 1700.0, "cmim_scale": 1.1}
FIELDS  = {"sheet_rppd": "rppd_sheet", "sheet_rsil": "rsil_sheet", "sheet_rhigh": "rhigh_sheet",
           "cmim_scale": "cmim_scale"}


def write_table(path, impedances, gain=0.5, header="code impedance_ohm buffer_gain", if_mhz=100,
                echoes=TYPICAL):
    lines = [header] + [f"{code} {value} {gain}" for code, value in enumerate(impedances)]
    path.write_text("\n".join(lines) + "\n")
    log = [f"bench_if_mhz = {if_mhz}"] + [f"{name} = {value}" for name, value in echoes.items()]
    (path.parent / "run.log").write_text("\n".join(log) + "\n")


def process(echoes):
    return {FIELDS[name]: value for name, value in echoes.items()}


def equation_impedances(scale=1.0, params=PARAMS):
    return [scale / abs(load_admittance(code, params)) for code in range(16)]


def test_equation_itself_gives_no_error(tmp_path):
    write_table(tmp_path / "load_z.txt", equation_impedances(0.9))
    figures, _ = post_load.measure(tmp_path, temperature=27.0, supply=3.3)
    assert figures["trim_equation_error_db"] == pytest.approx(0, abs=1e-9)
    assert figures["load_mid_ohm"] == pytest.approx(0.9 / abs(load_admittance(8, PARAMS)))
    assert figures["trim_up_db"] > 1.5 and figures["trim_down_db"] < -1.0
    assert figures["buffer_gain_db"] == pytest.approx(20 * math.log10(0.5))


def test_known_error_and_steps(tmp_path):
    values = equation_impedances()
    values[3] *= 10 ** (0.2 / 20)
    write_table(tmp_path / "load_z.txt", values)
    figures, _ = post_load.measure(tmp_path, temperature=27.0, supply=3.3)
    assert figures["trim_equation_error_db"] == pytest.approx(0.2, abs=1e-9)


def test_swapped_codes_show_as_a_negative_step(tmp_path):
    values = equation_impedances()
    values[4], values[5] = values[5], values[4]
    write_table(tmp_path / "load_z.txt", values)
    figures, _ = post_load.measure(tmp_path, temperature=27.0, supply=3.3)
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
        post_load.measure(tmp_path, temperature=27.0, supply=3.3)


# ----------------------------------------------------------------------------
# Temperature
# ----------------------------------------------------------------------------

def test_hot_table_needs_the_hot_equation(tmp_path):
    hot = LoadParameters(temperature=85.0)
    write_table(tmp_path / "load_z.txt", equation_impedances(params=hot))
    figures, _ = post_load.measure(tmp_path, temperature=85.0, supply=3.3)
    assert figures["trim_equation_error_db"] == pytest.approx(0, abs=1e-9)
    figures, _ = post_load.measure(tmp_path, temperature=-40.0, supply=3.3)
    assert figures["trim_equation_error_db"] > 0.1


@pytest.mark.parametrize("table_mhz, read_mhz", [(1000, 100), (100, 1000)])
def test_table_needs_its_own_mode(tmp_path, table_mhz, read_mhz):
    params = LoadParameters(if_mhz=table_mhz)
    write_table(tmp_path / "load_z.txt", equation_impedances(params=params), if_mhz=table_mhz)
    figures, _ = post_load.measure(tmp_path, temperature=27.0, supply=3.3)
    assert figures["trim_equation_error_db"] == pytest.approx(0, abs=1e-9)
    write_table(tmp_path / "load_z.txt", equation_impedances(params=params), if_mhz=read_mhz)
    figures, _ = post_load.measure(tmp_path, temperature=27.0, supply=3.3)
    assert figures["trim_equation_error_db"] > 0.1


@pytest.mark.parametrize("log", ["", "bench_if_mhz = 500\n"])
def test_missing_or_unknown_mode_fails(tmp_path, log):
    write_table(tmp_path / "load_z.txt", equation_impedances())
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(MeasurementError):
        post_load.measure(tmp_path, temperature=27.0, supply=3.3)


def test_load_rises_with_temperature():
    cold = abs(load_admittance(0, LoadParameters(temperature=-40.0)))
    hot = abs(load_admittance(0, LoadParameters(temperature=85.0)))
    assert 1 / hot > 1.1 / cold


def test_bench_temperature_from_environment(tmp_path, monkeypatch):
    write_table(tmp_path / "load_z.txt", equation_impedances())
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    figures, _ = post_load.measure(tmp_path)
    assert figures["trim_equation_error_db"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("text", [None, "warm", "nan"])
def test_missing_or_garbled_temperature_fails(tmp_path, monkeypatch, text):
    write_table(tmp_path / "load_z.txt", equation_impedances())
    if text is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", text)
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    with pytest.raises(MeasurementError):
        post_load.measure(tmp_path)


# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------

def test_low_supply_table_needs_the_low_supply_equation(tmp_path):
    low = LoadParameters(vdd=2.7)
    write_table(tmp_path / "load_z.txt", equation_impedances(params=low))
    figures, _ = post_load.measure(tmp_path, temperature=27.0, supply=2.7)
    assert figures["trim_equation_error_db"] == pytest.approx(0, abs=1e-9)
    figures, _ = post_load.measure(tmp_path, temperature=27.0, supply=3.3)
    assert figures["trim_equation_error_db"] > 0.02


def test_bench_supply_from_environment(tmp_path, monkeypatch):
    write_table(tmp_path / "load_z.txt", equation_impedances(params=LoadParameters(vdd=3.0)))
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    figures, _ = post_load.measure(tmp_path, temperature=27.0)
    assert figures["trim_equation_error_db"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("text, error", [(None, MeasurementError), ("high", MeasurementError),
                                         ("nan", MeasurementError), ("inf", MeasurementError),
                                         ("5.0", ValueError), ("2.4", ValueError)])
def test_missing_garbled_or_unbuilt_supply_fails(tmp_path, monkeypatch, text, error):
    write_table(tmp_path / "load_z.txt", equation_impedances())
    if text is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(error, match="SIGNOFF_VDD|supply"):
        post_load.measure(tmp_path, temperature=27.0)


# ----------------------------------------------------------------------------
# Process echoes
# ----------------------------------------------------------------------------

def test_slow_table_needs_the_slow_echoes(tmp_path):
    slow = LoadParameters(**process(SLOW))
    write_table(tmp_path / "load_z.txt", equation_impedances(params=slow), echoes=SLOW)
    figures, _ = post_load.measure(tmp_path, temperature=27.0, supply=3.3)
    assert figures["trim_equation_error_db"] == pytest.approx(0, abs=1e-9)
    write_table(tmp_path / "load_z.txt", equation_impedances(params=slow))
    figures, _ = post_load.measure(tmp_path, temperature=27.0, supply=3.3)
    assert figures["trim_equation_error_db"] > 2e-3


@pytest.mark.parametrize("mhz", [100, 1000])
@pytest.mark.parametrize("name", list(SLOW))
def test_each_echo_is_used(tmp_path, mhz, name):
    # The on C_IF switch shorts the pull-downs at 100 MHz, so rhigh moves those steps by
    # under a microdecibel.
    echoes = {**TYPICAL, name: SLOW[name]}
    params = LoadParameters(if_mhz=mhz, **process(echoes))
    write_table(tmp_path / "load_z.txt", equation_impedances(params=params), if_mhz=mhz,
                echoes=echoes)
    figures, _ = post_load.measure(tmp_path, temperature=27.0, supply=3.3)
    assert figures["trim_equation_error_db"] == pytest.approx(0, abs=1e-9)
    write_table(tmp_path / "load_z.txt", equation_impedances(params=params), if_mhz=mhz)
    figures, _ = post_load.measure(tmp_path, temperature=27.0, supply=3.3)
    floor = 1e-7 if (name, mhz) == ("sheet_rhigh", 100) else 1e-4
    assert figures["trim_equation_error_db"] > floor


@pytest.mark.parametrize("name", list(TYPICAL))
@pytest.mark.parametrize("damage", ["missing", "garbled", "nan", "twice"])
def test_missing_or_garbled_echo_fails(tmp_path, name, damage):
    echoes = dict(TYPICAL)
    if damage == "missing":
        del echoes[name]
    elif damage == "garbled":
        echoes[name] = "abc"
    elif damage == "nan":
        echoes[name] = "nan"
    write_table(tmp_path / "load_z.txt", equation_impedances(), echoes=echoes)
    if damage == "twice":
        log = tmp_path / "run.log"
        log.write_text(log.read_text() + f"{name} = {TYPICAL[name]}\n")
    with pytest.raises(MeasurementError, match=name):
        post_load.measure(tmp_path, temperature=27.0, supply=3.3)
