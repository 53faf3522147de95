import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "dac_transfer.py"
CASES = ROOT / "tests" / "cases"

UNIT = 4.2e-9
BRIDGE = 2.5e3
IDEAL_END = BRIDGE * UNIT * 255


def run(path, env=None):
    done = subprocess.run([sys.executable, str(SCRIPT)] + ([str(path)] if path else []),
                          capture_output=True, text=True, env=env)
    return done.returncode, dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)


def figures(case):
    code, found = run(CASES / case)
    if code != 0:
        raise AssertionError(f"{case}: exit {code}")
    return {name: float(value) for name, value in found.items()}


class KnownAnswer(unittest.TestCase):
    def test_ideal_transfer(self):
        found = figures("dac_ideal.txt")
        self.assertAlmostEqual(found["dnl_lsb"], 0, delta=1e-6)
        self.assertAlmostEqual(found["reach_ohm"], IDEAL_END / 25e-6, delta=1e-4)
        self.assertEqual(found["slope_sign"], -1)

    def test_rising_transfer_gives_positive_sign(self):
        found = figures("dac_rising.txt")
        self.assertEqual(found["slope_sign"], 1)
        self.assertAlmostEqual(found["reach_ohm"], 107.1, delta=1e-3)

    def test_wide_carry_step(self):
        # one step of 1.5 nominal at the mid-scale carry, against an average of 255.5/255 nominal
        self.assertAlmostEqual(figures("dac_wide_carry.txt")["dnl_lsb"], 1.5 * 255 / 255.5 - 1, delta=1e-5)


class WorstOfTwo(unittest.TestCase):
    def test_reach_takes_the_shorter_end_in_both_orders(self):
        for case in ("dac_offset_up.txt", "dac_offset_down.txt"):
            with self.subTest(case=case):
                self.assertAlmostEqual(figures(case)["reach_ohm"], (IDEAL_END - 0.5e-3) / 25e-6, delta=1e-4)

    def test_worst_dnl_is_the_largest_magnitude_in_both_orders(self):
        # a step of 0.2 nominal and one of 1.3 nominal; the narrow one wins wherever it sits
        for case in ("dac_narrow_first.txt", "dac_narrow_last.txt"):
            with self.subTest(case=case):
                self.assertAlmostEqual(figures(case)["dnl_lsb"], 1 - 0.2 * 255 / 254.5, delta=1e-5)


class BadInput(unittest.TestCase):
    def test_bad_input_fails_and_prints_no_figure(self):
        for case in ("dac_missing_codes.txt", "dac_flat.txt", "dac_garbled.txt", "dac_three_columns.txt", "dac_absent.txt"):
            with self.subTest(case=case):
                code, found = run(CASES / case)
                self.assertNotEqual(code, 0)
                self.assertEqual(found, {})


class RunFolder(unittest.TestCase):
    def test_reads_the_file_in_signoff_dir(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "dac_transfer.txt").write_text((CASES / "dac_ideal.txt").read_text())
            code, found = run(None, env={**os.environ, "SIGNOFF_DIR": folder})
        self.assertEqual(code, 0)
        self.assertEqual(found["slope_sign"], "-1")


if __name__ == "__main__":
    unittest.main()
