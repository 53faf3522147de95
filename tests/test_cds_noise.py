import io
import math
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cds_noise  # noqa: E402


def log_grid(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def one_pole(s0, corner, frequencies):
    return [(f, math.sqrt(s0 / (1 + (f / corner) ** 2))) for f in frequencies]


def write(rows, text=None):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text if text is not None else "".join(f"{f:.12e} {d:.12e}\n" for f, d in rows))
    handle.close()
    return handle.name


def run(path, *options):
    out = io.StringIO()
    with redirect_stdout(out):
        cds_noise.main([path, *options])
    return {name: float(value) for name, value in (line.split(" = ") for line in out.getvalue().splitlines())}


class KnownAnswer(unittest.TestCase):
    def test_one_pole_single_sample(self):
        # variance of a one-pole noise: S0 fc pi / 2
        spectrum = one_pole(1e-14, 1e3, log_grid(0.01, 1e8, 200))
        self.assertAlmostEqual(cds_noise.variance(spectrum) / (1e-14 * 1e3 * math.pi / 2), 1, delta=2e-3)

    def test_one_pole_difference(self):
        # R(tau) = sigma^2 exp(-2 pi fc tau), so the difference has 2 sigma^2 (1 - exp(-2 pi fc T))
        corner, period = 1e3, 200e-6
        spectrum = one_pole(1e-14, corner, log_grid(0.01, 1e8, 200))
        expected = 2 * (1e-14 * corner * math.pi / 2) * (1 - math.exp(-2 * math.pi * corner * period))
        self.assertAlmostEqual(cds_noise.variance(spectrum, period) / expected, 1, delta=3e-3)

    def test_coarse_grid_follows_the_ripple(self):
        # dec 20, as the noise decks write it, against the same closed form
        corner, period = 15e3, 175e-6
        spectrum = one_pole(1e-14, corner, log_grid(1, 1e9, 20))
        expected = 2 * (1e-14 * corner * math.pi / 2) * (1 - math.exp(-2 * math.pi * corner * period))
        self.assertAlmostEqual(cds_noise.variance(spectrum, period) / expected, 1, delta=1e-2)

    def test_white_band(self):
        # flat to fmax: 2 S0 fmax - S0 sin(2 pi fmax T) / (pi T)
        s0, fmax, period = 4e-16, 1e5, 175e-6
        spectrum = [(0.0, math.sqrt(s0)), (fmax, math.sqrt(s0))]
        expected = 2 * s0 * fmax - s0 * math.sin(2 * math.pi * fmax * period) / (math.pi * period)
        self.assertAlmostEqual(cds_noise.variance(spectrum, period) / expected, 1, delta=1e-9)

    def test_slow_noise_is_removed(self):
        # below 10 Hz the weight is under (2 pi 10 Hz 100 us)^2, about 4e-5
        spectrum = [(f, 1e-6) for f in log_grid(1, 10, 50)]
        ratio = cds_noise.variance(spectrum, 100e-6) / cds_noise.variance(spectrum)
        self.assertLess(ratio, 4e-5)
        self.assertGreater(ratio, 1e-6)

    def test_printed_figures_and_gain(self):
        path = write(one_pole(1e-14, 1e3, log_grid(0.01, 1e8, 200)))
        plain = run(path, "--period", "200e-6")
        referred = run(path, "--period", "200e-6", "--gain", "70", "--name", "vn_amp_uv")
        self.assertAlmostEqual(referred["vn_amp_uv"] * 70 / plain["vn_cds_uv"], 1, delta=1e-5)
        self.assertAlmostEqual(plain["vn_cds_uv_one_sample"], math.sqrt(1e-14 * 1e3 * math.pi / 2) * 1e6, delta=0.01)


class BadInput(unittest.TestCase):
    def fails(self, *options, text=None, path=None):
        with self.assertRaises(SystemExit) as caught, redirect_stdout(io.StringIO()):
            cds_noise.main([path or write(None, text), *options])
        self.assertNotEqual(caught.exception.code, 0)
        self.assertIsNotNone(caught.exception.code)

    def test_missing_file(self):
        self.fails("--period", "1e-4", path="/nonexistent/spectrum.txt")

    def test_garbled_row(self):
        self.fails("--period", "1e-4", text="1 1e-8\n10 nan\n")
        self.fails("--period", "1e-4", text="1 1e-8\n10 1e-8 3\n")
        self.fails("--period", "1e-4", text="1 1e-8\nfrequency density\n100 1e-8\n")

    def test_frequency_must_rise(self):
        self.fails("--period", "1e-4", text="10 1e-8\n1 1e-8\n100 1e-8\n")

    def test_too_few_points(self):
        self.fails("--period", "1e-4", text="10 1e-8\n")

    def test_negative_density(self):
        self.fails("--period", "1e-4", text="1 1e-8\n10 -1e-8\n")

    def test_bad_period_or_gain(self):
        good = "1 1e-8\n10 1e-8\n"
        self.fails("--period", "0", text=good)
        self.fails("--period", "1e-4", "--gain", "-70", text=good)


if __name__ == "__main__":
    unittest.main()
