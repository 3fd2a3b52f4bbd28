# ------------------------------------------------------------------------------
# test_model_records.py    long model records
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_records                                                   # noqa: E402


def test_common_modes_step_50_mv_over_the_biquad_range():
    levels = model_records.common_modes()
    assert levels[0] == 0.9 and levels[-1] == 2.4 and len(levels) == 31
    assert all(abs(b - a - 0.05) < 1e-9 for a, b in zip(levels, levels[1:]))


def test_parameters_read_back_from_the_model_card(tmp_path):
    (tmp_path / "model_parameters.spice").write_text(".model garnet_rail_model garnet_rail\n+ gm_mid=0.0021\n+ a3_out=-3.5\n")
    assert model_records.parameters_of(tmp_path) == {"gm_mid": 0.0021, "a3_out": -3.5}


@pytest.mark.parametrize("text", ["", "+ gm_mid=0.002\n", ".model garnet_rail_model garnet_rail\n+ gm_mid=abc\n",
                                  ".model garnet_rail_model garnet_rail\n"])
def test_garbled_or_missing_parameters_fail(tmp_path, text):
    with pytest.raises(model_records.RecordError):
        model_records.parameters_of(tmp_path)
    (tmp_path / "model_parameters.spice").write_text(text)
    with pytest.raises(model_records.RecordError):
        model_records.parameters_of(tmp_path)


def test_a_model_run_that_did_not_finish_fails(tmp_path):
    (tmp_path / "command.log").write_text("model_hd3_0p9_dbc = -100.0\nmodel: no operating point\n")
    with pytest.raises(model_records.RecordError):
        model_records.bench_figures(tmp_path)


def test_hd3_deck_runs_each_level_once_on_the_model(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    deck = model_records.hd3_deck(header, {"gm_mid": 0.002}, [0.9, 1.65])
    assert deck.count(".control") == 2 and deck.count("tran 1n 7u 0 1n uic") == 2
    assert "alter vscm dc = 0.15" in deck and "alter vscm dc = 1.65" in deck
    assert "write hd3_0p90.raw" in deck and "write hd3_1p65.raw" in deck
    assert "garnet_rail_model" in deck and "pre_osdi" in deck
