# ============================================================================
# stress.py    npn13G2 and HV MOS voltage stress from a flat netlist
# ============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kakra.errors import MeasurementError

LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(.*)$")

TERMINALS = {
    "npn":  ("c", "b", "e"),
    "nmos": ("d", "g", "s", "b"),
    "pmos": ("d", "g", "s", "b"),
}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    nodes: dict


@dataclass(frozen=True)
class Stress:
    name: str
    kind: str
    volts: float


# ----------------------------------------------------------------------------
# Flat netlist
# ----------------------------------------------------------------------------

def _kind(name, model):
    if name.startswith("q") and "npn13g2" in model:
        return "npn"
    if name.startswith("n") and "hv_nmos" in model:
        return "nmos"
    if name.startswith("n") and "hv_pmos" in model:
        return "pmos"
    return None


def parse_listing(path):
    """npn13G2 and HV MOS devices of an ngspice 'listing e' file."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None

    elements = [match.group(1) for match in map(LISTING_LINE.match, lines) if match]
    if not elements:
        raise MeasurementError(f"{path}: no numbered listing lines")

    # The first numbered line is the deck title
    devices = []
    for text in elements[1:]:
        tokens = text.lower().split()
        if len(tokens) < 2 or tokens[0].startswith("."):
            continue
        name = tokens[0]
        for index, token in enumerate(tokens[1:], start=1):
            kind = _kind(name, token)
            if kind:
                break
        else:
            continue

        terminals = TERMINALS[kind]
        if index <= len(terminals):
            raise MeasurementError(f"{path}: {name} has too few nodes")
        devices.append(Device(name, kind, dict(zip(terminals, tokens[1:index]))))

    npn_count = sum(device.kind == "npn" for device in devices)
    if npn_count == 0 or npn_count == len(devices):
        raise MeasurementError(
            f"{path}: {npn_count} npn13G2 and {len(devices) - npn_count} HV MOS found, "
            "need both")
    return devices


# ----------------------------------------------------------------------------
# Stress over time
# ----------------------------------------------------------------------------

def _node_voltage(waves, node, device):
    if node == "0":
        return 0.0
    try:
        return waves[f"v({node})"]
    except KeyError:
        raise MeasurementError(f"{device}: no waveform for node {node}") from None


def needed_vectors(devices):
    """Node vectors that stress() reads for the given devices."""
    return sorted({f"v({node})" for device in devices for node in device.nodes.values()
                   if node != "0"})


def stress(devices, waves, drain=False):
    """Highest v(c)-v(e) of every npn and highest |v(g)-v(s)| of every MOS,
    or |v(g)-v(d)| with drain set."""
    results = []
    for device in devices:
        def voltage(terminal):
            return _node_voltage(waves, device.nodes[terminal], device.name)

        if device.kind == "npn":
            across = voltage("c") - voltage("e")
        else:
            across = np.abs(voltage("g") - voltage("d" if drain else "s"))
        across = np.atleast_1d(across)
        if across.size == 0 or not np.all(np.isfinite(across)):
            raise MeasurementError(f"{device.name}: no usable voltage")
        results.append(Stress(device.name, device.kind, float(np.max(across))))
    return results


def worst(results, kinds):
    """Highest stress among the given kinds, with the device count."""
    chosen = [result for result in results if result.kind in kinds]
    if not chosen:
        raise MeasurementError(f"no {' or '.join(kinds)} devices to check")
    return max(chosen, key=lambda result: result.volts), len(chosen)


def worst_vce(results):
    return worst(results, ("npn",))


def worst_vgs(results):
    return worst(results, ("nmos", "pmos"))


# ----------------------------------------------------------------------------
# Headroom over the LO period
# ----------------------------------------------------------------------------

def saturation_vector(name):
    """Rawfile vector of a MOS device's saturation voltage (the kit's vdss)."""
    return f"v(@{name}[vdss])"


def is_dummy(device):
    return len(set(device.nodes.values())) == 1


def tail_units(devices, tail_node):
    """HV NMOS devices whose drain is on the tail node."""
    return [device for device in devices if device.kind == "nmos" and device.nodes["d"] == tail_node]


def bias_sources(devices, prefix, tail_node):
    """MOS current sources of the bias block: every device under prefix that
    is not diode-connected, the tail units left out."""
    return [device for device in devices if device.kind in ("nmos", "pmos")
            and device.name.startswith(prefix) and device.nodes["d"] != device.nodes["g"]
            and device.nodes["d"] != tail_node]


def inject_fingers(devices, emitter_nodes):
    """HV PMOS devices with a drain or source on a quad emitter node."""
    return [device for device in devices if device.kind == "pmos"
            and {device.nodes["d"], device.nodes["s"]} & set(emitter_nodes)]


def _window(waves, start_s):
    try:
        time = np.asarray(waves["time"])
    except KeyError:
        raise MeasurementError("no time vector") from None
    chosen = time >= start_s
    if not np.any(chosen):
        raise MeasurementError(f"no points after {start_s:g} s")
    return chosen


def _across(waves, device, plus, minus, window):
    def voltage(terminal):
        return _node_voltage(waves, device.nodes[terminal], device.name)

    across = np.broadcast_to(voltage(plus) - voltage(minus), window.shape)[window]
    if not np.all(np.isfinite(across)):
        raise MeasurementError(f"{device.name}: no usable voltage")
    return across


def lowest_vce(devices, waves, start_s):
    """Lowest v(c)-v(e) of every npn but the dummies, from start_s on, with
    the device count."""
    window = _window(waves, start_s)
    results = [Stress(device.name, device.kind, float(np.min(_across(waves, device, "c", "e", window))))
               for device in devices if device.kind == "npn" and not is_dummy(device)]
    if not results:
        raise MeasurementError("no npn13G2 to check")
    return min(results, key=lambda result: result.volts), len(results)


def saturation_margin(devices, waves, start_s):
    """Lowest |v(d)-v(s)| less the saturation voltage of the given MOS
    devices, from start_s on, with the device count."""
    if not devices:
        raise MeasurementError("no MOS device to check for saturation")
    window = _window(waves, start_s)
    results = []
    for device in devices:
        vector = saturation_vector(device.name)
        if vector not in waves:
            raise MeasurementError(f"{device.name}: no saturation voltage saved")
        vdss = np.broadcast_to(waves[vector], window.shape)[window]
        margin = np.abs(_across(waves, device, "d", "s", window)) - vdss
        if not np.all(np.isfinite(margin)):
            raise MeasurementError(f"{device.name}: no usable saturation voltage")
        results.append(Stress(device.name, device.kind, float(np.min(margin))))
    return min(results, key=lambda result: result.volts), len(results)
