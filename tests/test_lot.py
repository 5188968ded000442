# ============================================================================
# test_lot.py    tests of the production trim of a lot
# ============================================================================

import csv
import errno
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kakra import lot
from kakra.errors import MeasurementError
from kakra.trim import LoadParameters, gain_step_db

CASES  = Path(__file__).parent / "cases"
ROOT   = Path(__file__).parent.parent
PARAMS = LoadParameters()
STEPS  = [gain_step_db(code, PARAMS) for code in range(16)]

# mid-code gain and slope against the equation per part
GOOD = {"G1": (7.0, 1.0), "G2": (9.0, 1.0), "G3": (6.6, 1.0), "G4": (7.0, 1.2)}
GOOD_CODES = {"G1": 3, "G2": 13, "G3": 1, "G4": 4}
MODE = ["--if-mhz", "100"]


def nearest_code(mid_gain, slope=1.0):
    gains = [mid_gain + slope * step for step in STEPS]
    return min(range(16), key=lambda code: abs(gains[code] - 8.0))


def model_lines(part, mid_gain, slope=1.0, codes=range(16)):
    return [f"{part},{code},{mid_gain + slope * STEPS[code]:.4f}" for code in codes]


def good_lines():
    return [line for part, (gain, slope) in GOOD.items() for line in model_lines(part, gain, slope)]


def run(tmp_path, lines, *options):
    path = tmp_path / "lot.csv"
    path.write_text("\n".join(["part,code,gain_db"] + lines) + "\n")
    status = lot.main([str(path), *MODE, *options])
    results = {result.part: result for result in lot.trim_lot(lot.read_lot(path), PARAMS)}
    return status, results


def check_good(results):
    for part, (gain, slope) in GOOD.items():
        assert (results[part].status, results[part].code) == ("trimmed", GOOD_CODES[part])
        assert results[part].gain_db == pytest.approx(gain + slope * STEPS[GOOD_CODES[part]], abs=1e-4)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_good_codes_from_equation():
    assert GOOD_CODES == {part: nearest_code(*law) for part, law in GOOD.items()}


@pytest.mark.parametrize("mhz, name, mid_gains, far", [
    (100, "lot_example.csv", {"K01": 7.0, "K02": 8.0, "K03": 9.0, "K04": 6.4}, "11.5"),
    (1000, "lot_example_1ghz.csv", {"K01": 7.0, "K02": 8.0, "K03": 8.65, "K04": 6.4}, "9.5"),
])
def test_example_lot(tmp_path, capsys, mhz, name, mid_gains, far):
    steps = [gain_step_db(code, LoadParameters(if_mhz=mhz)) for code in range(16)]
    out = tmp_path / "results.csv"
    assert lot.main([str(CASES / name), "--if-mhz", str(mhz), "--out", str(out)]) == 0

    rows = {row["part"]: row for row in csv.DictReader(out.open())}
    assert list(rows) == ["K01", "K02", "K03", "K04", "K05", "K06"]
    for part, mid_gain in mid_gains.items():
        gains = [mid_gain + step for step in steps]
        code = min(range(16), key=lambda code: abs(gains[code] - 8.0))
        assert (rows[part]["status"], int(rows[part]["code"])) == ("trimmed", code)
        assert float(rows[part]["gain_db"]) == pytest.approx(gains[code], abs=5e-4)

    # K05 is steeper than the equation and misses its first code
    first = min(range(16), key=lambda code: abs(7.0 + steps[code] - 8.0))
    assert (rows["K05"]["status"], rows["K05"]["code"]) == ("measure", str(first + 1))
    assert (rows["K06"]["status"], rows["K06"]["code"], rows["K06"]["gain_db"]) == \
        ("out_of_range", "", far)

    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 8
    assert lines[-1] == "6 parts: 4 trimmed, 1 out_of_range, 1 measure, 0 error"


