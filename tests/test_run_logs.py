# ------------------------------------------------------------------------------
# test_run_logs.py    dropped start guesses fail a run
# ------------------------------------------------------------------------------

import shutil

import pytest

from garnet import runlogs
from garnet.ngspice import NgspiceError, failures, run_batch

WARNING = "Warning: Nodeset on non-existent node - xdut.xin.xdacn/s4, ignored"

DECK = """dropped nodeset
r1 a 0 1k
v1 a 0 1
.nodeset v(b)=0.5
.control
op
print v(a)
.endc
.end
"""


def test_screen_catches_a_dropped_nodeset():
    assert failures(["Note: no compatibility mode", WARNING]) == [WARNING]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_batch_run_with_a_dropped_nodeset_fails(tmp_path):
    deck = tmp_path / "dropped.sp"
    deck.write_text(DECK)
    with pytest.raises(NgspiceError, match="(?i)nodeset"):
        run_batch(deck)


def test_folder_scan_finds_the_log(tmp_path):
    clean = tmp_path / "ac" / "tt"
    clean.mkdir(parents=True)
    (clean / "run.log").write_text("gain_db = 100\n")
    damaged = tmp_path / "ac" / "ff_hot"
    damaged.mkdir(parents=True)
    (damaged / "run.log").write_text(f"step 1\n{WARNING}\n")
    found = runlogs.dropped_nodesets(tmp_path)
    assert [log.parent.name for log, line in found] == ["ff_hot"]
    assert runlogs.main([str(tmp_path)]) == 1


def test_clean_folder_passes(tmp_path):
    (tmp_path / "run.log").write_text("gain_db = 100\n")
    assert runlogs.main([str(tmp_path)]) == 0


def test_folder_without_logs_fails(tmp_path):
    assert runlogs.main([str(tmp_path)]) == 1
