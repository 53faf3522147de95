import math
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UNIT = ("cap_cmim", (("w", 31.5e-6), ("l", 31.5e-6)))
SAMPLE_HOLD = ("cap_cmim", (("w", 51.5e-6), ("l", 51.5e-6)))
STRIP = ("cap_cmim", (("w", 405.5e-6), ("l", 4e-6)))
WIRE = ("cparasitic", (("c", 5e-15),))
MEASURED = {UNIT: 1.5e-12, SAMPLE_HOLD: 4e-12, STRIP: 2.4e-12, WIRE: 5.5e-15}


def core(name):
    return model.capacitors(model.subcircuit((CASES / name).read_text(), "gain_core"))


class Numbers(unittest.TestCase):
    def test_suffixes(self):
        for text, value in (("31.5u", 31.5e-6), ("31.5e-6", 31.5e-6), ("0.4055m", 405.5e-6), ("2meg", 2e6),
                            ("8.4406e-13", 8.4406e-13), ("1.5fF", 1.5e-15), ("4", 4.0), ("-3k", -3e3)):
            with self.subTest(text):
                self.assertAlmostEqual(model.spice_number(text), value, delta=abs(value) * 1e-12)

    def test_not_a_number(self):
        for text in ("", "u", "1.2.3", "abc"):
            with self.subTest(text), self.assertRaises(ValueError):
                model.spice_number(text)


class Capacitances(unittest.TestCase):
    def check(self, found, expected):
        sums = model.loop_capacitances(found, MEASURED)
        for name, value in expected.items():
            with self.subTest(name):
                self.assertAlmostEqual(sums[name], value, delta=1e-18)

    def test_schematic_netlist(self):
        found = core("model_core_schematic.spice")
        self.assertEqual(model.kit_sizes(found), sorted([UNIT, SAMPLE_HOLD, WIRE]))
        self.check(found, {"C1": 4.5e-12, "C2": 1.5e-12, "C_INN": 11e-15, "C_SH": 4e-12, "C_F": 4e-12,
                           "C_SH_INN": 0.0})

    def test_extracted_netlist(self):
        found = core("model_core_extracted.spice")
        self.assertEqual(model.kit_sizes(found), sorted([UNIT, SAMPLE_HOLD, STRIP]))
        self.check(found, {"C1": 3.2e-12, "C2": 1.504e-12, "C_INN": 1.1e-12, "C_SH": 4.004e-12,
                           "C_F": 4.001e-12, "C_SH_INN": 13e-15})

    def test_the_core_is_read_not_the_op_amp(self):
        found = core("model_core_schematic.spice")
        self.assertNotIn(("out", "inn"), [(first, second) for first, second, _, _ in found])

    def test_missing_subcircuit_fails(self):
        with self.assertRaisesRegex(ValueError, "no subcircuit gain_core"):
            core("model_core_missing.spice")

    def test_unterminated_subcircuit_fails(self):
        with self.assertRaisesRegex(ValueError, "no .ends"):
            model.subcircuit(".subckt gain_core a b\nc1 a b 1p\n", "gain_core")

    def test_missing_c2_fails(self):
        found = core("model_core_no_c2.spice")
        with self.assertRaisesRegex(ValueError, "C2"):
            model.loop_capacitances(found, MEASURED)

    def test_missing_cf_fails(self):
        text = (CASES / "model_core_extracted.spice").read_text().replace("X8 cf_bot s_inn", "X8 cf_bot vss")
        found = model.capacitors(model.subcircuit(text, "gain_core"))
        with self.assertRaisesRegex(ValueError, "C_F"):
            model.loop_capacitances(found, MEASURED)

    def test_unmeasured_size_fails(self):
        found = core("model_core_extracted.spice")
        with self.assertRaises(KeyError):
            model.loop_capacitances(found, {UNIT: 1.5e-12})

    def test_kit_capacitor_without_size_fails(self):
        with self.assertRaisesRegex(ValueError, "without"):
            model.capacitors(["X1 a_inn c1_bot cap_cmim w=31.5u"])


