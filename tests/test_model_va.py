# ------------------------------------------------------------------------------
# test_model_va.py    compiled Verilog-A model in ngspice
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from garnet.ngspice import run_batch
from garnet.rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "garnet_rail.osdi"

# Open loop into 20 kOhm, with r1 small enough that the sweep crosses the
# linear range, then the slew limit or the clip levels.
DECK = """model smoothness
.model garnet_rail_model garnet_rail gm_low=2m gm_mid=2m gm_high=2m r1={r1} cc=3p rz=500
+ gm2=5m ro=100k islew={islew} clip_high={clip} clip_low={clip}
vdd     vdd     0       3.3
vocm    vocm    0       1.65
vinn    inn     0       1.65
vinp    inp     0       1.65
nota    vdd 0 inp inn outp outn vocm garnet_rail_model
rloadp  outp    vocm    20k
rloadn  outn    vocm    20k
.control
pre_osdi {osdi}
dc vinp 1.61 1.69 4u
write sweep.raw v(inp) v(outp) v(outn)
.endc
.end
"""


def sweep(folder, r1, islew, clip):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} not found: run make model")
    deck = folder / "sweep.sp"
    deck.write_text(DECK.format(r1=r1, islew=islew, clip=clip, osdi=OSDI))
    run_batch(deck)
    plot = read_raw(folder / "sweep.raw")[0]
    vid = plot.get("v(inp)").real - 1.65
    return vid, plot.get("v(outp)").real - plot.get("v(outn)").real


def assert_smooth(vid, output):
    # A hard min or max turns the slope round within one step.
    slope = np.diff(output) / np.diff(vid)
    assert np.all(slope > 0)
    assert np.max(np.abs(np.diff(slope))) < 0.05 * np.max(slope)


def test_clip_levels_are_smooth_and_reached(tmp_path):
    vid, output = sweep(tmp_path, r1=3e3, islew=1e-3, clip=0.2)
    assert_smooth(vid, output)
    # each output stops within a few clip widths (20 mV) of its level
    assert output[-1] == pytest.approx((3.3 - 0.2) - 0.2, abs=0.08)
    assert output[0] == pytest.approx(-output[-1], abs=0.01)


def test_slew_limit_is_smooth_and_bounds_the_output(tmp_path):
    vid, output = sweep(tmp_path, r1=1e3, islew=20e-6, clip=0.0)
    assert_smooth(vid, output)
    # each side's x node reaches islew / 2 times r1, so the output stays at
    # gm2 (ro || 20 kOhm) islew r1 differential
    limit = 5e-3 * (100e3 * 20e3 / 120e3) * 20e-6 * 1e3
    assert max(abs(output[0]), abs(output[-1])) == pytest.approx(limit, rel=0.02)
    assert abs(output[-1]) < limit * 1.001