def test_mode_changes_the_codes(tmp_path):
    # the 1 GHz readings trimmed on the 100 MHz steps ask for another code or fall out of range
    out = {}
    for mhz in (100, 1000):
        out[mhz] = tmp_path / f"results_{mhz}.csv"
        lot.main([str(CASES / "lot_example_1ghz.csv"), "--if-mhz", str(mhz), "--out", str(out[mhz])])
    rows = {mhz: {row["part"]: (row["status"], row["code"]) for row in csv.DictReader(path.open())}
            for mhz, path in out.items()}
    assert rows[1000]["K03"] == ("trimmed", "12")
    assert rows[100]["K03"] == ("measure", "11")
    assert rows[1000]["K04"] == ("trimmed", "0")
    assert rows[100]["K04"] != rows[1000]["K04"]


@pytest.mark.parametrize("options, problem", [
    ([], "the following arguments are required: --if-mhz"),
    (["--if-mhz", "500"], "no IF mode of 500 MHz is built; give 100 or 1000"),
    (["--if-mhz", "1e3x"], "'1e3x' is not a number; give 100 or 1000"),
    (["--if-mhz", "nan"], "no IF mode of nan MHz is built"),
    (["--if-mhz", ""], "'' is not a number"),
])
def test_missing_or_unknown_mode_trims_nothing(tmp_path, capsys, options, problem):
    out = tmp_path / "results.csv"
    with pytest.raises(SystemExit) as caught:
        lot.main([str(CASES / "lot_example.csv"), "--out", str(out), *options])
    assert caught.value.code == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert problem in captured.err
    assert not out.exists()


@pytest.mark.parametrize("mhz", ["100", "1000", "100.0", "1e3"])
def test_mode_spellings(tmp_path, mhz):
    assert lot.main([str(CASES / "lot_example.csv"), "--if-mhz", mhz]) == 0


def test_range_edges_from_equation():
    # mid-code reading at either end, equation at 27 C
    top = STEPS[0] + (STEPS[0] - STEPS[1]) / 2
    bottom = STEPS[15] - (STEPS[14] - STEPS[15]) / 2
    assert 8.0 - top == pytest.approx(6.13855, abs=5e-6)
    assert 8.0 - bottom == pytest.approx(9.37388, abs=5e-6)


def test_range_edges_at_tester_resolution(tmp_path):
    # readings to 1 mdB: 6.139 and 9.373 dB trim, 6.138 and 9.374 dB do not
    lines = good_lines()
    for part, mid_gain, code in (("LOW_IN", 6.139, 0), ("HIGH_IN", 9.373, 15)):
        lines += [f"{part},8,{mid_gain:.3f}", f"{part},{code},{mid_gain + STEPS[code]:.6f}"]
    lines += ["LOW_OUT,8,6.138", "HIGH_OUT,8,9.374", "OLD_LOW,8,5.700"]
    status, results = run(tmp_path, lines)
    assert status == 0
    check_good(results)
    assert (results["LOW_IN"].status, results["LOW_IN"].code) == ("trimmed", 0)
    assert (results["HIGH_IN"].status, results["HIGH_IN"].code) == ("trimmed", 15)
    for part, gain in (("LOW_OUT", 6.138), ("HIGH_OUT", 9.374), ("OLD_LOW", 5.7)):
        assert (results[part].status, results[part].code, results[part].gain_db) == \
            ("out_of_range", None, gain)


def test_further_reading(tmp_path):
    # 7.05 dB at slope 1.2 misses at code 3 (8.31 dB) and asks for code 4
    lines = ["M1,8,7.05", "M2,8,7.05", f"M2,3,{7.05 + 1.2 * STEPS[3]}"]
    status, results = run(tmp_path, lines)
    assert status == 0
    assert [(results[part].status, results[part].code) for part in ("M1", "M2")] == \
        [("measure", 3), ("measure", 4)]

    status, results = run(tmp_path, lines + [f"M2,4,{7.05 + 1.2 * STEPS[4]}"])
    assert (results["M2"].status, results["M2"].code) == ("trimmed", 4)


