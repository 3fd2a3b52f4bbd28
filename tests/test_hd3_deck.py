# ------------------------------------------------------------------------------
# test_hd3_deck.py    HD3 fixture floor and its post-processing
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from garnet.ngspice import run_batch

from deck_edits import inline_fixture

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "hd3_post.py"
RAW_FILES = ("hd3_0p9.raw", "hd3_1p65.raw", "hd3_2p4.raw")


def post(folder):
    done = subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True)
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done, figures


def write_ascii_raw(path, time, outp, outn):
    lines = ["Title: hd3 case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 3", f"No. Points: {len(time)}", "Variables:",
             "\t0\ttime\ttime", "\t1\tv(outp)\tvoltage", "\t2\tv(outn)\tvoltage", "Values:"]
    for index, values in enumerate(zip(time, outp, outn)):
        lines.append(f" {index}\t{values[0]:.16e}")
        lines.extend(f"\t{value:.16e}" for value in values[1:])
    path.write_text("\n".join(lines) + "\n")


def distorted_outputs(time, hd3_dbc):
    phase = 2 * np.pi * 1e6 * time
    difference = -np.sin(phase) + 10 ** (hd3_dbc / 20) * np.sin(3 * phase + 0.7)
    return 1.65 + difference / 2, 1.65 - difference / 2


# ------------------------------------------------------------------------------
# Fixture with a linear stage
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def linear_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hd3_linear")
    text = inline_fixture((CASES / "a_hd3_linear.sp").read_text(), "hd3 linear")
    text = text.replace(".include ../../benches/", f".include {ROOT}/benches/")
    (folder / "a_hd3_linear.sp").write_text(text)
    run_batch(folder / "a_hd3_linear.sp")
    return folder


def test_linear_stage_reads_below_floor(linear_run):
    done, figures = post(linear_run)
    assert done.returncode == 0, done.stderr
    assert figures["hd3_dbc"] <= -100
    for label in ("0p9", "1p65", "2p4"):
        assert figures[f"hd3_{label}_dbc"] <= -100
        # 2 Vpp differential less the stage's gain error
        assert figures[f"fundamental_{label}_v"] == pytest.approx(1.0, abs=0.01)
    assert figures["hd3_dbc"] == max(figures[f"hd3_{label}_dbc"] for label in ("0p9", "1p65", "2p4"))


# ------------------------------------------------------------------------------
# Known distortion through the post-processing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("levels", [(-82.0, -71.0, -77.0), (-71.5, -82.0, -90.0), (-90.0, -82.0, -69.0)])
def test_known_distortion(tmp_path, levels):
    time = np.linspace(0, 7e-6, 7001)
    for name, level in zip(RAW_FILES, levels):
        write_ascii_raw(tmp_path / name, time, *distorted_outputs(time, level))
    done, figures = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["hd3_dbc"] == pytest.approx(max(levels), abs=0.05)
    for label, level in zip(("0p9", "1p65", "2p4"), levels):
        assert figures[f"hd3_{label}_dbc"] == pytest.approx(level, abs=0.05)


# ------------------------------------------------------------------------------
# Broken runs
# ------------------------------------------------------------------------------

def test_truncated_raw_fails(linear_run, tmp_path):
    for name in RAW_FILES:
        shutil.copy(linear_run / name, tmp_path / name)
    data = (tmp_path / "hd3_1p65.raw").read_bytes()
    (tmp_path / "hd3_1p65.raw").write_bytes(data[:len(data) * 2 // 3])
    done, figures = post(tmp_path)
    assert done.returncode != 0
    assert "hd3_1p65.raw" in done.stderr and "cut" in done.stderr
    assert "hd3_dbc" not in figures


def test_garbled_raw_fails(linear_run, tmp_path):
    for name in RAW_FILES:
        shutil.copy(linear_run / name, tmp_path / name)
    data = (tmp_path / "hd3_0p9.raw").read_bytes()
    (tmp_path / "hd3_0p9.raw").write_bytes(data.replace(b"Variables:", b"Varables:", 1))
    done, figures = post(tmp_path)
    assert done.returncode != 0
    assert "garbled" in done.stderr
    assert "hd3_dbc" not in figures


def test_missing_raw_fails(linear_run, tmp_path):
    for name in RAW_FILES[:2]:
        shutil.copy(linear_run / name, tmp_path / name)
    done, figures = post(tmp_path)
    assert done.returncode != 0
    assert "not found" in done.stderr
    assert "hd3_dbc" not in figures


def test_dead_stage_fails(tmp_path):
    time = np.linspace(0, 7e-6, 7001)
    for name in RAW_FILES:
        outp, outn = distorted_outputs(time, -80.0)
        write_ascii_raw(tmp_path / name, time, 1.65 + (outp - 1.65) / 100, 1.65 + (outn - 1.65) / 100)
    done, figures = post(tmp_path)
    assert done.returncode != 0
    assert "does not pass the signal" in done.stderr
    assert "hd3_dbc" not in figures


def test_short_run_fails(tmp_path):
    time = np.linspace(0, 6e-6, 6001)
    for name in RAW_FILES:
        write_ascii_raw(tmp_path / name, time, *distorted_outputs(time, -80.0))
    done, figures = post(tmp_path)
    assert done.returncode != 0
    assert "outside the record" in done.stderr


def test_unsettled_output_cm_fails(tmp_path):
    time = np.linspace(0, 7e-6, 7001)
    for name in RAW_FILES:
        outp, outn = distorted_outputs(time, -90.0)
        creep = 2e3 * time                           # 2 mV a microsecond
        write_ascii_raw(tmp_path / name, time, outp + creep, outn + creep)
    done, figures = post(tmp_path)
    assert done.returncode != 0
    assert "has not settled" in done.stderr
    assert "hd3_dbc" not in figures
