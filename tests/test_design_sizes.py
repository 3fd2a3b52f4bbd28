# ------------------------------------------------------------------------------
# test_design_sizes.py    MOS fingers within the kit's model range
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from garnet.ngspice import KIT_MODELS

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design"
CORNER_LIBRARY = KIT_MODELS / "cornerMOShv.lib"
MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


class SizeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def model_range(text):
    """Valid L per type and W per finger in um, from the corner library header."""
    lengths = dict((kind, (float(low), float(high))) for low, high, kind in
                   re.findall(r"(?m)^\*.*L\s*=\s*\(([\d.]+)\s*-\s*([\d.]+)\)\s*um\s+(nmos|pmos)\s*$", text))
    widths = re.findall(r"(?m)^\*\s+W\s*=\s*\(([\d.]+)\s*-\s*([\d.]+)\)\s*um\s*$", text)
    if set(lengths) != {"nmos", "pmos"} or len(widths) != 1:
        raise SizeError("the corner library header gives no valid range for both MOS types")
    return lengths, tuple(float(value) for value in widths[0])


def microns(value):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(meg|[munp]?)", value.lower())
    if not match or match[2] == "meg":
        raise SizeError(f"size '{value}' is not a length")
    return float(match[1]) * SCALE[match[2]]


def mos_devices(text, source):
    """(name, type, finger width, length) of every hv MOS line, continuations joined."""
    devices = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split(";")[0].split()
        models = [word for word in words if word.lower().startswith("sg13_")]
        if not words or not models:
            continue
        model = models[0].lower()
        if model not in MODELS:
            raise SizeError(f"{source}: {words[0]} uses {model}, not an hv MOS of the kit")
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in values or "l" not in values:
            raise SizeError(f"{source}: {words[0]} gives no w or l")
        fingers = values.get("ng", "1")
        if not fingers.isdigit() or int(fingers) < 1:
            raise SizeError(f"{source}: {words[0]} has ng={fingers}")
        devices.append((words[0], MODELS[model], microns(values["w"]) / int(fingers), microns(values["l"])))
    return devices


def out_of_range(devices, lengths, widths):
    found = []
    for name, kind, finger, length in devices:
        low, high = lengths[kind]
        if not widths[0] - 1e-9 <= finger <= widths[1] + 1e-9:
            found.append(f"{name}: finger {finger:g} um")
        if not low - 1e-9 <= length <= high + 1e-9:
            found.append(f"{name}: L {length:g} um")
    return found


# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

def test_every_finger_is_inside_the_model_range():
    if not CORNER_LIBRARY.is_file():
        raise SizeError(f"{CORNER_LIBRARY} not found")
    lengths, widths = model_range(CORNER_LIBRARY.read_text())
    devices = []
    for path in sorted(DESIGN.glob("*.spice")):
        devices += mos_devices(path.read_text(), path.name)
    assert len(devices) > 50
    assert out_of_range(devices, lengths, widths) == []


# ------------------------------------------------------------------------------
# Readers on known text
# ------------------------------------------------------------------------------

HEADER = """* Valid range for model:                L = (0.45 - 10)um   nmos
*                                       L = (0.40 - 10)um   pmos
*                                       W = (0.30 - 10)um
"""


def test_kit_header_reads():
    assert model_range(HEADER) == ({"nmos": (0.45, 10.0), "pmos": (0.4, 10.0)}, (0.3, 10.0))


def test_header_without_range_fails():
    with pytest.raises(SizeError):
        model_range(HEADER.replace("W = (0.30 - 10)um", "W = 0.30 um"))


def test_fingers_and_lengths_are_judged():
    text = """xa  d g s b sg13_hv_nmos w=120u l=4u ng=10 ; 12 um fingers
xb  d g s b sg13_hv_nmos w=100u
+   l=0.45u ng=10
xc  d g s b sg13_hv_pmos w=10u l=0.4u ng=1
xd  d g s b sg13_hv_nmos w=0.6u l=0.40u ng=2
xe  d g s b sg13_hv_pmos w=2.9u l=1u ng=10
"""
    devices = mos_devices(text, "case")
    assert [device[0] for device in devices] == ["xa", "xb", "xc", "xd", "xe"]
    assert devices[0][2] == pytest.approx(12.0)
    lengths, widths = model_range(HEADER)
    assert out_of_range(devices, lengths, widths) == ["xa: finger 12 um", "xd: L 0.4 um", "xe: finger 0.29 um"]


@pytest.mark.parametrize("line", ["xa d g s b sg13_hv_nmos l=1u ng=2",
                                  "xa d g s b sg13_hv_nmos w=1x l=1u",
                                  "xa d g s b sg13_hv_pmos w=1u l=1u ng=0",
                                  "xa d g s b sg13_lv_nmos w=1u l=1u"])
def test_unreadable_device_fails(line):
    with pytest.raises(SizeError):
        mos_devices(line, "case")
