# ============================================================================
# lot.py         production trim of a lot from tester readings
# ============================================================================

import argparse
import contextlib
import csv
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from kakra.errors import MeasurementError
from kakra.trim import CODES, IF_MODES, READING_MAX, READING_MIN, LoadParameters, trim

PROGRAM    = "lot"
HEADER     = ["part", "code", "gain_db"]
TARGET_DB  = 8.0
MID_CODE   = 8
STATUSES   = ("trimmed", "out_of_range", "measure", "error")


class LotFileError(MeasurementError):
    """A lot file that cannot be read at all."""


class LotReadingError(MeasurementError):
    """Readings of one part that cannot be trimmed."""


class ReadingNeeded(Exception):
    """The trim asked for a code that the tester has not read yet."""

    def __init__(self, code):
        super().__init__(f"code {code} not read")
        self.code = code


@dataclass
class Lot:
    parts:       dict = field(default_factory=dict)   # part -> [(line, fields)]
    line_errors: list = field(default_factory=list)   # (line, reason)


@dataclass
class PartResult:
    part:    str
    status:  str
    code:    int | None
    gain_db: float | None
    reason:  str = ""


# ----------------------------------------------------------------------------
# Lot file
# ----------------------------------------------------------------------------

def shown(text):
    """Text with the bytes that were not UTF-8 escaped as \\xNN."""
    return text.encode("utf-8", "surrogateescape").decode("utf-8", "backslashreplace")


def check_text(fields):
    for column, text in enumerate(fields):
        bad = [char for char in text if "\udc80" <= char <= "\udcff"]
        if bad:
            name = HEADER[column] if column < len(HEADER) else f"field {column + 1}"
            raise LotReadingError(f"{name} {shown(text)} is not UTF-8 "
                                  f"(byte 0x{ord(bad[0]) - 0xdc00:02x})")