class CapacitorDeck(unittest.TestCase):
    def test_one_source_each(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}):
            text = model.capacitor_deck([UNIT, WIRE])
        self.assertIn("xcap0 cap0 0 cap_cmim w=3.15e-05 l=3.15e-05", text)
        self.assertIn("xcap1 cap1 0 cparasitic c=5e-15", text)
        self.assertEqual(text.count("print cap_"), 2)

    def test_read_back(self):
        log = "cap_0 = 1.4934690616e-12\ncap_1 = 5.5e-15\n"
        self.assertEqual(model.measured_capacitors(log, [UNIT, WIRE]), {UNIT: 1.4934690616e-12, WIRE: 5.5e-15})

    def test_missing_or_negative_fails(self):
        with self.assertRaisesRegex(ValueError, "cap_1"):
            model.measured_capacitors("cap_0 = 1.5e-12\n", [UNIT, WIRE])
        with self.assertRaisesRegex(ValueError, "measured"):
            model.measured_capacitors("cap_0 = -1.5e-12\n", [UNIT])


def dac_readings(unit, rest_a, rest_b, codes=model.DAC_CODES):
    """Currents into bp and bn of an ideal binary DAC: bit k carries unit x 2^k, into bn when set."""
    readings = {}
    for code in codes:
        into_bn = sum(unit * 2 ** bit for bit in range(8) if code >> bit & 1)
        into_bp = sum(unit * 2 ** bit for bit in range(8) if not code >> bit & 1)
        readings[code] = (into_bp + rest_a, into_bn + rest_b)
    return readings


class BitCurrents(unittest.TestCase):
    def test_known_dac(self):
        bits, rest, superposition = model.bit_currents(dac_readings(4.2e-9, 0.3e-9, 0.1e-9))
        for bit, current in enumerate(bits):
            self.assertAlmostEqual(current, 4.2e-9 * 2 ** bit, delta=1e-15)
        self.assertAlmostEqual(rest, 0.2e-9, delta=1e-15)
        self.assertAlmostEqual(superposition, 0.0, delta=1e-15)

    def test_swapped_outputs_change_the_sign(self):
        readings = {code: (into_bn, into_bp) for code, (into_bp, into_bn) in dac_readings(4.2e-9, 0.3e-9, 0.1e-9).items()}
        bits, rest, _ = model.bit_currents(readings)
        self.assertAlmostEqual(bits[0], -4.2e-9, delta=1e-15)
        self.assertAlmostEqual(bits[7], -537.6e-9, delta=1e-15)
        self.assertAlmostEqual(rest, -0.2e-9, delta=1e-15)

    def test_half_bit_and_superposition(self):
        readings = dac_readings(4.2e-9, 0.0, 0.0)
        into_bp, into_bn = readings[16]
        readings[16] = (into_bp + 33.6e-9, into_bn - 33.6e-9)
        bits, _, superposition = model.bit_currents(readings)
        self.assertAlmostEqual(bits[4], 33.6e-9, delta=1e-15)
        self.assertAlmostEqual(superposition, -67.2e-9, delta=1e-15)

    def test_without_code_255(self):
        _, _, superposition = model.bit_currents(dac_readings(4.2e-9, 0.0, 0.0, codes=model.DAC_CODES[:-1]))
        self.assertIsNone(superposition)

    def test_missing_bit_fails(self):
        readings = dac_readings(4.2e-9, 0.0, 0.0)
        del readings[32]
        with self.assertRaisesRegex(ValueError, "code 32"):
            model.bit_currents(readings)

    def test_not_a_number_fails(self):
        readings = dac_readings(4.2e-9, 0.0, 0.0)
        readings[2] = (math.nan, 0.0)
        with self.assertRaisesRegex(ValueError, "code 2"):
            model.bit_currents(readings)

    def test_readings_from_the_log(self):
        log = "".join(f"ia_{code}                =  {code * 1e-9:e}\nib_{code} = {-code * 1e-9:e}\n" for code in model.DAC_CODES)
        readings = model.dac_readings(log, model.DAC_CODES)
        self.assertEqual(readings[64], (64e-9, -64e-9))
        with self.assertRaisesRegex(ValueError, "ib_255"):
            model.dac_readings(log.replace("ib_255", "ib_25"), model.DAC_CODES)

    def test_deck_steps_through_the_codes(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}):
            text = model.dac_deck(model.DAC_CODES)
        self.assertIn("meas tran ia_0 find i(vout_a) at=400u", text)
        self.assertIn("meas tran ib_255 find i(vout_b) at=580u", text)
        # d4 rises for code 16 (slot 5) and falls for code 32
        self.assertIn("vcode4 code4 0 pwl(0 0 482u 0 482.01u {vddd} 502u {vddd} 502.01u 0 ", text)
        # every bit is set for 255, the last slot; d7 is already set for 128
        for bit in range(7):
            self.assertRegex(text, rf"vcode{bit} code{bit} 0 pwl\(.* 562u 0 562.01u {{vddd}}\)\n")
        self.assertIn("vcode7 code7 0 pwl(0 0 542u 0 542.01u {vddd})\n", text)


