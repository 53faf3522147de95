import cmath
import io
import math
import sys
import unittest
from contextlib import redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import middlebrook_known  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
DECK = CASES / "middlebrook_loop.sp"


def deck_loop():
    return middlebrook_known.deck_parameters(DECK.read_text())


def ratios(parameters, frequency):
    """Tv and Ti of the deck's loop, worked out by hand: a = A beta, r = Rout/(Rtop + Rbottom)."""
    load = parameters["rtop"] + parameters["rbottom"]
    poles = (1 + 1j * frequency / parameters["f1"]) * (1 + 1j * frequency / parameters["f2"])
    a = parameters["gain"] * parameters["rbottom"] / load / poles
    r = parameters["rout"] / load
    return a + r, (a + 1) / r


class SpiceNumbers(unittest.TestCase):
    def test_suffixes(self):
        for text, value in (("2.5k", 2500.0), ("100meg", 1e8), ("1u", 1e-6), ("9k", 9000.0), ("1e3", 1000.0),
                            ("47", 47.0), ("3p", 3e-12)):
            self.assertAlmostEqual(middlebrook_known.spice_number(text), value, delta=value * 1e-12)

    def test_not_a_number(self):
        for text in ("abc", "", "k1"):
            with self.assertRaises(ValueError):
                middlebrook_known.spice_number(text)


class DeckParameters(unittest.TestCase):
    def test_the_deck(self):
        self.assertEqual(deck_loop(), {"gain": 1000.0, "f1": 1e3, "f2": 1e5, "rout": 2500.0,
                                       "rtop": 9000.0, "rbottom": 1000.0})

    def test_missing_parameter(self):
        with self.assertRaisesRegex(ValueError, "rout"):
            middlebrook_known.deck_parameters(".param gain=1000 f1=1k f2=100k rtop=9k rbottom=1k\n")


class AnalyticLoop(unittest.TestCase):
    def test_combination_gives_the_loop_gain(self):
        # a unilateral amplifier a behind r = Rout/Rload: Tv = a + r, Ti = (a + 1)/r, T = a/(1 + r)
        for a in (9.0, 100.0, 80 * cmath.exp(-1j * 1.2)):
            for r in (0.1, 0.25, 4.0):
                self.assertAlmostEqual(middlebrook_known.middlebrook(a + r, (a + 1) / r), a / (1 + r), places=9)

    def test_single_pole(self):
        loop = {"gain": 400.0, "f1": 10.0, "f2": 1e15, "rout": 0.0, "rtop": 1.0, "rbottom": 1.0}
        found = middlebrook_known.margins(lambda frequency: middlebrook_known.loop_gain(loop, frequency))
        self.assertAlmostEqual(found["a0_db"], 20 * math.log10(200 / math.sqrt(1 + 0.01)), places=6)
        self.assertAlmostEqual(found["f_hz"] / (10 * math.sqrt(200 ** 2 - 1)), 1, places=6)
        self.assertAlmostEqual(found["pm_deg"], 180 - math.degrees(math.atan(math.sqrt(200 ** 2 - 1))), places=4)

    def test_the_deck_loop(self):
        loop = deck_loop()
        found = middlebrook_known.margins(lambda frequency: middlebrook_known.loop_gain(loop, frequency))
        self.assertAlmostEqual(found["a0_db"], 20 * math.log10(80), places=4)
        self.assertAlmostEqual(abs(middlebrook_known.loop_gain(loop, found["f_hz"])), 1, places=6)
        phase = 180 - math.degrees(math.atan(found["f_hz"] / 1e3) + math.atan(found["f_hz"] / 1e5))
        self.assertAlmostEqual(found["pm_deg"], phase, places=4)
        self.assertAlmostEqual(found["pm_deg"], 57.2038, places=3)

    def test_no_crossover(self):
        with self.assertRaises(ValueError):
            middlebrook_known.margins(lambda frequency: 0.5)


class Check(unittest.TestCase):
    def expected(self):
        loop = deck_loop()
        return middlebrook_known.margins(lambda frequency: middlebrook_known.loop_gain(loop, frequency))

    def combined(self, combine):
        loop = deck_loop()
        return middlebrook_known.margins(lambda frequency: combine(*ratios(loop, frequency)))

    def test_hand_worked_ratios_pass(self):
        figures = self.combined(middlebrook_known.middlebrook)
        self.assertEqual(middlebrook_known.compare(figures, self.expected()), [])

    def test_run_of_the_lines_passes(self):
        measured = middlebrook_known.figures((CASES / "middlebrook_loop.log").read_text())
        self.assertEqual(middlebrook_known.compare(measured, self.expected()), [])

    def test_runs_of_faulty_lines_fail(self):
        for name in ("middlebrook_fault_ti_sign.log", "middlebrook_fault_tv_sign.log", "middlebrook_fault_doubled.log"):
            with self.subTest(name):
                measured = middlebrook_known.figures((CASES / name).read_text())
                misses = middlebrook_known.compare(measured, self.expected())
                self.assertTrue(any(miss.startswith("a0") for miss in misses), misses)

    def test_factor_of_two_fails(self):
        for factor in (2, 0.5):
            figures = self.combined(lambda tv, ti: factor * middlebrook_known.middlebrook(tv, ti))
            misses = middlebrook_known.compare(figures, self.expected())
            self.assertEqual(len(misses), 3, misses)

    def test_voltage_injection_alone_fails(self):
        self.assertNotEqual(middlebrook_known.compare(self.combined(lambda tv, ti: tv), self.expected()), [])

    def test_small_errors_pass(self):
        expected = self.expected()
        for sign in (1, -1):
            nearby = {"a0_db": expected["a0_db"] + sign * 0.01, "f_hz": expected["f_hz"] * (1 + sign * 0.002),
                      "pm_deg": expected["pm_deg"] + sign * 0.05}
            self.assertEqual(middlebrook_known.compare(nearby, expected), [])


class Logs(unittest.TestCase):
    def test_figures_of_the_run(self):
        self.assertEqual(middlebrook_known.figures((CASES / "middlebrook_loop.log").read_text()),
                         {"a0_db": 38.0618, "f_hz": 66656.58, "pm_deg": 57.2032})

    def test_bad_logs_fail(self):
        for name, message in (("middlebrook_garbled.log", "not a number"), ("middlebrook_no_margin.log", "pm_known"),
                              ("middlebrook_failed_measure.log", "ngspice reported")):
            with self.subTest(name), self.assertRaisesRegex(ValueError, message):
                middlebrook_known.figures((CASES / name).read_text())

    def test_empty_log_fails(self):
        with self.assertRaisesRegex(ValueError, "a0_known"):
            middlebrook_known.figures("")


class Main(unittest.TestCase):
    def test_pass(self):
        out = io.StringIO()
        with redirect_stdout(out):
            self.assertEqual(middlebrook_known.main([str(DECK), str(CASES / "middlebrook_loop.log")]), 0)
        self.assertIn("give the known loop", out.getvalue())

    def test_failures(self):
        for log in ("middlebrook_garbled.log", "middlebrook_no_margin.log", "middlebrook_failed_measure.log",
                    "no_such_file.log"):
            with self.subTest(log), redirect_stdout(io.StringIO()), self.assertRaises(SystemExit) as stop:
                middlebrook_known.main([str(DECK), str(CASES / log)])
            self.assertIsInstance(stop.exception.code, str)


if __name__ == "__main__":
    unittest.main()
