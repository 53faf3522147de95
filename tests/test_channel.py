import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import channel  # noqa: E402

HIGH = 1.2


def levels(code):
    return [HIGH * ((code >> index) & 1) for index in range(8)]


def run_rows(code, t_done, before_mv, after_mv, range_err=0, stop=None):
    """Columns of channel.txt: time, vout - vmm, vddd, done, range_err, d0..d7."""
    rows = []
    stop = stop or t_done + 1e-3
    for index in range(int(stop / 1e-6) + 1):
        time = index * 1e-6
        done = HIGH if time >= t_done else 0.0
        out = (before_mv if time < t_done + 450e-6 else after_mv) * 1e-3
        bits = levels(code) if time >= t_done else levels(128)
        rows.append([time, out, HIGH, done, HIGH * range_err, *bits])
    return rows


class Codes(unittest.TestCase):
    def test_levels_to_code(self):
        for code in (0, 1, 77, 128, 200, 255):
            self.assertEqual(channel.code_from_levels(levels(code), HIGH), code)

    def test_bit_order(self):
        self.assertEqual(channel.code_from_levels([HIGH] + [0.0] * 7, HIGH), 1)
        self.assertEqual(channel.code_from_levels([0.0] * 7 + [HIGH], HIGH), 128)

    def test_level_in_between_is_no_bit(self):
        with self.assertRaises(ValueError):
            channel.code_from_levels([0.6] + [0.0] * 7, HIGH)

    def test_wrong_count(self):
        with self.assertRaises(ValueError):
            channel.code_from_levels([0.0] * 7, HIGH)


class Target(unittest.TestCase):
    def transfer(self, null, slope):
        return [(code, slope * (code - null)) for code in range(256)]

    def test_falling_transfer(self):
        self.assertEqual(channel.target_code(self.transfer(130.3, -21e-6)), 130)
        self.assertEqual(channel.target_code(self.transfer(130.7, -21e-6)), 131)

    def test_rising_transfer(self):
        self.assertEqual(channel.target_code(self.transfer(20.2, 21e-6)), 20)

    def test_order_of_rows_does_not_matter(self):
        rows = self.transfer(200.4, -21e-6)
        self.assertEqual(channel.target_code(list(reversed(rows))), 200)

    def test_missing_code(self):
        with self.assertRaises(ValueError):
            channel.target_code(self.transfer(100, -21e-6)[:-1])

    def test_not_a_number(self):
        rows = self.transfer(100, -21e-6)
        rows[5] = (5, float("nan"))
        with self.assertRaises(ValueError):
            channel.target_code(rows)

    def test_flat(self):
        with self.assertRaises(ValueError):
            channel.target_code([(code, 0.0) for code in range(256)])

    def test_null_point_between_codes(self):
        rows = self.transfer(185.7, -20.3e-6)
        self.assertAlmostEqual(channel.null_point(rows, channel.target_code(rows)), 185.7, places=6)
        rows = self.transfer(40.2, 20.3e-6)
        self.assertAlmostEqual(channel.null_point(rows, channel.target_code(rows)), 40.2, places=6)


class Worst(unittest.TestCase):
    def test_worst_in_both_orders(self):
        self.assertEqual(channel.worst_error([(187, 186), (182, 185)]), 3)
        self.assertEqual(channel.worst_error([(182, 185), (187, 186)]), 3)

    def test_sign_of_the_error_does_not_matter(self):
        self.assertEqual(channel.worst_error([(100, 102)]), 2)
        self.assertEqual(channel.worst_error([(102, 100)]), 2)

    def test_exact_null(self):
        self.assertEqual(channel.worst_error([(186, 186), (185, 185)]), 0)

    def test_no_run(self):
        with self.assertRaises(ValueError):
            channel.worst_error([])


