#!/usr/bin/env python3
"""Whole-channel run: null a pre-strained gauge with null_search acting, then hold a strain step."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import dac_transfer

ROOT = Path(__file__).resolve().parents[1]
STEP_OHM = 4.2
PERIOD = 500e-6
MAX_PERIODS = 40
# maximum time steps of the repeats of a run that ngspice stops with timestep too small
RETRY_MAX_STEPS = (0.7e-6, 0.5e-6)


def code_from_levels(levels, high):
    """The code that eight bit voltages (d0 first) stand for; a level between 20% and 80% of high is no bit."""
    if len(levels) != 8:
        raise ValueError(f"expected 8 bit levels, got {len(levels)}")
    code = 0
    for index, level in enumerate(levels):
        if not math.isfinite(level) or 0.2 * high < level < 0.8 * high:
            raise ValueError(f"d{index} is at {level:.3f} V, neither 0 nor {high:.3f} V")
        code |= (level >= 0.5 * high) << index
    return code


def target_code(transfer):
    """The code whose bridge difference lies nearest zero, from (code, volts) pairs of all 256 codes."""
    codes = sorted(code for code, _ in transfer)
    if codes != list(range(256)):
        raise ValueError("the DAC sweep does not hold each code from 0 to 255 once")
    values = dict(transfer)
    if not all(math.isfinite(value) for value in values.values()):
        raise ValueError("the DAC sweep holds a value that is not a number")
    slope = values[255] - values[0]
    if slope == 0:
        raise ValueError("the DAC sweep is flat")
    return min(values, key=lambda code: abs(values[code]))


def null_point(transfer, target):
    """Where the sweep crosses zero near the target, in codes, taking the average step of the sweep."""
    values = dict(transfer)
    step = (values[255] - values[0]) / 255
    return target - values[target] / step


def worst_error(results):
    """The largest distance from the target code over (final code, target) pairs."""
    if not results:
        raise ValueError("no null to judge")
    return max(abs(code - target) for code, target in results)


def read_table(path, columns):
    if not Path(path).is_file():
        raise ValueError(f"{path} is missing")
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "+-.0123456789":
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != columns:
            raise ValueError(f"{path}:{number}: {len(row)} columns, expected {columns}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} holds no data")
    return rows


def require_signoff():
    """A bench of whole decks runs under signoff, which names the header and the netlist it includes."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise SystemExit(f"{name} is not set: this bench runs under signoff")


