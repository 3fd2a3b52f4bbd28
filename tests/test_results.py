# ------------------------------------------------------------------------------
# test_results.py    README results table from a sign-off run
# ------------------------------------------------------------------------------

import pytest

from garnet import results

HEADER = "row,where,value,unit,netlist\n"


def write(folder, body):
    path = folder / "values.csv"
    path.write_text(HEADER + body)
    return path


@pytest.mark.parametrize("order", [("40.0", "55.0"), ("55.0", "40.0")])
def test_worst_of_a_minimum_row_in_both_orders(tmp_path, order):
    path = write(tmp_path, "".join(f"ugb,tt,{value},MHz,schematic\n" for value in order))
    values = results.read_values(path)
    assert results.worst({"min": 40}, values["ugb"]["tt"]) == (40.0, "schematic")


@pytest.mark.parametrize("order", [("-70.0", "-90.0"), ("-90.0", "-70.0")])
def test_worst_of_a_maximum_row_in_both_orders(tmp_path, order):
    path = write(tmp_path, "".join(f"hd3,ss_hot,{value},dBc,extracted\n" for value in order))
    values = results.read_values(path)
    assert results.worst({"max": -66}, values["hd3"]["ss_hot"]) == (-70.0, "extracted")


@pytest.mark.parametrize("order", [("1.2", "2.1", "2.5"), ("2.5", "2.1", "1.2"), ("2.1", "1.2", "2.5")])
def test_worst_of_a_two_sided_row_is_nearest_either_bound(tmp_path, order):
    path = write(tmp_path, "".join(f"core_gm,tt,{value},mS,extracted\n" for value in order))
    values = results.read_values(path)
    assert results.worst({"min": 1.6, "max": 2.4}, values["core_gm"]["tt"]) == (1.2, "extracted")
    assert results.worst({"min": 1.0, "max": 2.4}, values["core_gm"]["tt"]) == (2.5, "extracted")


def test_sample_rows_fold_into_their_corner(tmp_path):
    path = write(tmp_path, "trimmed_offset,tt/3,0.8,mV,schematic\ntrimmed_offset,tt/4,1.1,mV,schematic\n")
    values = results.read_values(path)
    assert sorted(values["trimmed_offset"]["tt"]) == [(0.8, "schematic"), (1.1, "schematic")]


def test_missing_file_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(write(tmp_path, "ugb,tt,5x.1,MHz,schematic\n"))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nugb,5\n")
    with pytest.raises(results.ResultsError):
        results.read_values(path)


def test_drawn_cells_are_named_in_the_source():
    assert results.source_text("schematic", ["input_core"]) == "extracted input_core, other blocks schematic"
    assert results.source_text("schematic", []) == "schematic"
    assert results.source_text("extracted", ["input_core"]) == "extracted"


def test_corner_followed_by_a_comma_or_a_word(tmp_path):
    path = write(tmp_path, 'sigma,"tt, sigma of 30 samples",0.9,mV,schematic\n'
                           "trimmed_offset,ss_hot sample 5,1.3,mV,schematic\n")
    values = results.read_values(path)
    assert values["sigma"]["tt"] == [(0.9, "schematic")]
    assert values["trimmed_offset"]["ss_hot"] == [(1.3, "schematic")]


def test_where_with_no_corner_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(write(tmp_path, "ugb, ,5.1,MHz,schematic\n"))


def test_status_of_a_row_whose_text_holds_a_bar(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Min | Max | Status |\n|---|---|---|---|---|---|---|---|\n"
                    "| Largest \\|offset\\| after trim | at most 1.5 | 1.29 | mV | ss_hot sample 5 | 0.3 | 1.29 | met on the schematic |\n")
    assert results.read_status(path) == {"Largest |offset| after trim": "met on the schematic"}


def test_model_rows_say_that_they_come_from_the_model():
    drawn = ["input_core"]
    assert results.source_text("schematic", drawn) == "extracted input_core, other blocks schematic"
    assert results.source_text("schematic", drawn, {"figure": "model.hd3_error_db"}) == \
        "Verilog-A model fitted on extracted input_core, other blocks schematic"
    assert results.source_text("schematic", drawn, {"figure": "hd3.hd3_dbc"}) == \
        "extracted input_core, other blocks schematic"
