import io
import math
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ota_noise  # noqa: E402

PAIR = "onoise_n.xap.xminp.nsg13_hv_pmos"
RZ = "onoise_n.xap.xrz.nr1"
SWITCH = "onoise_n.xsw2_ap.nsg13_hv_nmos"
CC = "onoise_r.xap.xcc[3].r1"

FLICKER = 4e-12      # V^2, the pair's 1/f part at out is FLICKER / f
WHITE = 1e-14        # V^2/Hz, the pair's white part at out, one pole at CORNER
CORNER = 20e3
RZ_WHITE = 4e-16     # V^2/Hz up to RZ_BAND
RZ_BAND = 1e6
SWITCH_WHITE = 9e-16  # V^2/Hz, flat over the grid
LOW, HIGH = 0.1, 1e9


def grid(per_decade=200):
    count = int(round(math.log10(HIGH / LOW) * per_decade))
    return [LOW * 10 ** (index / per_decade) for index in range(count + 1)]


def columns(frequency):
    """Every source as ngspice names it, each device's total beside them, and the grand total."""
    pair_flicker = [math.sqrt(FLICKER / f) for f in frequency]
    pair_white = [math.sqrt(WHITE / (1 + (f / CORNER) ** 2)) for f in frequency]
    rz_thermal = [math.sqrt(RZ_WHITE) if f <= RZ_BAND else 0.0 for f in frequency]
    switch = [math.sqrt(SWITCH_WHITE)] * len(frequency)
    zero = [0.0] * len(frequency)
    sources = {
        PAIR + "_flicker": pair_flicker,
        PAIR + "_idid": pair_white,
        RZ + "_body 1/f noise": zero,
        RZ + "_body thermal noise": rz_thermal,
        SWITCH + "_idid": switch,
        CC + "_thermal": zero,
    }
    total = [math.sqrt(sum(column[index] ** 2 for column in sources.values())) for index in range(len(frequency))]
    table = {"frequency": frequency, "inoise_spectrum": total}
    for device in (PAIR, RZ, SWITCH, CC):
        # a device's own total is left out by the script, so give it a wrong value on purpose
        table[device] = [3 * value for value in total]
        table.update({name: column for name, column in sources.items() if name.startswith(device + "_")})
    table["onoise_spectrum"] = total
    return table


def write(table=None, text=None):
    if text is None:
        names = list(table)
        rows = zip(table["frequency"], *(table[name] for name in names))
        text = " ".join(["frequency"] + names) + "\n"
        text += "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows)
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def run(path, *options):
    out = io.StringIO()
    with redirect_stdout(out):
        ota_noise.main([path, *options])
    return {name: float(value) for name, value in (line.split(" = ") for line in out.getvalue().splitlines())}


