# ------------------------------------------------------------------------------
# test_power_deck.py    power bench output currents on a stand-in
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from garnet.ngspice import KIT_MODELS, NgspiceError, run_batch

from deck_edits import figures, inline_fixture

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "power.sp"
STAND_IN = CASES / "b_output_devices.spice"


def stand_in_deck(folder, edit=None):
    model = STAND_IN.read_text().replace(".lib cornerMOShv.lib", f".lib {KIT_MODELS}/cornerMOShv.lib")
    model = model.replace(".lib cornerRES.lib", f".lib {KIT_MODELS}/cornerRES.lib")
    if edit:
        model = edit(model)
    (folder / "output_devices.spice").write_text(model)
    text = inline_fixture(DECK.read_text(), "power")
    text, count = re.subn(r"(?m)^\.include\s+design/garnet_rail\.spice\s*$", ".include output_devices.spice", text)
    assert count == 1, "the power deck no longer includes design/garnet_rail.spice"
    deck = folder / "power_stand_in.sp"
    deck.write_text(text)
    return deck


def test_known_output_currents(tmp_path):
    measured = figures(run_batch(stand_in_deck(tmp_path)))
    for name in ("iq_opp_ua", "iq_opn_ua"):
        assert measured[name] == pytest.approx(110, rel=0.01)
    for name in ("iq_onp_ua", "iq_onn_ua"):
        assert measured[name] == pytest.approx(105, rel=0.01)
    # the PMOS current grows by 20 % from 3.0 to 3.6 V, the NMOS current by 10 %
    assert measured["iq_change_pct"] == pytest.approx(20, abs=0.3)


def test_worst_change_is_taken_from_either_device(tmp_path):
    def swap(text):
        text = text.replace("I=100u*V(VDD)/3", "I=keep")
        text = text.replace("I=100u*(1 + (V(VDD) - 3)/6)", "I=100u*V(VDD)/3")
        return text.replace("I=keep", "I=100u*(1 + (V(VDD) - 3)/6)")
    measured = figures(run_batch(stand_in_deck(tmp_path, swap)))
    assert measured["iq_opp_ua"] == pytest.approx(105, rel=0.01)
    assert measured["iq_change_pct"] == pytest.approx(20, abs=0.3)


def test_missing_output_device_fails(tmp_path):
    deck = stand_in_deck(tmp_path, lambda text: text.replace("xmonn  dnn", "xmother dnn"))
    with pytest.raises(NgspiceError):
        run_batch(deck)


def test_current_still_settling_fails(tmp_path):
    def slow(text):
        return text.replace("I=100u*(1 + (V(VDD) - 3)/6)", "I=100u*(1 + (V(VDD) - 3)/6)*(1 + 0.1*exp(-time/10u))")
    deck = stand_in_deck(tmp_path, slow)
    with pytest.raises(NgspiceError, match="not settled"):
        run_batch(deck)
