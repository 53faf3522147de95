"""Nulling DAC figures from the transfer that benches/dac.sp writes."""
import math
import os
import sys

BRIDGE_UV_PER_OHM = 25.0
CODES = 256


def read_transfer(path):
    """Return v(bp) - v(bn) in volts at codes 0..255 from wrdata columns (time code time vdiff)."""
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 4:
                raise ValueError(f"{path}:{number}: expected 4 columns, found {len(words)}")
            code, vdiff = float(words[1]), float(words[3])
            if not (math.isfinite(code) and math.isfinite(vdiff)):
                raise ValueError(f"{path}:{number}: not a number")
            nearest = round(code)
            if abs(code - nearest) < 1e-3 and 0 <= nearest < CODES:
                found[nearest] = vdiff
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise ValueError(f"{path}: {len(missing)} codes missing, first {missing[0]}")
    return [found[code] for code in range(CODES)]


def figures(transfer):
    """Worst |DNL| in LSB of the average step, the smaller reach in Ohm, and the sign of the slope."""
    step = (transfer[-1] - transfer[0]) / (CODES - 1)
    if step == 0:
        raise ValueError("the transfer has no slope")
    dnl = [(b - a) / step - 1 for a, b in zip(transfer, transfer[1:])]
    reach = min(abs(transfer[0]), abs(transfer[-1])) / (BRIDGE_UV_PER_OHM * 1e-6)
    return {"dnl_lsb": max(map(abs, dnl)), "reach_ohm": reach, "slope_sign": 1 if step > 0 else -1}


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dac_transfer.txt")
    try:
        result = figures(read_transfer(path))
    except (OSError, ValueError) as error:
        print(f"dac_transfer: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