class KnownAnswer(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.path = write(columns(grid()))

    def test_one_sample_split(self):
        found = run(self.path, "--instance", "xap", "--gain", "70", "--name", "vn")
        flicker = FLICKER * math.log(HIGH / LOW)
        white = WHITE * CORNER * math.atan(HIGH / CORNER) + RZ_WHITE * (RZ_BAND - LOW)
        self.assertAlmostEqual(found["vn_flicker_uv"] / (math.sqrt(flicker) / 70 * 1e6), 1, delta=1e-3)
        self.assertAlmostEqual(found["vn_white_uv"] / (math.sqrt(white) / 70 * 1e6), 1, delta=3e-3)
        self.assertAlmostEqual(found["vn_uv"] / (math.sqrt(flicker + white) / 70 * 1e6), 1, delta=3e-3)
        rest = SWITCH_WHITE * (HIGH - LOW)
        self.assertAlmostEqual(found["vn_rest_uv"] / (math.sqrt(rest) / 70 * 1e6), 1, delta=1e-3)

    def test_difference_of_two_samples(self):
        # the pair's one-pole part alone: 2 sigma^2 (1 - exp(-2 pi fc T)), sigma^2 = S0 fc pi / 2
        period = 175e-6
        table = columns(grid())
        for name in list(table):
            if name.startswith(("onoise_n.xap.xrz", PAIR + "_flicker")):
                table[name] = [0.0] * len(table[name])
        table["onoise_spectrum"] = [
            math.sqrt(a * a + b * b) for a, b in zip(table[PAIR + "_idid"], table[SWITCH + "_idid"])]
        found = run(write(table), "--instance", "xap", "--period", str(period), "--name", "vn")
        sigma2 = WHITE * CORNER * math.pi / 2
        expected = 2 * sigma2 * (1 - math.exp(-2 * math.pi * CORNER * period))
        self.assertAlmostEqual(found["vn_white_uv"] / (math.sqrt(expected) * 1e6), 1, delta=1e-2)
        self.assertEqual(found["vn_flicker_uv"], 0)

    def test_gain_divides(self):
        one = run(self.path, "--instance", "xap", "--name", "vn")
        seventy = run(self.path, "--instance", "xap", "--gain", "70", "--name", "vn")
        self.assertAlmostEqual(one["vn_uv"] / seventy["vn_uv"], 70, delta=1e-3)

    def test_devices(self):
        found = run(self.path, "--instance", "xap", "--name", "vn", "--devices")
        pair = math.sqrt(FLICKER * math.log(HIGH / LOW) + WHITE * CORNER * math.atan(HIGH / CORNER)) * 1e6
        rz = math.sqrt(RZ_WHITE * RZ_BAND) * 1e6
        self.assertAlmostEqual(found["vn_minp_uv"] / pair, 1, delta=3e-3)
        self.assertAlmostEqual(found["vn_minp_flicker_uv"] / (math.sqrt(FLICKER * math.log(HIGH / LOW)) * 1e6),
                               1, delta=1e-3)
        self.assertAlmostEqual(found["vn_rz_uv"] / rz, 1, delta=3e-3)
        self.assertNotIn("vn_rz_flicker_uv", found)
        self.assertIn("vn_cc3_uv", found)
        self.assertNotIn("vn_sw2_ap_uv", found)

    def test_instance_is_a_whole_name(self):
        with self.assertRaises(SystemExit), redirect_stdout(io.StringIO()):
            ota_noise.main([self.path, "--instance", "xa", "--name", "vn"])


class BadInput(unittest.TestCase):
    def fails(self, path, *options):
        with self.assertRaises(SystemExit) as caught, redirect_stdout(io.StringIO()):
            ota_noise.main([path, "--instance", "xap", "--name", "vn", *options])
        self.assertNotEqual(caught.exception.code, 0)
        self.assertIsNotNone(caught.exception.code)

    def test_missing_file(self):
        self.fails("/nonexistent/noise.txt")

    def test_garbled_rows(self):
        good = write(columns(grid(10)))
        lines = Path(good).read_text().splitlines()
        self.fails(write(text="\n".join(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]) + "\n"))
        self.fails(write(text="\n".join(lines[:5] + [lines[5] + " 1.0"] + lines[6:]) + "\n"))
        self.fails(write(text="\n".join(lines[:5] + [lines[5].replace(lines[5].split()[3], "nan", 1)]) + "\n"))
        self.fails(write(text=lines[0] + "\n"))

    def test_frequency_must_rise(self):
        lines = Path(write(columns(grid(10)))).read_text().splitlines()
        self.fails(write(text="\n".join([lines[0], lines[3], lines[2]] + lines[4:]) + "\n"))

    def test_sources_must_add_up(self):
        table = columns(grid(10))
        table["onoise_spectrum"] = [value / 2 for value in table["onoise_spectrum"]]
        self.fails(write(table))

    def test_no_total(self):
        table = columns(grid(10))
        del table["onoise_spectrum"]
        self.fails(write(table))

    def test_instance_absent(self):
        with self.assertRaises(SystemExit), redirect_stdout(io.StringIO()):
            ota_noise.main([write(columns(grid(10))), "--instance", "xsh", "--name", "vn"])

    def test_bad_period_or_gain(self):
        path = write(columns(grid(10)))
        self.fails(path, "--period", "0")
        self.fails(path, "--gain", "-70")


if __name__ == "__main__":
    unittest.main()
