import io
import os
import sys
import unittest
from contextlib import redirect_stdout
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import channel  # noqa: E402
import offset  # noqa: E402

ENV = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice", "SIGNOFF_DIR": "."}
STOP = "ngspice failed on offset.sp: doAnalyses: TRAN:  Timestep too small; time = 0.000250003, timestep = 1.25e-18"
LOG = "vout_held = -5.5e-04 from= 7.0e-04 to= 7.4e-04\nvos_uv              =  -7.90922e+00\n"


class Deck(unittest.TestCase):
    def test_own_grid_and_finer_grid(self):
        with mock.patch.dict(os.environ, ENV):
            own = offset.offset_deck()
            finer = offset.offset_deck(0.5e-6)
        self.assertIn("\n.tran 1u 750u uic\n", own)
        self.assertIn("\n.tran 1u 750u 0 5e-07 uic\n", finer)
        self.assertNotIn("\n.tran 1u 750u uic\n", finer)
        self.assertEqual(own.splitlines()[1:3], ['.include "/run/header.spice"', '.include "/run/cells.spice"'])


class Main(unittest.TestCase):
    def run_with(self, outcomes):
        calls = []

        def fake(name, text, folder):
            calls.append(name)
            outcome = outcomes[len(calls) - 1]
            if outcome.startswith("ngspice failed"):
                raise channel.SimulationFailed(outcome)
            return outcome

        out = io.StringIO()
        with mock.patch.object(channel, "simulate", fake), mock.patch.dict(os.environ, ENV), redirect_stdout(out):
            offset.main([])
        return out.getvalue(), calls

    def test_figure_and_no_repeat(self):
        printed, calls = self.run_with([LOG])
        self.assertEqual(printed, "vos_uv = -7.90922e+00\nretries = 0\n")
        self.assertEqual(calls, ["offset"])

    def test_stopped_run_is_repeated(self):
        printed, calls = self.run_with([STOP, LOG])
        self.assertEqual(printed, "vos_uv = -7.90922e+00\nretries = 1\n")
        self.assertEqual(calls, ["offset", "offset_retry1"])

    def test_no_figure_fails(self):
        with self.assertRaises(SystemExit):
            self.run_with(["Note: measure vos_uv failed\n"])

    def test_three_stops_fail(self):
        with self.assertRaises(SystemExit):
            self.run_with([STOP, STOP, STOP])


if __name__ == "__main__":
    unittest.main()
