# ------------------------------------------------------------------------------
# test_ac_fixture.py    ac bench on an ideal two-pole macromodel
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from garnet.ngspice import NgspiceError, run_batch

from deck_edits import drop_nodesets, figures, inline_fixture, swap_loads

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "ac.sp"
MODEL = CASES / "b_twopole.spice"

GM1, R1, C1 = 1e-3, 10e3, 0.1326e-12
GM2, RO, CO, CIN = 45e-6, 1e6, 0.3e-12, 0.1e-12
LOAD_R, LOAD_C = 20e3, 2e-12


# ------------------------------------------------------------------------------
# Hand values
# ------------------------------------------------------------------------------
# Each output sees Ro, its load and, through the feedback wire, the opposite
# input's capacitance. Unity feedback makes the loop gain the open-loop gain.

def loop_gain(frequency, loaded):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    first = GM1 / (1 / R1 + 1j * omega * C1)
    conductance = 1 / RO + (1 / LOAD_R if loaded else 0)
    side = 1 / (conductance + 1j * omega * (CO + LOAD_C + CIN))
    return first * 2 * GM2 * side


def hand_figures(loaded):
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, loaded)) > 1:
            low = middle
        else:
            high = middle
    crossing = math.sqrt(low * high)
    grid = np.logspace(0, math.log10(crossing), 4000)
    phase = np.degrees(np.unwrap(np.angle(loop_gain(grid, loaded))))
    return {"gain_db": 20 * math.log10(abs(loop_gain(1.0, loaded))),
            "ugb_mhz": crossing / 1e6,
            "pm_deg": 180 + phase[-1]}


# ------------------------------------------------------------------------------
# Fixture runs
# ------------------------------------------------------------------------------

def fixture_deck(folder, loaded=True, model_edit=None):
    """The ac deck with the macromodel in place of the OTA and ideal 20 kOhm loads."""
    text = inline_fixture(drop_nodesets(DECK.read_text()), "ac")
    model = MODEL.read_text()
    if model_edit:
        model = model_edit(model)
    (folder / "twopole.spice").write_text(model)
    text, count = re.subn(r"(?m)^\.include\s+design/garnet_rail\.spice\s*$", ".include twopole.spice", text)
    assert count == 1, "the ac deck no longer includes design/garnet_rail.spice"
    text = swap_loads(text, loaded, LOAD_R, "ac")
    deck = folder / "ac_fixture.sp"
    deck.write_text(text)
    return deck


@pytest.mark.parametrize("loaded", [True, False], ids=["loaded", "unloaded"])
def test_reads_hand_values(tmp_path, loaded):
    measured = figures(run_batch(fixture_deck(tmp_path, loaded)))
    expected = hand_figures(loaded)
    assert measured["gain_db"] == pytest.approx(expected["gain_db"], abs=0.5)
    assert measured["ugb_mhz"] == pytest.approx(expected["ugb_mhz"], rel=0.02)
    assert measured["pm_deg"] == pytest.approx(expected["pm_deg"], abs=1.0)
    assert measured["ugb_spread_pct"] < 0.1
    assert measured["ocm_err_mv"] < 5


def test_loads_move_the_figures():
    loaded, unloaded = hand_figures(True), hand_figures(False)
    assert unloaded["gain_db"] - loaded["gain_db"] > 20
    assert abs(unloaded["pm_deg"] - loaded["pm_deg"]) > 1


def test_sweep_covers_rail_to_rail(tmp_path):
    log = run_batch(fixture_deck(tmp_path))
    steps = [line.split() for line in log.splitlines() if re.match(r"\d+ \S+ \S+ \S+ \S+ \S+ \S+$", line)]
    targets = [float(row[1]) for row in steps]
    assert len(steps) == 133
    assert targets[0] == pytest.approx(0) and targets[-1] == pytest.approx(3.3)
    assert max(np.diff(targets)) <= 0.025 + 1e-9
    for row in steps:
        assert float(row[2]) == pytest.approx(float(row[1]), abs=5e-3)


# ------------------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------------------

def test_weak_cm_loop_shows_in_the_output_cm_error(tmp_path):
    weak = fixture_deck(tmp_path, model_edit=lambda text: text.replace("cm_gain=1e5", "cm_gain=100"))
    found = figures(run_batch(weak))
    assert found["ocm_err_mv"] > 10


def test_positive_feedback_is_an_error(tmp_path):
    swapped = fixture_deck(tmp_path, model_edit=lambda text: re.sub(r"INP(\s+)INN(\s+\{gm1\})", r"INN\1INP\2", text))
    assert "INN     INP" in (tmp_path / "twopole.spice").read_text()
    with pytest.raises(NgspiceError, match="positive feedback"):
        run_batch(swapped)


def test_step_without_crossover_is_an_error(tmp_path):
    # the input stage keeps a thousandth of its gm within 10 mV of 1.5 V
    dip = ("B1      VSS     n1      I={gm1}*(V(INP) - V(INN))"
           "*(abs((V(INP) + V(INN))/2 - 1.5) < 0.01 ? 1m : 1)")
    deck = fixture_deck(tmp_path, model_edit=lambda text: re.sub(r"(?m)^G1\s.*$", dip, text))
    assert "B1      VSS" in (tmp_path / "twopole.spice").read_text()
    log = run_batch(deck, check=False)
    assert "Error: no 0 dB crossover at step 60, input CM 1.5 V" in log
    rows = {row[0]: row for row in (line.split() for line in log.splitlines())
            if len(row) == 7 and row[0].isdigit()}
    assert float(rows["60"][5]) == 0
    assert float(rows["59"][5]) > 10
    with pytest.raises(NgspiceError, match="crossover"):
        run_batch(deck)