class Arguments(unittest.TestCase):
    def test_two_prestrains(self):
        self.assertEqual(channel.parse_arguments(["--prestrain", "47.3", "46.9"]).prestrain, [47.3, 46.9])

    def test_negative_prestrain(self):
        self.assertEqual(channel.parse_arguments(["--prestrain", "-65.3"]).prestrain, [-65.3])

    def test_garbled(self):
        for argv in (["--prestrain", "47,3"], ["--prestrain", "nan"], ["--prestrain", "inf"], ["--prestrain"], []):
            with self.subTest(argv=argv), self.assertRaises(SystemExit), redirect_stderr(io.StringIO()):
                channel.parse_arguments(argv)


class Logs(unittest.TestCase):
    def test_stopped_transient(self):
        log = "Circuit: * whole channel\ndoAnalyses: TRAN:  Timestep too small; time = 0.00412, timestep = 1.25e-20\nrun simulation(s) aborted\n"
        self.assertEqual(channel.log_errors(log), ["doAnalyses: TRAN:  Timestep too small; time = 0.00412, timestep = 1.25e-20"])

    def test_error_lines_in_any_case(self):
        log = "Error: no such vector v(d8)\nnote: fine\nfatal error in d_cosim\n  ERROR (d_cosim): no image\n"
        self.assertEqual(len(channel.log_errors(log)), 3)

    def test_clean_log(self):
        log = "Reducing trtol to 1 for xspice 'A' devices\n15: condition met: stop  when v(after2_v) > 0.5\ntran simulation interrupted\n"
        self.assertEqual(channel.log_errors(log), [])


