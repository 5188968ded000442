# ============================================================================
# test_bench.py        deck assembly for command benches
# ============================================================================

from pathlib import Path

import pytest

from kakra.bench import (assemble, bench_if_mhz, bench_supply, body, deck_if_mhz, header,
                         print_figures, run_command, run_ngspice, set_if_mode, set_trim_code)
from kakra.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

HEADER = """* slow
.lib /kit/cornerHBT.lib hbt_wcs
.option seed=1
.temp -40
.param vdd=3.0
"""

DECK = """KAKRA test deck
.include $ROOT/ip/kakra_core.spice
Vdd   vdd 0 {vdd}
Vt0   tset0 0 0
Vt1   tset1 0 0
Vt2   tset2 0 0
Vt3   tset3 0 {vdd}
.end
"""


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def test_header_replaces_temperature_and_supply():
    text = header(HEADER, 27, 3.3)
    assert ".temp 27\n" in text and ".param vdd=3.3\n" in text
    assert "-40" not in text and "vdd=3.0" not in text
    assert "hbt_wcs" in text


def test_header_kept_without_values():
    assert header(HEADER) == HEADER


@pytest.mark.parametrize("broken", [
    HEADER.replace(".temp -40\n", ""),
    HEADER.replace(".param vdd=3.0\n", ""),
    HEADER + ".temp 85\n",
])
def test_header_must_hold_one_of_each(broken):
    with pytest.raises(MeasurementError):
        header(broken, 27, 3.3)


# ----------------------------------------------------------------------------
# Trim pins
# ----------------------------------------------------------------------------

