import io
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LOGIC = ("failures", "code_err_max")


def case(name):
    return (CASES / name).read_text()


class Figures(unittest.TestCase):
    def test_passing_bench(self):
        self.assertEqual(logic.figures(case("logic_tb_pass.log"), LOGIC), [("failures", 0), ("code_err_max", 2)])

    def test_bench_with_a_miss(self):
        self.assertEqual(logic.figures(case("logic_tb_miss.log"), LOGIC), [("failures", 1), ("code_err_max", 3)])

    def test_order_of_names(self):
        names = ("code_err_max", "failures")
        self.assertEqual(logic.figures(case("logic_tb_miss.log"), names), [("code_err_max", 3), ("failures", 1)])

    def test_reset_bench(self):
        self.assertEqual(logic.figures(case("reset_tb.log"), ("unknown_outputs",)), [("unknown_outputs", 0)])

    def test_other_figures_are_left(self):
        self.assertEqual(logic.figures(case("reset_tb.log") + "unknown_outputs_later = 4\n", ("unknown_outputs",)),
                         [("unknown_outputs", 0)])

    def test_truncated_log_fails(self):
        with self.assertRaisesRegex(logic.BenchFailed, "no failures and no code_err_max"):
            logic.figures(case("logic_tb_truncated.log"), LOGIC)

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(logic.BenchFailed, "printed no failures$"):
            logic.figures(case("logic_tb_no_failures.log"), LOGIC)

    def test_fatal_fails(self):
        with self.assertRaisesRegex(logic.BenchFailed, "still running"):
            logic.figures(case("logic_tb_fatal.log"), LOGIC)

    def test_garbled_figure_fails(self):
        with self.assertRaisesRegex(logic.BenchFailed, "failures is not a count: '-1'"):
            logic.figures(case("logic_tb_garbled.log"), LOGIC)

    def test_figure_printed_twice_fails(self):
        with self.assertRaisesRegex(logic.BenchFailed, "failures printed twice"):
            logic.figures(case("logic_tb_twice.log"), LOGIC)

    def test_empty_log_fails(self):
        with self.assertRaises(logic.BenchFailed):
            logic.figures("", ("unknown_outputs",))


def completed(returncode, stdout=""):
    return subprocess.CompletedProcess([], returncode, stdout, "")


class Main(unittest.TestCase):
    def run_main(self, outcomes, bench="logic"):
        calls = []

        def fake(command, **kwargs):
            calls.append(command)
            return outcomes[len(calls) - 1]

        out = io.StringIO()
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.dict("os.environ", {"SIGNOFF_DIR": folder}), \
                mock.patch.object(logic.subprocess, "run", side_effect=fake), redirect_stdout(out):
            logic.main([bench])
        return calls, out.getvalue()

    def test_prints_the_log(self):
        calls, out = self.run_main([completed(0), completed(0, case("logic_tb_miss.log"))])
        self.assertEqual(calls[0][:5], ["iverilog", "-g2012", "-s", "logic_tb", "-o"])
        self.assertTrue(calls[0][-1].endswith("model/adc_sign.sv"))
        self.assertEqual(calls[1], ["vvp", "-n", "logic.vvp"])
        self.assertIn("failures = 1\n", out)
        self.assertIn("code_err_max = 3\n", out)

    def test_reset_bench_compiles_its_own_top(self):
        calls, out = self.run_main([completed(0), completed(0, case("reset_tb.log"))], bench="reset")
        self.assertEqual(calls[0][3], "reset_tb")
        self.assertIn("unknown_outputs = 0\n", out)

    def test_iverilog_failure(self):
        with self.assertRaises(SystemExit) as stop:
            self.run_main([completed(1, "syntax error")])
        self.assertIn("iverilog failed on logic", str(stop.exception.code))

    def test_vvp_failure(self):
        with self.assertRaises(SystemExit) as stop:
            self.run_main([completed(0), completed(1, case("logic_tb_fatal.log"))])
        self.assertIn("vvp failed on logic (1)", str(stop.exception.code))

    def test_missing_figure_after_a_clean_exit(self):
        with self.assertRaises(SystemExit) as stop:
            self.run_main([completed(0), completed(0, case("logic_tb_truncated.log"))])
        self.assertIn("printed no failures", str(stop.exception.code))

    def test_unknown_bench(self):
        with self.assertRaises(SystemExit) as stop, redirect_stdout(io.StringIO()), \
                mock.patch("sys.stderr", io.StringIO()):
            logic.main(["channel"])
        self.assertNotEqual(stop.exception.code, 0)


if __name__ == "__main__":
    unittest.main()
