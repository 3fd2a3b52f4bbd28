# ------------------------------------------------------------------------------
# test_benches.py    bench loads, noise listing and cmloop wiring
# ------------------------------------------------------------------------------

import importlib.util
import math
import re
from pathlib import Path

import pytest

from garnet.ngspice import TYPICAL_LIBS, run_batch

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BENCHES = ROOT / "benches"
BOLTZMANN = 1.380649e-23


def load_post():
    spec = importlib.util.spec_from_file_location("noise_post", BENCHES / "noise_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


noise_post = load_post()


# ------------------------------------------------------------------------------
# Bench fixture and resistor
# ------------------------------------------------------------------------------

FIXTURE = BENCHES / "fixture.spice"
PINS = {"vdd", "ibias", "vocm"} | {f"{pair}trim{bit}" for pair in "np" for bit in range(5)}

RPPD_DECK = """bench resistor alone
{libs}
.temp 25
{resistor}
Itest 0 top dc 10u ac 0
xload top 0 r20k
.control
op
let resistance = v(top)/10u
print resistance
noise v(top) Itest lin 1 1meg 1meg
print onoise_spectrum
.endc
.end
"""


def load_trim_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", BENCHES / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_texts(folder):
    """Every deck and fixture in benches/, and the decks that trim.py and model.py write."""
    texts = {path.name: path.read_text() for path in sorted(BENCHES.glob("*.sp")) + sorted(BENCHES.glob("*.spice"))}
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text("* kit header\n")
    netlist.write_text("* cells\n")
    texts["trim deck"] = load_trim_bench().deck_text(header, netlist)
    model = load_model_bench()
    parameters = {"gm_mid": 2e-3}
    texts["model core deck"] = model.core_deck(header, netlist)
    texts["model loop deck"] = model.loop_deck(header, netlist)
    texts["model hd3 deck on transistors"] = model.transistor_hd3_deck(header, netlist)
    texts["model hd3 deck on the model"] = model.model_hd3_deck(header, parameters)
    texts["model biquad deck"] = model.biquad_deck(header, parameters)
    return texts


def included(text):
    return re.findall(r"(?mi)^\.include\s+(\S+)", text)


@pytest.fixture(scope="module")
def rppd_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rppd")
    resistor = re.search(r"(?ms)^\.subckt r20k\b.*?^\.ends r20k\b", FIXTURE.read_text())
    assert resistor, "benches/fixture.spice holds no r20k subcircuit"
    (folder / "rppd.sp").write_text(RPPD_DECK.format(libs=TYPICAL_LIBS, resistor=resistor[0]))
    log = run_batch(folder / "rppd.sp")
    values = dict(re.findall(r"(?m)^(resistance|onoise_spectrum) = (\S+)$", log))
    assert set(values) == {"resistance", "onoise_spectrum"}, log[-1500:]
    return float(values["resistance"]), float(values["onoise_spectrum"])


def test_bench_resistor_is_20k_at_typical(rppd_run):
    resistance, _ = rppd_run
    assert resistance == pytest.approx(20.0e3, rel=0.005)


def test_bench_resistor_makes_thermal_noise(rppd_run):
    resistance, density = rppd_run
    thermal = math.sqrt(4 * BOLTZMANN * (25 + 273.15) * resistance)
    assert density == pytest.approx(thermal, rel=0.03)


def test_one_rppd_size_in_every_deck_and_fixture(tmp_path):
    texts = bench_texts(tmp_path)
    assert {"ac.sp", "cmloop.sp", "noise.sp", "stage.sp", "startup.sp", "power.sp", "hd3.sp",
            "hd3_fixture.spice", "fixture.spice", "trim deck"} <= set(texts)
    found = [(name, " ".join(line.split())) for name, text in texts.items()
             for line in text.splitlines() if re.match(r"(?i)x\S*\s.*\brppd\b", line)]
    assert found == [("fixture.spice", "xr plus minus 0 rppd w=1u l=77.6u b=0")]


def test_every_deck_uses_the_one_fixture(tmp_path):
    for name, text in bench_texts(tmp_path).items():
        if name.endswith(".spice"):
            continue
        paths = [Path(path) if Path(path).is_absolute() else ROOT / path for path in included(text)]
        assert [path.resolve() for path in paths].count(FIXTURE.resolve()) == 1, name
        fragments = [path.name for path in paths]
        if "hd3_fixture.spice" in fragments:
            assert fragments.index("fixture.spice") < fragments.index("hd3_fixture.spice")


def test_no_deck_feeds_the_pins_itself(tmp_path):
    # the pins are fed from benches/fixture.spice alone
    for name, text in bench_texts(tmp_path).items():
        if name == "fixture.spice":
            continue
        for line in text.splitlines():
            words = line.lower().split()
            if len(words) > 2 and words[0][0] in "vicre":
                assert not PINS & set(words[1:3]), f"{name}: {line}"


def test_fixture_feeds_every_pin():
    text = FIXTURE.read_text().lower()
    fed = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0][0] in "vicre":
            fed |= set(words[1:3])
    assert PINS <= fed
    assert re.search(r"(?m)^rbias\s+ibias\s+0\s+10meg\s*$", text)
    assert re.search(r"(?m)^cbias\s+ibias\s+0\s+1p\s*$", text)
    assert re.search(r"(?m)^rocm\s+vocm_s\s+vocm\s+50\s*$", text)


