#!/usr/bin/env python3
"""Known-answer check of the Middlebrook lines: the figures of tests/cases/middlebrook_loop.sp against its analytic loop gain."""

import argparse
import cmath
import math
import re
import sys
from pathlib import Path

LOOP = "known"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PARAMETERS = ("gain", "f1", "f2", "rout", "rtop", "rbottom")

# A factor of 2 in T moves a0 by 6 dB, and a wrong sign of Ti moves it by 4.5 dB on the deck's loop.
TOLERANCE = {"a0_db": 0.02, "f_hz": 0.005, "pm_deg": 0.1}


def spice_number(text):
    """A SPICE number with its scale suffix (2.5k, 100meg, 1u)."""
    found = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(f"{text!r} is not a number")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def deck_parameters(text):
    """The loop's parameters from the deck's .param lines."""
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                values[name.lower()] = value
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ValueError(f"the deck has no .param for {', '.join(missing)}")
    return {name: spice_number(values[name]) for name in PARAMETERS}


def loop_gain(parameters, frequency):
    """T of the deck's loop: the amplifier with its two poles, its output resistance and the divider."""
    load = parameters["rtop"] + parameters["rbottom"]
    dc = parameters["gain"] * parameters["rbottom"] / load * load / (load + parameters["rout"])
    return dc / ((1 + 1j * frequency / parameters["f1"]) * (1 + 1j * frequency / parameters["f2"]))


def middlebrook(tv, ti):
    """Middlebrook's combination of the voltage and the current ratio."""
    return (tv * ti - 1) / (tv + ti + 2)


def margins(gain):
    """Gain at 1 Hz (dB), the crossover (Hz) and the phase margin (deg) of a loop gain T(f) that falls through 1 once."""
    low, high = 1.0, 1e9
    if not abs(gain(low)) > 1 > abs(gain(high)):
        raise ValueError("the loop gain does not fall through 1 between 1 Hz and 1 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    phase = math.degrees(cmath.phase(gain(low)))
    return {"a0_db": 20 * math.log10(abs(gain(1.0))), "f_hz": low,
            "pm_deg": 180 + phase - 360 * math.ceil(phase / 360)}


def figures(log):
    """a0, crossover and phase margin of the loop as the deck printed them; an ngspice error or a missing figure fails."""
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if errors:
        raise ValueError(f"ngspice reported: {errors[0].strip()}")
    printed = dict(re.findall(rf"^\s*(\w+)\s*=\s*(\S+)\s*$", log, re.M))
    names = {"a0_db": f"a0_{LOOP}", "f_hz": f"f_{LOOP}", "pm_deg": f"pm_{LOOP}"}
    result = {}
    for key, name in names.items():
        if name not in printed:
            raise ValueError(f"the log has no line '{name} = number'")
        if not re.fullmatch(NUMBER, printed[name]) or not math.isfinite(float(printed[name])):
            raise ValueError(f"{name} = {printed[name]} is not a number")
        result[key] = float(printed[name])
    return result


def compare(measured, expected):
    """The figures that miss the analytic answer, as sentences; empty when all agree."""
    misses = []
    if abs(measured["a0_db"] - expected["a0_db"]) > TOLERANCE["a0_db"]:
        misses.append(f"a0 {measured['a0_db']:.4f} dB, expected {expected['a0_db']:.4f} dB")
    if abs(measured["f_hz"] / expected["f_hz"] - 1) > TOLERANCE["f_hz"]:
        misses.append(f"crossover {measured['f_hz']:.1f} Hz, expected {expected['f_hz']:.1f} Hz")
    if abs(measured["pm_deg"] - expected["pm_deg"]) > TOLERANCE["pm_deg"]:
        misses.append(f"phase margin {measured['pm_deg']:.3f} deg, expected {expected['pm_deg']:.3f} deg")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("log")
    args = parser.parse_args(argv)
    try:
        parameters = deck_parameters(Path(args.deck).read_text())
        expected = margins(lambda frequency: loop_gain(parameters, frequency))
        measured = figures(Path(args.log).read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"middlebrook: {error}")
    for key, unit in (("a0_db", "dB"), ("f_hz", "Hz"), ("pm_deg", "deg")):
        print(f"{key}: measured {measured[key]:.6g} {unit}, expected {expected[key]:.6g} {unit}")
    misses = compare(measured, expected)
    if misses:
        raise SystemExit("middlebrook: the loop bench's lines miss the known loop: " + "; ".join(misses))
    print("middlebrook: the loop bench's lines give the known loop")
    return 0


if __name__ == "__main__":
    sys.exit(main())
