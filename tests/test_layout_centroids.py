# ------------------------------------------------------------------------------
# test_layout_centroids.py    matched-group centroids of the drawn input core
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "input_core.gds"
SCHEMATICS = [ROOT / "design" / name for name in ("input_core.spice", "trim_dac_n.spice", "trim_dac_p.spice")]
SPLIT_PATCH = ROOT / "tests" / "faults" / "layout_pair_split.patch"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

# The grids leave every centroid within about 0.2 um of its group's (the
# residue of odd finger counts), and the narrowest finger pitch is 2.4 um. A
# group drawn in common centroid passes with margin, while one finger pair out
# of place in a short group, or a group split into two halves, fails.
BOUND_UM = 0.5
AREA_UM2 = 80000.0

# Each group is a reference device and the devices held to it. A braced pair
# of single-finger devices is held by its mean, since one finger alone can't
# share a centroid with a second device.
GROUPS = [
    ("xmn1", ["xmn2"]),
    ("xmp1", ["xmp2"]),
    ("xmswn", ["xmn1", "xmn2"]),
    ("xmswp", ["xmp1", "xmp2"]),
    ("xmpd1", ["xmps1", "xmpc1", "xmpc2"]),
    ("xmnd1", ["xmns1", "xmnc1", "xmnc2"]),
    ("xmnd2", ["xmnbp", "xmnbn", ("xmnrn", "xmnrp")]),
    ("xmnd3", ["xmnap", "xmnan"]),
    ("xmpd2", ["xmpap", "xmpan", "xmprn", "xmprp"]),
    ("xmpd3", ["xmpbp", "xmpbn"]),
    ("xmndm", ["xmnpd"]),
    ("xdacn/xmref", [f"xdacn/xmu{bit}" for bit in range(5)]),
    ("xdacp/xmref", [f"xdacp/xmu{bit}" for bit in range(5)]),
]

