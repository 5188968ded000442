# ============================================================================
# model_bench.py  block benches, model fit and Verilog-A model runs
# ============================================================================

import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kakra import fit
from kakra.bench import (TEMP, VDD, assemble, bench_if_mhz, bench_supply, bench_temperature,
                         environment, header, print_figures, run_command, run_ngspice,
                         set_if_mode)
from kakra.errors import MeasurementError
from kakra.netlist import EMITTERS, core_devices
from kakra.noise import read_noise_dump
from kakra.post_band import RF_MHZ as BAND_MHZ
from kakra.post_band import band_gains, flatness_db
from kakra.post_conv import DATA_FILE, conversion_gain_db
from kakra.post_noise import KELVIN, NETLIST_FILE
from kakra.post_noise import measure as noise_measure
from kakra.spectrum import column, read_wrdata
from kakra.trim import CODES, gain_step_db
from kakra.twotone import (LOAD_OHM, SPACING_HZ, WINDOW_S, SlopeError, available_dbm, intercept,
                           tone_emf_v, twotone_levels)

GM_DECK     = "benches/model_gm.sp"
QUAD_DECK   = "benches/model_quad.sp"
CONV_DECK   = "benches/conv.sp"
NOISE_DECK  = "benches/noise.sp"
MODEL_DECK  = "benches/model.sp"
OSDI_FILE   = "build/model/kakra_mixer.osdi"
CARD_NAME   = "kakra_fitted"
CARD_FILE   = "kakra_fitted.mod"

RF_MHZ          = 12200
BACKOFF_DB      = (30.0, 25.0, 20.0)
LEVEL_SHIFTS_DB = (0.0, 5.0, 10.0)
MID_CODE        = 8
BLOCK_RUNS      = 4
LEVEL_LINE      = re.compile(r"^(\s*foreach level)\s+\S+(\s+\S+)*\s*$")
SOURCE_DEVICES  = ("rrfp", "rrfn")


# ----------------------------------------------------------------------------
# Deck edits
# ----------------------------------------------------------------------------

def gm_probes(deck_text, devices):
    """The transconductor deck with its gm_p and gm_n collector currents."""
    sides = {}
    for net in EMITTERS:
        sides[net] = [f"@q.xcore.{device.path}.qnpn13g2[ic]" for device in devices
                      if device.role == "gm" and device.model == "npn13g2" and device.nodes[0] == net]
        if not sides[net]:
            raise MeasurementError(f"no transconductor device on {net}")
    vectors = " ".join(sides["em_p"] + sides["em_n"])

    lines, saved, runs = [], 0, 0
    for line in deck_text.splitlines():
        if line.strip() == "save v(rf_p) v(rf_n)":
            line = f"{line} {vectors}"
            saved += 1
        lines.append(line)
        if line.strip().startswith("tran "):
            indent = line[:len(line) - len(line.lstrip())]
            lines.append(f"{indent}let gm_p = {' + '.join(sides['em_p'])}")
            lines.append(f"{indent}let gm_n = {' + '.join(sides['em_n'])}")
            runs += 1
    if saved != 1 or runs == 0:
        raise MeasurementError(f"{GM_DECK}: {saved} save lines and {runs} transients")
    return "\n".join(lines) + "\n"


def twotone_emf(iip3_dbm):
    """EMF per side and tone, in volts, at each back-off from the IIP3."""
    return [tone_emf_v(iip3_dbm - backoff) for backoff in BACKOFF_DB]


