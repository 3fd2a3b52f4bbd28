# ------------------------------------------------------------------------------
# margin.py    netlist devices matched to their schematic devices
# ------------------------------------------------------------------------------

import re
from pathlib import Path
from typing import NamedTuple


class NetlistError(Exception):
    pass


MOS_MODELS   = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
KIT_PASSIVES = {"rppd", "rhigh", "rsil", "cap_cmim"}

# Sizes are compared a finger at a time. Drawn widths are rounded to the
# 10 nm grid (62.3 um in 9 fingers is drawn as 6.92 um).
SIZE_TOLERANCE = 0.01e-6

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


class Instance(NamedTuple):
    name: str
    nodes: tuple
    model: str
    parameters: dict


class Subcircuit(NamedTuple):
    name: str
    ports: tuple
    instances: list


def logical_lines(text, source):
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number_}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number_, stripped))
    return lines


def parse_instance(tokens, where):
    """An X line: nodes, model, then key=value parameters."""
    text = " ".join(tokens[1:])
    text = re.sub(r"\s*=\s*", "=", text)
    words = text.split()
    positional = [word for word in words if "=" not in word]
    if len(positional) < 2:
        raise NetlistError(f"{where}: instance {tokens[0]} has no nodes")
    parameters = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    return Instance(tokens[0].lower(), tuple(node.lower() for node in positional[:-1]),
                    positional[-1].lower(), parameters)


def parse_subcircuits(text, source="netlist"):
    """{name: Subcircuit} of every .subckt in a SPICE text."""
    found = {}
    current = None
    for line_number, line in logical_lines(text, source):
        where = f"{source}:{line_number}"
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f"{where}: .subckt {tokens[1] if len(tokens) > 1 else ''} inside {current.name}")
            if len(tokens) < 3:
                raise NetlistError(f"{where}: .subckt with no name or ports")
            ports = tuple(token.lower() for token in tokens[2:] if "=" not in token and token.lower() != "params:")
            current = Subcircuit(tokens[1].lower(), ports, [])
        elif keyword == ".ends":
            if not current:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            found[current.name] = current
            current = None
        elif current and keyword.startswith("x"):
            current.instances.append(parse_instance(tokens, where))
        elif current and keyword.startswith("."):
            raise NetlistError(f"{where}: {tokens[0]} inside {current.name}")
    if current:
        raise NetlistError(f"{source}: .subckt {current.name} has no .ends")
    return found


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

class Device(NamedTuple):
    path: tuple          # instance names from the block down, e.g. ("xdacn", "xmu4")
    kind: str            # n or p
    drain: str
    gate: str
    source: str
    body: str
    finger_width: float
    length: float
    fingers: int

    @property
    def name(self):
        return ".".join(self.path)

    @property
    def dummy(self):
        return self.drain == self.gate == self.source


def mos_device(instance, path, nets, where):
    if len(instance.nodes) != 4:
        raise NetlistError(f"{where}: {instance.name} has {len(instance.nodes)} nodes, a MOS has 4")
    for key in ("w", "l"):
        if key not in instance.parameters:
            raise NetlistError(f"{where}: {instance.name} gives no {key}")
    fingers = instance.parameters.get("ng", "1")
    try:
        fingers = int(number(fingers))
    except NetlistError:
        raise NetlistError(f"{where}: {instance.name} has ng={fingers}") from None
    if fingers < 1:
        raise NetlistError(f"{where}: {instance.name} has ng={fingers}")
    drain, gate, source, body = (nets(node) for node in instance.nodes)
    return Device(path, MOS_MODELS[instance.model], drain, gate, source, body,
                  number(instance.parameters["w"]) / fingers, number(instance.parameters["l"]), fingers)


def flatten(subcircuits, cell, path=(), nets=None):
    """Every MOS of a cell down its hierarchy, nets named as a flat extraction names them.

    A net inside a child takes the child's instance names and its own name
    joined by underscores (xdacn/s4 becomes xdacn_s4), as Magic names it.
    """
    if cell not in subcircuits:
        raise NetlistError(f"subcircuit {cell} is not defined")
    subcircuit = subcircuits[cell]
    nets = nets or (lambda node: node)
    prefix = "_".join(path)
    devices = []
    for instance in subcircuit.instances:
        where = f"{cell}/{instance.name}"

        def local(node, ports=subcircuit.ports):
            if node in ports:
                return nets(node)
            return f"{prefix}_{node}" if prefix else node

        if instance.model in MOS_MODELS:
            devices.append(mos_device(instance, path + (instance.name,), local, where))
        elif instance.model in KIT_PASSIVES:
            continue
        elif instance.model in subcircuits:
            child = subcircuits[instance.model]
            if len(child.ports) != len(instance.nodes):
                raise NetlistError(f"{where}: {len(instance.nodes)} nodes on {child.name}, "
                                   f"which has {len(child.ports)} ports")
            binding = dict(zip(child.ports, (local(node) for node in instance.nodes)))
            devices += flatten(subcircuits, instance.model, path + (instance.name,),
                               lambda node, binding=binding: binding[node])
        else:
            raise NetlistError(f"{where}: unknown subcircuit {instance.model}")
    return devices


# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------

class Match(NamedTuple):
    device: Device       # as simulated
    reference: Device    # its schematic device


def same_size(device, reference):
    return (abs(device.finger_width - reference.finger_width) <= SIZE_TOLERANCE
            and abs(device.length - reference.length) <= SIZE_TOLERANCE)


def same_nets(device, reference):
    if device.kind != reference.kind or device.gate != reference.gate or device.body != reference.body:
        return False
    return {device.drain, device.source} == {reference.drain, reference.source}


def match_devices(simulated, schematic, cell="cell"):
    """Each simulated MOS of a block with its schematic device, dummies left out.

    Drain and source may be swapped, because an extraction orders them as it
    finds them. Each schematic device must get exactly its own number of
    fingers. Returns the matches and the dummies.
    """
    matches, dummies = [], []
    fingers = {reference.name: 0 for reference in schematic}
    for device in simulated:
        if device.dummy:
            dummies.append(device)
            continue
        found = [reference for reference in schematic if same_nets(device, reference) and same_size(device, reference)]
        if not found:
            raise NetlistError(f"{cell}: {device.name} ({device.kind}, d={device.drain} g={device.gate} "
                               f"s={device.source} b={device.body}, {device.finger_width * 1e6:.3g}u/"
                               f"{device.length * 1e6:.3g}u) matches no schematic device")
        if len(found) > 1:
            raise NetlistError(f"{cell}: {device.name} matches " + ", ".join(item.name for item in found))
        matches.append(Match(device, found[0]))
        fingers[found[0].name] += device.fingers
    for reference in schematic:
        if fingers[reference.name] != reference.fingers:
            raise NetlistError(f"{cell}: {reference.name} has {reference.fingers} fingers in the schematic "
                               f"and {fingers[reference.name]} in the netlist")
    return matches, dummies


# ------------------------------------------------------------------------------
# Whole macro
# ------------------------------------------------------------------------------

def schematic_subcircuits(folder):
    """Every subcircuit of the design files."""
    found = {}
    for path in sorted(Path(folder).glob("*.spice")):
        found.update(parse_subcircuits(path.read_text(), path.name))
    return found


def macro_devices(netlist_text, top_text, design_folder, top_cell="garnet_rail", top_path=("xdut",)):
    """Every MOS of the simulated macro with its schematic device, block by block.

    Returns (matches, dummies), each device path starting at top_path.
    """
    netlist = parse_subcircuits(netlist_text, "netlist")
    top = parse_subcircuits(top_text, "top level")
    if top_cell not in top:
        raise NetlistError(f"top level holds no subcircuit {top_cell}")
    schematic = schematic_subcircuits(design_folder)
    matches, dummies = [], []
    for block in top[top_cell].instances:
        if block.model in KIT_PASSIVES or block.model in MOS_MODELS:
            continue
        if block.model not in netlist:
            raise NetlistError(f"the netlist holds no {block.model}, which {top_cell} places as {block.name}")
        simulated = flatten(netlist, block.model)
        if block.model not in schematic:
            raise NetlistError(f"no design file holds {block.model}")
        reference = flatten(schematic, block.model)
        found, skipped = match_devices(simulated, reference, block.model)
        prefix = top_path + (block.name,)
        matches += [Match(item.device._replace(path=prefix + item.device.path),
                          item.reference._replace(path=prefix[1:] + item.reference.path)) for item in found]
        dummies += [item._replace(path=prefix + item.path) for item in skipped]
    if not matches:
        raise NetlistError("the netlist holds no MOS device")
    return matches, dummies


def vector_name(device, quantity):
    """The ngspice vector of one operating-point quantity of a kit MOS."""
    model = "sg13_hv_nmos" if device.kind == "n" else "sg13_hv_pmos"
    return f"@n.{'.'.join(device.path)}.n{model}[{quantity}]"
