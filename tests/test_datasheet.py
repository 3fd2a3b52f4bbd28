# ------------------------------------------------------------------------------
# test_datasheet.py    electrical characteristics of the datasheet
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from garnet import datasheet
from garnet.results import ResultsError

CASE = Path(__file__).resolve().parent / "cases" / "c_datasheet"
SHEET = f"Title\n=====\n\n{datasheet.BEGIN}\nold text\n{datasheet.END}\n\nAfter.\n"


def copy_case(folder, reverse=False):
    """The case run in a scratch folder, its value lines reversed if asked."""
    shutil.copytree(CASE, folder / "case")
    values = folder / "case" / "run" / "spec" / "values.csv"
    if reverse:
        header, *lines = values.read_text().splitlines()
        values.write_text("\n".join([header] + lines[::-1]) + "\n")
    return folder / "case"


def summary(case):
    run = datasheet.Run("A", case / "config.toml", case / "run" / "spec", "label")
    return {row[0]: row for row in datasheet.summary_rows(run)}, {row[0]: row for row in datasheet.corner_rows(run)}


# ------------------------------------------------------------------------------
# Min, typical and max
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_min_typ_max_of_a_corner_row(tmp_path, reverse):
    rows, corners = summary(copy_case(tmp_path, reverse))
    assert rows["ugb"][2:5] == ["56.9", "72.9", "93.9"]
    assert rows["hd3"][2:5] == ["-101.6", "-96.7", "-94.5"]
    assert corners["ugb"][2:] == ["72.9", "56.9", "93.9"]


@pytest.mark.parametrize("reverse", [False, True])
def test_sample_row_gives_its_worst_sample(tmp_path, reverse):
    rows, corners = summary(copy_case(tmp_path, reverse))
    assert rows["trimmed_offset"][2:5] == ["0.31", "1.28", "1.29"]
    assert "worst of 3 samples a corner" in rows["trimmed_offset"][1]
    assert corners["trimmed_offset"][2:] == ["1.28", "1.29", ""]
    assert rows["untrimmed_offset_sigma (stretch)"][2:5] == ["0.9", "0.9", "0.9"]
    assert "sigma of 3 samples" in rows["untrimmed_offset_sigma (stretch)"][1]


def test_span_of_a_row_with_two_bounds():
    spec = {"min": 1.15, "max": 2.4}
    assert datasheet.corner_cell(spec, [(2.17, "layout"), (1.81, "layout")]) == "1.81 to 2.17"
    assert datasheet.corner_cell(spec, [(1.81, "layout"), (2.17, "layout")]) == "1.81 to 2.17"


def test_missing_model_row_is_not_a_zero(tmp_path):
    rows, corners = summary(copy_case(tmp_path))
    assert rows["model_hd3"][2:5] == [datasheet.NOT_IN_RUN] * 3
    assert rows["model_hd3"][8] == datasheet.NOT_IN_RUN
    assert corners["model_hd3"][2:] == [datasheet.NOT_IN_RUN, "", ""]


def test_sources(tmp_path):
    rows, corners = summary(copy_case(tmp_path))
    assert rows["ugb"][8] == "schematic"
    model = {"figure": "model.hd3_error_db"}
    assert datasheet.source_of(model, {"tt": [(1.2, "schematic")]}, ["input_core"]) == "Verilog-A model"
    core = {"figure": "core_gm.gm_ms"}
    assert datasheet.source_of(core, {"tt": [(1.8, "layout")]}, ["input_core"]) == "extracted input_core"


def test_bars_are_escaped(tmp_path):
    case = copy_case(tmp_path)
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(SHEET)
    datasheet.main(["--run", "commit 0000000", str(case / "config.toml"), str(case / "run" / "spec"), str(sheet)])
    text = sheet.read_text()
    assert "Largest \\|offset\\| after trim" in text
    assert "old text" not in text and text.endswith("After.\n")
    assert "``signoff run " in text and "commit 0000000" in text and "SIGNOFF OPEN" in text


# ------------------------------------------------------------------------------
# Broken runs
# ------------------------------------------------------------------------------

def test_missing_values_fail(tmp_path):
    case = copy_case(tmp_path)
    (case / "run" / "spec" / "values.csv").unlink()
    with pytest.raises(ResultsError, match="not found"):
        summary(case)


@pytest.mark.parametrize("line", ["ugb,tt,7x.9,MHz,schematic", "ugb,,72.9,MHz,schematic"])
def test_garbled_values_fail(tmp_path, line):
    case = copy_case(tmp_path)
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text() + line + "\n")
    with pytest.raises(ResultsError):
        summary(case)


def test_values_without_columns_fail(tmp_path):
    case = copy_case(tmp_path)
    (case / "run" / "spec" / "values.csv").write_text("ugb;tt;72.9\n")
    with pytest.raises(ResultsError):
        summary(case)


@pytest.mark.parametrize("line, word", [("gain,tt,90,dB,schematic", "row 'gain'"),
                                        ("ugb,ss_cold,60,MHz,schematic", "corner 'ss_cold'")])
def test_values_of_another_configuration_fail(tmp_path, line, word):
    case = copy_case(tmp_path)
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text() + line + "\n")
    with pytest.raises(datasheet.DatasheetError, match=word):
        summary(case)


def test_run_without_report_fails(tmp_path):
    case = copy_case(tmp_path)
    (case / "run" / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="report.json"):
        summary(case)


def test_sheet_without_markers_fails(tmp_path):
    case = copy_case(tmp_path)
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text("Title\n=====\n")
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.main(["--run", "label", str(case / "config.toml"), str(case / "run" / "spec"), str(sheet)])