def model_deck(deck_text, header_text, osdi, card, levels):
    """The model deck with the corner's temperature and supply, the compiled
    model, its card and the two-tone levels."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith(("*", ".")):
        raise MeasurementError(f"{MODEL_DECK}: no title line")
    corner = [line for line in header_text.splitlines()
              if TEMP.match(line.strip()) or VDD.match(line.strip())]
    if len(corner) != 2:
        raise MeasurementError("header has no single .temp and vdd line")

    found = [index for index, line in enumerate(lines) if LEVEL_LINE.match(line)]
    if len(found) != 1:
        raise MeasurementError(f"{MODEL_DECK}: {len(found)} two-tone level lines, need one")
    prefix = LEVEL_LINE.match(lines[found[0]]).group(1)
    lines[found[0]] = prefix + " " + " ".join(f"{level:.6e}" for level in levels)

    includes = [index for index, line in enumerate(lines) if line.strip() == f".include {CARD_FILE}"]
    if len(includes) != 1:
        raise MeasurementError(f"{MODEL_DECK}: {len(includes)} includes of {CARD_FILE}, need one")
    lines[includes[0]] = f".include {card}"

    return "\n".join([lines[0], *corner, ".control", f"pre_osdi {osdi}", ".endc",
                      *lines[1:]]) + "\n"


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------

def model_iip3(folder, levels, if_hz):
    results = {}
    for mhz in BAND_MHZ:
        fundamentals, products = [], []
        for level in levels:
            path = folder / f"model_twotone_{mhz}_{level:.6e}.dat"
            data = read_wrdata(path)
            signal = column(data, "v(if_p)", path) - column(data, "v(if_n)", path)
            fundamental, product = twotone_levels(data["time"], signal, LOAD_OHM, if_hz,
                                                  SPACING_HZ, *WINDOW_S)
            fundamentals.append(fundamental)
            products.append(product)
        results[mhz] = intercept([available_dbm(level) for level in levels],
                                 fundamentals, products)
    return results


def model_steps(folder, params):
    """Largest gap between the model's gain step and the trim equation."""
    path = folder / "model_steps.txt"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    if not lines or lines[0].split() != ["code", "gain"]:
        raise MeasurementError(f"{path}: missing header line")
    gains = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            code, gain = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise MeasurementError(f"{path}:{number}: cannot parse {line!r}") from None
        if len(fields) != 2 or not (math.isfinite(gain) and gain > 0) or code in gains:
            raise MeasurementError(f"{path}:{number}: unusable line {line!r}")
        gains[code] = gain
    if sorted(gains) != list(CODES):
        raise MeasurementError(f"{path}: codes {sorted(gains)}, not 0 to 15")
    return max(abs(20 * math.log10(gains[code] / gains[MID_CODE])
                   - gain_step_db(code, params, reference=MID_CODE)) for code in CODES)


