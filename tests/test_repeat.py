import io
import os
import sys
import unittest
from contextlib import redirect_stdout
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import repeat  # noqa: E402

ENV = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice", "SIGNOFF_DIR": "."}
STOP = "ngspice failed on offset.sp: doAnalyses: TRAN:  Timestep too small; time = 0.000250003, timestep = 1.25e-18"
LOG = "vout_held = -5.5e-04 from= 7.0e-04 to= 7.4e-04\nvos_uv              =  -7.90922e+00\n"


class Grid(unittest.TestCase):
    def test_own_grid(self):
        text = "t\n.tran 1u 750u uic\n.end\n"
        self.assertEqual(repeat.with_max_step(text, None), text)

    def test_default_maximum_step_is_cut(self):
        # ngspice's own maximum is the step, 1 us, here; a fiftieth of 760 us in the second deck is larger
        self.assertIn("\n.tran 1u 750u 0 7e-07 uic\n", repeat.with_max_step("t\n.tran 1u 750u uic\n.end\n", 0.7))
        self.assertIn("\n.tran 0.1u 760u 0 5e-08 uic\n", repeat.with_max_step("t\n.tran 0.1u 760u uic\n", 0.5))

    def test_a_fiftieth_of_a_short_run(self):
        self.assertIn("\n.tran 1u 20u 0 2e-07\n", repeat.with_max_step("t\n.tran 1u 20u\n", 0.5))

    def test_named_maximum_step_is_cut(self):
        self.assertIn("\n.tran 1u 1.25m 0 5e-07 uic\n", repeat.with_max_step("t\n.tran 1u 1.25m 0 1u uic\n", 0.5))

    def test_control_tran_and_measures(self):
        text = "t\n.meas tran vin_a avg v(a) from=1u to=2u\n.control\ntran 20u 500u 0 1u\n.endc\n"
        self.assertIn("\ntran 20u 500u 0 7e-07\n", repeat.with_max_step(text, 0.7))
        self.assertIn(".meas tran vin_a avg v(a) from=1u to=2u", repeat.with_max_step(text, 0.7))

    def test_not_one_transient_fails(self):
        for text in ("t\n.op\n", "t\n.tran 1u 1m uic\n.tran 1u 2m uic\n"):
            with self.assertRaises(ValueError):
                repeat.with_max_step(text, None)

    def test_garbled_transient_fails(self):
        with self.assertRaises(ValueError):
            repeat.with_max_step("t\n.tran 1u 1m 0 1u 2u 3u\n", 0.5)
        with self.assertRaises(ValueError):
            repeat.with_max_step("t\n.tran abc 1m\n", 0.5)


class Main(unittest.TestCase):
    def run_with(self, outcomes):
        calls = []

        def fake(name, text, folder):
            calls.append((name, [line for line in text.splitlines() if line.startswith(".tran")][0]))
            outcome = outcomes[len(calls) - 1]
            if outcome.startswith("ngspice failed"):
                raise repeat.SimulationFailed(outcome)
            return outcome

        out = io.StringIO()
        with mock.patch.object(repeat, "simulate", fake), mock.patch.dict(os.environ, ENV), redirect_stdout(out):
            repeat.main(["offset.sp"])
        return out.getvalue(), calls

    def test_figures_and_no_repeat(self):
        printed, calls = self.run_with([LOG])
        self.assertEqual(printed, "vos_uv = -7.90922e+00\nretries = 0\n")
        self.assertEqual(calls, [("offset", ".tran 1u 750u uic")])

    def test_stopped_run_is_repeated_on_finer_grids(self):
        printed, calls = self.run_with([STOP, STOP, LOG])
        self.assertEqual(printed, "vos_uv = -7.90922e+00\nretries = 2\n")
        self.assertEqual(calls, [("offset", ".tran 1u 750u uic"), ("offset_retry1", ".tran 1u 750u 0 7e-07 uic"),
                                 ("offset_retry2", ".tran 1u 750u 0 5e-07 uic")])

    def test_no_figure_fails(self):
        with self.assertRaises(SystemExit):
            self.run_with(["Note: measure vos_uv failed\n"])

    def test_figures_of_the_post_script(self):
        with mock.patch.object(repeat.subprocess, "run") as post:
            post.return_value = mock.Mock(returncode=0, stdout="t_settle_us = 4.2\n", stderr="")
            out = io.StringIO()
            with mock.patch.object(repeat, "simulate", lambda name, text, folder: "Note: no figures\n"), \
                    mock.patch.dict(os.environ, ENV), redirect_stdout(out):
                repeat.main(["settle.sp", "--post", "python3 scripts/settle_time.py"])
        self.assertEqual(out.getvalue(), "retries = 0\nt_settle_us = 4.2\n")
        self.assertEqual(post.call_args.args[0], ["python3", "scripts/settle_time.py"])

    def test_failing_post_script_fails(self):
        with mock.patch.object(repeat.subprocess, "run") as post:
            post.return_value = mock.Mock(returncode=1, stdout="", stderr="no data file")
            with mock.patch.object(repeat, "simulate", lambda name, text, folder: LOG), \
                    mock.patch.dict(os.environ, ENV), redirect_stdout(io.StringIO()), self.assertRaises(SystemExit):
                repeat.main(["settle.sp", "--post", "python3 scripts/settle_time.py"])

    def test_three_stops_fail(self):
        with self.assertRaises(SystemExit):
            self.run_with([STOP, STOP, STOP])

    def test_other_failures_are_not_repeated(self):
        with self.assertRaises(SystemExit):
            self.run_with(["ngspice failed on offset.sp: Error: unknown subckt"])


if __name__ == "__main__":
    unittest.main()
