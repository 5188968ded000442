# ============================================================================
# noise.py       DSB noise figure estimate from .noise dumps
# ============================================================================
"""Double-sideband noise figure of the mixer, estimated from .noise runs.

ngspice has no periodic noise analysis, so the figure is an estimate built
from linear .noise runs with the switching quad held by a DC offset on its
bases. The switched run (quad fully switched) is read at the IF at the
differential IF port, and at both RF sidebands f_LO - f_IF and f_LO + f_IF at
the differential quad collectors. The balanced run (quad bases equal) is read
at the IF at the IF port.

Every term is an output noise power in the IF load, compared with the source
noise there:

    N_src   = 2 k T G                                  source, DSB (W/Hz)
    r_k     = (N_k(f1) + N_k(f2)) / (N_src(f1) + N_src(f2))
    N_k     = r_k N_src                                RF path
    N_harm  = h (1 + sum r_k) N_src                    harmonics
    N_k     = v_k^2 / R_load                           IF path, switched run
    N_k     = (alpha v_bal^2 + (1 - alpha) v_sw^2) / R_load
                                                       quad and LO source
    F       = (N_src + sum N_k) / N_src
    R_k     = 12.5 ohm * N_k / N_src

G is the conversion gain from the available RF power to the IF load power.
In r_k, N(f1) and N(f2) are the densities at the quad collectors at the two
sidebands. Both share one output node, so the RF path needs no gain of its
own.

White RF-path noise, the source included, is also folded down from the odd LO
harmonics with weight (2/(n pi))^2 against (2/pi)^2 for the fundamental, which
gives h = sum of 1/n^2 over n = 3, 5, 7, ... = pi^2/8 - 1. Treating the RF
path as white up to high harmonics makes the harmonics term an upper estimate.

The quad and the LO source add noise mainly while the quad is in transition.
The transition fraction alpha = (2/pi) asin(V_x / A) is the share of the LO
period in which the differential base voltage is below V_x = 4 kT/q, where
one side carries 98 % of the current, for a sine of peak A at the bases. It
is 1 when V_x >= A.
"""

import fnmatch
import math

from kakra.errors import MeasurementError

BOLTZMANN       = 1.380649e-23          # J/K
ELECTRON_CHARGE = 1.602176634e-19       # C
SOURCE_OHM      = 12.5                  # ohm
HARMONICS       = math.pi ** 2 / 8 - 1  # sum of 1/n^2, n = 3, 5, 7, ...
SUM_TOLERANCE   = 0.01
HARMONICS_TERM  = "harmonics"


# ----------------------------------------------------------------------------
# Dump reading
# ----------------------------------------------------------------------------

def _parse_line(path, number, line):
    name, equals, text = line.rpartition("=")
    name = name.strip()
    try:
        value = float(text)
    except ValueError:
        value = None
    if not equals or not name or value is None:
        raise MeasurementError(f"{path}:{number}: cannot parse {line.strip()!r}")

    # Refuse negative and nan values, which the thick-oxide switch model can
    # report as thermal noise, so they never reach the sum.
    if not math.isfinite(value) or value < 0:
        raise MeasurementError(f"{path}:{number}: unusable value {name} = {value}")
    return name, value


def read_noise_dump(path):
    """Read a `print all` dump of the noise1 plot at one frequency.

    Returns the frequency in Hz and a dict of device name to output noise
    in V^2/Hz, from the device totals only.
    """
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read noise dump ({error})") from error

    # parse
    frequency = spectrum = None
    entries = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, value = _parse_line(path, number, line)
        if name == "frequency":
            frequency = value
        elif name == "onoise_spectrum":
            spectrum = value
        elif name.startswith("onoise_"):
            entries.append((name[len("onoise_"):], value))
    if frequency is None or spectrum is None or not entries:
        raise MeasurementError(f"{path}: no frequency, onoise_spectrum or device noise")

    # device totals
    # A sub-term is a total's name plus "_" plus a suffix, and may repeat.
    names = {name for name, _ in entries}
    densities = {}
    for name, value in entries:
        cuts = [i for i, char in enumerate(name) if char == "_"]
        if any(name[:i] in names for i in cuts):
            continue
        if name in densities:
            raise MeasurementError(f"{path}: device {name} appears twice")
        densities[name] = value ** 2

    # sum check
    total = sum(densities.values())
    if spectrum == 0 or abs(total - spectrum ** 2) > SUM_TOLERANCE * spectrum ** 2:
        raise MeasurementError(
            f"{path}: device totals give {total:.4e} V^2/Hz, "
            f"onoise_spectrum^2 is {spectrum ** 2:.4e} V^2/Hz")
    return frequency, densities


# ----------------------------------------------------------------------------
# Grouping
# ----------------------------------------------------------------------------

