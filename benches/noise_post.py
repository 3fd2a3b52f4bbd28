# ------------------------------------------------------------------------------
# noise_post.py    largest noise contributors of the noise bench
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from garnet.benchlog import BenchLogError, bench_log                   # noqa: E402

TOP = 5

START = re.compile(r"^noise at input CM (\S+) V:")
END = re.compile(r"^end of noise at input CM (\S+) V$")
VALUE = re.compile(r"^(inoise_spectrum|onoise_spectrum|onoise_(.+?))\s+=\s+(\S+)$")


class NoiseLogError(Exception):
    pass


def read_blocks(text):
    """{input CM: {'inoise': V/rtHz, 'onoise': V/rtHz, 'sources': {name: V/rtHz}}} from the bench log."""
    blocks, current, level = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if match := START.match(line):
            if current is not None:
                raise NoiseLogError(f"line {number}: block at {level} V is not closed")
            level, current = match[1], {}
            continue
        if match := END.match(line):
            if current is None or match[1] != level:
                raise NoiseLogError(f"line {number}: end of a block that was not opened")
            blocks[level] = summarise(current, level)
            current = None
            continue
        if current is not None and (match := VALUE.match(line)):
            try:
                current[match[1]] = float(match[3])
            except ValueError:
                raise NoiseLogError(f"line {number}: '{match[3]}' is not a number") from None
    if current is not None:
        raise NoiseLogError(f"the log ends inside the block at {level} V")
    if not blocks:
        raise NoiseLogError("the log holds no noise block")
    return blocks


def summarise(values, level):
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in values:
            raise NoiseLogError(f"the block at {level} V has no {name}")
    inoise, onoise = values.pop("inoise_spectrum"), values.pop("onoise_spectrum")
    if not inoise > 0 or not onoise > 0:
        raise NoiseLogError(f"the block at {level} V has no noise")
    names = [name[len("onoise_"):] for name in values]
    if not names:
        raise NoiseLogError(f"the block at {level} V lists no noise source")

    # ngspice lists each device's total and then its parts as NAME_PART
    totals = {name: values["onoise_" + name] for name in names
              if not any(name.startswith(other + "_") for other in names if other != name)}
    return {"inoise": inoise, "onoise": onoise, "sources": totals}


def device_name(name):
    name = re.sub(r"^n\.", "", name)
    return re.sub(r"\.(nsg13_hv_[np]mos|nr1)$", "", name)


def largest(block, count=TOP):
    """(device, input-referred V/rtHz, share of the total power), largest first."""
    gain = block["onoise"] / block["inoise"]
    ranked = sorted(block["sources"].items(), key=lambda item: item[1], reverse=True)[:count]
    return [(device_name(name), value / gain, (value / block["onoise"]) ** 2) for name, value in ranked]


def main(arguments):
    try:
        text = bench_log(arguments)
    except BenchLogError as problem:
        raise NoiseLogError(str(problem)) from None
    blocks = read_blocks(text)
    for level, block in blocks.items():
        print(f"input CM {float(level):.2f} V, {block['inoise'] * 1e9:.2f} nV/rtHz in all")
        for device, density, share in largest(block):
            print(f"    {device:<40} {density * 1e9:7.2f} nV/rtHz {share * 100:5.1f} %")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except NoiseLogError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        sys.exit(1)