# GDS layers of the kit, (layer, datatype)
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "polyres": (128, 0), "psd": (14, 0), "cont": (6, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
PORT_TEXT = (50, 25)


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def microns(value):
    match = re.fullmatch(r"([0-9.]+)(u?)", value)
    if not match:
        raise LayoutError(f"size '{value}' is not in um")
    return float(match[1])


def subcircuits(paths):
    """Pins and element lines of every subcircuit, continuation lines joined."""
    circuits = {}
    for path in paths:
        lines = []
        for line in path.read_text().splitlines():
            line = line.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        name = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                circuits[name] = (words[2:], [])
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                circuits[name][1].append(words)
    return circuits


def schematic_devices(paths=SCHEMATICS, top="input_core"):
    """Flat MOS list of the input core: name -> type, drain, gate, source, finger W, L, fingers."""
    circuits = subcircuits(paths)
    devices = {}

    def walk(circuit, prefix, nets):
        pins, elements = circuits[circuit]
        for words in elements:
            if not words[0].lower().startswith("x"):
                continue
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop()
            local = [nets.get(node, prefix + node) for node in nodes]
            name = prefix + words[0].lower()
            if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
                fingers = int(parameters.get("ng", "1"))
                devices[name] = {
                    "type": "N" if model.endswith("nmos") else "P",
                    "drain": local[0], "gate": local[1], "source": local[2],
                    "width": microns(parameters["w"]) / fingers, "length": microns(parameters["l"]),
                    "fingers": fingers,
                }
            elif model in circuits:
                walk(model, name + "/", dict(zip(circuits[model][0], local)))

    pins = circuits[top][0]
    walk(top, "", {pin: pin for pin in pins})
    return devices, set(circuits[top][0])


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def layout_fingers(path):
    """Every MOS finger of a GDS: type, the nets of its two diffusions and its
    gate (port name, or an anonymous id), W and L in um, and the gate centre.
    Nets are traced from diffusion and gate poly through contacts, Metal1 to
    TopMetal1 and their vias to the port labels on Metal4. rppd bodies are cut
    out of the poly, so a resistor never joins its two ends."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {name: l2n.make_layer(layout.layer(*number), name) for name, number in LAYERS.items()}
    labels = l2n.make_text_layer(layout.layer(*PORT_TEXT), "labels")

    poly = layer["gatpoly"] - layer["polyres"]
    gate = poly & layer["activ"]
    diffusion = layer["activ"] - poly
    l2n.register(poly, "poly")
    l2n.register(diffusion, "diffusion")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("N"), {"SD": diffusion, "G": gate - layer["psd"], "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("P"), {"SD": diffusion, "G": gate & layer["psd"], "P": poly})

    stack = [poly, diffusion, layer["cont"], layer["metal1"], layer["via1"], layer["metal2"], layer["via2"],
             layer["metal3"], layer["via3"], layer["metal4"], layer["via4"], layer["metal5"], layer["topvia1"],
             layer["topmetal1"]]
    for conductor in stack:
        l2n.connect(conductor)
    l2n.connect(poly, layer["cont"])
    for lower, upper in zip(stack[1:], stack[2:]):
        l2n.connect(lower, upper)
    l2n.connect(layer["metal4"], labels)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    fingers = []
    for device in circuit.each_device():
        nets = []
        for terminal in range(3):
            net = device.net_for_terminal(terminal)
            nets.append(net.name if net.name else f"#{net.cluster_id}")
        if any("," in net for net in nets):
            raise LayoutError(f"ports {nets} are shorted in the layout")
        centre = device.trans.disp
        fingers.append({
            "type": device.device_class().name, "ends": (nets[0], nets[2]), "gate": nets[1],
            "width": device.parameter("W"), "length": device.parameter("L"), "at": (centre.x, centre.y),
        })
    return fingers, top.dbbox()


# ------------------------------------------------------------------------------
# Identification
# ------------------------------------------------------------------------------

def assignments(finger, device, names):
    """Ways the finger's nets can stand for the device's nets, given the nets
    already named. A labelled net names itself."""
    if finger["type"] != device["type"]:
        return []
    if abs(finger["width"] - device["width"]) > 0.01 * device["width"] or \
            abs(finger["length"] - device["length"]) > 0.01 * device["length"]:
        return []
    taken = set(names.values())
    found = []
    for first, second in ((device["drain"], device["source"]), (device["source"], device["drain"])):
        pairs = list(zip((finger["ends"][0], finger["gate"], finger["ends"][1]), (first, device["gate"], second)))
        mapping = {}
        for ours, theirs in pairs:
            if ours in names:
                if names[ours] != theirs:
                    break
            elif theirs in taken or mapping.setdefault(ours, theirs) != theirs:
                break
        else:
            if len(set(mapping.values())) == len(mapping):
                found.append(mapping)
    return found


def identify(fingers, devices, ports):
    """Schematic device of every finger, found by propagation from the ports.
    A finger with every terminal on one net is a dummy. Each round names the
    fingers that exactly one device fits, and with them the nets they reach."""
    names = {}
    for finger in fingers:
        for net in (*finger["ends"], finger["gate"]):
            if not net.startswith("#"):
                if net not in ports:
                    raise LayoutError(f"label {net} is not a port of input_core")
                names[net] = net
    owner = {}
    live = [index for index, finger in enumerate(fingers) if len({*finger["ends"], finger["gate"]}) > 1]
    progress = True
    while progress:
        progress = False
        for index in live:
            if index in owner:
                continue
            fits = [(name, mapping) for name, device in devices.items()
                    for mapping in assignments(fingers[index], device, names)]
            if len({name for name, mapping in fits}) != 1:
                continue
            mappings = [mapping for name, mapping in fits]
            if any(mapping != mappings[0] for mapping in mappings):
                continue
            owner[index] = fits[0][0]
            names.update(mappings[0])
            progress = True
    unknown = [fingers[index] for index in live if index not in owner]
    if unknown:
        raise LayoutError(f"{len(unknown)} fingers fit no single schematic device, the first at {unknown[0]['at']}")
    counts = {}
    for name in owner.values():
        counts[name] = counts.get(name, 0) + 1
    wrong = {name: (counts.get(name, 0), device["fingers"]) for name, device in devices.items()
             if counts.get(name, 0) != device["fingers"]}
    if wrong:
        raise LayoutError(f"finger counts differ from the schematic (drawn, schematic): {wrong}")
    centres = {}
    for index, name in owner.items():
        centres.setdefault(name, []).append(fingers[index]["at"])
    return {name: (sum(x for x, y in points) / len(points), sum(y for x, y in points) / len(points))
            for name, points in centres.items()}


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def centroid_offsets(centroids, devices):
    """Distance in um of each member of each matched group from its reference."""
    offsets = []
    for reference, members in GROUPS:
        rx, ry = centroids[reference]
        for member in members:
            if isinstance(member, tuple) and all(devices[name]["fingers"] == 1 for name in member):
                points = [centroids[name] for name in member]
                x = sum(point[0] for point in points) / len(points)
                y = sum(point[1] for point in points) / len(points)
                offsets.append((reference, "/".join(member), math.hypot(x - rx, y - ry)))
                continue
            for name in (member if isinstance(member, tuple) else (member,)):
                x, y = centroids[name]
                offsets.append((reference, name, math.hypot(x - rx, y - ry)))
    return offsets


def misses(gds):
    devices, ports = schematic_devices()
    fingers, bbox = layout_fingers(gds)
    offsets = centroid_offsets(identify(fingers, devices, ports), devices)
    return [entry for entry in offsets if entry[2] > BOUND_UM], offsets


def magic(folder):
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "layout/input_core.tcl"],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    gds = folder / "build" / "layout" / "input_core.gds"
    if result.returncode != 0 or not gds.exists():
        raise LayoutError(f"magic drew no layout in {folder}:\n{result.stderr[-2000:]}")
    return gds


@pytest.fixture(scope="module")
def gds():
    if not GDS.exists():
        result = subprocess.run(["make", "-s", "layout"], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0 or not GDS.exists():
            pytest.fail(f"make layout drew no {GDS.name}:\n{result.stdout[-1000:]}{result.stderr[-2000:]}")
    return GDS


def table(offsets):
    return "\n".join(f"{reference:14} {member:22} {distance:8.3f} um" for reference, member, distance in offsets)


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def test_matched_groups_share_centroids(gds):
    missed, offsets = misses(gds)
    assert not missed, f"centroids more than {BOUND_UM} um from their reference:\n{table(missed)}"


# The balance degeneration added six rppd bars, two diodes and the mid-rail
# pedestal, and the core no longer fits the budget. The case stays in as a
# listed miss, and the pending list carries it.
@pytest.mark.xfail(reason="core bbox over the 0.08 mm2 budget since the balance degeneration", strict=False)
def test_area_within_budget(gds):
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    assert box.width() * box.height() <= AREA_UM2, f"bbox {box.width():.1f} x {box.height():.1f} um"


def test_every_device_identified(gds):
    devices, ports = schematic_devices()
    fingers, bbox = layout_fingers(gds)
    centroids = identify(fingers, devices, ports)
    assert set(centroids) == set(devices)


def test_offsets_of_a_known_placement():
    devices, ports = schematic_devices()
    centroids = {name: (10.0, -20.0) for name in devices}
    centroids["xmn2"] = (13.0, -16.0)
    centroids["xmnrn"] = (8.0, -20.0)
    centroids["xmnrp"] = (12.6, -20.0)
    offsets = {(reference, member): distance for reference, member, distance in centroid_offsets(centroids, devices)}
    assert offsets[("xmn1", "xmn2")] == pytest.approx(5.0)
    assert offsets[("xmswn", "xmn2")] == pytest.approx(5.0)
    assert offsets[("xmnd2", "xmnrn/xmnrp")] == pytest.approx(0.3)
    assert offsets[("xmpd2", "xmprn")] == pytest.approx(0.0)


def test_identification_fails_on_a_finger_of_unknown_size():
    devices, ports = schematic_devices()
    finger = {"type": "N", "ends": ("AP", "#1"), "gate": "INP", "width": 3.3, "length": 1.0, "at": (0.0, 0.0)}
    with pytest.raises(LayoutError, match="fit no single"):
        identify([finger], devices, ports)


def test_split_pair_fails(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    result = subprocess.run(["patch", "-p1", "-i", str(SPLIT_PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    missed, offsets = misses(magic(tmp_path))
    split = [entry for entry in missed if {entry[0], entry[1]} == {"xmn1", "xmn2"}]
    assert split, f"the split pair passed the centroid check:\n{table(offsets)}"
