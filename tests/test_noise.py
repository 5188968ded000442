# ============================================================================
# test_noise.py  tests of the DSB noise figure estimate
# ============================================================================

import math
from pathlib import Path

import pytest

from kakra.errors import MeasurementError
from kakra.noise import dsb_noise, group_noise, read_noise_dump, transition_fraction

CASES = Path(__file__).parent / "cases"

BOLTZMANN   = 1.380649e-23
TEMPERATURE = 290.0
GAIN_DB     = 8.0
LOAD_OHM    = 50.0
SOURCE      = 2 * BOLTZMANN * TEMPERATURE * 10 ** (GAIN_DB / 10)
IF_UNIT     = LOAD_OHM * SOURCE     # V^2/Hz that adds 1 to F
HARMONICS   = math.pi ** 2 / 8 - 1

# A = 2 V_x, so alpha = 1/3
LO_AMPLITUDE = 2 * 4 * BOLTZMANN * TEMPERATURE / 1.602176634e-19

TERMS = {
    "rf_source": ["rsrc_*"],
    "gm":        ["q.xdut.xcore.xgm.*"],
    "quad":      ["q.xdut.xcore.xquad.*"],
    "lo_source": ["rlo_*"],
    "load":      ["n.xdut.xload.*"],
}

GM   = ["q.xdut.xcore.xgm.xq1a.qnpn13g2", "q.xdut.xcore.xgm.xq1b.qnpn13g2"]
QUAD = ["q.xdut.xcore.xquad.xq2a.qnpn13g2", "q.xdut.xcore.xquad.xq2b.qnpn13g2"]
LO   = ["rlo_p", "rlo_n"]
LOAD = ["n.xdut.xload.xrl1.nr1", "n.xdut.xload.xrl2.nr1"]
RSRC = ["rsrc_p", "rsrc_n"]


# ----------------------------------------------------------------------------
# Dump writing
# ----------------------------------------------------------------------------

def split(devices, total):
    """Two devices sharing a term total, unequally."""
    return {devices[0]: 0.25 * total, devices[1]: 0.75 * total}


def write_dump(path, frequency, densities, spectrum_scale=1.0, extra=()):
    lines = [f"frequency = {frequency!r}", "inoise_spectrum = 1.0e-06"]
    for device, density in densities.items():
        lines.append(f"onoise_{device} = {math.sqrt(density)!r}")
        lines.append(f"onoise_{device}_thermal = {math.sqrt(density)!r}")
        lines.append(f"onoise_{device}_flicker = 0.000000e+00")
    lines.extend(extra)
    spectrum = math.sqrt(spectrum_scale * sum(densities.values()))
    lines.append(f"onoise_spectrum = {spectrum!r}")
    path.write_text("\n".join(lines) + "\n")
    return path


def bench_dumps(tmp_path):
    """Sideband dumps at the quad collectors, IF dumps at the IF port."""
    lower = {**split(RSRC, 0.8e-17), **split(GM, 3e-17), **split(QUAD, 7e-17),
             **split(LO, 2e-17), **split(LOAD, 1e-18)}
    upper = {**split(RSRC, 1.2e-17), **split(GM, 5e-17), **split(QUAD, 5e-17),
             **split(LO, 2e-17), **split(LOAD, 1e-18)}
    switched = {**split(RSRC, 1e-19), **split(GM, 0.2 * IF_UNIT),
                **split(QUAD, 0.6 * IF_UNIT), **split(LO, 0.3 * IF_UNIT),
                **split(LOAD, 1.5 * IF_UNIT)}
    balanced = {**split(RSRC, 1e-19), **split(GM, 0.5 * IF_UNIT),
                **split(QUAD, 3.0 * IF_UNIT), **split(LO, 0.9 * IF_UNIT),
                **split(LOAD, 0.9 * IF_UNIT)}
    return {
        "lower_sideband": write_dump(tmp_path / "lsb.txt", 12.0e9, lower),
        "upper_sideband": write_dump(tmp_path / "usb.txt", 12.2e9, upper),
        "if_switched":    write_dump(tmp_path / "sw.txt", 1e8, switched),
        "if_balanced":    write_dump(tmp_path / "bal.txt", 1e8, balanced),
    }