def test_out_of_range(tmp_path):
    status, results = run(tmp_path, good_lines() + ["LOW,8,4.0", "HIGH,8,11.5"])
    assert status == 0
    check_good(results)
    for part, gain in (("LOW", 4.0), ("HIGH", 11.5)):
        assert (results[part].status, results[part].code, results[part].gain_db) == \
            ("out_of_range", None, gain)


@pytest.mark.parametrize("gain_3, gain_4, best", [(8.2, 7.75, 3), (8.25, 7.8, 4)])
@pytest.mark.parametrize("reverse", [False, True])
def test_nearer_reading_wins(tmp_path, gain_3, gain_4, best, reverse):
    # 3 overshoots, 4 undershoots and the prediction points back at 3
    lines = good_lines() + ["U,8,7.0", f"U,3,{gain_3}", f"U,4,{gain_4}"]
    if reverse:
        lines.reverse()
    status, results = run(tmp_path, lines)
    assert status == 0
    check_good(results)
    assert (results["U"].status, results["U"].code) == ("trimmed", best)
    assert results["U"].gain_db == {3: gain_3, 4: gain_4}[best]


# ----------------------------------------------------------------------------
# Garbled readings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bad, problem", [
    (["BAD,8,abc"],                "'abc' is not a number"),
    (["BAD,8,nan"],                "'nan' is not finite"),
    (["BAD,8,7.0", "BAD,4,-inf"],  "'-inf' is not finite"),
    (["BAD,8,40.5"],               "40.5 dB is outside"),
    (["BAD,8,"],                   "code 8: no gain"),
    (["BAD,4,8.0"],                "no reading at mid code 8"),
    (["BAD,8,7.0", "BAD,4.0,8.0"], "code '4.0' is not an integer"),
    (["BAD,8,7.0", "BAD,16,8.0"],  "code '16' is not an integer"),
    (["BAD,8,7.0", "BAD,8,7.0"],   "code 8 repeated from line"),
    (["BAD,8,7.0", "BAD,4,8.0", "BAD,4,8.1"], "code 4 repeated from line"),
    (["BAD,8,7.0,1"],              "4 fields, not 3"),
    (["BAD,8"],                    "2 fields, not 3"),
])
def test_garbled_part(tmp_path, capsys, bad, problem):
    status, results = run(tmp_path, good_lines()[:20] + bad + good_lines()[20:])
    assert status == 1
    assert list(results) == ["G1", "G2", "BAD", "G3", "G4"]
    check_good(results)
    assert results["BAD"].status == "error"
    assert problem in results["BAD"].reason
    assert problem in capsys.readouterr().err

    rows = [(number, line.split(",")) for number, line in enumerate(bad, start=1)]
    with pytest.raises(MeasurementError, match=re.escape(problem)):
        lot.trim_part("BAD", rows, PARAMS)


def test_bad_byte_in_part_name(tmp_path, capsys):
    path = CASES / "lot_bad_byte.csv"
    with pytest.raises(UnicodeDecodeError):
        path.read_bytes().decode("utf-8")

    out = tmp_path / "results.csv"
    assert lot.main([str(path), *MODE, "--out", str(out)]) == 1
    rows = {row["part"]: row for row in csv.DictReader(out.open())}
    assert list(rows) == ["K01", "K02", "K\\xe903", "K04"]

    assert [(rows[part]["status"], rows[part]["code"], rows[part]["gain_db"])
            for part in ("K01", "K02", "K04")] == \
        [("trimmed", "3", "8.052"), ("trimmed", "8", "8.0"), ("trimmed", "1", "7.908")]
    bad = rows["K\\xe903"]
    assert (bad["status"], bad["code"], bad["gain_db"]) == ("error", "", "")
    assert bad["reason"] == "line 5: part K\\xe903 is not UTF-8 (byte 0xe9)"

    captured = capsys.readouterr()
    assert captured.out.splitlines()[-1] == "4 parts: 3 trimmed, 0 out_of_range, 0 measure, 1 error"
    assert captured.err == (f"lot: {path}: part K\\xe903: "
                            f"line 5: part K\\xe903 is not UTF-8 (byte 0xe9)\n")