class GainError(unittest.TestCase):
    def test_both_orders(self):
        self.assertAlmostEqual(model.gain_err_pct(70.7, 70.0), 1.0, places=9)
        self.assertAlmostEqual(model.gain_err_pct(69.3, 70.0), 1.0, places=9)

    def test_factor_two(self):
        self.assertAlmostEqual(model.gain_err_pct(71.4, 70.0), 2.0, places=9)
        self.assertAlmostEqual(model.gain_err_pct(70.0, 71.4), 1.4 / 71.4 * 100, places=9)

    def test_no_gain_fails(self):
        for pair in ((70.0, 0.0), (70.0, -70.0), (math.nan, 70.0), (70.0, math.inf)):
            with self.subTest(pair), self.assertRaises(ValueError):
                model.gain_err_pct(*pair)


class NullOutput(unittest.TestCase):
    def test_cases(self):
        cases = model.null_cases((CASES / "model_nulls.log").read_text(), 4)
        self.assertEqual([case["final"] for case in cases], [48, 91, 131, 255])
        self.assertEqual(cases[0]["gauge_ohm"], -66.0)
        self.assertTrue(cases[3]["range_err"])
        self.assertFalse(cases[3]["in_range"])
        self.assertEqual(cases[2]["periods"], 19)
        self.assertEqual(model.worst_code_error(cases), 3)
        self.assertEqual(model.reach_ohm((CASES / "model_nulls.log").read_text()), 64.25)

    def test_worst_in_both_orders(self):
        cases = model.null_cases((CASES / "model_nulls.log").read_text(), 4)
        self.assertEqual(model.worst_code_error(list(reversed(cases))), 3)
        self.assertEqual(model.worst_code_error(cases[:2]), 1)
        self.assertEqual(model.worst_code_error(list(reversed(cases[:2]))), 1)

    def test_search_without_done(self):
        case = {"final": 128, "target": 128, "done": False}
        self.assertEqual(model.code_error(case), 256)

    def test_nothing_to_judge(self):
        with self.assertRaises(ValueError):
            model.worst_code_error([])

    def test_garbled_fails(self):
        with self.assertRaisesRegex(ValueError, "garbled"):
            model.null_cases((CASES / "model_nulls_garbled.log").read_text(), 4)

    def test_unfinished_fails(self):
        text = (CASES / "model_nulls_unfinished.log").read_text()
        with self.assertRaisesRegex(ValueError, "did not finish"):
            model.null_cases(text, 4)
        with self.assertRaisesRegex(ValueError, "no reach_ohm"):
            model.reach_ohm(text)

    def test_missing_case_fails(self):
        with self.assertRaisesRegex(ValueError, "out of order"):
            model.null_cases((CASES / "model_nulls_short.log").read_text(), 4)

    def test_count_must_match_the_gauges(self):
        with self.assertRaisesRegex(ValueError, "of 5 gauges"):
            model.null_cases((CASES / "model_nulls.log").read_text(), 5)

    def test_empty_fails(self):
        with self.assertRaises(ValueError):
            model.null_cases("", 0)


class Parameters(unittest.TestCase):
    def values(self):
        return {name: float(f"{(index + 1) * 1.1e-9:.6g}") for index, name in enumerate(model.PARAMETERS)}

    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_parameters.txt"
            model.write_parameters(path, self.values(), "tt", "cells.spice")
            self.assertEqual(model.read_parameters(path), self.values())

    def test_missing_or_unknown_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_parameters.txt"
            model.write_parameters(path, self.values(), "tt", "cells.spice")
            text = path.read_text()
            path.write_text(text.replace("C_INN = ", "C_OUT = "))
            with self.assertRaisesRegex(ValueError, "not a model parameter"):
                model.read_parameters(path)
            path.write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("VOS")))
            with self.assertRaisesRegex(ValueError, "no VOS"):
                model.read_parameters(path)
            path.write_text(text.replace("VMM = ", "VMM = volts"))
            with self.assertRaises(ValueError):
                model.read_parameters(path)

    def test_overrides_name_every_parameter(self):
        flags = model.overrides("model_gain_tb", dict(self.values(), VOS=-3e-4))
        self.assertEqual(len(flags), len(model.PARAMETERS))
        self.assertIn("-Pmodel_gain_tb.VOS=-0.0003", flags)


if __name__ == "__main__":
    unittest.main()
