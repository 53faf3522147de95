#!/usr/bin/env python3
"""Icarus benches of null_search: the self-checking bench around the model, and the reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BENCHES = {
    "logic": ("logic_tb",
              ["benches/logic_tb.sv", "rtl/null_search.sv", "model/alpine_gauge_model.sv", "model/adc_sign.sv"],
              ("failures", "code_err_max")),
    "reset": ("reset_tb", ["benches/reset_tb.sv", "rtl/null_search.sv"], ("unknown_outputs",)),
}


class BenchFailed(Exception):
    pass


def figures(log, names):
    """The named counts that a testbench printed as 'name = N', in the order of names.

    A $fatal, a figure that is missing, printed twice or not a count fails the bench."""
    found = {}
    for line in log.splitlines():
        if line.startswith("FATAL"):
            raise BenchFailed(f"the testbench stopped: {line}")
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchFailed(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchFailed(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchFailed("the testbench printed no " + " and no ".join(missing))
    return [(name, found[name]) for name in names]


def run(bench, folder):
    """Compile and run one bench in folder; its log and its figures."""
    top, sources, names = BENCHES[bench]
    image = folder / f"{bench}.vvp"
    compile_line = ["iverilog", "-g2012", "-s", top, "-o", str(image), *(str(ROOT / source) for source in sources)]
    try:
        compiled = subprocess.run(compile_line, capture_output=True, text=True)
    except OSError as error:
        raise BenchFailed(f"iverilog did not start: {error}")
    if compiled.returncode != 0:
        raise BenchFailed(f"iverilog failed on {bench} ({compiled.returncode}):\n{compiled.stdout}{compiled.stderr}")

    try:
        ran = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchFailed(f"vvp did not start: {error}")
    log = ran.stdout + ran.stderr
    (folder / f"{bench}.log").write_text(log)
    if ran.returncode != 0:
        raise BenchFailed(f"vvp failed on {bench} ({ran.returncode}); see {folder / (bench + '.log')}")
    return log, figures(log, names)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log, _ = run(args.bench, folder)
    except BenchFailed as error:
        raise SystemExit(f"{args.bench}: {error}")
    print(log, end="" if log.endswith("\n") else "\n")


if __name__ == "__main__":
    sys.exit(main())