# a line whose code cannot be read leaves the part without its mid code
@pytest.mark.parametrize("line, problem", [
    (b"BAD,8,7.0\xb0",   "gain_db 7.0\\xb0 is not UTF-8 (byte 0xb0)"),
    (b"BAD,\xff8,7.0",   "code \\xff8 is not UTF-8 (byte 0xff); no reading at mid code 8"),
    (b"BAD,8,7.0,\xe9",  "field 4 \\xe9 is not UTF-8 (byte 0xe9); no reading at mid code 8"),
])
def test_bad_byte_in_reading(tmp_path, line, problem):
    path = tmp_path / "lot.csv"
    lines = ["part,code,gain_db"] + good_lines()[:20]
    path.write_bytes("\n".join(lines).encode() + b"\n" + line + b"\n"
                     + "\n".join(good_lines()[20:]).encode() + b"\n")
    assert lot.main([str(path), *MODE]) == 1
    results = {result.part: result for result in lot.trim_lot(lot.read_lot(path), PARAMS)}
    check_good(results)
    assert results["BAD"].status == "error"
    assert results["BAD"].reason == f"line 22: {problem}"


def test_line_without_part(tmp_path, capsys):
    status, results = run(tmp_path, good_lines() + [",8,7.0"])
    assert status == 1
    check_good(results)
    assert len(results) == len(GOOD)
    captured = capsys.readouterr()
    assert f"lot.csv:{2 + len(good_lines())}: no part name" in captured.err
    assert captured.out.splitlines()[-1].endswith(f"1 line without a part (line {2 + len(good_lines())})")


# ----------------------------------------------------------------------------
# Whole-file failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [None, "", "# readings\n", "part,code,gain\nP1,8,7.0\n",
                                  "P1,8,7.0\n", "part,code,gain_db\n"])
def test_file_failures(tmp_path, capsys, text):
    path = tmp_path / "lot.csv"
    if text is not None:
        path.write_text(text)
    assert lot.main([str(path), *MODE]) == 2
    assert capsys.readouterr().err.startswith("lot: ")
    with pytest.raises(MeasurementError):
        lot.read_lot(path)


@pytest.mark.parametrize("mhz, name", [("100", "lot_example.csv"), ("1000", "lot_example_1ghz.csv")])
def test_module_command(mhz, name):
    command = [sys.executable, "-m", "kakra.lot", str(CASES / name), "--if-mhz", mhz]
    finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert finished.returncode == 0
    assert finished.stderr == ""
    assert finished.stdout.splitlines()[2].split() == ["K02", "trimmed", "8", "8.000"]


def test_module_command_without_mode(tmp_path):
    out = tmp_path / "results.csv"
    command = [sys.executable, "-m", "kakra.lot", str(CASES / "lot_example.csv"), "--out", str(out)]
    finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert finished.returncode == 2
    assert finished.stdout == ""
    assert "required: --if-mhz" in finished.stderr
    assert list(tmp_path.iterdir()) == []


def test_command_name(capsys):
    with pytest.raises(SystemExit) as caught:
        lot.main(["--help"])
    assert caught.value.code == 0
    assert capsys.readouterr().out.startswith("usage: python3 -m kakra.lot ")


def test_old_command_refused(tmp_path):
    command = [sys.executable, "-m", "kakra.trim", str(CASES / "lot_example.csv"),
               "--out", str(tmp_path / "results.csv")]
    finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert finished.returncode != 0
    assert finished.stdout == ""
    assert "python3 -m kakra.lot LOTFILE --if-mhz MHZ" in finished.stderr
    assert list(tmp_path.iterdir()) == []


def test_bad_byte_command():
    command = [sys.executable, "-m", "kakra.lot", str(CASES / "lot_bad_byte.csv"), *MODE]
    finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert finished.returncode == 1
    assert finished.stdout.splitlines()[3].split()[:2] == ["K\\xe903", "error"]
    assert "line 5: part K\\xe903 is not UTF-8 (byte 0xe9)" in finished.stderr


