#!/usr/bin/env python3
"""A transient bench of the whole channel (a deck from benches/), repeated on a finer time grid when
ngspice stops it with timestep too small, as the channel bench's runs are.

ngspice's time step now and then collapses at an edge of the phases in runs of the whole channel,
and the same circuit on another time grid gets past it (design note "Channel runs: ngspice stops
at the first clock edge"). The deck's own figures are printed, then those of an optional post
script, which reads what the finished run wrote.
"""

import argparse
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

from channel import SimulationFailed, require_signoff, simulate, stopped_by_timestep
from model import spice_number
from powered import deck, figures

TRAN = re.compile(r"^([ \t]*\.?tran)[ \t]+(\S+)[ \t]+(\S+)((?:[ \t]+\S+)*?)([ \t]+uic)?[ \t]*$", re.I | re.M)
# the repeats' maximum time steps, as shares of the deck's own
RETRY_SHARES = (0.7, 0.5)


def with_max_step(text, share):
    """The deck with its one transient line's maximum time step cut to a share of its own, which is
    the one it names or else ngspice's default, the smaller of the step and a fiftieth of the run."""
    lines = TRAN.findall(text)
    if len(lines) != 1:
        raise ValueError(f"the deck has {len(lines)} transient lines, not one")
    if share is None:
        return text
    found = TRAN.search(text)
    command, step, stop, rest, uic = found.groups()
    rest = rest.split()
    if len(rest) > 2:
        raise ValueError(f"the transient line {found.group(0).strip()!r} is not 'tran step stop [start [max]] [uic]'")
    start = rest[0] if rest else "0"
    own = spice_number(rest[1]) if len(rest) == 2 else min(spice_number(step),
                                                            (spice_number(stop) - spice_number(start)) / 50)
    line = f"{command} {step} {stop} {start} {own * share:.4g}{uic or ''}"
    return text[:found.start()] + line + text[found.end():]


def run_repeated(stem, text, folder):
    """The run that finished, its log and how many repeats it took."""
    for retries, share in enumerate((None, *RETRY_SHARES)):
        run = f"{stem}_retry{retries}" if retries else stem
        try:
            return run, simulate(run, with_max_step(text, share), folder), retries
        except SimulationFailed as error:
            if not stopped_by_timestep(str(error)) or retries == len(RETRY_SHARES):
                raise


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("deck", help="the bench's deck in benches/")
    parser.add_argument("--post", help="a command that reads what the run wrote and prints more figures")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    require_signoff()
    stem = Path(args.deck).stem
    try:
        text = deck(args.deck)
        with_max_step(text, None)
        run, log, retries = run_repeated(stem, text, folder)
    except (OSError, ValueError) as error:
        raise SystemExit(f"{args.deck}: {error}")
    except SimulationFailed as error:
        raise SystemExit(str(error))
    printed = figures(log)
    if not printed and not args.post:
        raise SystemExit(f"the {stem} deck printed no figures; see {folder / (run + '.log')}")
    for name, value in printed:
        print(f"{name} = {value}")
    print(f"retries = {retries}")
    if args.post:
        done = subprocess.run(shlex.split(args.post), capture_output=True, text=True)
        sys.stdout.write(done.stdout)
        if done.returncode != 0:
            raise SystemExit(f"{args.post} failed: {(done.stderr or done.stdout).strip()}")


if __name__ == "__main__":
    sys.exit(main())