def combine(paths, terms=TERMS, rf=("gm",), if_path=("load",), switching=("quad", "lo_source")):
    grouped = {label: group_noise(read_noise_dump(path)[1], terms)
               for label, path in paths.items()}
    return dsb_noise(**grouped, rf_terms=rf, if_terms=if_path, switching_terms=switching,
                     source_term="rf_source", gain_db=GAIN_DB, temperature_k=TEMPERATURE,
                     lo_amplitude_v=LO_AMPLITUDE, load_ohm=LOAD_OHM)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_answer(tmp_path):
    result = combine(bench_dumps(tmp_path))

    # r_gm = 8e-17 / 2e-17 = 4, load 1.5, quad 1 + 0.4, LO 0.3 + 0.2
    factor = 1 + 4 + 5 * HARMONICS + 1.5 + 1.4 + 0.5
    assert result["noise_factor"] == pytest.approx(factor, rel=0, abs=1e-9)
    assert result["nf_db"] == pytest.approx(10 * math.log10(factor), abs=1e-9)
    assert result["alpha"] == pytest.approx(1 / 3, abs=1e-12)
    assert result["source_w_hz"] == pytest.approx(5.0525e-20, rel=1e-4)

    terms = result["terms_ohm"]
    assert set(terms) == {"gm", "harmonics", "load", "quad", "lo_source"}
    assert terms["gm"] == pytest.approx(50.0, abs=1e-9)
    assert terms["harmonics"] == pytest.approx(62.5 * HARMONICS, abs=1e-9)
    assert terms["load"] == pytest.approx(18.75, abs=1e-9)
    assert terms["quad"] == pytest.approx(17.5, abs=1e-9)
    assert terms["lo_source"] == pytest.approx(6.25, abs=1e-9)
    assert 1 + sum(terms.values()) / 12.5 == pytest.approx(factor, abs=1e-9)


def test_swapped_device_patterns(tmp_path):
    swapped = dict(TERMS, gm=TERMS["quad"], quad=TERMS["gm"])
    result = combine(bench_dumps(tmp_path), terms=swapped)

    # gm now reads the quad's sidebands (r = 6), quad the gm's IF noise
    factor = 1 + 6 + 7 * HARMONICS + 1.5 + (0.5 / 3 + 0.4 / 3) + 0.5
    assert result["noise_factor"] == pytest.approx(factor, abs=1e-9)
    assert result["terms_ohm"]["quad"] == pytest.approx(12.5 * 0.3, abs=1e-9)


def test_swapped_term_classes(tmp_path):
    result = combine(bench_dumps(tmp_path), if_path=("lo_source",), switching=("quad", "load"))

    # load 0.3 + 1.0, LO 0.3
    factor = 1 + 4 + 5 * HARMONICS + 1.3 + 1.4 + 0.3
    assert result["noise_factor"] == pytest.approx(factor, abs=1e-9)
    assert result["terms_ohm"]["load"] == pytest.approx(16.25, abs=1e-9)
    assert result["terms_ohm"]["lo_source"] == pytest.approx(3.75, abs=1e-9)


def test_transition_fraction():
    # 4 kT/q at 300 K is 103.408 mV
    assert transition_fraction(2 * 0.103408, 300.0) == pytest.approx(1 / 3, abs=1e-5)
    assert transition_fraction(math.sqrt(2) * 0.103408, 300.0) == pytest.approx(0.5, abs=1e-5)
    assert transition_fraction(0.6, 300.0) == pytest.approx(
        2 / math.pi * math.asin(0.103408 / 0.6), abs=1e-6)

    # clipped below V_x
    assert transition_fraction(0.1, 300.0) == 1.0
    assert transition_fraction(0.103, 300.0) == 1.0


