import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def slacks_of(name):
    path = CASES / name
    return flow.worst_slacks(path.read_text(), path)


class Slacks(unittest.TestCase):
    def test_slow_corner(self):
        self.assertEqual(slacks_of("flow_sta_slow.log"), (412.5031, 0.3125))

    def test_negative_hold_keeps_its_sign(self):
        self.assertEqual(slacks_of("flow_sta_fast.log"), (618.0, -0.0625))

    def test_no_constrained_path_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "no constrained path"):
            slacks_of("flow_sta_unconstrained.log")

    def test_garbled_slack_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "unreadable"):
            slacks_of("flow_sta_garbled.log")

    def test_log_cut_before_the_slacks_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "no worst max slack"):
            slacks_of("flow_sta_cut.log")

    def test_missing_hold_line_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "no worst min slack"):
            flow.worst_slacks("worst slack max 412.5031\n", "excerpt")

    def test_two_setup_lines_fail(self):
        text = "worst slack max 412.5031\nworst slack max 3.0\nworst slack min 0.3125\n"
        with self.assertRaisesRegex(flow.FlowError, "two max"):
            flow.worst_slacks(text, "excerpt")

    def test_missing_log_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "sta_none.log"):
            flow.read_text(CASES / "sta_none.log")


class Worst(unittest.TestCase):
    def test_cases_setup_at_slow_hold_at_fast(self):
        slacks = {"slow": slacks_of("flow_sta_slow.log"), "fast": slacks_of("flow_sta_fast.log")}
        self.assertEqual(flow.worst_over_corners(slacks), (412.5031, "slow", -0.0625, "fast"))

    def test_both_orders(self):
        slow = (412.5031, 0.3125)
        fast = (618.0, -0.0625)
        for slacks in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
            self.assertEqual(flow.worst_over_corners(slacks), (412.5031, "slow", -0.0625, "fast"))

    def test_swapped_corners_both_orders(self):
        slow = (618.0, -0.0625)
        fast = (412.5031, 0.3125)
        for slacks in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
            self.assertEqual(flow.worst_over_corners(slacks), (412.5031, "fast", -0.0625, "slow"))

    def test_no_corner_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_over_corners({})


class Route(unittest.TestCase):
    def test_clean_route(self):
        self.assertEqual(flow.route_violations(CASES / "flow_route_clean.json", CASES / "flow_route_clean.rpt"), 0)

    def test_three_violations(self):
        self.assertEqual(flow.route_violations(CASES / "flow_route_three.json", CASES / "flow_route_three.rpt"), 3)

    def test_report_count(self):
        path = CASES / "flow_route_three.rpt"
        self.assertEqual(flow.drc_report_count(path.read_text(), path), 3)

    def test_count_against_an_empty_report_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "counts 3 violations .* lists 0"):
            flow.route_violations(CASES / "flow_route_three.json", CASES / "flow_route_clean.rpt")

    def test_empty_count_against_a_report_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "counts 0 violations .* lists 3"):
            flow.route_violations(CASES / "flow_route_clean.json", CASES / "flow_route_three.rpt")

    def test_metrics_without_the_final_count_fail(self):
        with self.assertRaisesRegex(flow.FlowError, "no detailedroute__route__drc_errors"):
            flow.route_violations(CASES / "flow_route_nokey.json", CASES / "flow_route_clean.rpt")

    def test_garbled_metrics_fail(self):
        with self.assertRaisesRegex(flow.FlowError, "not JSON"):
            flow.route_violations(CASES / "flow_route_garbled.json", CASES / "flow_route_clean.rpt")

    def test_count_that_is_no_count_fails(self):
        for value in ("-1", "2.5", "true", '"0"', "null"):
            with self.assertRaisesRegex(flow.FlowError, "not a count"):
                flow.route_metric('{"detailedroute__route__drc_errors": %s}' % value, "excerpt")

    def test_garbled_report_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "flow_route_garbled.rpt:3"):
            flow.route_violations(CASES / "flow_route_three.json", CASES / "flow_route_garbled.rpt")

    def test_missing_report_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "5_route_drc.rpt"):
            flow.route_violations(CASES / "flow_route_clean.json", CASES / "5_route_drc.rpt")

    def test_missing_metrics_fail(self):
        with self.assertRaisesRegex(flow.FlowError, "5_2_route.json"):
            flow.route_violations(CASES / "5_2_route.json", CASES / "flow_route_clean.rpt")


if __name__ == "__main__":
    unittest.main()
