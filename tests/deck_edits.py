# ------------------------------------------------------------------------------
# deck_edits.py    shared edits and readers for the fixture tests
# ------------------------------------------------------------------------------

import re
from pathlib import Path

FIXTURE = Path(__file__).resolve().parent.parent / "benches" / "fixture.spice"


def swap_loads(text, loaded, resistance, bench):
    """Replace the deck's two r20k loads by ideal resistors, or drop them."""
    loads = re.findall(r"(?m)^xrload([pn])\s+(\S+)\s+(\S+)\s+r20k\s*$", text)
    assert len(loads) == 2, f"the {bench} deck no longer holds two r20k loads"
    for side, plus, minus in loads:
        replacement = f"Rload{side} {plus} {minus} {resistance:g}" if loaded else ""
        text = re.sub(rf"(?m)^xrload{side}\s.*$", replacement, text)
    return text


def figures(log):
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def drop_nodesets(text):
    """Remove the start guesses, which name nets inside the OTA that a stand-in lacks."""
    return re.sub(r"(?mi)^\.nodeset\b.*\n(\+.*\n)*", "", text)


def drop_guess_carry(text):
    """Remove the loops that carry start guesses between steps, since they read nets inside the OTA."""
    loop = r"(?m)^[ \t]*foreach net [^\n]*\n(?:[ \t]*(?:let guess|alterparam guess_)[^\n]*\n)+[ \t]*end[ \t]*\n"
    return re.sub(loop, "", text)


def inline_fixture(text, bench):
    """Put the bench fixture in place of its include, without its start guesses or their carry."""
    fixture = FIXTURE.read_text()
    text = re.sub(r"(?m)^\.include\s+\S*\bstart\.spice\s*\n", "", text)
    text = drop_guess_carry(text)
    text, count = re.subn(r"(?m)^\.include\s+\S*\bfixture\.spice\s*$", lambda _: fixture, text)
    assert count == 1, f"the {bench} deck no longer includes benches/fixture.spice"
    return text
