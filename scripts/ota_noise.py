#!/usr/bin/env python3
"""Op-amp noise figures from a .noise table that wrdata wrote with every device's part."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cds_noise import variance  # noqa: E402

TOTAL = "onoise_spectrum"
FLICKER_MARKS = ("flicker", "1/f", "1overf")


def read_table(path):
    """Column names and columns of a wrdata table written with wr_vecnames and wr_singlescale."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no table")

    # Some device models name their sources with spaces ("1/f noise"), so a name runs on until
    # the next word that starts a vector.
    names = []
    for word in lines[0].split():
        if word.startswith(("onoise_", "inoise_")) or word == "frequency" or not names:
            names.append(word)
        else:
            names[-1] += " " + word
    if names[0] != "frequency":
        raise ValueError(f"{path}: the first column is {names[0]}, not frequency")

    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers")
        if not all(map(math.isfinite, values)):
            raise ValueError(f"{path}:{number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    frequency = columns[0]
    for f1, f2 in zip(frequency, frequency[1:]):
        if f2 <= f1:
            raise ValueError(f"{path}: the frequency does not rise at {f2:g} Hz")
    return names, columns


def sources(names):
    """Index, device and flicker flag of each noise source; a device's own total is left out."""
    found = []
    output = [name for name in names if name.startswith("onoise_") and name != TOTAL]
    totals = {name for name in output if any(other.startswith(name + "_") for other in output)}
    for index, name in enumerate(names):
        if name not in output or name in totals:
            continue
        owners = [total for total in totals if name.startswith(total + "_")]
        device = max(owners, key=len) if owners else name
        kind = name[len(device):].lower()
        found.append((index, device[len("onoise_"):], any(mark in kind for mark in FLICKER_MARKS)))
    return found


def short_name(device, instance):
    """The device's name inside the instance, or None: n.xap.xminp.nsg13_hv_pmos in xap gives minp,
    and r.xap.xcc[3].r1 gives cc3."""
    parts = device.split(".")
    if instance not in parts[1:-1]:
        return None
    name = parts[parts.index(instance, 1) + 1]
    name = name[1:] if name.startswith("x") else name
    return "".join(character for character in name if character.isalnum() or character == "_")


def figures(names, columns, instance, period=None, gain=1.0, devices=False):
    """Noise in uV rms at the input: the instance's devices, their 1/f and white parts, the rest."""
    if TOTAL not in names:
        raise ValueError(f"no {TOTAL} column")
    frequency = columns[0]
    total = columns[names.index(TOTAL)]
    found = sources(names)
    if not any(short_name(device, instance) for _, device, _ in found):
        raise ValueError(f"no noise source inside {instance}")

    groups = {}
    summed = [0.0] * len(frequency)
    for index, device, flicker in found:
        power = [value * value for value in columns[index]]
        summed = [a + b for a, b in zip(summed, power)]
        name = short_name(device, instance)
        keys = ["rest"] if name is None else ["amp", "flicker" if flicker else "white"]
        if name is not None and devices:
            keys.append(name)
            if flicker:
                keys.append(name + "_flicker")
        for key in keys:
            group = groups.setdefault(key, [0.0] * len(frequency))
            for point, value in enumerate(power):
                group[point] += value

    # The sources must add up to ngspice's total, or a column was misread.
    for point, (part, whole) in enumerate(zip(summed, total)):
        if abs(part - whole * whole) > 0.02 * whole * whole + 1e-40:
            raise ValueError(f"the sources do not add up to {TOTAL} at {frequency[point]:g} Hz")

    result = {}
    for key, power in groups.items():
        spectrum = list(zip(frequency, (math.sqrt(value) for value in power)))
        result[key] = math.sqrt(variance(spectrum, period)) / gain * 1e6
    for key in ("flicker", "white", "rest"):
        result.setdefault(key, 0.0)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table of a noise analysis, every vector with its name")
    parser.add_argument("--instance", required=True, help="the op-amp's instance in the deck, such as xap")
    parser.add_argument("--period", type=float, help="time between the two samples of a difference, in s; "
                        "without it the spectrum is integrated as one sample")
    parser.add_argument("--gain", type=float, default=1.0, help="divide by this gain to refer to the input")
    parser.add_argument("--name", required=True, help="prefix of the printed figures")
    parser.add_argument("--devices", action="store_true", help="also print each device's part")
    args = parser.parse_args(argv)
    if args.period is not None and not (args.period > 0 and math.isfinite(args.period)):
        raise SystemExit("the period must be a positive number of seconds")
    if not (args.gain > 0 and math.isfinite(args.gain)):
        raise SystemExit("the gain must be a positive number")
    try:
        names, columns = read_table(args.table)
        result = figures(names, columns, args.instance, args.period, args.gain, args.devices)
    except (OSError, ValueError) as error:
        raise SystemExit(f"ota_noise: {error}")

    print(f"{args.name}_uv = {result.pop('amp'):.6g}")
    print(f"{args.name}_flicker_uv = {result.pop('flicker'):.6g}")
    print(f"{args.name}_white_uv = {result.pop('white'):.6g}")
    print(f"{args.name}_rest_uv = {result.pop('rest'):.6g}")
    # no 1/f line for a device whose 1/f part is exactly zero (MIM)
    for key in sorted(result, key=result.get, reverse=True):
        if result[key] > 0 or not key.endswith("_flicker"):
            print(f"{args.name}_{key}_uv = {result[key]:.6g}")


if __name__ == "__main__":
    sys.exit(main())
