#!/usr/bin/env python3
"""Datasheet plots from the run folders of one signoff run: DAC transfer, settling, null search, noise."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402
import dac_transfer  # noqa: E402


def figure(size=(5.0, 3.2)):
    fig, axes = plt.subplots(figsize=size, dpi=110)
    axes.grid(True, alpha=0.3)
    return fig, axes


def dac_plot(folder, out):
    volts = dac_transfer.read_transfer(folder / "dac_transfer.txt")
    lsb = (volts[-1] - volts[0]) / 255
    fig, axes = figure()
    axes.plot(range(256), [value * 1e3 for value in volts], color="tab:blue")
    axes.set_xlabel("code")
    axes.set_ylabel("v(bp) - v(bn) (mV)", color="tab:blue")
    twin = axes.twinx()
    twin.plot(range(1, 256), [(volts[code] - volts[code - 1]) / lsb - 1 for code in range(1, 256)], color="tab:red", lw=0.8)
    twin.set_ylabel("DNL (LSB)", color="tab:red")
    axes.set_title("nulling DAC into a balanced bridge, tt")
    fig.tight_layout()
    fig.savefig(out)


def settle_plot(folder, out):
    rows = channel.read_table(folder / "settle.txt", 6)
    rises = [time for (time, _, clock, *_), (_, _, before, *_) in zip(rows[1:], rows) if before < 0.6 <= clock]
    if not rises:
        raise ValueError("the settle run holds no rising clk edge")
    start = rises[-1] - 500e-6 if rises[-1] - 500e-6 >= rows[0][0] else rises[0]
    picked = [(time, output, amplifier) for time, output, _, amplifier, _, _ in rows
              if start - 20e-6 <= time <= start + 520e-6]
    fig, axes = figure()
    axes.plot([(time - start) * 1e6 for time, _, _ in picked], [value * 1e3 for _, value, _ in picked],
              label="vout - vmm")
    axes.plot([(time - start) * 1e6 for time, _, _ in picked], [value * 1e3 for _, _, value in picked],
              label="a_out - vmm", lw=0.8)
    for edge, name in ((0, "R"), (250, "hold")):
        axes.axvline(edge, color="tab:gray", lw=0.6, ls=":")
        axes.text(edge + 4, 150, name, fontsize=7)
    axes.legend(fontsize=7, loc="center right")
    axes.set_xlabel("time after clk rises (us)")
    axes.set_ylabel("mV")
    axes.set_title("one sample of 2.5 mV at the bridge, tt, 70 C")
    fig.tight_layout()
    fig.savefig(out)


def printed(log, name):
    """The last 'name = number' line of a bench's log."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", Path(log).read_text(), re.M)
    if not found:
        raise ValueError(f"{log} prints no {name}")
    return float(found[-1])


def null_plot(folder, out):
    # a run that ngspice stopped is repeated under the name channel_1_retryN
    retries = int(printed(folder / "command.log", "retries_1"))
    rows = channel.read_table(folder / (f"channel_1_retry{retries}.txt" if retries else "channel_1.txt"), 13)
    times, codes = [], []
    for period in range(40):
        moment = 250e-6 + period * 500e-6 + 400e-6
        if moment > rows[-1][0]:
            break
        row = min(rows, key=lambda row: abs(row[0] - moment))
        times.append(moment * 1e3)
        codes.append(channel.code_from_levels(row[5:13], row[2]))
    target = printed(folder / "command.log", "code_target_1")
    fig, axes = figure()
    axes.step(times, codes, where="post", label="code")
    axes.axhline(target, color="tab:gray", lw=0.8, ls="--", label="target from the DAC sweep")
    axes.legend(fontsize=7, loc="lower right")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("DAC code")
    axes.set_title("null search on transistors, gauge 47.3 Ohm high, tt")
    fig.tight_layout()
    fig.savefig(out)


NOISE_PARTS = [("vn_amplifier_uv", "amplifier, R and S"), ("vn_sh_frozen_uv", "S/H, frozen in R"),
               ("vn_sh_hold_uv", "S/H in hold")]


def noise_plot(run, out):
    corners = ["ss_cold", "tt", "ff_hot"]
    logs = [run / "noise" / f"{corner}_temp_70" / "command.log" for corner in corners]
    fig, axes = figure()
    width = 0.2
    for index, (name, label) in enumerate(NOISE_PARTS + [("vn_uv", "total")]):
        values = [printed(log, name) for log in logs]
        axes.bar([position + (index - 1.5) * width for position in range(len(corners))], values, width,
                 label=label)
    axes.axhline(20, color="tab:red", lw=0.8, ls="--", label="limit")
    axes.axhline(10, color="tab:orange", lw=0.8, ls="--", label="stretch")
    axes.set_xticks(range(len(corners)), corners)
    axes.set_ylabel("input noise per held sample (uV rms)")
    axes.set_title("noise by contribution at 70 C, .noise estimate")
    axes.set_ylim(0, 24)
    axes.legend(fontsize=7, loc="upper center", ncol=3)
    fig.tight_layout()
    fig.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the spec folder of a signoff run, such as build/signoff/alpine_gauge/spec")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    dac_plot(run / "dac" / "tt", out / "dac_transfer.png")
    settle_plot(run / "settle" / "tt_temp_70", out / "settle.png")
    null_plot(run / "channel" / "tt", out / "null_search.png")
    noise_plot(run, out / "noise.png")


if __name__ == "__main__":
    sys.exit(main())
