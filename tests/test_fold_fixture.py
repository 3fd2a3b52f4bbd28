# ------------------------------------------------------------------------------
# test_fold_fixture.py    fold bench on stand-ins with and without a latch
# ------------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import pytest

from garnet.ngspice import NgspiceError, run_batch

from deck_edits import figures, inline_fixture, swap_loads

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "fold.sp"
MODEL = CASES / "b_twopole.spice"


def load_post():
    spec = importlib.util.spec_from_file_location("fold_post", ROOT / "benches" / "fold_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fold_post = load_post()

# A Schmitt cell on the input CM, set above 2.1 V and cleared below 1.1 V,
# adds 5 mV of input offset in one state and takes it away in the other.
LATCH = """Blatch  VSS     latch   I=tanh(20*(0.5*V(latch) + (V(INP) + V(INN))/2 - 1.6))
Rlatch  latch   VSS     1
B1      VSS     n1      I={gm1}*(V(INP) - V(INN) + 5m*V(latch))"""


def fixture_deck(folder, model_edit=None):
    """The fold deck with the two-pole macromodel in place of the OTA and ideal 20 kOhm loads."""
    model = MODEL.read_text()
    if model_edit:
        model = model_edit(model)
    (folder / "twopole.spice").write_text(model)
    text = inline_fixture(DECK.read_text(), "fold")
    text, count = re.subn(r"(?m)^\.include\s+design/garnet_rail\.spice\s*$", ".include twopole.spice", text)
    assert count == 1, "the fold deck no longer includes design/garnet_rail.spice"
    text = swap_loads(text, True, 20e3, "fold")
    deck = folder / "fold_fixture.sp"
    deck.write_text(text)
    return deck


def add_latch(text):
    text, count = re.subn(r"(?m)^G1\s.*$", LATCH, text)
    assert count == 1
    return text


def test_stand_in_without_hysteresis_reads_below_1_mv(tmp_path):
    log = run_batch(fixture_deck(tmp_path))
    assert fold_post.restarts(log) == 0
    measured = figures(log)
    assert measured["fold_mv"] < 1
    assert measured["fold_mv"] == max(measured["cm_fold_mv"], measured["diff_fold_mv"])


def test_latch_reads_its_step(tmp_path):
    measured = figures(run_batch(fixture_deck(tmp_path, add_latch)))
    # the offset flips by 10 mV between the states, and unity feedback passes it on
    assert measured["diff_fold_mv"] == pytest.approx(10, rel=0.1)
    assert measured["cm_fold_mv"] < 1
    assert measured["fold_mv"] == measured["diff_fold_mv"]


def test_output_cm_fold_is_read(tmp_path):
    # the same cell moves the CM loop's reference by 8 mV instead
    def shift_reference(text):
        text = add_latch(text).replace("5m*V(latch)", "0")
        text, count = re.subn(r"(?m)^Ecm\s.*$", "Ecm     cm_drive        VSS     value={cm_gain*(V(VOCM) + 4m*V(latch) - V(cm_sense))}", text)
        assert count == 1
        return text
    measured = figures(run_batch(fixture_deck(tmp_path, shift_reference)))
    assert measured["cm_fold_mv"] == pytest.approx(8, rel=0.1)
    assert measured["fold_mv"] == measured["cm_fold_mv"]


def test_missing_fold_figure_fails(tmp_path):
    deck = fixture_deck(tmp_path)
    deck.write_text(deck.read_text().replace("dc Vsweep 0 $&span $&grid", "dc Vsweep 0 $&supply $&grid"))
    with pytest.raises(NgspiceError, match="points"):
        run_batch(deck)


# ------------------------------------------------------------------------------
# Restarts in the log
# ------------------------------------------------------------------------------

SWEEP_LOG = """Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
{middle}No. of Data Rows : 661
fold_mv = 3.3e-04
"""
RESTART = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


@pytest.mark.parametrize("count", [0, 1, 2])
def test_restarts_are_counted(count):
    assert fold_post.restarts(SWEEP_LOG.format(middle=RESTART * count)) == count


def test_first_point_by_newton_alone():
    text = SWEEP_LOG.format(middle="").replace(RESTART, "")
    assert fold_post.restarts(text) == 0


@pytest.mark.parametrize("text", [
    SWEEP_LOG.format(middle="").replace("fold_mv = 3.3e-04\n", ""),
    SWEEP_LOG.format(middle="Note: Transient op started\n"),
    "",
])
def test_broken_sweep_log_fails(text):
    with pytest.raises(fold_post.FoldLogError):
        fold_post.restarts(text)


def test_restart_fails_the_run(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(SWEEP_LOG.format(middle=RESTART))
    with pytest.raises(fold_post.FoldLogError, match="from scratch 1 times"):
        fold_post.main([str(path)])
    path.write_text(SWEEP_LOG.format(middle=""))
    fold_post.main([str(path)])


def test_missing_log_fails(tmp_path):
    with pytest.raises(fold_post.FoldLogError, match="not found"):
        fold_post.main([str(tmp_path / "run.log")])