# ------------------------------------------------------------------------------
# Noise contributors
# ------------------------------------------------------------------------------

def test_contributors_ranked_and_referred():
    blocks = noise_post.read_blocks((CASES / "b_noise_run.log").read_text())
    assert list(blocks) == ["0.9", "2.4"]
    low = noise_post.largest(blocks["0.9"])
    assert [name for name, _, _ in low] == ["xdut.xsum.xmtp", "xdut.xin.xmp1", "xdut.xcm.xrsp", "rbias"]
    assert low[0][1] == pytest.approx(8e-9)
    assert low[0][2] == pytest.approx(0.64)
    high = noise_post.largest(blocks["2.4"])
    assert [name for name, _, _ in high] == ["xdut.xin.xmn1", "xdut.xsum.xmtp"]
    assert high[0][1] == pytest.approx(3e-9)


def test_parts_are_not_listed_as_devices():
    block = noise_post.read_blocks((CASES / "b_noise_run.log").read_text())["0.9"]
    assert set(block["sources"]) == {"n.xdut.xin.xmp1.nsg13_hv_pmos", "n.xdut.xcm.xrsp.nr1",
                                     "rbias", "n.xdut.xsum.xmtp.nsg13_hv_pmos"}


@pytest.mark.parametrize("damage", ["cut", "no_inoise", "garbled", "empty"])
def test_damaged_log_fails(tmp_path, damage):
    text = (CASES / "b_noise_run.log").read_text()
    if damage == "cut":
        text = text[:text.index("end of noise at input CM 2.4 V")]
    elif damage == "no_inoise":
        text = text.replace("inoise_spectrum = 4.000000e-09\n", "")
    elif damage == "garbled":
        text = text.replace("onoise_spectrum = 4.000000e-08", "onoise_spectrum = 4.0000x0e-08")
    else:
        text = "Circuit: no noise analysis ran\n"
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(noise_post.NoiseLogError):
        noise_post.main([str(path)])


def test_missing_log_fails(tmp_path):
    with pytest.raises(noise_post.NoiseLogError):
        noise_post.main([str(tmp_path / "run.log")])


# ------------------------------------------------------------------------------
# cmloop wiring against the top level
# ------------------------------------------------------------------------------

def instance_lines(text):
    """Instance lines with continuations joined, keyed by lower-case name."""
    lines = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        line = line.split(";")[0].strip()
        if re.match(r"(?i)[xc]\w*\s", line):
            words = line.lower().split()
            lines[words[0]] = words[1:]
    return lines


def top_level_body():
    text = (ROOT / "design" / "garnet_rail.spice").read_text()
    match = re.search(r"(?ims)^\.subckt\s+garnet_rail\b.*?\n(.*?)^\.ends", text)
    assert match, "design/garnet_rail.spice has no garnet_rail subcircuit"
    return instance_lines(match[1])


def test_cmloop_matches_the_top_level():
    top = top_level_body()
    deck = instance_lines((BENCHES / "cmloop.sp").read_text())
    expected = dict(top)
    expected["xout"] = [{"outp": "outp_drive", "outn": "outn_drive"}.get(word, word) for word in top["xout"]]
    assert {name: deck.get(name) for name in expected} == expected
