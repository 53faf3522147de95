import io
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import mim_total  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def run(*extra, leaves=None, limit="10000"):
    leaves = leaves or [f"amp={CASES / 'mim_amp.spice'}", f"refs={CASES / 'mim_refs.spice'}",
                        f"core=drawn:{CASES / 'mim_core_drawn.txt'}"]
    out = io.StringIO()
    with redirect_stdout(out):
        mim_total.main(["--top", "top", "--levels", str(CASES / "mim_levels.spice"), "--leaf", *leaves,
                        "--limit", limit, *extra])
    return out.getvalue()


class KnownAnswer(unittest.TestCase):
    def test_leaf_area(self):
        # 200 um2 once and twice over, m=2
        self.assertAlmostEqual(mim_total.leaf_mim_um2((CASES / "mim_amp.spice").read_text()), 600, delta=1e-9)
        self.assertAlmostEqual(mim_total.leaf_mim_um2((CASES / "mim_refs.spice").read_text()), 500, delta=1e-9)

    def test_copies(self):
        levels = mim_total.subcircuits((CASES / "mim_levels.spice").read_text())
        self.assertEqual(mim_total.copies("top", levels, ["amp", "refs", "core"]), {"amp": 2, "refs": 1, "core": 1})

    def test_total(self):
        # two op-amps of 600, one reference of 500 and the drawn core's 1234.5
        printed = run()
        self.assertIn("mim_total_um2 = 2934", printed)

    def test_over_the_limit_fails(self):
        with self.assertRaises(SystemExit) as caught, redirect_stdout(io.StringIO()):
            run(limit="2900")
        self.assertIn("over the limit", str(caught.exception.code))


class BadInput(unittest.TestCase):
    def fails(self, **options):
        with self.assertRaises(SystemExit) as caught, redirect_stdout(io.StringIO()):
            run(**options)
        self.assertNotEqual(caught.exception.code, 0)

    def test_missing_netlist(self):
        self.fails(leaves=["amp=/nonexistent/amp.spice"])

    def test_leaf_not_in_the_levels(self):
        self.fails(leaves=[f"amp={CASES / 'mim_amp.spice'}", f"ghost={CASES / 'mim_refs.spice'}"])

    def test_drawn_figure_missing(self):
        empty = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        empty.write("core: 1.0 x 2.0 um\n")
        empty.close()
        self.fails(leaves=[f"amp={CASES / 'mim_amp.spice'}", f"core=drawn:{empty.name}"])

    def test_capacitor_without_size(self):
        with self.assertRaises(ValueError):
            mim_total.leaf_mim_um2("Xc a b cap_cmim w=10u m=1\n")
        with self.assertRaises(ValueError):
            mim_total.leaf_mim_um2("Xc a b cap_cmim w=10u l=abc m=1\n")


if __name__ == "__main__":
    unittest.main()