class Decks(unittest.TestCase):
    def setUp(self):
        self.environment = mock.patch.dict("os.environ", {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"})
        self.environment.start()
        self.addCleanup(self.environment.stop)

    def test_sweep_carries_the_prestrain(self):
        deck = channel.sweep_deck(-65.3)
        self.assertIn("\nxbridge bp bn 0 bridge dr=-65.3\n", deck)
        self.assertNotIn("\nxbridge bp bn 0 bridge\n", deck)

    def test_sweep_writes_its_own_transfer(self):
        deck = channel.sweep_deck(-65.3, "dac_transfer_2.txt")
        self.assertIn("\nwrdata dac_transfer_2.txt ", deck)
        self.assertNotIn("\nwrdata dac_transfer.txt ", deck)

    def test_channel_carries_the_prestrain_and_its_output(self):
        deck = channel.channel_deck(46.9, "channel_2.txt")
        self.assertIn("xbridge bp bn 0 step bridge_step dr=46.9 dstep=4.2\n", deck)
        self.assertIn("\nwrdata channel_2.txt ", deck)


    def test_channel_keeps_the_default_grid(self):
        deck = channel.channel_deck(46.9, "channel_2.txt")
        self.assertIn("\ntran 1u 0.02 uic\n", deck)

    def test_channel_on_a_finer_grid(self):
        deck = channel.channel_deck(46.9, "channel_2_retry.txt", 0.7e-6)
        self.assertIn("\ntran 1u 0.02 0 7e-07 uic\n", deck)


class Retry(unittest.TestCase):
    STOP = "ngspice failed on channel_1.sp: doAnalyses: TRAN:  Timestep too small; time = 0.000250003, timestep = 1.25e-18"

    def run_with(self, outcomes):
        calls = []

        def fake(name, text, folder):
            calls.append((name, text))
            outcome = outcomes[len(calls) - 1]
            if outcome:
                raise channel.SimulationFailed(outcome)
            return ""

        with mock.patch.object(channel, "simulate", fake), \
                mock.patch.dict("os.environ", {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}):
            result = channel.simulate_channel(1, 47.3, Path("."))
        return result, calls

    def test_clean_run_is_not_repeated(self):
        result, calls = self.run_with([None])
        self.assertEqual(result, ("channel_1.txt", 0))
        self.assertEqual([name for name, _ in calls], ["channel_1"])

    def test_stopped_run_is_repeated_on_a_finer_grid(self):
        result, calls = self.run_with([self.STOP, None])
        self.assertEqual(result, ("channel_1_retry1.txt", 1))
        self.assertEqual([name for name, _ in calls], ["channel_1", "channel_1_retry1"])
        self.assertIn(" 0 7e-07 uic", calls[1][1])
        self.assertIn("wrdata channel_1_retry1.txt ", calls[1][1])

    def test_second_stop_is_repeated_on_a_finer_grid_still(self):
        result, calls = self.run_with([self.STOP, self.STOP, None])
        self.assertEqual(result, ("channel_1_retry2.txt", 2))
        self.assertEqual([name for name, _ in calls], ["channel_1", "channel_1_retry1", "channel_1_retry2"])
        self.assertIn(" 0 5e-07 uic", calls[2][1])
        self.assertIn("wrdata channel_1_retry2.txt ", calls[2][1])

    def test_other_failures_are_not_repeated(self):
        with self.assertRaises(channel.SimulationFailed):
            self.run_with(["ngspice failed on channel_1.sp: Error: no such vector v(d8)"])

    def test_other_failure_of_a_repeat_is_not_repeated(self):
        with self.assertRaises(channel.SimulationFailed):
            self.run_with([self.STOP, "ngspice failed on channel_1_retry1.sp: Error: no such vector v(d8)"])

    def test_third_stop_fails(self):
        with self.assertRaises(channel.SimulationFailed):
            self.run_with([self.STOP, self.STOP, self.STOP])

    def test_stop_is_recognised_in_any_case(self):
        self.assertTrue(channel.stopped_by_timestep("doAnalyses: TRAN:  TIMESTEP TOO SMALL; time = 1e-3"))
        self.assertFalse(channel.stopped_by_timestep("Error: singular matrix"))


class Waveforms(unittest.TestCase):
    def test_average_of_a_ramp(self):
        times = [index * 1e-6 for index in range(101)]
        self.assertAlmostEqual(channel.average(times, times, 20e-6, 40e-6), 30e-6, places=12)

    def test_value_at_interpolates(self):
        self.assertAlmostEqual(channel.value_at([0.0, 1.0], [0.0, 2.0], 0.25), 0.5)

    def test_window_outside_the_run(self):
        with self.assertRaises(ValueError):
            channel.average([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)

    def test_null_result(self):
        result = channel.null_result(run_rows(203, 7.25e-3, 0.8, 8.15, stop=8.3e-3))
        self.assertEqual(result["code"], 203)
        self.assertEqual(result["range_err"], 0)
        self.assertEqual(result["periods"], 14)
        self.assertAlmostEqual(result["step_mv"], 7.35, places=6)

    def test_negative_step_and_range_error(self):
        result = channel.null_result(run_rows(255, 5.75e-3, 3.0, -4.35, range_err=1, stop=6.8e-3))
        self.assertEqual(result["range_err"], 1)
        self.assertAlmostEqual(result["step_mv"], -7.35, places=6)

    def test_done_never_rises(self):
        rows = run_rows(100, 1.0, 0.0, 0.0, stop=3e-3)
        with self.assertRaises(ValueError):
            channel.null_result(rows)

    def test_run_stops_before_the_second_sample(self):
        with self.assertRaises(ValueError):
            channel.null_result(run_rows(100, 2.25e-3, 0.0, 7.0, stop=2.9e-3))


class Tables(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        return handle.name

    def test_reads_numbers(self):
        self.assertEqual(channel.read_table(self.write("0 1.5\n1 2.5\n"), 2), [[0.0, 1.5], [1.0, 2.5]])

    def test_missing_file(self):
        with self.assertRaises(ValueError):
            channel.read_table("/nonexistent/sweep.txt", 2)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            channel.read_table(self.write("0 1.5\n1 x2.5\n"), 2)

    def test_wrong_columns(self):
        with self.assertRaises(ValueError):
            channel.read_table(self.write("0 1.5 3\n"), 2)

    def test_empty(self):
        with self.assertRaises(ValueError):
            channel.read_table(self.write(""), 2)


if __name__ == "__main__":
    unittest.main()