def read_lot(path):
    """Tester readings grouped by part, in order of first appearance."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LotFileError(f"{path}: cannot read ({error})") from None

    # Bytes that are not UTF-8 are kept as surrogates, so that only the parts
    # of those lines fail and the rest of the lot is still trimmed
    lines = data.decode("utf-8-sig", "surrogateescape").splitlines()

    lot = Lot()
    header = None
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            fields = [text.strip() for text in next(csv.reader([line]))]
        except csv.Error as error:
            if header is None:
                raise LotFileError(f"{path}:{number}: header is not CSV ({error})") from None
            lot.line_errors.append((number, f"not CSV ({error})"))
            continue

        if header is None:
            if fields != HEADER:
                raise LotFileError(f"{path}:{number}: header is {shown(line.strip())!r}, "
                                   f"not {','.join(HEADER)!r}")
            header = number
        elif not fields[0]:
            lot.line_errors.append((number, "no part name"))
        else:
            lot.parts.setdefault(shown(fields[0]), []).append((number, fields))

    if header is None:
        raise LotFileError(f"{path}: no header line {','.join(HEADER)!r}")
    if not lot.parts and not lot.line_errors:
        raise LotFileError(f"{path}: no readings")
    return lot


def parse_code(fields):
    if len(fields) != len(HEADER):
        raise LotReadingError(f"{len(fields)} fields, not {len(HEADER)}")
    text = fields[1]
    if not text:
        raise LotReadingError("no code")
    if not re.fullmatch(r"[0-9]+", text) or int(text) not in CODES:
        raise LotReadingError(f"code {text!r} is not an integer in 0..15")
    return int(text)


def parse_gain(text, code):
    if not text:
        raise LotReadingError(f"code {code}: no gain")

    # float() takes digit separators such as 1_0, which no tester writes
    try:
        if "_" in text:
            raise ValueError(text)
        gain = float(text)
    except ValueError:
        raise LotReadingError(f"code {code}: gain {text!r} is not a number") from None
    if not math.isfinite(gain):
        raise LotReadingError(f"code {code}: gain {text!r} is not finite")
    if not READING_MIN <= gain <= READING_MAX:
        raise LotReadingError(
            f"code {code}: gain {gain} dB is outside {READING_MIN} to {READING_MAX} dB")
    return gain


def part_readings(rows):
    """Gain by code for the lines of one part, every fault listed."""
    readings = {}
    first_line = {}
    problems = []
    for number, fields in rows:
        try:
            check_text(fields)
        except LotReadingError as error:
            problems.append(f"line {number}: {error}")
            with contextlib.suppress(LotReadingError):
                first_line.setdefault(parse_code(fields), number)
            continue

        try:
            code = parse_code(fields)
            if code in first_line:
                raise LotReadingError(f"code {code} repeated from line {first_line[code]}")
            first_line[code] = number
            readings[code] = parse_gain(fields[2], code)
        except LotReadingError as error:
            problems.append(f"line {number}: {error}")

    if MID_CODE not in first_line:
        problems.append(f"no reading at mid code {MID_CODE}")
    if problems:
        raise LotReadingError("; ".join(problems))
    return readings


# ----------------------------------------------------------------------------
# Trim by part
# ----------------------------------------------------------------------------

def trim_part(part, rows, params):
    readings = part_readings(rows)

    def measure(code):
        if code not in readings:
            raise ReadingNeeded(code)
        return readings[code]

    try:
        result = trim(measure, params, target_db=TARGET_DB, mid_code=MID_CODE)
    except ReadingNeeded as needed:
        return PartResult(part, "measure", needed.code, None, f"needs a reading at code {needed.code}")

    if result.status == "trimmed":
        return PartResult(part, "trimmed", result.code, result.gain_db)
    last_code, last_gain = result.readings[-1]
    return PartResult(part, "out_of_range", None, result.gain_db,
                      f"{TARGET_DB} dB is beyond the trim range from {last_gain:.3f} dB "
                      f"at code {last_code}")


def trim_lot(lot, params):
    results = []
    for part, rows in lot.parts.items():
        try:
            results.append(trim_part(part, rows, params))
        except MeasurementError as error:
            results.append(PartResult(part, "error", None, None, str(error)))
    return results


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def table_lines(results):
    rows = [["part", "status", "code", "gain_db", "reason"]]
    for result in results:
        rows.append([result.part, result.status,
                     "" if result.code is None else str(result.code),
                     "" if result.gain_db is None else f"{result.gain_db:.3f}",
                     result.reason])
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    return ["  ".join([row[0].ljust(widths[0]), row[1].ljust(widths[1]),
                       row[2].rjust(widths[2]), row[3].rjust(widths[3]), row[4]]).rstrip()
            for row in rows]


def summary_line(results, line_errors):
    counts = [f"{sum(result.status == status for result in results)} {status}"
              for status in STATUSES]
    text = f"{len(results)} parts: " + ", ".join(counts)
    if line_errors:
        numbers = ", ".join(str(number) for number, _ in line_errors)
        lines = "line" if len(line_errors) == 1 else "lines"
        text += f", {len(line_errors)} {lines} without a part ({lines} {numbers})"
    return text


def same_file(first, second):
    try:
        return os.path.samefile(first, second)
    except OSError:
        return False


def new_file_mode(path):
    try:
        return os.stat(path).st_mode & 0o7777
    except FileNotFoundError:
        umask = os.umask(0)
        os.umask(umask)
        return 0o666 & ~umask


def write_results(path, results):
    # Rows go to a temporary file beside the target, which replaces it only
    # when complete, so a failed write leaves the previous results in place
    target = Path(os.path.realpath(path))
    mode = new_file_mode(target)
    handle, temporary = tempfile.mkstemp(prefix=f".{target.name}.", suffix=".tmp",
                                         dir=target.parent)
    try:
        with open(handle, "w", newline="", encoding="utf-8") as stream:
            writer = csv.writer(stream, lineterminator="\n")
            writer.writerow(["part", "status", "code", "gain_db", "reason"])
            for result in results:
                writer.writerow([result.part, result.status,
                                 "" if result.code is None else result.code,
                                 "" if result.gain_db is None else repr(result.gain_db),
                                 result.reason])
            stream.flush()
            os.fsync(stream.fileno())
        os.chmod(temporary, mode)
        os.replace(temporary, target)
    except BaseException:
        with contextlib.suppress(OSError):
            os.unlink(temporary)
        raise


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def if_mode(text):
    """The IF mode of the option, in MHz; only built modes pass."""
    built = " or ".join(f"{mode:g}" for mode in IF_MODES)
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number; give {built}") from None
    if value not in IF_MODES:
        raise argparse.ArgumentTypeError(f"no IF mode of {text} MHz is built; give {built}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m kakra.lot",
        description="Trim every part of a lot from its tester readings.")
    parser.add_argument("lotfile", help="CSV of tester readings, header part,code,gain_db")
    parser.add_argument("--if-mhz", required=True, type=if_mode, metavar="MHZ",
                        help="IF mode the lot was read in, 100 or 1000; each mode has its own steps")
    parser.add_argument("--out", metavar="FILE", help="write the results as CSV")
    args = parser.parse_args(argv)

    if args.out and same_file(args.out, args.lotfile):
        print(f"{PROGRAM}: {args.out}: same file as the lot file {args.lotfile}, "
              f"no results written", file=sys.stderr)
        return 2

    try:
        lot = read_lot(args.lotfile)
    except LotFileError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 2
    results = trim_lot(lot, LoadParameters(if_mhz=args.if_mhz))

    for line in table_lines(results):
        print(line)
    print(summary_line(results, lot.line_errors))

    for result in results:
        if result.status == "error":
            print(f"{PROGRAM}: {args.lotfile}: part {result.part}: {result.reason}", file=sys.stderr)
    for number, reason in lot.line_errors:
        print(f"{PROGRAM}: {args.lotfile}:{number}: {reason}", file=sys.stderr)

    if args.out:
        try:
            write_results(args.out, results)
        except OSError as error:
            print(f"{PROGRAM}: {args.out}: cannot write ({error})", file=sys.stderr)
            return 2

    failed = lot.line_errors or any(result.status == "error" for result in results)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