def model_noise_db(folder):
    _, densities = read_noise_dump(folder / "model_noise.txt")
    missing = [name for name in SOURCE_DEVICES if name not in densities]
    if missing:
        raise MeasurementError(f"{folder}: no noise from {', '.join(missing)}")
    source = sum(densities[name] for name in SOURCE_DEVICES)
    if source <= 0:
        raise MeasurementError(f"{folder}: the RF source makes no noise")
    return 10 * math.log10(sum(densities.values()) / source)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    if_mhz = bench_if_mhz()
    if_hz = if_mhz * 1e6
    root = Path.cwd()
    folder = Path(environment("SIGNOFF_DIR"))
    header_text = header(Path(environment("SIGNOFF_HEADER")).read_text())
    netlist = environment("SIGNOFF_NETLIST")
    temperature_c = bench_temperature()
    supply = bench_supply()
    osdi = root / OSDI_FILE
    if not osdi.is_file():
        raise MeasurementError(f"{osdi} is missing; `make model` builds it")

    def deck(name):
        return set_if_mode((root / name).read_text(), if_mhz)

    def transistors(text, label, expect):
        text = assemble(text, header_text, netlist, root)
        return run_ngspice(text, folder / label, expect).parent

    def conv_run():
        return transistors(deck(CONV_DECK), "conv", DATA_FILE) / DATA_FILE

    # block benches, transistor noise and conversion gain
    # The four runs share nothing, so they go side by side, each ngspice on
    # one thread. A planted fault's rerun then takes the longest run, not
    # their sum.
    devices = core_devices(netlist)
    gm_text = gm_probes(deck(GM_DECK), devices)
    with ThreadPoolExecutor(max_workers=BLOCK_RUNS) as pool:
        gm_run = pool.submit(transistors, gm_text, "gm", fit.GM_BAND_FILE)
        quad_run = pool.submit(transistors, deck(QUAD_DECK), "quad", "run.log")
        noise_run = pool.submit(transistors, deck(NOISE_DECK), "noise", "noise_tran.dat")
        conv_job = pool.submit(conv_run)
        transconductor = fit.read_transconductor(gm_run.result())
        quad = fit.read_quad(quad_run.result(), if_hz)
        noise_folder = noise_run.result()
        conv = conv_job.result()

    shutil.copyfile(netlist, noise_folder / NETLIST_FILE)
    noise, _ = noise_measure(noise_folder, temperature_c + KELVIN)
    cg_transistor = conversion_gain_db(read_wrdata(conv), conv, if_hz)

    # fit and model card
    parameters = fit.model_parameters(transconductor, quad, noise["nf_dsb_db"], temperature_c,
                                      supply)
    predicted = fit.source_iip3_dbm(transconductor.g1, transconductor.g3, quad.p1, quad.p3)
    model_folder = folder / "model"
    model_folder.mkdir()
    (model_folder / CARD_FILE).write_text(fit.model_card(CARD_NAME, parameters))

    # model runs
    # A part with a low IF level puts its lowest IM3 reading on ngspice's
    # floor, near -110 dBm at the IF port, so a slope miss moves the tones
    # 5 dB toward the intercept, twice at most.
    model_text = deck(MODEL_DECK)
    for shift in LEVEL_SHIFTS_DB:
        levels = twotone_emf(predicted + shift)
        text = model_deck(model_text, header_text, osdi, model_folder / CARD_FILE, levels)
        runs = model_folder / ("run" if shift == 0 else f"run_{shift:g}db")
        run_ngspice(text, runs, "model_noise.txt")
        try:
            intercepts = model_iip3(runs, levels, if_hz)
            break
        except SlopeError as error:
            missed = error
    else:
        raise SlopeError(f"no slope-3 region with the tones up to {shift:g} dB above "
                         f"their first levels: {missed}")
    gains = band_gains(runs, if_hz, "model_band")

    figures = {
        "bench_if_mhz":       if_mhz,
        "iip3_min_dbm":       min(result.iip3_dbm for result in intercepts.values()),
        "cg_db":              gains[RF_MHZ],
        "cg_transistor_db":   cg_transistor,
        "cg_error_db":        abs(gains[RF_MHZ] - cg_transistor),
        "model_flatness_db":  flatness_db(gains),
        "iip3_predicted_dbm": predicted,
        "iip3_gm_dbm":        fit.source_iip3_dbm(transconductor.g1, transconductor.g3, quad.p1, 0.0),
        "iip3_quad_dbm":      fit.source_iip3_dbm(transconductor.g1, 0.0, quad.p1, quad.p3),
        "im3_slope_min":      min(result.im3_slope for result in intercepts.values()),
        "im3_slope_max":      max(result.im3_slope for result in intercepts.values()),
        "twotone_shift_db":   shift,
        "nf_model_db":        model_noise_db(runs),
        "nf_transistor_db":   noise["nf_dsb_db"],
        "step_error_db":      model_steps(runs, fit.load_parameters(quad, temperature_c, supply)),
    }
    for mhz, result in intercepts.items():
        figures[f"iip3_{mhz}_dbm"] = result.iip3_dbm
    figures.update({
        "fit_r_in_ohm":          parameters["r_in"],
        "fit_rf_pole_ghz":       parameters["rf_pole"] / 1e9,
        "fit_gm1_ms":            parameters["gm1"] * 1e3,
        "fit_gm3_ma_per_v3":     parameters["gm3"] * 1e3,
        "fit_r_noise_ohm":       parameters["r_noise"],
        "fit_r_lo_ohm":          parameters["r_lo"],
        "fit_v_switch_mv":       parameters["v_switch"] * 1e3,
        "fit_quad_efficiency":   quad.efficiency,
        "fit_quad_compression_db":   quad.compression[0],
        "fit_buffer_compression_db": quad.compression[1],
        "fit_load_ohm":          quad.load_ohm,
        "fit_load_scale":        parameters["load_scale"],
        "fit_buffer_gain":       parameters["buffer_gain"],
        "fit_buffer_cubic":      parameters["buffer_cubic"],
        "fit_r_out_ohm":         parameters["r_out"],
        "fit_rppd_sheet":        parameters["rppd_sheet"],
        "fit_rsil_sheet":        parameters["rsil_sheet"],
        "fit_rhigh_sheet":       parameters["rhigh_sheet"],
        "fit_cmim_scale":        parameters["cmim_scale"],
    })
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(run_command("model_bench", main))
