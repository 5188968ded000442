# ============================================================================
# test_loop_bench.py   loop-broken copy of the IF buffer
# ============================================================================

from pathlib import Path

import pytest

from kakra.errors import MeasurementError
from kakra.loop_bench import loop_cell

ROOT   = Path(__file__).resolve().parents[1]
BUFFER = (ROOT / "ip" / "kakra_ifbuf.spice").read_text()


def test_each_cap_is_cut_from_its_emitter():
    lines = loop_cell(BUFFER).splitlines()
    head = next(line for line in lines if line.startswith(".subckt"))
    assert head.split()[1] == "kakra_ifbuf_loop"
    assert head.split()[2:] == ["in_p", "in_n", "em_p", "em_n", "vbn", "vdd", "gnd", "cap_p", "cap_n"]
    assert lines[-1] == ".ends kakra_ifbuf_loop"
    caps = [line.split()[:3] for line in lines if line.startswith("XCG")]
    assert caps == [["XCG1", "cap_n", "drive_p"], ["XCG2", "cap_p", "drive_n"]]


def test_everything_else_is_kept():
    original = [line for line in BUFFER.splitlines() if line.startswith("X")]
    copied = [line for line in loop_cell(BUFFER).splitlines() if line.startswith("X")]
    assert len(copied) == len(original)
    assert [line for line in copied if not line.startswith("XCG")] == \
        [line for line in original if not line.startswith("XCG")]


def test_other_cells_are_left_out():
    text = ".subckt kakra_spare a b\nR1 a b 1k\n.ends kakra_spare\n" + BUFFER
    assert "kakra_spare" not in loop_cell(text)


@pytest.mark.parametrize("broken", [
    lambda text: text.replace("XCG1 em_n drive_p", "XCG1 em_p drive_p"),
    lambda text: text.replace("XCG2 em_p drive_n", "* gone"),
    lambda text: text + text,
    lambda text: text.replace(".ends kakra_ifbuf", ""),
    lambda text: text.replace("in_n em_p em_n vbn", "in_n out_p em_n vbn"),
    lambda text: "",
])
def test_broken_buffers_fail(broken):
    with pytest.raises(MeasurementError):
        loop_cell(broken(BUFFER))
