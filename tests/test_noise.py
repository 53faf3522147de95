import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise  # noqa: E402

PRINTED = {"gain_amp": "70", "gain_channel": "70", "sh_noise_gain": "2", "vn_hold_out_uv": "70"}
# flat 10 nV/sqrt(Hz) to 1 MHz at the sample-and-hold's inputs: twice 100 uV^2 through the weight
FROZEN = [(0.0, 10e-9), (1e6, 10e-9)]
DECISION = 378e-6


def two_samples(density, top, period):
    power = density ** 2
    return 2 * power * top - power * math.sin(2 * math.pi * top * period) / (math.pi * period)


class KnownAnswer(unittest.TestCase):
    def test_sample_interval(self):
        self.assertAlmostEqual(noise.sample_interval(72.0), 178e-6, delta=1e-12)

    def test_parts(self):
        # flat 70 nV/sqrt(Hz) at a_out to 100 kHz: two samples far apart hold twice its power, less
        # the ripple term, and 1/70 of it at the input
        spectrum = [(0.0, 70e-9), (1e5, 70e-9)]
        period = 178e-6
        parts = noise.contributions(PRINTED, spectrum, period, FROZEN, DECISION)
        power = two_samples(70e-9, 1e5, period)
        self.assertAlmostEqual(parts["vn_amplifier_uv"], math.sqrt(power) / 70 * 1e6, delta=1e-6)
        frozen = math.sqrt(two_samples(10e-9, 1e6, DECISION)) * 2 / 70 * 1e6
        self.assertAlmostEqual(parts["vn_sh_frozen_uv"], frozen, delta=1e-9)
        self.assertAlmostEqual(parts["vn_sh_hold_uv"], 1.0, delta=1e-12)
        total = math.sqrt(parts["vn_amplifier_uv"] ** 2 + frozen ** 2 + 1)
        self.assertAlmostEqual(parts["vn_uv"], total, delta=1e-9)

    def test_a_larger_gain_lowers_each_part(self):
        spectrum = [(0.0, 70e-9), (1e5, 70e-9)]
        doubled = dict(PRINTED, gain_amp="140", gain_channel="140")
        one = noise.contributions(PRINTED, spectrum, 178e-6, FROZEN, DECISION)
        two = noise.contributions(doubled, spectrum, 178e-6, FROZEN, DECISION)
        for name in one:
            self.assertAlmostEqual(two[name] * 2, one[name], delta=1e-9)


def table(amplifier, switch, total_scale=1.0):
    """A noise table as ngspice writes it with every device's part: the amplifier's input device and
    a switch of the core, each with its total and one source, flat densities in V/sqrt(Hz)."""
    names = ["frequency", "onoise_spectrum",
             "onoise_n.xamp.xminp.nsg13_hv_pmos", "onoise_n.xamp.xminp.nsg13_hv_pmos_idid",
             "onoise_n.xcore.x65.nsg13_hv_nmos", "onoise_n.xcore.x65.nsg13_hv_nmos_idid"]
    frequency = [1.0, 1e3, 1e6]
    total = math.sqrt(amplifier ** 2 + switch ** 2) * total_scale
    columns = [frequency, [total] * 3, [amplifier] * 3, [amplifier] * 3, [switch] * 3, [switch] * 3]
    return names, columns


class Frozen(unittest.TestCase):
    def test_the_amplifier_is_left_out(self):
        spectrum = noise.frozen_spectrum(*table(30e-9, 10e-9))
        self.assertEqual([f for f, _ in spectrum], [1.0, 1e3, 1e6])
        for _, density in spectrum:
            self.assertAlmostEqual(density, 10e-9, delta=1e-15)

    def test_unequal_parts_in_the_other_order(self):
        for _, density in noise.frozen_spectrum(*table(10e-9, 30e-9)):
            self.assertAlmostEqual(density, 30e-9, delta=1e-15)

    def test_parts_that_miss_the_total_fail(self):
        with self.assertRaises(ValueError):
            noise.frozen_spectrum(*table(30e-9, 10e-9, total_scale=1.5))

    def test_no_amplifier_fails(self):
        names, columns = table(30e-9, 10e-9)
        names = [name.replace("xamp", "xother") for name in names]
        with self.assertRaises(ValueError):
            noise.frozen_spectrum(names, columns)

    def test_no_total_fails(self):
        names, columns = table(30e-9, 10e-9)
        with self.assertRaises(ValueError):
            noise.frozen_spectrum(names[:1] + names[2:], columns[:1] + columns[2:])


class BadInput(unittest.TestCase):
    def test_interval_outside_phase_one(self):
        for tr_us in (0.0, -5.0, 250.0, 300.0, float("nan")):
            with self.assertRaises(ValueError):
                noise.sample_interval(tr_us)

    def test_missing_or_garbled_figure(self):
        spectrum = [(0.0, 1e-8), (1e5, 1e-8)]
        for name in noise.NEEDED:
            missing = {key: value for key, value in PRINTED.items() if key != name}
            with self.assertRaises(ValueError):
                noise.contributions(missing, spectrum, 178e-6, FROZEN, DECISION)
            for bad in ("0", "-70", "nan"):
                with self.assertRaises(ValueError):
                    noise.contributions(dict(PRINTED, **{name: bad}), spectrum, 178e-6, FROZEN, DECISION)


if __name__ == "__main__":
    unittest.main()