# ----------------------------------------------------------------------------
# Results file
# ----------------------------------------------------------------------------

def lot_copy(tmp_path):
    path = tmp_path / "lot.csv"
    path.write_bytes((CASES / "lot_example.csv").read_bytes())
    return path


def other_name(kind, path):
    folder = path.parent
    if kind == "same path":
        return path, path
    if kind == "dotted path":
        (folder / "sub").mkdir()
        return path, folder / "sub" / ".." / path.name
    if kind == "symlink to the lot":
        (folder / "link.csv").symlink_to(path)
        return path, folder / "link.csv"
    if kind == "lot given by symlink":
        (folder / "link.csv").symlink_to(path)
        return folder / "link.csv", path
    if kind == "hard link":
        os.link(path, folder / "hard.csv")
        return path, folder / "hard.csv"
    raise ValueError(kind)


@pytest.mark.parametrize("kind", ["same path", "dotted path", "symlink to the lot",
                                  "lot given by symlink", "hard link"])
def test_out_is_lot_file(tmp_path, capsys, kind):
    path = lot_copy(tmp_path)
    readings = path.read_bytes()
    lotfile, out = other_name(kind, path)
    files = sorted(tmp_path.rglob("*"))

    assert lot.main([str(lotfile), *MODE, "--out", str(out)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == (f"lot: {out}: same file as the lot file {lotfile}, "
                            f"no results written\n")
    assert path.read_bytes() == readings
    assert sorted(tmp_path.rglob("*")) == files


def test_out_is_lot_file_command(tmp_path):
    path = lot_copy(tmp_path)
    readings = path.read_bytes()
    command = [sys.executable, "-m", "kakra.lot", str(path), *MODE, "--out", str(path)]
    finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert finished.returncode == 2
    assert finished.stdout == ""
    assert "same file as the lot file" in finished.stderr
    assert path.read_bytes() == readings


class FailingWriter:
    """CSV writer whose disk fills after the header and one row."""

    def __init__(self, writer):
        self.writer = writer
        self.rows = 0

    def writerow(self, row):
        if self.rows == 2:
            raise OSError(errno.ENOSPC, "No space left on device")
        self.rows += 1
        return self.writer.writerow(row)


@pytest.mark.parametrize("old", [None, "part,status,code,gain_db,reason\nOLD,trimmed,3,8.0,\n"])
def test_failed_write_keeps_old_output(tmp_path, capsys, monkeypatch, old):
    path = lot_copy(tmp_path)
    out = tmp_path / "results.csv"
    if old is not None:
        out.write_text(old)
    files = sorted(tmp_path.iterdir())

    writer = csv.writer
    monkeypatch.setattr(lot.csv, "writer", lambda *args, **kwargs: FailingWriter(writer(*args, **kwargs)))
    assert lot.main([str(path), *MODE, "--out", str(out)]) == 2
    assert f"lot: {out}: cannot write" in capsys.readouterr().err
    assert sorted(tmp_path.iterdir()) == files
    if old is None:
        assert not out.exists()
    else:
        assert out.read_text() == old


def test_write_replaces_output(tmp_path):
    path = lot_copy(tmp_path)
    folder = tmp_path / "results"
    folder.mkdir()
    out = folder / "results.csv"
    out.write_text("old\n")
    out.chmod(0o640)
    link = tmp_path / "latest.csv"
    link.symlink_to(out)

    assert lot.main([str(path), *MODE, "--out", str(link)]) == 0
    assert link.is_symlink()
    assert sorted(folder.iterdir()) == [out]
    assert out.stat().st_mode & 0o777 == 0o640
    rows = list(csv.DictReader(out.open()))
    assert [row["part"] for row in rows] == ["K01", "K02", "K03", "K04", "K05", "K06"]

    umask = os.umask(0o022)
    try:
        new = tmp_path / "new.csv"
        assert lot.main([str(path), *MODE, "--out", str(new)]) == 0
    finally:
        os.umask(umask)
    assert new.stat().st_mode & 0o777 == 0o644
