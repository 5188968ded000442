# ============================================================================
# test_fit_load.py    fitted load capacitances and buffer input
# ============================================================================

from dataclasses import replace

import pytest

from kakra import fit_load
from kakra.errors import MeasurementError
from kakra.trim import CODES, IF_MODES, LoadParameters, load_admittance

# known values, away from the parameter file and from the fit's start
KNOWN = {
    "c_node":     60e-15,
    "c_off0":     5e-15,
    "c_off1":     7e-15,
    "c_off2":     12e-15,
    "c_off3":     25e-15,
    "c_off_mode": 4e-15,
    "c_cif_off":  20e-15,
    "g_buffer":   40e-6,
}
OFFSETS = ("c_off0", "c_off1", "c_off2", "c_off3")


def known_params(if_mhz, values=KNOWN):
    fields = {name: value for name, value in values.items() if name not in OFFSETS}
    return replace(LoadParameters(if_mhz=if_mhz), c_off=tuple(values[name] for name in OFFSETS),
                   **fields)


def tables(values=KNOWN):
    return {mhz: {code: (1 / abs(load_admittance(code, known_params(mhz, values))), 0.5)
                  for code in CODES}
            for mhz in IF_MODES}


def write_table(path, table, header="code impedance_ohm buffer_gain"):
    lines = [header] + [f"{code} {impedance!r} {gain}" for code, (impedance, gain) in table.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_fit_returns_the_known_parameters():
    values, worst = fit_load.fit(tables())
    assert worst < 1e-6
    for name, value in KNOWN.items():
        assert values[name] == pytest.approx(value, rel=1e-3, abs=0), name


def test_fit_reproduces_the_tables():
    values, worst = fit_load.fit(tables())
    assert worst < 1e-6
    assert tables(values)[1000.0][0][0] == pytest.approx(tables()[1000.0][0][0], rel=1e-9, abs=0)
    for name in OFFSETS:
        assert values[name] == pytest.approx(KNOWN[name], rel=1e-4, abs=0), name


def test_fit_sees_a_wrong_table():
    # every impedance 0.1 dB high is no set of capacitances
    wrong = {mhz: {code: (impedance * 10 ** (0.1 / 20), gain)
                   for code, (impedance, gain) in table.items()}
             for mhz, table in tables().items()}
    _, worst = fit_load.fit(wrong)
    assert worst > 0.01


def test_command_prints_the_fitted_lines(tmp_path, capsys):
    known = tables()
    paths = [write_table(tmp_path / f"load_z_{mhz:g}.txt", known[mhz]) for mhz in IF_MODES]
    assert fit_load.main([str(path) for path in paths]) == 0
    lines = dict(line.split("=") for line in capsys.readouterr().out.splitlines())
    figures = {name.strip(): float(value) for name, value in lines.items()}
    assert list(figures) == list(KNOWN) + ["worst_error_db"]
    assert figures["worst_error_db"] < 1e-4
    for name in OFFSETS:
        assert figures[name] == pytest.approx(KNOWN[name], rel=1e-3, abs=0)


# ----------------------------------------------------------------------------
# Missing and garbled tables
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("damage", ["missing", "header", "short", "nan", "negative", "text"])
@pytest.mark.parametrize("which", [0, 1])
def test_missing_or_garbled_table_fails(tmp_path, damage, which):
    known = tables()
    paths = [write_table(tmp_path / f"load_z_{mhz:g}.txt", known[mhz]) for mhz in IF_MODES]
    path = paths[which]
    table = dict(known[IF_MODES[which]])
    if damage == "missing":
        path.unlink()
    elif damage == "header":
        write_table(path, table, header="code z gain")
    elif damage == "short":
        del table[15]
        write_table(path, table)
    elif damage == "nan":
        table[4] = (float("nan"), 0.5)
        write_table(path, table)
    elif damage == "negative":
        table[4] = (-table[4][0], 0.5)
        write_table(path, table)
    elif damage == "text":
        path.write_text(path.read_text().replace("\n4 ", "\n4 ohm "))
    with pytest.raises(MeasurementError):
        fit_load.main([str(path) for path in paths])
