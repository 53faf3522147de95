#!/usr/bin/env python3
"""Offset bench: the whole channel on a balanced bridge with the DAC at code 128 (benches/offset.sp),
repeated on a finer time grid when ngspice stops it with timestep too small at a clock edge."""

import argparse
import os
import sys
from pathlib import Path

from channel import SimulationFailed, require_signoff, simulate_repeated
from powered import deck, figures

TRAN = ".tran 1u 750u uic"


def offset_deck(max_step=None):
    """benches/offset.sp with signoff's header, on its own time grid or with a maximum time step."""
    text = deck("offset.sp")
    if text.count(TRAN) != 1:
        raise SystemExit(f"benches/offset.sp no longer has the line {TRAN!r} that this bench changes")
    if max_step:
        text = text.replace(TRAN, f".tran 1u 750u 0 {max_step:g} uic")
    return text


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    require_signoff()
    try:
        run, log, retries = simulate_repeated("offset", lambda run, max_step: offset_deck(max_step), folder)
    except SimulationFailed as error:
        raise SystemExit(str(error))
    printed = dict(figures(log))
    if "vos_uv" not in printed:
        raise SystemExit(f"the offset deck printed no vos_uv; see {folder / (run + '.log')}")
    print(f"vos_uv = {printed['vos_uv']}")
    print(f"retries = {retries}")


if __name__ == "__main__":
    sys.exit(main())
