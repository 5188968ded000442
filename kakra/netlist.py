# ============================================================================
# netlist.py     core devices by role, from schematic or extraction
# ============================================================================
"""Roles of the devices in kakra_core, found from their connections.

The extracted core renumbers devices and merges the two instances of each
quad device, so benches cannot name them in advance. The roles follow from
the nets instead:

    quad     npn13G2 with its emitter on em_p or em_n
    gm       npn13G2 with its collector on em_p or em_n, and every device on
             one of their emitter nets
    inject   sg13_hv_pmos with a drain or source on em_p or em_n, and every
             device on one of their other source-drain nets
    dummy    a device whose terminals are all on one net
    wiring   a capacitor or float tie written by the extraction

A device of the core that fits none of them is an error.
"""

from dataclasses import dataclass
from pathlib import Path

from kakra.errors import MeasurementError

CORE       = "kakra_core"
EMITTERS   = ("em_p", "em_n")
COLLECTORS = ("if_p", "if_n")

# kit devices and the number of terminals that lead their instance lines
KIT_DEVICES = {
    "npn13g2":      4,
    "sg13_hv_pmos": 4,
    "sg13_hv_nmos": 4,
    "rppd":         3,
    "rsil":         3,
    "rhigh":        3,
    "cap_cmim":     2,
    "cparasitic":   2,
}


@dataclass(frozen=True)
class Device:
    path:  str          # instance path inside the core, lower case (xquad.xq3a)
    model: str          # kit device, or "c" and "r" for extraction elements
    nodes: tuple        # core-level net names, lower case
    role:  str = ""


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def _logical_lines(text):
    """Lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasurementError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_subcircuits(path):
    """Subcircuits of a SPICE file: name to (ports, element lines)."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None

    subcircuits, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise MeasurementError(f"{path}: unexpected '{line}'")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasurementError(f"{path}: .ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and not words[0].startswith("."):
            current[2].append(words)
    if current is not None:
        raise MeasurementError(f"{path}: .subckt {current[0]} has no .ends")
    return subcircuits


def _instance(words, subcircuits, path):
    """Nodes and model of an X line: the first word that names a known cell."""
    for index in range(1, len(words)):
        word = words[index]
        if "=" in word:
            break
        if word in KIT_DEVICES or word in subcircuits:
            return words[1:index], word
    raise MeasurementError(f"{path}: cannot tell the model of '{' '.join(words)}'")


def flatten(subcircuits, name, path, prefix="", mapping=None):
    """Leaf devices of subcircuit name, with nets in the top cell's terms."""
    ports, elements = subcircuits[name]
    mapping = mapping or {port: port for port in ports}
    devices = []

    def net(node):
        return mapping.get(node, prefix + node)

    for words in elements:
        kind = words[0][0]
        if kind == "x":
            nodes, model = _instance(words, subcircuits, path)
            if model in subcircuits:
                child_ports = subcircuits[model][0]
                if len(child_ports) != len(nodes):
                    raise MeasurementError(f"{path}: {words[0]} has {len(nodes)} nodes, "
                                           f"{model} has {len(child_ports)} ports")
                inner = {port: net(node) for port, node in zip(child_ports, nodes)}
                devices += flatten(subcircuits, model, path, prefix + words[0] + ".", inner)
                continue
            if len(nodes) != KIT_DEVICES[model]:
                raise MeasurementError(f"{path}: {words[0]} has {len(nodes)} nodes for {model}")
            devices.append(Device(prefix + words[0], model, tuple(net(node) for node in nodes)))
        elif kind in "cr" and len(words) >= 4:
            devices.append(Device(prefix + words[0], kind, (net(words[1]), net(words[2]))))
        else:
            raise MeasurementError(f"{path}: unexpected element '{' '.join(words)}'")
    return devices


# ----------------------------------------------------------------------------
# Roles
# ----------------------------------------------------------------------------

def core_devices(path):
    """Every leaf device of kakra_core in the file, each with its role."""
    subcircuits = read_subcircuits(path)
    if CORE not in subcircuits:
        raise MeasurementError(f"{path}: no .subckt {CORE}")
    devices = flatten(subcircuits, CORE, path)

    gm_nets, inject_nets = set(), set()
    roles = {}
    for device in devices:
        nodes = device.nodes
        if len(set(nodes)) == 1:
            roles[device.path] = "dummy"
        elif device.model == "npn13g2" and nodes[2] in EMITTERS:
            if nodes[0] not in COLLECTORS:
                raise MeasurementError(f"{path}: quad device {device.path} collects on {nodes[0]}")
            roles[device.path] = "quad"
        elif device.model == "npn13g2" and nodes[0] in EMITTERS:
            roles[device.path] = "gm"
            gm_nets.add(nodes[2])
        elif device.model == "sg13_hv_pmos" and {nodes[0], nodes[2]} & set(EMITTERS):
            roles[device.path] = "inject"
            inject_nets |= {nodes[0], nodes[2]} - set(EMITTERS)

    for device in devices:
        if device.path in roles:
            continue
        nets = set(device.nodes)
        if device.model in ("c", "r", "cparasitic"):
            roles[device.path] = "wiring"
        elif nets & gm_nets:
            roles[device.path] = "gm"
        elif nets & inject_nets:
            roles[device.path] = "inject"
        else:
            raise MeasurementError(f"{path}: {device.model} {device.path} on {device.nodes} "
                                   "has no role in the core")

    found = [Device(device.path, device.model, device.nodes, roles[device.path]) for device in devices]
    for role, least in (("quad", 4), ("gm", 2), ("inject", 2)):
        if sum(device.role == role for device in found) < least:
            raise MeasurementError(f"{path}: fewer than {least} {role} devices in {CORE}")
    return found


def quad_groups(devices):
    """Quad devices by emitter pair and by collector side."""
    quad = [device for device in devices if device.role == "quad"]
    pairs = {net: [device.path for device in quad if device.nodes[2] == net] for net in EMITTERS}
    sides = {net: [device.path for device in quad if device.nodes[0] == net] for net in COLLECTORS}
    for group in list(pairs.values()) + list(sides.values()):
        if not group:
            raise MeasurementError("a quad pair or IF side has no device")
    return pairs, sides
