# ------------------------------------------------------------------------------
# test_margin.py    device matcher of the margin bench
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from garnet.margin import (NetlistError, flatten, macro_devices, match_devices, parse_subcircuits,
                           schematic_subcircuits, vector_name)

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "margin"


def load_bench():
    spec = importlib.util.spec_from_file_location("margin_bench", ROOT / "benches" / "margin.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def extracted_text():
    return (CASES / "extracted.spice").read_text()


def top_text():
    return (CASES / "top.spice").read_text()


def run_matcher(netlist_text):
    schematic_folder = CASES / "design"
    return macro_devices(netlist_text, top_text(), schematic_folder, top_cell="top", top_path=("xdut",))


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_every_finger_finds_its_schematic_device():
    matches, dummies = run_matcher(extracted_text())
    found = {match.device.name: match.reference.name for match in matches}
    assert found == {
        "xdut.xblk.x0": "xblk.xmd", "xdut.xblk.x1": "xblk.xmd", "xdut.xblk.x2": "xblk.xmd",
        "xdut.xblk.x3": "xblk.xmp", "xdut.xblk.x4": "xblk.xmp",
        "xdut.xblk.x5": "xblk.xmb",
        "xdut.xblk.x6": "xblk.xu.xmu", "xdut.xblk.x7": "xblk.xu.xmu",
        "xdut.xblk.x8": "xblk.xu.xsw",
    }


def test_dummies_are_skipped():
    _, dummies = run_matcher(extracted_text())
    assert sorted(device.name for device in dummies) == ["xdut.xblk.x10", "xdut.xblk.x9"]


def test_schematic_netlist_matches_itself():
    netlist = (CASES / "design" / "block.spice").read_text()
    matches, dummies = run_matcher(netlist)
    assert not dummies
    assert {match.device.name for match in matches} == {
        "xdut.xblk.xmd", "xdut.xblk.xmp", "xdut.xblk.xmb", "xdut.xblk.xu.xmu", "xdut.xblk.xu.xsw"}
    for match in matches:
        assert match.device.path[1:] == match.reference.path


def test_child_nets_take_the_flat_name():
    schematic = schematic_subcircuits(CASES / "design")
    devices = {device.name: device for device in flatten(schematic, "block")}
    assert devices["xu.xmu"].drain == "xu_s"
    assert devices["xu.xsw"].source == "xu_s"
    assert devices["xu.xsw"].drain == "out"
    assert devices["xu.xmu"].finger_width == pytest.approx(2e-6)


def test_vector_names_follow_the_kit_subcircuit():
    matches, _ = run_matcher(extracted_text())
    by_name = {match.device.name: match.device for match in matches}
    assert vector_name(by_name["xdut.xblk.x3"], "vsat") == "@n.xdut.xblk.x3.nsg13_hv_pmos[vsat]"
    assert vector_name(by_name["xdut.xblk.x8"], "ids") == "@n.xdut.xblk.x8.nsg13_hv_nmos[ids]"


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("edit", [
    ("X5 bias bias VDD VDD sg13_hv_pmos", "X5 bias OUT VDD VDD sg13_hv_pmos"),   # wrong gate
    ("X8 OUT IN xu_s VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.5u",
     "X8 OUT IN xu_s VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.6u"),      # wrong length
    ("X3 VDD bias OUT VDD sg13_hv_pmos", "X3 VDD bias OUT VSS sg13_hv_pmos"),      # wrong body
])
def test_unmatched_device_fails(edit):
    text = extracted_text()
    assert edit[0] in text
    with pytest.raises(NetlistError, match="matches no schematic device"):
        run_matcher(text.replace(edit[0], edit[1]))


def test_missing_finger_fails():
    text = "\n".join(line for line in extracted_text().splitlines() if not line.startswith("X4 "))
    with pytest.raises(NetlistError, match="block: xmp has 2 fingers in the schematic and 1 in the netlist"):
        run_matcher(text)


def test_truncated_netlist_fails():
    text = extracted_text()
    with pytest.raises(NetlistError, match="no .ends"):
        run_matcher(text[:text.index("X6 ")])


def test_garbled_device_fails():
    text = extracted_text()
    with pytest.raises(NetlistError):
        run_matcher(text.replace("w=2u l=0.5u", "w=2u l=zero"))
    with pytest.raises(NetlistError, match="has 3 nodes"):
        run_matcher(text.replace("X5 bias bias VDD VDD", "X5 bias bias VDD"))
    with pytest.raises(NetlistError, match="gives no w"):
        run_matcher(text.replace("X7 VSS IN xu_s VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=2u",
                                 "X7 VSS IN xu_s VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u"))


def test_block_missing_from_netlist_fails():
    with pytest.raises(NetlistError, match="holds no block"):
        run_matcher("* nothing\n")


def test_unknown_subcircuit_fails():
    text = extracted_text().replace("sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=10u l=1u\nX5",
                                    "nokit_pmos ad=1p pd=5u as=1p ps=5u w=10u l=1u\nX5")
    with pytest.raises(NetlistError, match="unknown subcircuit nokit_pmos"):
        run_matcher(text)


def test_parser_joins_continuations_and_drops_comments():
    found = parse_subcircuits(".subckt a P Q\nxm P Q\n+ P P sg13_hv_nmos w=1u ; wide\n+ l=1u\n.ends\n")
    (instance,) = found["a"].instances
    assert instance.nodes == ("p", "q", "p", "p")
    assert instance.parameters == {"w": "1u", "l": "1u"}


def test_schematic_devices_match_each_other_one_to_one():
    devices = flatten(schematic_subcircuits(CASES / "design"), "block")
    matches, dummies = match_devices(devices, devices, "block")
    assert len(matches) == len(devices) and not dummies


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def test_sweep_path_visits_both_held_outputs_at_each_held_cm():
    bench = load_bench()
    points, breaks = bench.path(3.3, step=0.1)
    assert points[0][1:3] == (0.0, 0.0)
    assert points[-1][1] == pytest.approx(3.3)
    for cm in bench.HELD_CMS:
        held = [point[2] for point in points if point[3].startswith("held") and point[1] == pytest.approx(cm)]
        assert max(held) == pytest.approx(0.5) and min(held) == pytest.approx(-0.5)
    lengths = [point[0] for point in points]
    assert lengths == sorted(lengths)
    assert breaks[-1][0] == pytest.approx(points[-1][0])


def test_idle_points_are_left_out_and_worst_finger_wins():
    bench = load_bench()
    matches, _ = run_matcher(extracted_text())
    points = [(index, 0.0, 0.0, "input CM sweep") for index in range(3)]
    vsat = {match.device.name: [0.3, 0.3, 0.3] for match in matches}
    ids = {match.device.name: [10e-6, 10e-6, 10e-6] for match in matches}
    vsat["xdut.xblk.x0"] = [0.02, 0.2, 0.15]       # in triode while idle
    ids["xdut.xblk.x0"] = [0.5e-6, 10e-6, 10e-6]
    vsat["xdut.xblk.x2"] = [0.3, 0.12, 0.3]
    worst, idle = bench.finger_margins(matches, vsat, ids, points)
    assert worst["xblk.xmd"][:3] == (0.12, 1, "xdut.xblk.x2")
    assert worst["xblk.xmb"][0] == 0.3
    assert not idle


def test_a_device_off_throughout_is_listed_as_idle():
    bench = load_bench()
    matches, _ = run_matcher(extracted_text())
    vsat = {match.device.name: [0.3, 0.05] for match in matches}
    ids = {match.device.name: [10e-6, 10e-6] for match in matches}
    for finger in ("xdut.xblk.x6", "xdut.xblk.x7"):
        ids[finger] = [0.0, 0.0]
    worst, idle = bench.finger_margins(matches, vsat, ids, [(0, 0, 0, "a"), (1, 0, 0, "a")])
    assert idle == ["xblk.xu.xmu"]
    assert worst["xblk.xmd"][0] == 0.05


def test_bench_exits_non_zero_on_a_truncated_netlist(tmp_path, monkeypatch, capsys):
    bench = load_bench()
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias VDD VSS IBIAS VBN VBNC VBP VBPC VSWN VSWP\n"
                       "xmn_in IBIAS IBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=1\n")
    for key, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                       "SIGNOFF_VDD": "3.3", "SIGNOFF_DIR": tmp_path}.items():
        monkeypatch.setenv(key, str(value))
    assert bench.main() == 1
    assert "no .ends" in capsys.readouterr().err
