#!/usr/bin/env python3
"""Settling time of the held output after the clock falls into phase 2."""

import argparse
import math
import os
import sys
from pathlib import Path


def read_columns(path, count):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or not words[0][0] in "+-.0123456789":
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SystemExit(f"{path}:{number}: not a row of numbers: {line.strip()}")
        if len(values) != count or not all(map(math.isfinite, values)):
            raise SystemExit(f"{path}:{number}: expected {count} finite numbers, found {line.strip()}")
        rows.append(values)
    if len(rows) < 10:
        raise SystemExit(f"{path}: only {len(rows)} rows of data")
    return rows


def falling_edges(times, clock):
    middle = (max(clock) + min(clock)) / 2
    return [times[i] for i in range(1, len(times)) if clock[i - 1] >= middle > clock[i]]


def rising_edges(times, clock):
    middle = (max(clock) + min(clock)) / 2
    return [times[i] for i in range(1, len(times)) if clock[i - 1] < middle <= clock[i]]


def settle_time(times, output, clock, band=1e-3):
    """Time from the last whole hold phase's start until the output stays within band of its step."""
    falls = falling_edges(times, clock)
    rises = rising_edges(times, clock)
    windows = [(fall, min((rise for rise in rises if rise > fall), default=None)) for fall in falls]
    windows = [(start, end) for start, end in windows if end is not None]
    if not windows:
        raise SystemExit("no whole hold phase (clock low between a falling and a rising edge) in the data")
    start, end = windows[-1]
    before = [value for time, value in zip(times, output) if time < start]
    inside = [(time, value) for time, value in zip(times, output) if start <= time < end]
    if not before or len(inside) < 2:
        raise SystemExit("too few points around the hold phase")
    final = inside[-1][1]
    step = final - before[-1]
    if step == 0:
        raise SystemExit("the output does not step at the hold phase")
    limit = band * abs(step)
    outside = [time for time, value in inside if abs(value - final) > limit]
    settled = outside[-1] if outside else start
    # The last value stands in for the final one, which is only fair if the output has long stopped moving.
    if settled - start > (end - start) / 2:
        raise SystemExit("the output is still moving in the second half of the hold phase")
    return settled - start, step


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="columns time, output, clock (default: settle.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / "settle.txt"
    if not Path(path).is_file():
        raise SystemExit(f"no data file {path}")
    times, output, clock = zip(*read_columns(path, 3))
    seconds, step = settle_time(times, output, clock)
    print(f"t_settle_us = {seconds * 1e6:.4f}")
    print(f"held_step_mv = {step * 1e3:.4f}")


if __name__ == "__main__":
    sys.exit(main())
