# ------------------------------------------------------------------------------
# test_cmstep_deck.py    VOCM step bench on a second-order stand-in
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from garnet.ngspice import KIT_MODELS, NgspiceError, run_batch

from deck_edits import figures, inline_fixture

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "cmstep.sp"
STAND_IN = CASES / "b_cm_second_order.spice"

INDUCTANCE, CAPACITANCE, EDGE = 1e-6, 1e-9, 10e-9


# ------------------------------------------------------------------------------
# Hand values
# ------------------------------------------------------------------------------

def ramp_response(resistance, end=2.5e-6, points=250001):
    """Overshoot in % and settling to 1 % in ns of the RLC after a 10 ns ramp."""
    omega = 1 / math.sqrt(INDUCTANCE * CAPACITANCE)
    damping = resistance / 2 * math.sqrt(CAPACITANCE / INDUCTANCE)
    ringing = omega * math.sqrt(1 - damping ** 2)
    time = np.linspace(0, end, points)
    step = 1 - np.exp(-damping * omega * time) * (np.cos(ringing * time)
                                                  + damping / math.sqrt(1 - damping ** 2) * np.sin(ringing * time))
    integral = np.concatenate([[0], np.cumsum((step[1:] + step[:-1]) / 2 * np.diff(time))])
    delayed = np.interp(time - EDGE, time, integral, left=0)
    response = (integral - delayed) / EDGE
    outside = np.nonzero(np.abs(response - 1) > 0.01)[0]
    return 100 * (response.max() - 1), time[outside[-1]] / 1e-9


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def stand_in_deck(folder, ringing_cm, edit=None):
    model = STAND_IN.read_text().replace(".lib cornerRES.lib", f".lib {KIT_MODELS}/cornerRES.lib")
    model = model.replace("ringing_cm=1.2", f"ringing_cm={ringing_cm}")
    if edit:
        model = edit(model)
    (folder / "cm_second_order.spice").write_text(model)
    text = inline_fixture(DECK.read_text(), "cmstep")
    text, count = re.subn(r"(?m)^\.include\s+design/garnet_rail\.spice\s*$", ".include cm_second_order.spice", text)
    assert count == 1, "the cmstep deck no longer includes design/garnet_rail.spice"
    deck = folder / "cmstep_stand_in.sp"
    deck.write_text(text)
    return deck


def test_hand_values_are_second_order():
    overshoot, _ = ramp_response(31.623)
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75)), abs=0.5)


@pytest.mark.parametrize("ringing_cm", [0.8, 2.5])
def test_worst_step_in_either_window(tmp_path, ringing_cm):
    log = run_batch(stand_in_deck(tmp_path, ringing_cm))
    measured = figures(log)
    overshoot, settle = ramp_response(18.974)
    assert measured["overshoot_pct"] == pytest.approx(overshoot, abs=0.3)
    assert measured["settle_ns"] == pytest.approx(settle, abs=5)

    # every other step reads the slow copy
    slow_overshoot, slow_settle = ramp_response(31.623)
    rows = [line.split() for line in log.splitlines() if re.fullmatch(r"[0-9.]+( \S+){4}", line)]
    assert len(rows) == 19
    for vicm, _, step_mv, step_overshoot, step_settle in rows:
        assert float(step_mv) == pytest.approx(20, abs=0.1)
        expected = overshoot if abs(float(vicm) - ringing_cm) < 0.01 else slow_overshoot
        assert float(step_overshoot) == pytest.approx(expected, abs=0.3)


def test_output_cm_that_ignores_vocm_fails(tmp_path):
    deck = stand_in_deck(tmp_path, 1.2, lambda text: text.replace("ebuf   ref   VSS   VOCM  VSS  1", "vbuf   ref   VSS   1.65"))
    with pytest.raises(NgspiceError, match="output CM moved"):
        run_batch(deck)