def levels(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("Vt"):
            found[int(line[2])] = line.split()[-1]
    return [found[bit] for bit in range(4)]


@pytest.mark.parametrize("code, expected", [
    (0,  ["0", "0", "0", "0"]),
    (1,  ["{vdd}", "0", "0", "0"]),
    (8,  ["0", "0", "0", "{vdd}"]),
    (10, ["0", "{vdd}", "0", "{vdd}"]),
    (5,  ["{vdd}", "0", "{vdd}", "0"]),
    (15, ["{vdd}"] * 4),
])
def test_trim_code_drives_the_right_pins(code, expected):
    assert levels(set_trim_code(DECK, code)) == expected


@pytest.mark.parametrize("code", [-1, 16])
def test_trim_code_out_of_range(code):
    with pytest.raises(MeasurementError):
        set_trim_code(DECK, code)


@pytest.mark.parametrize("broken", [
    DECK.replace("Vt2   tset2 0 0\n", ""),
    DECK.replace("Vt1   tset1 0 0\n", "Vt1   tset1 0 0\nVt1   tset1 0 0\n"),
])
def test_trim_sources_must_be_complete(broken):
    with pytest.raises(MeasurementError):
        set_trim_code(broken, 8)


# ----------------------------------------------------------------------------
# Deck body
# ----------------------------------------------------------------------------

def test_body_resolves_root_includes():
    title, rest = body(DECK, ROOT)
    assert title == "KAKRA test deck"
    assert f".include {ROOT / 'ip/kakra_core.spice'}" in rest
    assert "$ROOT" not in rest


def test_body_rejects_missing_include(tmp_path):
    with pytest.raises(MeasurementError):
        body(DECK, tmp_path)


def test_body_needs_a_title():
    with pytest.raises(MeasurementError):
        body("* comment first\n.end\n", ROOT)


def test_assemble_puts_header_and_cells_after_title(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt kakra_load a b\nR1 a b 1k\n.ends kakra_load\n")
    deck = assemble(DECK, HEADER, cells, ROOT)
    lines = deck.splitlines()
    assert lines[0] == "KAKRA test deck"
    assert lines.index(".temp -40") < lines.index(f".include {cells}")
    assert f".include {ROOT / 'ip' / 'kakra_core.spice'}" in lines


def test_assemble_drops_a_schematic_that_the_netlist_provides(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt kakra_core a b\nC1 a b 1f\n.ends kakra_core\n")
    deck = assemble(DECK, HEADER, cells, ROOT)
    assert "ip/kakra_core.spice" not in deck
    assert f".include {cells}" in deck


def test_assemble_refuses_a_half_provided_include(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt kakra_trim_driver pin switch vdd gnd\nR1 pin switch 1k\n"
                     ".ends kakra_trim_driver\n")
    deck = DECK.replace("kakra_core.spice", "kakra_load.spice")
    with pytest.raises(MeasurementError):
        assemble(deck, HEADER, cells, ROOT)


def test_assemble_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(MeasurementError):
        assemble(DECK, HEADER, tmp_path / "absent.spice", ROOT)


# ----------------------------------------------------------------------------
# Run supply
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, volts", [("3.3", 3.3), ("2.7", 2.7), (" 3.6 ", 3.6), ("3e0", 3.0)])
def test_bench_supply_from_environment(monkeypatch, text, volts):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    assert bench_supply() == volts


@pytest.mark.parametrize("text", [None, "", "high", "3.3 V", "nan", "inf", "-inf"])
def test_missing_or_garbled_supply_fails(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(MeasurementError, match="SIGNOFF_VDD"):
        bench_supply()


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

DIVIDER = """divider
V1 a 0 2
R1 a b 1k
R2 b 0 3k
.control
op
let vb = v(b)
echo "vb = $&vb" > out.txt
.endc
.end
"""


def test_run_ngspice_writes_the_expected_file(tmp_path):
    path = run_ngspice(DIVIDER, tmp_path / "run", "out.txt")
    assert float(path.read_text().split("=")[1]) == pytest.approx(1.5)


def test_run_ngspice_fails_on_an_error(tmp_path):
    with pytest.raises(MeasurementError):
        run_ngspice(DIVIDER.replace("R2 b 0 3k", "R2 b 0 3k\nX1 a b nosuchcell"),
                    tmp_path / "run", "out.txt")


def test_run_ngspice_fails_without_its_file(tmp_path):
    with pytest.raises(MeasurementError):
        run_ngspice(DIVIDER, tmp_path / "run", "other.txt")


def test_figures_print_only_when_all_finite(capsys):
    print_figures({"cg_db": 7.99421, "iq_min_ma": 1.04761})
    assert capsys.readouterr().out == "cg_db = 7.99421\niq_min_ma = 1.04761\n"
    with pytest.raises(MeasurementError):
        print_figures({"cg_db": 7.99, "iip3_min_dbm": float("nan")})
    assert capsys.readouterr().out == ""


def test_command_exit_status(capsys):
    def failing():
        raise MeasurementError("no tone")

    assert run_command("model_bench", lambda: 0) == 0
    assert run_command("model_bench", failing) == 1
    assert capsys.readouterr().err == "model_bench: no tone\n"


# ----------------------------------------------------------------------------
# IF mode
# ----------------------------------------------------------------------------

def test_if_mode_defaults_to_100_mhz(monkeypatch):
    monkeypatch.delenv("SIGNOFF_IF_MHZ", raising=False)
    assert bench_if_mhz() == 100.0


@pytest.mark.parametrize("value, mode", [("100", 100.0), ("100.0", 100.0), ("1000", 1000.0),
                                         ("1e3", 1000.0)])
def test_built_if_modes(monkeypatch, value, mode):
    monkeypatch.setenv("SIGNOFF_IF_MHZ", value)
    assert bench_if_mhz() == mode


@pytest.mark.parametrize("value", ["99", "1000.5", "10000", "", "fast", "nan", "inf"])
def test_other_if_modes_stop_the_bench(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_IF_MHZ", value)
    with pytest.raises(MeasurementError):
        bench_if_mhz()


MODE_DECK = "title\n.param if_mhz=100\n.param ifsel_v={if_mhz == 1000 ? vdd : 0}\nR1 a 0 1k\n"


@pytest.mark.parametrize("mode", [100.0, 1000.0])
def test_set_if_mode_sets_the_one_parameter(mode):
    lines = set_if_mode(MODE_DECK, mode).splitlines()
    assert lines[1] == f".param if_mhz={mode:g}"
    assert lines[2:] == MODE_DECK.splitlines()[2:]


@pytest.mark.parametrize("deck, mode", [
    (MODE_DECK, 500.0),
    (MODE_DECK.replace(".param if_mhz=100\n", ""), 1000.0),
    (MODE_DECK + ".param if_mhz=100\n", 1000.0),
])
def test_set_if_mode_refuses(deck, mode):
    with pytest.raises(MeasurementError):
        set_if_mode(deck, mode)


@pytest.mark.parametrize("log, mode", [("bench_if_mhz = 100\n", 100.0),
                                       ("x = 1\nbench_if_mhz = 1000\n", 1000.0)])
def test_deck_if_mhz_from_the_log(tmp_path, log, mode):
    (tmp_path / "run.log").write_text(log)
    assert deck_if_mhz(tmp_path) == mode


@pytest.mark.parametrize("log", ["", "bench_if_mhz = 200\n", "bench_if_mhz = fast\n",
                                 "bench_if_mhz = 100\nbench_if_mhz = 1000\n"])
def test_deck_if_mhz_refuses(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(MeasurementError):
        deck_if_mhz(tmp_path)
