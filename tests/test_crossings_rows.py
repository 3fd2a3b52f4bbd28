# ------------------------------------------------------------------------------
# test_crossings_rows.py    crossings rows are copies of the sign-off rows
# ------------------------------------------------------------------------------
# The crossings configuration runs at its own corners, so it cannot include the
# locked limits and repeats each row it judges. Every copy must keep the figure,
# limits and unit of the sign-off row of the same name.

import tomllib
from pathlib import Path

ROOT = Path(__file__).parent.parent
SIGNOFF_CONFIGS = ("signoff/garnet_rail.limits.toml", "signoff/garnet_rail.toml", "signoff/input_core.toml")
KEYS = ("figure", "min", "max", "unit")


def specs(path):
    return tomllib.loads((ROOT / path).read_text()).get("spec", [])


def test_every_crossings_row_matches_its_sign_off_row():
    signed = {spec["name"]: spec for path in SIGNOFF_CONFIGS for spec in specs(path)}
    crossings = specs("benches/crossings.toml")
    assert crossings, "benches/crossings.toml holds no row"
    for spec in crossings:
        assert spec["name"] in signed, f"crossings row {spec['name']} has no sign-off row"
        for key in KEYS:
            assert spec.get(key) == signed[spec["name"]].get(key), f"crossings row {spec['name']} differs in {key}"
