# ============================================================================
# test_conv_bench.py   device probes of the conversion bench
# ============================================================================

from pathlib import Path

import numpy as np

import pytest

from kakra.conv_bench import (SETTLE_FILE, hold_loads, operating_point, probe_deck, settle_deck,
                              settled_loads, trim_unit_nodes)
from kakra.errors import MeasurementError
from kakra.netlist import core_devices, quad_groups

ROOT    = Path(__file__).resolve().parents[1]
DEVICES = core_devices(ROOT / "tests" / "cases" / "core_extracted.spice")
DECK    = (ROOT / "benches" / "conv.sp").read_text()


def test_probes_follow_the_extracted_names():
    lines = probe_deck(DECK, DEVICES).splitlines()
    save = next(line for line in lines if line.startswith("save @q"))
    assert "@q.xdut.xcore.x49.qnpn13g2[ie]" in save and "@q.xdut.xcore.x38.qnpn13g2[ic]" in save
    assert "x43" not in save and "xgm_xq1a" not in save
    assert lines.index(save) == lines.index("tran 1p 15n 0 1p") - 1

    write = next(line for line in lines if line.startswith("wrdata conv_devices.dat"))
    assert write.split()[2:] == save.split()[1:]
    assert lines.index(write) > next(index for index, line in enumerate(lines)
                                     if line.startswith("wrdata conv.dat"))

    gm = next(line for line in lines if line.startswith("let op_gm_ma"))
    assert gm == "let op_gm_ma = 1000*(@q.xdut.xcore.xgm_xq1a.qnpn13g2[ic])"
    inject = next(line for line in lines if line.startswith("let op_inj_ma"))
    assert inject == "let op_inj_ma = 1000*(@n.xdut.xcore.x1.nsg13_hv_pmos[ids])"
    assert lines.index(gm) == lines.index("op") + 1


@pytest.mark.parametrize("anchor", ["tran 1p 15n 0 1p", "\nop\n", "wrdata conv.dat"])
def test_missing_or_repeated_anchor_fails(anchor):
    with pytest.raises(MeasurementError):
        probe_deck(DECK.replace(anchor, "\n* gone\n"), DEVICES)
    with pytest.raises(MeasurementError):
        probe_deck(DECK.replace(anchor, anchor + "\n" + anchor.strip() + "\n"), DEVICES)


def test_operating_point_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nop_gm_ma = 3.0226\nop_inj_ma = 1.3133\nop_em_v = 1.137\n")
    assert operating_point(log) == {"op_gm_ma": 3.0226, "op_inj_ma": 1.3133, "op_em_v": 1.137}


@pytest.mark.parametrize("text", ["op_gm_ma = 3.0\n", "op_gm_ma = 3.0\nop_inj_ma = 1.3.1\n", ""])
def test_garbled_or_missing_operating_point_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasurementError):
        operating_point(log)


# ----------------------------------------------------------------------------
# Settled start
# ----------------------------------------------------------------------------

SIDES = quad_groups(DEVICES)[1]


def test_settle_deck_turns_the_rf_off_and_keeps_the_lo():
    lines = settle_deck(DECK, SIDES).splitlines()
    rf = [line for line in lines if line.startswith("Vrf")]
    assert rf == ["Vrfp  rfs_p 0 sin(0  0 12.2G)", "Vrfn  rfs_n 0 sin(0 0 12.2G)"]
    assert "Vlop  los_p 0 sin(0  0.1778 {12.2e9 - if_mhz*1e6})" in lines
    assert "tran 1p 2e-09 0 1p" in lines
    side = next(line for line in lines if line.startswith("let settle_i0_if_p"))
    assert side == ("let settle_i0_if_p = @q.xdut.xcore.x38.qnpn13g2[ic]"
                    " + @q.xdut.xcore.x49.qnpn13g2[ic]")
    assert not any(line.startswith("wrdata conv.dat") for line in lines)


def test_settle_deck_needs_both_rf_sources():
    with pytest.raises(MeasurementError):
        settle_deck(DECK.replace("Vrfn  rfs_n 0 sin(0 -3.162m 12.2G)", "* gone"), SIDES)