def header_lines():
    return [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']


def sweep_deck(prestrain, output="dac_transfer.txt"):
    """The dac bench's own deck with the pre-strained gauge in its bridge, writing its transfer to output."""
    deck = (ROOT / "benches" / "dac.sp").read_text()
    for old, new in (("\n.include bridge.inc\n", f'\n.include "{ROOT}/benches/bridge.inc"\n'),
                     ("\nxbridge bp bn 0 bridge\n", f"\nxbridge bp bn 0 bridge dr={prestrain:g}\n"),
                     ("\nwrdata dac_transfer.txt ", f"\nwrdata {output} ")):
        if deck.count(old) != 1:
            raise SystemExit(f"benches/dac.sp no longer has the line {old.strip()!r} that this bench changes")
        deck = deck.replace(old, new)
    return "* DAC sweep over all codes into the pre-strained bridge\n" + "\n".join(header_lines()) + "\n" + deck


def channel_deck(prestrain, output, max_step=None):
    stop = MAX_PERIODS * PERIOD
    limit = f" 0 {max_step:g}" if max_step else ""
    return "\n".join([
        "* whole channel with null_search in the loop", *header_lines(),
        f'.include "{ROOT}/spice/gain_stage.spice"', f'.include "{ROOT}/spice/alpine_gauge.spice"',
        f'.include "{ROOT}/benches/bridge.inc"', f'.include "{ROOT}/benches/adc.inc"',
        f'.include "{ROOT}/benches/null_search_cosim.inc"',
        "* power-up from zero, so the run starts as a chip does and needs no operating point",
        "vdd vdd 0 pwl(0 0 20u {vdd})", "vddd vddd 0 pwl(0 0 20u {vddd})",
        "* the clock line, as in benches/harness.inc",
        "vclk clk_src 0 pulse(0 {vddd} 250u 10n 10n {250u-10n} 500u)", "rclk clk_src clk 1k",
        "xw_clk clk 0 cparasitic c=500f",
        "vstrobe strobe 0 pulse(0 {vddd} 200u 10n 10n 10u 500u)",
        "* rst_n falls after time zero, because the logic misses a reset that is low from the start",
        "vrst rst_src 0 pwl(0 {vddd} 10u {vddd} 10.01u 0 100u 0 100.01u {vddd})", "rrst rst_src rst_n 1k",
        "vstart start_src 0 pwl(0 0 150u 0 150.01u {vddd})", "rstart start_src start 1k",
        "* the gauge steps at the first ADC decision after done, and the run stops one sample later",
        "abench_in [done strobe] [done_d strobe_d] bench_in",
        "alatch1 done_d strobe_d null null after1 null bench_latch",
        "alatch2 after1 strobe_d null null after2 null bench_latch",
        "abench_out [after1 after2] [step after2_v] bench_out",
        ".model bench_in adc_bridge in_low={vddd/2} in_high={vddd/2}",
        ".model bench_latch d_dff",
        ".model bench_out dac_bridge out_low=0 out_high=1 t_rise=10n t_fall=10n",
        f"xbridge bp bn 0 step bridge_step dr={prestrain:g} dstep={STEP_OHM}",
        "xchannel vdd 0 vddd bp bn clk d0 d1 d2 d3 d4 d5 d6 d7 vout vmm alpine_gauge",
        "xadc vout vmm strobe cmp adc_model",
        "xlogic vddd 0 clk rst_n start cmp d0 d1 d2 d3 d4 d5 d6 d7 busy done range_err null_search_a",
        ".save v(vout) v(vmm) v(vddd) v(done) v(range_err) v(after2_v) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)",
        ".control",
        "stop when v(after2_v) > 0.5",
        f"tran 1u {stop:g}{limit} uic",
        "set wr_singlescale",
        f"wrdata {output} v(vout)-v(vmm) v(vddd) v(done) v(range_err) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)",
        ".endc", ".end"]) + "\n"


def first_rise(times, values, level):
    for index in range(1, len(times)):
        if values[index - 1] < level <= values[index]:
            return times[index]
    return None


def value_at(times, values, moment):
    """Linear interpolation at one moment inside the data."""
    if not times[0] <= moment <= times[-1]:
        raise ValueError(f"{moment * 1e6:.1f} us lies outside the run")
    for index in range(1, len(times)):
        if times[index] >= moment:
            span = times[index] - times[index - 1]
            share = (moment - times[index - 1]) / span if span else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def average(times, values, start, stop):
    """Time average between two moments, by the trapezoid rule over the points inside."""
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError(f"the window {start * 1e6:.1f} to {stop * 1e6:.1f} us lies outside the run")
    points = [(start, value_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def null_result(rows):
    """Final code, range error, search length and held step from the columns that the channel deck writes."""
    times, output, supply, done, range_err, *levels = map(list, zip(*rows))
    high = supply[-1]
    t_done = first_rise(times, done, high / 2)
    if t_done is None:
        raise ValueError(f"done never rose within {times[-1] * 1e3:.1f} ms")
    held = t_done + 400e-6
    code = code_from_levels([value_at(times, level, held) for level in levels], high)
    before = average(times, output, t_done + 400e-6, t_done + 440e-6)
    after = average(times, output, t_done + 900e-6, t_done + 940e-6)
    return {"code": code, "range_err": int(value_at(times, range_err, held) > high / 2),
            "periods": round((t_done - 250e-6) / PERIOD), "step_mv": (after - before) * 1e3}


def log_errors(log):
    """Lines of an ngspice log that void the run, a stopped transient among them."""
    return [line for line in log.splitlines()
            if re.match(r"\s*(error|fatal)\b", line, re.I) or re.search(r"timestep too small", line, re.I)]


class SimulationFailed(Exception):
    pass


def stopped_by_timestep(message):
    return bool(re.search(r"timestep too small", message, re.I))


def simulate(name, text, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = log_errors(log)
    if done.returncode != 0 or errors:
        raise SimulationFailed(f"ngspice failed on {deck}: {(errors or ['exit code %d' % done.returncode])[0]}")
    return log


def simulate_repeated(name, make_deck, folder):
    """A transient run, repeated on finer time grids while ngspice stops it with timestep too small.

    make_deck(run, max_step) gives the text of the deck named run; max_step None keeps the deck's own
    grid. Returns the name of the run that finished, its log, and how many repeats it took.
    ngspice's Newton iteration now and then fails at a clock edge in runs of the whole channel, and
    the same circuit on another time grid gets past it (design note "Channel runs: ngspice stops at
    the first clock edge").
    """
    for retries, max_step in enumerate((None, *RETRY_MAX_STEPS)):
        run = f"{name}_retry{retries}" if retries else name
        try:
            return run, simulate(run, make_deck(run, max_step), folder), retries
        except SimulationFailed as error:
            if not stopped_by_timestep(str(error)) or retries == len(RETRY_MAX_STEPS):
                raise


def simulate_channel(index, prestrain, folder):
    """The channel run of one pre-strain, repeated if ngspice stops it; the file it wrote and the repeats."""
    run, _, retries = simulate_repeated(
        f"channel_{index}", lambda run, max_step: channel_deck(prestrain, f"{run}.txt", max_step), folder)
    return f"{run}.txt", retries


def finite_ohm(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of Ohm") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number of Ohm")
    return value


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--prestrain", type=finite_ohm, nargs="+", required=True, metavar="OHM",
                        help="gauge error before the step, one run for each value")
    return parser.parse_args(argv)


def null_once(index, prestrain, folder, pool):
    # The DAC sweep only gives the target code that the search's end is judged against, so it
    # runs beside the channel run rather than before it.
    transfer_file = folder / f"dac_transfer_{index}.txt"
    sweep = pool.submit(simulate, f"sweep_{index}", sweep_deck(prestrain, transfer_file.name), folder)
    output, retries = simulate_channel(index, prestrain, folder)
    sweep.result()
    try:
        transfer = list(enumerate(dac_transfer.read_transfer(transfer_file)))
        target = target_code(transfer)
    except (OSError, ValueError) as error:
        raise SystemExit(f"the DAC sweep at {prestrain:g} Ohm gave no target: {error}")

    try:
        result = null_result(read_table(folder / output, 13))
    except ValueError as error:
        raise SystemExit(f"the channel run at {prestrain:g} Ohm did not end in a null and two held samples: {error}")
    return {"prestrain_ohm": prestrain, "code_target": target, "null_point": null_point(transfer, target),
            "retries": retries, **result}


def main(argv=None):
    prestrains = parse_arguments(argv).prestrain
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    require_signoff()
    vvp = ROOT / "build" / "rtl" / "null_search.vvp"
    if not vvp.is_file():
        raise SystemExit(f"{vvp} is missing: run make rtl")
    link = folder / "null_search.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)

    # The pre-strains run side by side, because a channel run takes about 20 minutes: for each, one
    # ngspice holds the channel and another the DAC sweep.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2 * len(prestrains)) as pool:
        futures = [pool.submit(null_once, index, prestrain, folder, pool)
                   for index, prestrain in enumerate(prestrains, 1)]
        try:
            runs = [future.result() for future in futures]
        except SimulationFailed as error:
            raise SystemExit(str(error))

    for index, run in enumerate(runs, 1):
        print(f"prestrain_ohm_{index} = {run['prestrain_ohm']:g}")
        print(f"null_point_{index} = {run['null_point']:.2f}")
        print(f"code_target_{index} = {run['code_target']}")
        print(f"code_final_{index} = {run['code']}")
        print(f"null_err_codes_{index} = {abs(run['code'] - run['code_target'])}")
        print(f"range_err_{index} = {run['range_err']}")
        print(f"search_periods_{index} = {run['periods']}")
        print(f"held_step_mv_{index} = {run['step_mv']:.4f}")
        print(f"retries_{index} = {run['retries']}")
    print(f"null_err_codes = {worst_error([(run['code'], run['code_target']) for run in runs])}")
    print(f"range_err = {max(run['range_err'] for run in runs)}")


if __name__ == "__main__":
    sys.exit(main())
