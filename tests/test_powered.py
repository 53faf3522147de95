import os
import re
import sys
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import powered  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


class Nodesets(unittest.TestCase):
    def test_power_up_state(self):
        pairs = powered.nodesets((CASES / "loop_powerup.txt").read_text())
        self.assertEqual(len(pairs), 11)
        self.assertEqual(pairs[0], ("vdd", 3.3))
        self.assertEqual(pairs[1], ("p1a", 0.0))
        self.assertEqual(pairs[-1], ("xbias.vp", 2.23187))

    def test_garbled_state_fails(self):
        with self.assertRaisesRegex(ValueError, "line 7"):
            powered.nodesets((CASES / "loop_powerup_garbled.txt").read_text())

    def test_empty_state_fails(self):
        for text in ((CASES / "loop_powerup_empty.txt").read_text(), ""):
            with self.assertRaisesRegex(ValueError, "no node voltages"):
                powered.nodesets(text)

    def test_not_a_number_fails(self):
        with self.assertRaises(ValueError):
            powered.nodesets(".ic v(vmm) = nan\n")


class Figures(unittest.TestCase):
    def test_printed_figures_in_order(self):
        log = ("No. of Data Rows : 161\n"
               "f_reset             =  1.947600e+05\n"
               "t = 2.000000e+00,0.000000e+00\n"
               "pm_reset = 7.967130e+01\n"
               "op_bad = 0\n"
               "Warning: something = 3\n"
               "pm_deg = 7.967130e+01\n")
        self.assertEqual(powered.figures(log), [("f_reset", "1.947600e+05"), ("pm_reset", "7.967130e+01"),
                                             ("op_bad", "0"), ("pm_deg", "7.967130e+01")])

    def test_nothing_printed(self):
        self.assertEqual(powered.figures("Note: Simulation executed from .control section\n"), [])


class Decks(unittest.TestCase):
    def test_header_after_title_and_absolute_includes(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}):
            text = powered.deck("loop.sp")
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("loop: "))
        self.assertEqual(lines[1:3], ['.include "/run/header.spice"', '.include "/run/cells.spice"'])
        self.assertIn(f'.include "{ROOT / "benches" / "stage.inc"}"', lines)
        self.assertEqual(lines.count(f'.include "{ROOT / "benches" / "middlebrook.inc"}"'), 6)
        self.assertIn(".include stage_nodeset.inc", lines)

    def test_injections_follow_the_middlebrook_lines(self):
        # the shared lines take the series source with + at the load and the current source into the load
        circuit = (ROOT / "benches" / "stage.inc").read_text()
        bench = (ROOT / "benches" / "loop.sp").read_text()
        loops = re.findall(r"^set mb_loop = (\w+) mb_vz = (\w+) mb_iz = (\w+) mb_drv = (\w+) mb_load = (\w+)$",
                           bench, re.M)
        self.assertEqual([name for name, *_ in loops], ["reset", "hold", "amplify_r", "sh_reset", "amplify", "transfer"])
        for name, series, shunt, driver, load in loops:
            with self.subTest(name):
                self.assertRegex(circuit, rf"(?m)^{series} {load} {driver} dc 0 ac 0$")
                self.assertRegex(circuit, rf"(?m)^{shunt} 0 {load} dc 0 ac 0$")


if __name__ == "__main__":
    unittest.main()