# ----------------------------------------------------------------------------
# Dump reading
# ----------------------------------------------------------------------------

def test_ngspice_dump():
    # ngspice noise1 dump of one HBT, one PSP switch and one rppd
    frequency, densities = read_noise_dump(CASES / "noise_probe.txt")
    assert frequency == 1e8
    assert set(densities) == {
        "n.xm1.nsg13_hv_nmos", "n.xr2.nr1", "q.xq1.qnpn13g2",
        "r.xq1.rsub", "r.xq1.rt", "re", "rsrc_p"}
    assert densities["re"] == pytest.approx(3.466541e-09 ** 2, rel=1e-12)
    assert densities["n.xr2.nr1"] == pytest.approx(2.923224e-09 ** 2, rel=1e-12)


def test_sum_check(tmp_path):
    densities = {"rsrc_p": 2e-18, "q.xq1.qnpn13g2": 3e-18}
    assert read_noise_dump(write_dump(tmp_path / "ok.txt", 1e8, densities, 1.009))[1] == pytest.approx(densities)
    assert read_noise_dump(write_dump(tmp_path / "ok.txt", 1e8, densities, 0.991))[1] == pytest.approx(densities)
    for scale in (1.02, 0.98):
        with pytest.raises(MeasurementError, match="onoise_spectrum"):
            read_noise_dump(write_dump(tmp_path / "bad.txt", 1e8, densities, scale))


@pytest.mark.parametrize("line", [
    "onoise_rlo_p = 1.2e-09x",
    "onoise_rlo_p 1.2e-09",
    "onoise_rlo_p = nan",
    "onoise_rlo_p = -nan",
    "onoise_rlo_p = inf",
    "onoise_rlo_p = -3.0e-12",
    "onoise_rlo_p_thermal = -3.0e-12",
    " = 3.0e-12",
])
def test_bad_line(tmp_path, line):
    path = write_dump(tmp_path / "bad.txt", 1e8, {"rsrc_p": 2e-18}, extra=[line])
    with pytest.raises(MeasurementError):
        read_noise_dump(path)


def test_missing_and_empty_dump(tmp_path):
    with pytest.raises(MeasurementError):
        read_noise_dump(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasurementError):
        read_noise_dump(tmp_path / "empty.txt")
    (tmp_path / "bare.txt").write_text("frequency = 1e8\nonoise_spectrum = 1e-9\n")
    with pytest.raises(MeasurementError):
        read_noise_dump(tmp_path / "bare.txt")


def test_duplicate_device_total(tmp_path):
    path = write_dump(tmp_path / "twice.txt", 1e8, {"rsrc_p": 2e-18},
                      extra=["onoise_rsrc_p = 0.0"])
    with pytest.raises(MeasurementError, match="twice"):
        read_noise_dump(path)


# ----------------------------------------------------------------------------
# Grouping and classes
# ----------------------------------------------------------------------------

def test_grouping_errors():
    densities = {device: 1e-18 for device in GM + QUAD + LO + LOAD + RSRC}
    assert group_noise(densities, TERMS)["gm"] == pytest.approx(2e-18)

    missing = {term: patterns for term, patterns in TERMS.items() if term != "lo_source"}
    with pytest.raises(MeasurementError, match="unassigned.*rlo_n, rlo_p"):
        group_noise(densities, missing)

    doubled = dict(TERMS, gm=["q.xdut.xcore.*"])
    with pytest.raises(MeasurementError, match=r"more than one term.*xq2a.qnpn13g2 \(gm, quad\)"):
        group_noise(densities, doubled)

    with pytest.raises(MeasurementError, match="no device: spare"):
        group_noise(densities, dict(TERMS, spare=["xspare.*"]))


def test_unclassified_term(tmp_path):
    with pytest.raises(MeasurementError, match="no class: lo_source"):
        combine(bench_dumps(tmp_path), switching=("quad",))
    with pytest.raises(MeasurementError, match="more than one class"):
        combine(bench_dumps(tmp_path), if_path=("load", "quad"))
