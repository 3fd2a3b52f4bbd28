# ------------------------------------------------------------------------------
# test_cmloop_fixture.py    cmloop bench on an ideal two-pole CM loop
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
DECK = ROOT / "benches" / "cmloop.sp"
MODEL = CASES / "b_cm_twopole.spice"

GM_CM, R_CM, C_CM = 1e-3, 10e3, 0.53e-12
GM_OUT, RO, CO, CIN = 30e-6, 1e6, 0.3e-12, 0.1e-12
LOAD_R, LOAD_C = 20e3, 2e-12
RULE = r"\* -{78}\n"


# ------------------------------------------------------------------------------
# Hand values
# ------------------------------------------------------------------------------

def loop_gain(frequency, loaded):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    error = GM_CM / (1 / R_CM + 1j * omega * C_CM)
    conductance = 1 / RO + (1 / LOAD_R if loaded else 0)
    output = 1 / (conductance + 1j * omega * (CO + LOAD_C + CIN))
    return error * GM_OUT * output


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
    return {"cm_gain_db": 20 * math.log10(abs(loop_gain(1.0, loaded))),
            "cm_ugb_mhz": crossing / 1e6,
            "pm_deg": 180 + phase[-1]}


# ------------------------------------------------------------------------------
# Fixture runs
# ------------------------------------------------------------------------------

def fixture_deck(folder, loaded, model_edit=None):
    """The cmloop deck with the model in place of the OTA blocks and ideal 20 kOhm loads."""
    text = inline_fixture(drop_nodesets(DECK.read_text()), "cmloop")
    model = MODEL.read_text()
    if model_edit:
        model = model_edit(model)
    (folder / "cm_twopole.spice").write_text(model)
    text, count = re.subn(r"(?m)^\.include\s+design/garnet_rail\.spice\s*$", ".include cm_twopole.spice", text)
    assert count == 1, "the cmloop deck no longer includes design/garnet_rail.spice"
    model = "xmodel VDD VSS INP INN OUTP_DRIVE OUTN_DRIVE OUTP OUTN VOCM cm_twopole\n\n"
    text, count = re.subn(rf"{RULE}\* OTA blocks\n{RULE}.*?(?={RULE}\* CM probe)", model, text, flags=re.S)
    assert count == 1, "the cmloop deck no longer has its OTA blocks section"
    text = swap_loads(text, loaded, LOAD_R, "cmloop")
    deck = folder / "cmloop_fixture.sp"
    deck.write_text(text)
    return deck


@pytest.mark.parametrize("loaded", [True, False], ids=["loaded", "unloaded"])
def test_reads_hand_values(tmp_path, loaded):
    measured = figures(run_batch(fixture_deck(tmp_path, loaded)))
    expected = hand_figures(loaded)
    assert measured["cm_gain_db"] == pytest.approx(expected["cm_gain_db"], abs=0.5)
    assert measured["cm_ugb_mhz"] == pytest.approx(expected["cm_ugb_mhz"], rel=0.02)
    assert measured["pm_deg"] == pytest.approx(expected["pm_deg"], abs=1.0)


def test_loads_move_the_figures():
    loaded, unloaded = hand_figures(True), hand_figures(False)
    assert unloaded["cm_gain_db"] - loaded["cm_gain_db"] > 20
    assert abs(unloaded["pm_deg"] - loaded["pm_deg"]) > 1


def test_step_without_crossover_is_an_error(tmp_path):
    # the CM error amplifier keeps a thousandth of its gm within 10 mV of 1.5 V
    dip = ("Bcm     VSS     cm      I={gm_cm}*(V(VOCM) - V(sense))"
           "*(abs((V(INP) + V(INN))/2 - 1.5) < 0.01 ? 1m : 1)")
    deck = fixture_deck(tmp_path, True, model_edit=lambda text: re.sub(r"(?m)^Gcm\s.*$", dip, text))
    assert "Bcm     VSS" in (tmp_path / "cm_twopole.spice").read_text()
    log = run_batch(deck, check=False)
    assert "Error: no 0 dB crossover at step 60, input CM 1.5 V" in log
    rows = {row[0]: row for row in (line.split() for line in log.splitlines())
            if len(row) == 7 and row[0].isdigit()}
    assert float(rows["60"][5]) == 0
    assert float(rows["59"][5]) > 1
    with pytest.raises(NgspiceError, match="crossover"):
        run_batch(deck)
