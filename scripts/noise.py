#!/usr/bin/env python3
"""Noise bench: input-referred noise per held sample, an estimate from .noise.

The amplifier's phase-1 noise reaches the held sample as the difference of two samples of a_out,
so its spectrum in the S state is weighted by 4 sin^2(pi f T), with T from the end of R to the end
of phase 1 as the phase generator makes it at this corner. The sample-and-hold's own op-amp noise
and the noise of its switches freeze as charge on its inputs when its reset switches open (R
state) and reach vout through its noise gain. The op-amp's slow noise is still there when the ADC
decides, so that spectrum is weighted by the time from the end of R to the decision, which also
counts the one-time kT/C of the reset switches twice. The amplifier's own devices reach that
charge through a_out, where the amplifier's part has counted them already, so they are left out
of it. The sample-and-hold's noise on vout in hold, which the ADC samples, is counted in full
besides. What froze in the amplifier at the end of reset is in both of the amplifier's samples
and cancels, so it is not counted.
"""

import math
import os
import sys
from pathlib import Path

import cds_noise
import ota_noise
from channel import SimulationFailed, require_signoff, simulate
from powered import deck, figures, power_up
from repeat import run_repeated

PHASE_ONE = 250e-6
# the ADC decides 200 us into phase 2, as the channel benches' strobe does
DECISION = 200e-6
NEEDED = ["gain_amp", "gain_channel", "sh_noise_gain", "vn_hold_out_uv"]
AMPLIFIER = "xamp"


def frozen_spectrum(names, columns, left_out=AMPLIFIER):
    """The spectrum of the frozen charge without the devices inside one instance, from a noise
    table with every device's part."""
    if ota_noise.TOTAL not in names:
        raise ValueError(f"no {ota_noise.TOTAL} column")
    frequency = columns[0]
    total = columns[names.index(ota_noise.TOTAL)]
    kept = [0.0] * len(frequency)
    every = [0.0] * len(frequency)
    found = ota_noise.sources(names)
    if not any(ota_noise.short_name(device, left_out) for _, device, _ in found):
        raise ValueError(f"no noise source inside {left_out}")
    for index, device, _ in found:
        inside = ota_noise.short_name(device, left_out) is not None
        for point, value in enumerate(columns[index]):
            every[point] += value * value
            if not inside:
                kept[point] += value * value
    for point, (part, whole) in enumerate(zip(every, total)):
        if abs(part - whole * whole) > 0.02 * whole * whole + 1e-40:
            raise ValueError(f"the sources do not add up to {ota_noise.TOTAL} at {frequency[point]:g} Hz")
    return list(zip(frequency, (math.sqrt(value) for value in kept)))


def sample_interval(tr_us):
    """Time from the R sample (end of R) to the S sample (end of phase 1), in seconds."""
    if not (math.isfinite(tr_us) and 0 < tr_us * 1e-6 < PHASE_ONE):
        raise ValueError(f"t_R of {tr_us} us does not lie inside phase 1")
    return PHASE_ONE - tr_us * 1e-6


def contributions(printed, spectrum, period, frozen_spectrum, decision_interval):
    """Each part of the held sample's noise referred to the input, in uV rms, and their sum."""
    for name in NEEDED:
        if name not in printed:
            raise ValueError(f"the noise deck printed no {name}")
    values = {name: float(printed[name]) for name in NEEDED}
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value} is no positive number")
    amplifier = math.sqrt(cds_noise.variance(spectrum, period)) / values["gain_amp"] * 1e6
    frozen = (math.sqrt(cds_noise.variance(frozen_spectrum, decision_interval)) * 1e6
              * values["sh_noise_gain"] / values["gain_channel"])
    hold = values["vn_hold_out_uv"] / values["gain_channel"]
    return {"vn_amplifier_uv": amplifier, "vn_sh_frozen_uv": frozen, "vn_sh_hold_uv": hold,
            "vn_uv": math.sqrt(amplifier ** 2 + frozen ** 2 + hold ** 2)}


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    require_signoff()
    try:
        timing = dict(figures(run_repeated("phases", deck("phases.sp"), folder)[1]))
        power_up("stage_powerup.sp", "stage_nodeset.inc", folder)
        log = simulate("noise", deck("noise.sp"), folder)
    except SimulationFailed as error:
        raise SystemExit(str(error))
    printed = dict(figures(log))
    if printed.get("op_bad") != "0":
        raise SystemExit(f"the noise deck found no operating point of the circuit (op_bad = {printed.get('op_bad')})")
    if "tr_us" not in timing:
        raise SystemExit("the phases deck printed no tr_us")
    try:
        period = sample_interval(float(timing["tr_us"]))
        spectrum = cds_noise.read_spectrum(folder / "noise_amplifier.txt")
        frozen = frozen_spectrum(*ota_noise.read_table(folder / "noise_frozen.txt"))
        parts = contributions(printed, spectrum, period, frozen, period + DECISION)
    except (OSError, ValueError) as error:
        raise SystemExit(str(error))
    print(f"sample_interval_us = {period * 1e6:.4g}")
    print(f"decision_interval_us = {(period + DECISION) * 1e6:.4g}")
    for name in NEEDED:
        print(f"{name} = {printed[name]}")
    for name, value in parts.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    sys.exit(main())
