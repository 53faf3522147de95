#!/usr/bin/env python3
"""Noise of the difference of two samples T apart, from an output noise spectrum.

A stationary noise of one-sided spectrum S(f) reaches the difference v(t + T) - v(t) with the weight
4 sin^2(pi f T). The spectrum is taken as linear in f between its points, and each interval is
integrated against the weight in closed form, so a coarse log grid still follows the weight's
ripples above 1/T.
"""

import argparse
import math
import sys
from pathlib import Path


def read_spectrum(path):
    """(frequency, density) pairs from a file of two numeric columns, in V/sqrt(Hz)."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()}")
        if len(values) != 2 or not all(map(math.isfinite, values)):
            raise ValueError(f"{path}:{number}: expected a frequency and a density, found {line.strip()}")
        if values[0] < 0 or values[1] < 0:
            raise ValueError(f"{path}:{number}: a negative frequency or density")
        rows.append(tuple(values))
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two points")
    for (f1, _), (f2, _) in zip(rows, rows[1:]):
        if f2 <= f1:
            raise ValueError(f"{path}: the frequency does not rise at {f2:g} Hz")
    return rows


def _weighted_primitive(a, b, k, f):
    # integral of (a + b f) (2 - 2 cos(k f)) df
    return 2 * a * f + b * f * f - 2 * ((a + b * f) * math.sin(k * f) / k + b * math.cos(k * f) / (k * k))


def variance(spectrum, period=None):
    """Integral of the power spectrum over its points, weighted by 4 sin^2(pi f T) when a period is
    given; the density is squared at each point and taken as linear in f between them."""
    total = 0.0
    for (f1, d1), (f2, d2) in zip(spectrum, spectrum[1:]):
        s1, s2 = d1 * d1, d2 * d2
        if period is None:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        b = (s2 - s1) / (f2 - f1)
        a = s1 - b * f1
        k = 2 * math.pi * period
        total += _weighted_primitive(a, b, k, f2) - _weighted_primitive(a, b, k, f1)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("spectrum", help="columns frequency (Hz) and noise density (V/sqrt(Hz))")
    parser.add_argument("--period", type=float, required=True, help="time between the two samples, in s")
    parser.add_argument("--gain", type=float, default=1.0, help="divide by this gain to refer to the input")
    parser.add_argument("--name", default="vn_cds_uv", help="name of the printed figure")
    args = parser.parse_args(argv)
    if not (args.period > 0 and math.isfinite(args.period)):
        raise SystemExit("the period must be a positive number of seconds")
    if not (args.gain > 0 and math.isfinite(args.gain)):
        raise SystemExit("the gain must be a positive number")
    try:
        spectrum = read_spectrum(args.spectrum)
    except (OSError, ValueError) as error:
        raise SystemExit(str(error))
    weighted = math.sqrt(variance(spectrum, args.period)) / args.gain
    single = math.sqrt(variance(spectrum)) / args.gain
    print(f"{args.name} = {weighted * 1e6:.6g}")
    print(f"{args.name}_one_sample = {single * 1e6:.6g}")


if __name__ == "__main__":
    sys.exit(main())
