#!/usr/bin/env python3
"""Many nulls on the model with seeded noise, at the parameters that the model bench wrote for each
corner; a histogram of the final code errors, with misses and failures, for sweeps/nulls.txt."""

import argparse
import collections
import sys
from pathlib import Path

import model

CODE_ERR_LIMIT = 2


def gauges(count):
    """Evenly over the nulling range, both ends included, about 30 to a code."""
    span = 2 * model.NULLING_RANGE_OHM
    return [-model.NULLING_RANGE_OHM + span * index / (count - 1) for index in range(count)]


def summary(cases):
    errors = [model.code_error(case) for case in cases]
    return {"histogram": collections.Counter(errors),
            "misses": [case for case, error in zip(cases, errors) if error > CODE_ERR_LIMIT],
            "range_errors": [case for case in cases if case["range_err"]],
            "unfinished": [case for case in cases if not case["done"]],
            "periods_max": max(case["periods"] for case in cases)}


def report(corner, cases, noise, seed):
    found = summary(cases)
    lines = [f"{corner}: {len(cases)} gauges from {-model.NULLING_RANGE_OHM:g} to {model.NULLING_RANGE_OHM:g} Ohm, "
             f"{noise * 1e6:g} uV rms a held sample, seed {seed}",
             "  code error  nulls"]
    lines += [f"  {error:10d}  {count:5d}" for error, count in sorted(found["histogram"].items())]
    lines.append(f"  more than {CODE_ERR_LIMIT} codes off: {len(found['misses'])}, range_err: "
                 f"{len(found['range_errors'])}, no done: {len(found['unfinished'])}, "
                 f"longest search: {found['periods_max']} periods")
    for case in (found["misses"] + found["range_errors"] + found["unfinished"])[:20]:
        lines.append(f"  gauge {case['gauge_ohm']:.3f} Ohm: target {case['target']}, final {case['final']}, "
                     f"range_err {int(case['range_err'])}, done {int(case['done'])}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the folder of signoff sim's --out")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--record", type=Path, required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--count", type=int, default=1000)
    parser.add_argument("--noise", type=float, default=20e-6, help="V rms a held sample, referred to the input")
    parser.add_argument("--seed", type=int, default=2026)
    parser.add_argument("--bench-log", type=Path, help="signoff sim's printout, whose figures go into the record")
    args = parser.parse_args(argv)
    if args.count < 2:
        parser.error("--count must be 2 or more")

    lines = [f"# make nulls, {args.commit}: null_search on the real-number model in Icarus, with parameters "
             "from the model bench (gain_core extracted, bias, ota, dac and phases from their schematics)",
             f"# a null misses when it ends more than {CODE_ERR_LIMIT} codes from the code whose noiseless "
             "output lies nearest zero"]
    if args.bench_log:
        lines += ["# the model bench:"] + [f"# {line}" for line in args.bench_log.read_text().splitlines()
                                         if line.startswith(("model ", "row "))]
    ran = True
    for corner in args.corners:
        folder = args.runs / "spec" / "model" / corner
        try:
            parameters = model.read_parameters(folder / "model_parameters.txt")
            parameters.update(NOISE_RMS=args.noise, NOISE_SEED=args.seed)
            cases, _ = model.run_nulls(f"nulls_{corner}", gauges(args.count), parameters, folder.resolve())
        except (OSError, ValueError, model.SimulationFailed) as error:
            lines.append(f"{corner}: failed, {error}")
            ran = False
            continue
        lines += report(corner, cases, args.noise, args.seed)

    args.record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if ran else 1


if __name__ == "__main__":
    sys.exit(main())
