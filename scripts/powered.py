#!/usr/bin/env python3
"""Benches of the held gain stage (loop, noise): power the circuit up from zero, then measure around
the state that it reached.

From zero, ngspice's stepping did not reach the running bias at 0 C in the loop bench, nor at ss
and 70 C in the noise bench (design notes "Loop bench: a sign in the current injection, and the
operating point at 0 C" and "Noise bench: the operating point at ss and 70 C").
The power-up deck benches/stage_powerup.sp runs benches/stage.inc from zero; its end state becomes
the nodesets that the measurement deck includes as stage_nodeset.inc.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from channel import SimulationFailed, header_lines, require_signoff, simulate

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def nodesets(text):
    """The node voltages that ngspice's wrnodev wrote, as (node, volts) pairs in file order."""
    pairs = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        found = re.fullmatch(rf"\.ic v\(([^()\s]+)\) = ({NUMBER})\s*", line)
        if not found:
            raise ValueError(f"line {number} is not a node voltage: {line!r}")
        volts = float(found.group(2))
        if not math.isfinite(volts):
            raise ValueError(f"line {number}: {found.group(1)} is not a number")
        pairs.append((found.group(1), volts))
    if not pairs:
        raise ValueError("no node voltages")
    return pairs


def figures(log):
    """Every 'name = number' line of an ngspice log, as (name, text) pairs in log order."""
    return [(found.group(1), found.group(2)) for found in
            re.finditer(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", log, re.M)]


def deck(name):
    """A deck from benches/ with signoff's header after its title and its includes made absolute."""
    title, *lines = (BENCHES / name).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and (BENCHES / words[1]).is_file():
            lines[index] = f'.include "{BENCHES / words[1]}"'
    return "\n".join([title, *header_lines(), *lines]) + "\n"


def power_up(name, nodeset, folder):
    """Run the power-up deck benches/NAME, whose wrnodev writes its end state to STEM.txt, and write
    that state as the nodesets file that the measurement deck includes."""
    stem = Path(name).stem
    simulate(stem, deck(name), folder)
    try:
        state = nodesets((folder / f"{stem}.txt").read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"the power-up left no state to start from: {error}")
    (folder / nodeset).write_text(
        f"* end of the power-up deck {name}, written by scripts/powered.py\n"
        + "".join(f".nodeset v({node})={volts:.9g}\n" for node, volts in state))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("deck", help="the measurement deck in benches/, which includes stage_nodeset.inc")
    args = parser.parse_args(argv)
    measure = Path(args.deck).stem
    if not (BENCHES / f"{measure}.sp").is_file():
        raise SystemExit(f"no deck benches/{measure}.sp")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    require_signoff()

    try:
        power_up("stage_powerup.sp", "stage_nodeset.inc", folder)
        log = simulate(measure, deck(f"{measure}.sp"), folder)
    except SimulationFailed as error:
        raise SystemExit(str(error))
    printed = figures(log)
    if not printed:
        raise SystemExit(f"the {measure} deck printed no figures; see {folder / (measure + '.log')}")
    for name, value in printed:
        print(f"{name} = {value}")


if __name__ == "__main__":
    sys.exit(main())
