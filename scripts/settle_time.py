#!/usr/bin/env python3
"""Settling time of the held output after the clock falls into phase 2, and the length of R against
the time constant of the amplifier's phase-1 loop."""

import argparse
import math
import os
import sys
from pathlib import Path

COLUMNS = ["time", "vout", "clk", "a_out", "ra", "ps"]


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


def falling_edges(times, signal):
    middle = (max(signal) + min(signal)) / 2
    return [times[i] for i in range(1, len(times)) if signal[i - 1] >= middle > signal[i]]


def rising_edges(times, signal):
    middle = (max(signal) + min(signal)) / 2
    return [times[i] for i in range(1, len(times)) if signal[i - 1] < middle <= signal[i]]


def last_period(times, clock):
    """(rise, fall, next rise) of the clock around the last whole hold phase."""
    falls = falling_edges(times, clock)
    rises = rising_edges(times, clock)
    for fall in reversed(falls):
        later = [rise for rise in rises if rise > fall]
        earlier = [rise for rise in rises if rise < fall]
        if later and earlier:
            return earlier[-1], fall, later[0]
    raise SystemExit("no whole phase 1 and hold phase (clock high, then low between edges) in the data")


def value_before(times, values, moment):
    before = [value for time, value in zip(times, values) if time < moment]
    if not before:
        raise SystemExit("no point before the edge")
    return before[-1]


def band_crossing(before, after, final, limit):
    """The moment between two points, the first further than limit from final and the second not,
    where the distance to final passes limit, by linear interpolation. The simulator's steps grow
    to half a microsecond where the output moves slowly, so the points alone would place it up to
    a step early."""
    (t0, v0), (t1, v1) = before, after
    over0, over1 = abs(v0 - final) - limit, abs(v1 - final) - limit
    return t0 + (t1 - t0) * over0 / (over0 - over1)


def settle_time(times, output, clock, ra, band=1e-3):
    """Time from the last whole hold phase's start until the output stays within band of its step,
    the step being from the output's reset level at the end of R to its held value."""
    rise, start, end = last_period(times, clock)
    r_end = [edge for edge in falling_edges(times, ra) if rise < edge < start]
    if not r_end:
        raise SystemExit("ra does not fall inside the last phase 1")
    inside = [(time, value) for time, value in zip(times, output) if start <= time < end]
    if len(inside) < 2:
        raise SystemExit("too few points in the hold phase")
    final = inside[-1][1]
    step = final - value_before(times, output, r_end[0])
    if step == 0:
        raise SystemExit("the held output does not step from its reset level")
    limit = band * abs(step)
    outside = [index for index, (time, value) in enumerate(inside) if abs(value - final) > limit]
    settled = band_crossing(inside[outside[-1]], inside[outside[-1] + 1], final, limit) if outside else start
    # The last value stands in for the final one, which is only fair if the output has long stopped moving.
    if settled - start > (end - start) / 2:
        raise SystemExit("the output is still moving in the second half of the hold phase")
    return settled - start, step


def split_timing(times, amplifier, clock, ra, ps):
    """t_R from the clock's rise to ra's fall, and the time constant of the amplifier output's
    approach to its S level after ps rises, from where 30% of the step is left to where 3% is."""
    rise, fall, _ = last_period(times, clock)
    r_end = [edge for edge in falling_edges(times, ra) if rise < edge < fall]
    s_start = [edge for edge in rising_edges(times, ps) if rise < edge < fall]
    if not r_end or not s_start:
        raise SystemExit("ra does not fall, or ps does not rise, inside the last phase 1")
    final = value_before(times, amplifier, fall)
    start = value_before(times, amplifier, s_start[0])
    step = start - final
    if step == 0:
        raise SystemExit("the amplifier output does not step in S")
    crossings = []
    points = list(zip(times, amplifier))
    for left in (0.3, 0.03):
        found = [index for index, (time, value) in enumerate(points)
                 if s_start[0] < time < fall and abs(value - final) <= left * abs(step)]
        if not found:
            raise SystemExit(f"the amplifier output never comes within {left:.0%} of its S level")
        crossings.append(band_crossing(points[found[0] - 1], points[found[0]], final, left * abs(step)))
    # the value at the fall stands in for the S level, which is only fair if the output has long stopped moving
    if crossings[1] - s_start[0] > (fall - s_start[0]) / 2:
        raise SystemExit("the amplifier output is still moving in the second half of S")
    tau = (crossings[1] - crossings[0]) / math.log(10)
    if tau <= 0:
        raise SystemExit("the amplifier output does not settle in order")
    return r_end[0] - rise, tau


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?",
                        help=f"columns {', '.join(COLUMNS)} (default: settle.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / "settle.txt"
    if not Path(path).is_file():
        raise SystemExit(f"no data file {path}")
    times, output, clock, amplifier, ra, ps = zip(*read_columns(path, len(COLUMNS)))
    seconds, step = settle_time(times, output, clock, ra)
    t_r, tau = split_timing(times, amplifier, clock, ra, ps)
    print(f"t_settle_us = {seconds * 1e6:.4f}")
    print(f"held_step_mv = {step * 1e3:.4f}")
    print(f"tr_us = {t_r * 1e6:.4f}")
    print(f"tau_us = {tau * 1e6:.4f}")
    print(f"tr_over_tau = {t_r / tau:.4f}")


if __name__ == "__main__":
    sys.exit(main())
