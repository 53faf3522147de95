import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_tables  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def lines_of(values_file="values.csv", report="report.json"):
    rows = datasheet_tables.read_rows(CASES / "config.toml")
    values = datasheet_tables.read_values(CASES / values_file)
    return {line["row"]: line for line in
            datasheet_tables.table(rows, values, datasheet_tables.read_statuses(CASES / report))}


class Numbers(unittest.TestCase):
    def test_four_digits(self):
        self.assertEqual(datasheet_tables.number(69.7541), "69.75")
        self.assertEqual(datasheet_tables.number(201.684), "201.7")
        self.assertEqual(datasheet_tables.number(0.0972836), "0.09728")
        self.assertEqual(datasheet_tables.number(1.0), "1")
        self.assertEqual(datasheet_tables.number(-11.288), "-11.29")

    def test_limits(self):
        self.assertEqual(datasheet_tables.limit_text({"min": 67.9, "max": 72.1}), "67.9 to 72.1")
        self.assertEqual(datasheet_tables.limit_text({"min": -300, "max": 300}), "within +/-300")
        self.assertEqual(datasheet_tables.limit_text({"max": 20}), "at most 20")
        self.assertEqual(datasheet_tables.limit_text({"min": 78}), "at least 78")
        with self.assertRaises(ValueError):
            datasheet_tables.limit_text({"name": "bare"})


class Table(unittest.TestCase):
    def test_locked_rows_first(self):
        self.assertEqual(list(lines_of()), ["gain", "noise", "noise_stretch", "offset", "model_gain",
                                            "dac_reach_margin (own)"])

    def test_corners(self):
        gain = lines_of()["gain"]
        self.assertEqual((gain["least"], gain["typical"], gain["greatest"]), ("68.2", "69.75", "70.9"))
        # the worst of a two-sided row lies furthest from the middle of its limits
        self.assertEqual(gain["worst_at"], "ff_hot")

    def test_worst_of_one_sided_rows(self):
        lines = lines_of()
        self.assertEqual(lines["noise"]["worst_at"], "ff_hot temp=70")
        self.assertEqual(lines["dac_reach_margin (own)"]["worst_at"], "ss_cold")

    def test_order_of_values_does_not_matter(self):
        text = (CASES / "values.csv").read_text().splitlines()
        with tempfile.TemporaryDirectory() as folder:
            reversed_file = Path(folder) / "values.csv"
            reversed_file.write_text("\n".join([text[0], *reversed(text[1:])]) + "\n")
            rows = datasheet_tables.read_rows(CASES / "config.toml")
            statuses = datasheet_tables.read_statuses(CASES / "report.json")
            backwards = datasheet_tables.table(rows, datasheet_tables.read_values(reversed_file), statuses)
        self.assertEqual(backwards, list(lines_of().values()))

    def test_samples_give_the_mean(self):
        offset = lines_of()["offset"]
        self.assertEqual((offset["least"], offset["typical"], offset["greatest"]), ("-11", "-8", "-5"))
        self.assertIn("30 mismatch samples", offset["worst_at"])

    def test_statuses_from_the_report(self):
        lines = lines_of()
        self.assertEqual(lines["gain"]["status"], "met")
        self.assertEqual(lines["model_gain"]["status"], "pending")
        self.assertEqual(lines["model_gain"]["least"], "")
        self.assertEqual(lines["dac_reach_margin (own)"]["status"], "missed")
        self.assertEqual(lines["noise_stretch"]["status"], "missed (stretch row, gates nothing)")


class BadInput(unittest.TestCase):
    def test_missing_values(self):
        with self.assertRaises(ValueError):
            datasheet_tables.read_values(CASES / "no_such_values.csv")

    def test_garbled_values(self):
        with self.assertRaises(ValueError):
            datasheet_tables.read_values(CASES / "garbled_values.csv")

    def test_row_without_verdict(self):
        with self.assertRaises(ValueError):
            lines_of(report="report_short.json")

    def test_missing_report(self):
        with self.assertRaises(ValueError):
            datasheet_tables.read_statuses(CASES / "no_such_report.json")

    def test_bench_of_unknown_source(self):
        rows = [{"name": "odd", "figure": "odd.figure", "max": 1, "own": True}]
        with self.assertRaises(ValueError):
            datasheet_tables.table(rows, [], {"odd": "met"})

    def test_readme_without_markers(self):
        with self.assertRaises(ValueError):
            datasheet_tables.replace_block("# a README with no table\n", "table")

    def test_readme_block_replaced(self):
        text = f"before\n{datasheet_tables.README_BEGIN}\nold\n{datasheet_tables.README_END}\nafter\n"
        self.assertEqual(datasheet_tables.replace_block(text, "new"), "before\nnew\nafter\n")


if __name__ == "__main__":
    unittest.main()