def group_noise(densities, terms):
    """Sum device noise into terms.

    terms maps a term name to a list of fnmatch patterns of device names
    (q.xdut.xcore.xgm.*). Every device must match exactly one term, and
    every term must match at least one device.
    """
    grouped = {term: 0.0 for term in terms}
    matched = {term: 0 for term in terms}
    unassigned = []
    doubled = []
    for device, density in densities.items():
        owners = []
        for term, patterns in terms.items():
            if isinstance(patterns, str):
                patterns = [patterns]
            if any(fnmatch.fnmatchcase(device, pattern) for pattern in patterns):
                owners.append(term)
        if len(owners) == 1:
            grouped[owners[0]] += density
            matched[owners[0]] += 1
        elif owners:
            doubled.append(f"{device} ({', '.join(owners)})")
        else:
            unassigned.append(device)

    problems = []
    if unassigned:
        problems.append("unassigned devices: " + ", ".join(sorted(unassigned)))
    if doubled:
        problems.append("devices in more than one term: " + ", ".join(sorted(doubled)))
    empty = [term for term, count in matched.items() if count == 0]
    if empty:
        problems.append("terms with no device: " + ", ".join(empty))
    if problems:
        raise MeasurementError("; ".join(problems))
    return grouped


# ----------------------------------------------------------------------------
# Combination
# ----------------------------------------------------------------------------

def transition_fraction(lo_amplitude_v, temperature_k):
    """Share of the LO period the quad spends in transition."""
    threshold = 4 * BOLTZMANN * temperature_k / ELECTRON_CHARGE
    if threshold >= lo_amplitude_v:
        return 1.0
    return 2 / math.pi * math.asin(threshold / lo_amplitude_v)


def _density(dump, label, term):
    if term not in dump:
        raise MeasurementError(f"{label} dump has no term {term}")
    value = dump[term]
    if not math.isfinite(value) or value < 0:
        raise MeasurementError(f"{label} dump: unusable value {term} = {value}")
    return value


def dsb_noise(*, if_switched, if_balanced, lower_sideband, upper_sideband,
              rf_terms, if_terms, switching_terms, source_term,
              gain_db, temperature_k, lo_amplitude_v, load_ohm=50.0):
    """DSB noise figure from four grouped dumps (term -> V^2/Hz).

    The sideband dumps are read at the quad collectors, the IF dumps at the
    IF port. rf_terms excludes source_term. Every term of every dump must be
    the source or belong to exactly one of rf_terms, if_terms and
    switching_terms. Returns a dict with nf_db, noise_factor, alpha,
    source_w_hz and terms_ohm (term -> input-referred noise resistance).
    """
    # term classes
    classes = [[source_term], list(rf_terms), list(if_terms), list(switching_terms)]
    named = [term for group in classes for term in group]
    if len(set(named)) != len(named):
        raise MeasurementError("a term is given more than one class: " + ", ".join(named))
    if HARMONICS_TERM in named:
        raise MeasurementError(f"term name {HARMONICS_TERM} is reserved")
    dumps = {"if_switched": if_switched, "if_balanced": if_balanced,
             "lower_sideband": lower_sideband, "upper_sideband": upper_sideband}
    for label, dump in dumps.items():
        loose = sorted(set(dump) - set(named))
        if loose:
            raise MeasurementError(f"{label} dump: terms with no class: " + ", ".join(loose))

    # bench values
    for name, value in (("gain_db", gain_db), ("temperature_k", temperature_k),
                        ("lo_amplitude_v", lo_amplitude_v), ("load_ohm", load_ohm)):
        if not math.isfinite(value) or (name != "gain_db" and value <= 0):
            raise MeasurementError(f"unusable {name} = {value}")

    source = 2 * BOLTZMANN * temperature_k * 10 ** (gain_db / 10)
    sideband_source = (_density(lower_sideband, "lower_sideband", source_term)
                       + _density(upper_sideband, "upper_sideband", source_term))
    if sideband_source == 0:
        raise MeasurementError(f"source term {source_term} has no noise at the sidebands")

    # RF path
    added = {}
    for term in rf_terms:
        ratio = (_density(lower_sideband, "lower_sideband", term)
                 + _density(upper_sideband, "upper_sideband", term)) / sideband_source
        added[term] = ratio * source
    added[HARMONICS_TERM] = HARMONICS * (source + sum(added.values()))

    # IF path
    for term in if_terms:
        added[term] = _density(if_switched, "if_switched", term) / load_ohm

    # quad and LO source
    alpha = transition_fraction(lo_amplitude_v, temperature_k)
    for term in switching_terms:
        balanced = _density(if_balanced, "if_balanced", term)
        switched = _density(if_switched, "if_switched", term)
        added[term] = (alpha * balanced + (1 - alpha) * switched) / load_ohm

    factor = 1 + sum(added.values()) / source
    return {
        "nf_db": 10 * math.log10(factor),
        "noise_factor": factor,
        "alpha": alpha,
        "source_w_hz": source,
        "terms_ohm": {term: SOURCE_OHM * noise / source for term, noise in added.items()},
    }