def write_settle(folder, still, switched, log_extra="", lo_hz=12.1e9):
    """A settling run: LO-still figures in the log, switched side currents."""
    lines = ["settle_vdd = 3.3"]
    for net, (volts, amps) in still.items():
        lines += [f"settle_v0_{net} = {volts}", f"settle_i0_{net} = {amps}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + log_extra)

    time = np.linspace(0, 2e-9, 4001)
    ripple = np.sin(2 * np.pi * lo_hz * time)
    columns = {"time": time}
    for net in ("if_p", "if_n"):
        for index, path in enumerate(SIDES[net]):
            share = switched[net] / len(SIDES[net])
            columns[f"@q.xdut.xcore.{path}.qnpn13g2[ic]"] = share * (1 + 0.3 * ripple * (-1) ** index)
    table = np.column_stack(list(columns.values()))
    np.savetxt(folder / SETTLE_FILE, table, fmt="%.10e", header=" ".join(columns), comments=" ")


@pytest.mark.parametrize("if_hz", [100e6, 1e9])
def test_settled_loads_known_answer(tmp_path, if_hz):
    write_settle(tmp_path, {"if_p": (2.35, 1.7e-3), "if_n": (2.40, 1.6e-3)},
                 {"if_p": 1.65e-3, "if_n": 1.64e-3}, lo_hz=12.2e9 - if_hz)
    steps = settled_loads(tmp_path, SIDES, if_hz)
    assert steps["xdut.load_p"] == pytest.approx(3.3 - 0.95 * 1.65 / 1.7 - 2.35, abs=2e-5)
    assert steps["xdut.load_n"] == pytest.approx(3.3 - 0.90 * 1.64 / 1.6 - 2.40, abs=2e-5)


def test_settled_loads_sides_not_swapped(tmp_path):
    write_settle(tmp_path, {"if_p": (2.40, 1.6e-3), "if_n": (2.35, 1.7e-3)},
                 {"if_p": 1.5e-3, "if_n": 1.7e-3})
    steps = settled_loads(tmp_path, SIDES, 100e6)
    assert steps["xdut.load_p"] == pytest.approx(0.9 * (1 - 1.5 / 1.6), abs=2e-5)
    assert steps["xdut.load_n"] == pytest.approx(0.0, abs=2e-5)


@pytest.mark.parametrize("still, extra", [
    ({"if_p": (2.35, 1.7e-3)}, ""),
    ({"if_p": (2.35, 1.7e-3), "if_n": (2.40, 0.0)}, ""),
    ({"if_p": (2.35, 1.7e-3), "if_n": (2.40, 1.6e-3)}, "settle_vdd = high\n"),
])
def test_settled_loads_refuses_bad_runs(tmp_path, still, extra):
    write_settle(tmp_path, still, {"if_p": 1.65e-3, "if_n": 1.64e-3}, extra)
    with pytest.raises(MeasurementError):
        settled_loads(tmp_path, SIDES, 100e6)


def test_settled_loads_needs_the_data_file(tmp_path):
    write_settle(tmp_path, {"if_p": (2.35, 1.7e-3), "if_n": (2.40, 1.6e-3)},
                 {"if_p": 1.65e-3, "if_n": 1.64e-3})
    (tmp_path / SETTLE_FILE).unlink()
    with pytest.raises(MeasurementError):
        settled_loads(tmp_path, SIDES, 100e6)


def test_trim_units_found_on_each_side():
    units = trim_unit_nodes(ROOT / "ip" / "kakra_load.spice")
    assert sorted(units) == ["xdut.load_n", "xdut.load_p"]
    for node, side, mode in (("xdut.load_p", "xap", "mode_p"), ("xdut.load_n", "xan", "mode_n")):
        assert units[node] == [f"xdut.xload.{mode}"] + [f"xdut.xload.{side}.m{bit}" for bit in range(4)]


def test_trim_units_need_the_load_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(MeasurementError):
        trim_unit_nodes(netlist)


def test_hold_loads_sets_every_unit_before_the_control_section():
    units = {"xdut.load_p": ["xdut.xload.xap.m0"],
             "xdut.load_n": ["xdut.xload.xan.m0", "xdut.xload.xan.m1"]}
    lines = hold_loads(DECK, {"xdut.load_p": 0.012, "xdut.load_n": -0.03}, units).splitlines()
    held = lines.index(".ic v(xdut.xload.xap.m0)=-0.012000 v(xdut.xload.xan.m0)=0.030000"
                       " v(xdut.xload.xan.m1)=0.030000")
    assert lines[held + 1] == ".control"
