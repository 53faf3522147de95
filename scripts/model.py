#!/usr/bin/env python3
"""Model bench: the real-number model's parameters from block runs at the corner, its gain against the
transistors' from the gain bench, and null_search around it in Icarus."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from channel import SimulationFailed, header_lines, require_signoff, simulate
from mim_total import joined_lines
from powered import deck, figures, power_up

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODEL_SOURCES = [ROOT / "model" / "alpine_gauge_model.sv", ROOT / "model" / "adc_sign.sv"]
NULL_SOURCES = [BENCHES / "model_null_tb.sv", *MODEL_SOURCES, ROOT / "rtl" / "null_search.sv"]
GAIN_SOURCES = [BENCHES / "model_gain_tb.sv", *MODEL_SOURCES]

# DAC codes of the per-bit run: code 0, each bit alone, and 255 as a check of superposition
DAC_CODES = [0, 1, 2, 4, 8, 16, 32, 64, 128, 255]
DAC_SLOT = 20e-6
DAC_FIRST = 400e-6
DAC_SETTLE = 18e-6

CAPACITOR_FREQUENCY = 1e3

# Gauge errors of the noiseless nulls, in Ohm: both ends of the nulling range and 34 values between,
# spaced unevenly so that they fall at different places between codes.
NULLING_RANGE_OHM = 66.0
SPREAD_OHM = [-NULLING_RANGE_OHM, NULLING_RANGE_OHM] + [
    round(-NULLING_RANGE_OHM + 2 * NULLING_RANGE_OHM * (k + 0.5) / 34 + 0.37 * (-1) ** k, 3) for k in range(34)]
# the gauge at the end of the range with the specification's 300 uV of channel offset in the same direction
OFFSET_CASE_V = 300e-6

PARAMETERS = ["I_BIT0", "I_BIT1", "I_BIT2", "I_BIT3", "I_BIT4", "I_BIT5", "I_BIT6", "I_BIT7", "I_REST",
              "C1", "C2", "C_INN", "A0_AMP", "VOS", "AMP_SIGN", "C_SH", "C_F", "C_SH_INN", "A0_SH", "SH_SIGN", "VMM",
              "NOISE_RMS", "NOISE_SEED"]

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
KIT_CAPACITORS = {"cap_cmim": ("w", "l"), "cparasitic": ("c",)}

# which capacitors between which nets make each model parameter; any other on a_inn or s_inn is parasitic there
LOOP_PAIRS = {frozenset({"a_inn", "c1_bot"}): "C1", frozenset({"a_inn", "c2_bot"}): "C2",
              frozenset({"a_inn", "a_out"}): "C2", frozenset({"s_inn", "csh_bot"}): "C_SH",
              frozenset({"s_inn", "cf_bot"}): "C_F", frozenset({"s_inn", "s_out"}): "C_F"}
REST_ON = {"a_inn": "C_INN", "s_inn": "C_SH_INN"}


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(f"{text!r} is not a number")
    # rounded to 12 digits, so that 5f and 5e-15 are one size
    return float(f"{float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0):.12g}")


def subcircuit(text, name):
    """The element lines of one .subckt of a SPICE netlist, continuations joined and comments dropped."""
    lines = joined_lines(text)
    body = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            body = []
        elif body is not None and words[0] == ".ends":
            return body
        elif body is not None:
            body.append(line)
    raise ValueError(f"the netlist has no subcircuit {name}" if body is None else f"subcircuit {name} has no .ends")


def capacitors(lines):
    """(net, net, size, farads) for each capacitor of a subcircuit. A kit capacitor has its size, a
    (model, parameters) pair, and farads None; a plain C has size None and its value."""
    found = []
    for line in lines:
        words = line.lower().split()
        if words[0].startswith("c"):
            if len(words) < 4:
                raise ValueError(f"capacitor without a value: {line!r}")
            value = words[3].split("=", 1)[-1]
            found.append((words[1], words[2], None, spice_number(value)))
        elif words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            if nets[-1] not in KIT_CAPACITORS:
                continue
            if len(nets) != 3:
                raise ValueError(f"a {nets[-1]} needs two nets: {line!r}")
            settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            try:
                size = (nets[-1], tuple((key, spice_number(settings[key])) for key in KIT_CAPACITORS[nets[-1]]))
            except KeyError as missing:
                raise ValueError(f"a {nets[-1]} without {missing}: {line!r}") from None
            count = spice_number(settings.get("m", "1"))
            if count != int(count) or count < 1:
                raise ValueError(f"m={settings['m']} is no count of devices: {line!r}")
            found += [(nets[0], nets[1], size, None)] * int(count)
    return found


def kit_sizes(found):
    return sorted({size for _, _, size, _ in found if size is not None})


def loop_capacitances(found, measured):
    """C1, C2, C_INN, C_SH, C_F and C_SH_INN in farads, each kit capacitor at its measured value."""
    sums = dict.fromkeys(["C1", "C2", "C_INN", "C_SH", "C_F", "C_SH_INN"], 0.0)
    devices = dict.fromkeys(sums, 0)
    for first, second, size, farads in found:
        nets = frozenset({first, second})
        if len(nets) == 1:
            continue
        name = LOOP_PAIRS.get(nets) or next((REST_ON[net] for net in REST_ON if net in nets), None)
        if name is None:
            continue
        sums[name] += measured[size] if size is not None else farads
        devices[name] += size is not None
    for name in ("C1", "C2", "C_SH", "C_F"):
        if not devices[name]:
            raise ValueError(f"gain_core has no capacitor of the kit that makes {name}")
    return sums


def capacitor_deck(sizes):
    lines = ["* one kit capacitor of each size found in gain_core, at the corner", *header_lines()]
    for index, (model, settings) in enumerate(sizes):
        lines += [f"vcap{index} cap{index} 0 dc 0 ac 1",
                  f"xcap{index} cap{index} 0 {model} " + " ".join(f"{key}={value:.6g}" for key, value in settings)]
    lines += [".control", f"ac lin 1 {CAPACITOR_FREQUENCY:g} {CAPACITOR_FREQUENCY:g}"]
    for index in range(len(sizes)):
        lines += [f"let cap_{index} = -imag(i(vcap{index}))/(2*pi*{CAPACITOR_FREQUENCY:g})", f"print cap_{index}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def measured_capacitors(log, sizes):
    printed = dict(figures(log))
    measured = {}
    for index, size in enumerate(sizes):
        if f"cap_{index}" not in printed:
            raise ValueError(f"the capacitor deck printed no cap_{index}")
        farads = float(printed[f"cap_{index}"])
        if not farads > 0:
            raise ValueError(f"{size[0]} {size[1]} measured {farads} F")
        measured[size] = farads
    return measured


def bit_levels(codes):
    """PWL text of d0..d7 stepping through the codes, one slot each, with 10 ns edges."""
    sources = []
    for bit in range(8):
        points = ["0 0"]
        level = 0
        for slot, code in enumerate(codes[1:], 1):
            wanted = (code >> bit) & 1
            if wanted != level:
                start = (DAC_FIRST + (slot - 0.9) * DAC_SLOT) * 1e6
                points += [f"{start:g}u {'{vddd}' if level else '0'}", f"{start + 0.01:g}u {'{vddd}' if wanted else '0'}"]
                level = wanted
        sources += [f"vcode{bit} code{bit} 0 pwl(" + " ".join(points) + ")", f"rcode{bit} code{bit} d{bit} 1k"]
    return sources


def dac_deck(codes):
    """Bias and DAC into the bench's bridge, as the dac bench runs them, through a few codes."""
    if codes[0] != 0:
        raise ValueError("the run starts at code 0")
    tick = " ".join(f"{index / 10:.1f}u {'1u' if index % 2 else '0'}" for index in range(701))
    reads = [DAC_FIRST + slot * DAC_SLOT for slot in range(len(codes))]
    stop = reads[-1] + DAC_SLOT - DAC_SETTLE
    lines = ["* DAC currents into the bridge at a few codes", *header_lines(),
             f'.include "{BENCHES / "bridge.inc"}"', ".option rshunt=1e13",
             "vdd_bias vdd_b 0 pwl(0 0 50u {vdd})", "vdd_dac vdd_d 0 pwl(0 0 50u {vdd})",
             "vddd vddd 0 pwl(0 0 50u {vddd})",
             "* breakpoints every 100 ns while the supplies ramp, as in the dac bench",
             f"vtick tick 0 pwl({tick})", "rtick tick 0 1k",
             "xbias vdd_b 0 ib_amp ib_sh ib_dac ib_ph vmm vbr bias",
             "xload_amp ib_amp ib_amp vdd_b vdd_b sg13_hv_pmos w=2u l=1.7u",
             "xload_sh ib_sh ib_sh vdd_b vdd_b sg13_hv_pmos w=2u l=1.7u",
             "xload_ph ph_mid ph_mid vdd_b vdd_b sg13_hv_pmos w=1u l=4u m=4",
             "xload_phc ib_ph ib_ph ph_mid vdd_b sg13_hv_pmos w=1u l=1u m=4",
             "xdac vdd_d 0 vddd ib_dac d0 d1 d2 d3 d4 d5 d6 d7 outa outb dac",
             "vout_a outa bp 0", "vout_b outb bn 0", "xbridge bp bn 0 bridge",
             *bit_levels(codes),
             ".save i(vout_a) i(vout_b)", ".control", f"tran 20u {stop * 1e6:g}u 0 1u"]
    for code, moment in zip(codes, reads):
        lines += [f"meas tran ia_{code} find i(vout_a) at={moment * 1e6:g}u",
                  f"meas tran ib_{code} find i(vout_b) at={moment * 1e6:g}u"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def dac_readings(log, codes):
    """(current into bp, current into bn) at each code of the DAC run."""
    printed = dict(figures(log))
    readings = {}
    for code in codes:
        try:
            readings[code] = (float(printed[f"ia_{code}"]), float(printed[f"ib_{code}"]))
        except KeyError as missing:
            raise ValueError(f"the DAC run printed no {missing.args[0]}") from None
    return readings


def bit_currents(readings):
    """I_BIT0..I_BIT7 and I_REST from the currents into bp and bn at code 0 and at each bit alone.

    A bit moves its current from bp to bn, so it changes I(bp) - I(bn) by twice its own current.
    Returns the bit currents, I_REST, and where code 255 was read, how far its I(bp) - I(bn) lies
    from the sum of the parts (None otherwise).
    """
    difference = {code: into_bp - into_bn for code, (into_bp, into_bn) in readings.items()}
    for code in [0] + [1 << bit for bit in range(8)]:
        if code not in difference:
            raise ValueError(f"no reading at code {code}")
        if not math.isfinite(difference[code]):
            raise ValueError(f"the reading at code {code} is not a number")
    bits = [(difference[0] - difference[1 << bit]) / 2 for bit in range(8)]
    rest = difference[0] - sum(bits)
    superposition = difference[255] - (rest - sum(bits)) if 255 in difference else None
    return bits, rest, superposition


def gain_err_pct(model, transistor):
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor <= 0:
        raise ValueError(f"no gain to compare: model {model}, transistors {transistor}")
    return abs(model - transistor) / transistor * 100


def required(printed, names, what):
    values = {}
    for name in names:
        if name not in printed:
            raise ValueError(f"the {what} printed no {name}")
        values[name] = float(printed[name])
        if not math.isfinite(values[name]):
            raise ValueError(f"the {what} printed {name} = {printed[name]}")
    return values


CASE = re.compile(r"case (\d+) gauge_ohm (\S+) target (-?\d+) final (\d+) done ([01]) range_err ([01]) "
                  r"in_range ([01]) periods (\d+)")


def null_cases(output, expected):
    """The searches that the null testbench printed, checked against the number of gauges it was given."""
    cases = []
    count = None
    for line in output.splitlines():
        if line.startswith("case "):
            found = CASE.fullmatch(line.strip())
            if not found:
                raise ValueError(f"garbled case line: {line!r}")
            index, gauge, target, final, done, flag, in_range, periods = found.groups()
            if int(index) != len(cases):
                raise ValueError(f"case {index} out of order")
            cases.append({"gauge_ohm": float(gauge), "target": int(target), "final": int(final),
                          "done": done == "1", "range_err": flag == "1", "in_range": in_range == "1",
                          "periods": int(periods)})
        elif line.startswith("cases = "):
            count = int(line.split("=", 1)[1])
    if count is None:
        raise ValueError("the null testbench did not finish")
    if count != len(cases) or count != expected:
        raise ValueError(f"the null testbench ran {len(cases)} searches and counted {count}, of {expected} gauges")
    for case in cases:
        if not 0 <= case["target"] <= 255:
            raise ValueError(f"no target code for the gauge at {case['gauge_ohm']} Ohm")
    return cases


def code_error(case):
    """Distance of the final code from the target; a search that never ended counts as 256."""
    return abs(case["final"] - case["target"]) if case["done"] else 256


def worst_code_error(cases):
    if not cases:
        raise ValueError("no search to judge")
    return max(code_error(case) for case in cases)


def reach_ohm(output):
    found = re.search(r"^reach_ohm = (\S+)$", output, re.M)
    if not found:
        raise ValueError("the null testbench printed no reach_ohm")
    return float(found.group(1))


def overrides(top, parameters):
    return [f"-P{top}.{name}={parameters[name]:.10g}" for name in PARAMETERS]


def icarus(name, top, sources, parameters, folder, plusargs=()):
    """Compile one testbench with the parameters and run it; its printout."""
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", f"-I{BENCHES}", "-s", top, "-o", str(image),
               *overrides(top, parameters), *map(str, sources)]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        raise SimulationFailed(f"iverilog failed on {top}: {(built.stderr or built.stdout).strip()}")
    ran = subprocess.run(["vvp", "-n", image.name, *plusargs], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        raise SimulationFailed(f"vvp failed on {top}, see {folder / (name + '.log')}")
    return ran.stdout


def run_nulls(name, gauges, parameters, folder):
    cases_file = folder / f"{name}_gauges.txt"
    cases_file.write_text("".join(f"{gauge:.6f}\n" for gauge in gauges))
    output = icarus(name, "model_null_tb", NULL_SOURCES, parameters, folder, [f"+cases={cases_file.name}"])
    return null_cases(output, len(gauges)), output


def read_parameters(path):
    """The parameter file that the model bench writes, as a dict."""
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not found or found.group(1) not in PARAMETERS:
            raise ValueError(f"{path}:{number}: not a model parameter: {line!r}")
        parameters[found.group(1)] = float(found.group(2))
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return parameters


def write_parameters(path, parameters, corner, netlist):
    lines = [f"# alpine_gauge_model parameters from the model bench at {corner}",
             f"# gain_core as in {netlist}"]
    lines += [f"{name} = {parameters[name]:.10g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def block_parameters(folder):
    """Every model parameter from simulations at signoff's corner, and the transistor gain."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    found = capacitors(subcircuit(netlist.read_text(), "gain_core"))
    sizes = kit_sizes(found)
    capacitances = loop_capacitances(found, measured_capacitors(
        simulate("capacitors", capacitor_deck(sizes), folder), sizes))

    readings = dac_readings(simulate("dac_bits", dac_deck(DAC_CODES), folder), DAC_CODES)
    bits, rest, superposition = bit_currents(readings)

    power_up("openloop_powerup.sp", "openloop_nodeset.inc", folder)
    openloop = dict(figures(simulate("openloop", deck("openloop.sp"), folder)))
    if openloop.get("op_bad") != "0":
        raise ValueError("the open-loop deck's operating point is not the circuit's (op_bad)")
    openloop = required(openloop, ["vmm_v", "a0_amp", "a0_sh"], "open-loop deck")

    # imported here, because repeat reads its number parser from this module
    from repeat import run_repeated
    gain = required(dict(figures(run_repeated("gain", deck("gain.sp"), folder)[1])),
                    ["gain", "vos_sys_uv", "amp_sign", "channel_sign"], "gain deck")
    for name in ("amp_sign", "channel_sign"):
        if gain[name] not in (-1.0, 1.0):
            raise ValueError(f"the gain deck printed {name} = {gain[name]}, not a sign")

    parameters = {f"I_BIT{bit}": current for bit, current in enumerate(bits)}
    parameters.update(I_REST=rest, **capacitances, A0_AMP=openloop["a0_amp"], A0_SH=openloop["a0_sh"],
                      VOS=gain["vos_sys_uv"] * 1e-6, VMM=openloop["vmm_v"], NOISE_RMS=0.0, NOISE_SEED=1,
                      AMP_SIGN=gain["amp_sign"], SH_SIGN=gain["channel_sign"] * gain["amp_sign"])
    return parameters, gain["gain"], superposition


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    require_signoff()
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")

    try:
        parameters, gain_transistor, superposition = block_parameters(folder)
        write_parameters(folder / "model_parameters.txt", parameters, corner, os.environ["SIGNOFF_NETLIST"])

        printed = dict(figures(icarus("model_gain", "model_gain_tb", GAIN_SOURCES, parameters, folder)))
        gain_model = required(printed, ["gain_model"], "model's gain testbench")["gain_model"]

        spread, output = run_nulls("model_nulls", SPREAD_OHM, parameters, folder)
        offset_cases = []
        for sign, label in ((1, "high"), (-1, "low")):
            shifted = dict(parameters, VOS=sign * OFFSET_CASE_V)
            offset_cases += run_nulls(f"model_offset_{label}", [sign * NULLING_RANGE_OHM], shifted, folder)[0]
        reach = reach_ohm(output)
    except SimulationFailed as error:
        raise SystemExit(str(error))
    except (OSError, ValueError) as error:
        raise SystemExit(f"model bench: {error}")

    cases = spread + offset_cases
    print(f"a0_amp = {parameters['A0_AMP']:.6g}")
    print(f"a0_sh = {parameters['A0_SH']:.6g}")
    for name in ("C1", "C2", "C_INN", "C_SH", "C_F", "C_SH_INN"):
        print(f"{name.lower()}_pf = {parameters[name] * 1e12:.6g}")
    print(f"i_lsb_na = {parameters['I_BIT0'] * 1e9:.6g}")
    print(f"i_msb_na = {parameters['I_BIT7'] * 1e9:.6g}")
    print(f"i_rest_na = {parameters['I_REST'] * 1e9:.6g}")
    if superposition is not None:
        print(f"superposition_lsb = {superposition / parameters['I_BIT0'] / 2:.4g}")
    print(f"vos_uv = {parameters['VOS'] * 1e6:.4g}")
    print(f"amp_sign = {parameters['AMP_SIGN']:g}")
    print(f"sh_sign = {parameters['SH_SIGN']:g}")
    print(f"gain_transistor = {gain_transistor:.6g}")
    print(f"gain_model = {gain_model:.6g}")
    print(f"gain_err_pct = {gain_err_pct(gain_model, gain_transistor):.4g}")
    print(f"reach_ohm = {reach:.4g}")
    for label, case in zip(("high", "low"), offset_cases):
        print(f"offset_{label}_code_err = {code_error(case)}")
    print(f"null_cases = {len(cases)}")
    print(f"null_err_codes = {worst_code_error(cases)}")
    print(f"range_errors = {sum(case['range_err'] for case in cases)}")
    print(f"run_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    sys.exit(main())
