# ------------------------------------------------------------------------------
# test_plots.py    readers of the datasheet curves
# ------------------------------------------------------------------------------

import pytest

from garnet import plots

AC_LOG = """No. of Data Rows : 529
step  vicm  input_cm  output_cm  gain_dB  ugb_MHz  pm_deg
crossover           =  7.294886e+07
0 0 0 1.65208 100.285 72.9489 78.5114
Reset re-loads circuit * run at tt, 3.3 v, 25 c
1 0.025 0.025 1.65208 100.453 73.1998 78.4962
gain_db = 1.0028480957e+02
"""

TRIM_LOG = """trims at 25 C and 3.3 V, whatever the corner's own supply and temperature
NMOS search 0:- 31:+ 15:- 23:+ 19:+ 17:- 18:- ends at code 19
{rows}
offset_mv = {worst}
untrimmed_mv = 0.7713
untrimmed_n_mv = 1.3089
untrimmed_p_mv = -0.4850
"""


def trim_rows(value=-0.5, worst=-1.2):
    rows = []
    for temperature in (-40, 25, 85):
        for vdd in (3.0, 3.3, 3.6):
            last = worst if (temperature, vdd) == (85, 3.6) else value
            rows.append(f"trimmed offset at {temperature:4d} C, VDD {vdd} V: "
                        f"{value:+.3f} mV at 0.5 V, {value:+.3f} mV at 1.65 V, {last:+.3f} mV at 2.8 V")
    return "\n".join(rows)


def test_ac_step_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(AC_LOG)
    assert plots.ac_steps(log) == [(0.0, 72.9489, 78.5114), (0.025, 73.1998, 78.4962)]


def test_ac_log_with_an_error_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(AC_LOG + "Error: no 0 dB crossover at step 2, input CM 0.05 V\n")
    with pytest.raises(plots.PlotError, match="no 0 dB crossover"):
        plots.ac_steps(log)


def test_ac_log_without_steps_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(AC_LOG.split("step  vicm")[0])
    with pytest.raises(plots.PlotError, match="no step table"):
        plots.ac_steps(log)


def test_trim_sample(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(TRIM_LOG.format(rows=trim_rows(), worst="1.2000"))
    untrimmed, trimmed = plots.trim_sample(log)
    assert untrimmed == {0.5: -0.485, 1.65: 0.7713, 2.8: 1.3089}
    assert len(trimmed) == 27 and max(trimmed, key=abs) == -1.2


def test_trim_sample_that_disagrees_with_its_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(TRIM_LOG.format(rows=trim_rows(), worst="0.5000"))
    with pytest.raises(plots.PlotError, match="offset_mv"):
        plots.trim_sample(log)


@pytest.mark.parametrize("cut", ["rows", "figure"])
def test_truncated_trim_sample_fails(tmp_path, cut):
    log = tmp_path / "command.log"
    text = TRIM_LOG.format(rows=trim_rows(), worst="1.2000")
    text = "\n".join(text.splitlines()[:-6]) if cut == "rows" else text.replace("untrimmed_p_mv = -0.4850\n", "")
    log.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.trim_sample(log)


def test_hd3_levels(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("hd3_0p9_dbc = -107.8\nhd3_1p65_dbc = -96.7\nhd3_2p4_dbc = -108.1\nhd3_dbc = -96.7\n")
    assert plots.hd3_levels(log) == {0.9: -107.8, 1.65: -96.7, 2.4: -108.1}
    log.write_text("hd3_0p9_dbc = -107.8\nhd3_2p4_dbc = -108.1\n")
    with pytest.raises(plots.PlotError, match="hd3_1p65_dbc"):
        plots.hd3_levels(log)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.noise_curve(tmp_path / "noise_0p9.raw")


def test_noise_curve_from_a_raw_file(tmp_path):
    raw = tmp_path / "noise_1p65.raw"
    raw.write_text("Title: noise\nDate: none\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
                   "No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n"
                   "\t1\tinoise_spectrum\tvoltage-density\nValues:\n 0\t1e3\n\t8e-8\n 1\t1e6\n\t7e-9\n")
    frequency, density = plots.noise_curve(raw)
    assert list(frequency) == [1e3, 1e6]
    assert list(density) == pytest.approx([8e-8, 7e-9])


def test_model_record_rows_and_command(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("title\n\n$ make model-hd3-sweep\n\ninput CM (V)   HD3 (dBc)   fundamental (V)\n"
                    "        0.90     -107.22            0.9972\n        0.95     -105.08            0.9972\n"
                    "\nworst -105.08 dBc at input CM 0.95 V\n")
    rows, command = plots.model_record(path)
    assert rows == [(0.9, -107.22), (0.95, -105.08)] and command == "make model-hd3-sweep"
    path.write_text("input CM (V)   HD3 (dBc)\n        0.90     -107.22\n        0.95     -105.08\n")
    with pytest.raises(plots.PlotError):
        plots.model_record(path)
