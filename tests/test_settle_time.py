import io
import math
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import settle_time  # noqa: E402


def hold_wave(tau, step, delay=0.0, clock_high=1.2):
    """Clock high until 250 us, low to 500 us, high after; the output steps exponentially at the fall."""
    rows = []
    for index in range(6001):
        time = index * 1e-7
        clock = clock_high if time < 250e-6 or time >= 500e-6 else 0.0
        if 250e-6 <= time < 500e-6:
            since = time - 250e-6 - delay
            value = 1.2 + (step * (1 - math.exp(-since / tau)) if since > 0 else 0.0)
        else:
            value = 1.2
        rows.append((time, value, clock))
    return rows


def write(rows):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write("time vout clk\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    handle.close()
    return handle.name


def run(path):
    out = io.StringIO()
    with redirect_stdout(out):
        settle_time.main([path])
    return dict(line.split(" = ") for line in out.getvalue().split("\n") if line)


class KnownAnswer(unittest.TestCase):
    def test_exponential(self):
        # ln(1000) time constants to 0.1%
        values = run(write(hold_wave(1e-6, 0.175)))
        self.assertAlmostEqual(float(values["t_settle_us"]), math.log(1000), delta=0.15)
        self.assertAlmostEqual(float(values["held_step_mv"]), 175, delta=0.1)

    def test_twice_the_time_constant_doubles(self):
        one = float(run(write(hold_wave(1e-6, 0.175)))["t_settle_us"])
        two = float(run(write(hold_wave(2e-6, 0.175)))["t_settle_us"])
        self.assertAlmostEqual(two / one, 2, delta=0.1)

    def test_negative_step(self):
        values = run(write(hold_wave(1e-6, -0.175)))
        self.assertAlmostEqual(float(values["t_settle_us"]), math.log(1000), delta=0.15)
        self.assertLess(float(values["held_step_mv"]), 0)

    def test_delay_counts_from_the_falling_edge(self):
        values = run(write(hold_wave(1e-6, 0.175, delay=5e-6)))
        self.assertAlmostEqual(float(values["t_settle_us"]), 5 + math.log(1000), delta=0.15)

    def test_rising_edge_is_not_the_start(self):
        # an inverted clock puts the hold phase at the start of the data, where there is no point before it
        rows = [(time, value, 1.2 - clock) for time, value, clock in hold_wave(1e-6, 0.175)]
        with self.assertRaises(SystemExit):
            run(write(rows))


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(SystemExit):
            run("/nonexistent/settle.txt")

    def test_garbled_row(self):
        rows = hold_wave(1e-6, 0.175)
        path = write(rows)
        Path(path).write_text(Path(path).read_text() + "1.0e-3 nan 0\n")
        with self.assertRaises(SystemExit):
            run(path)

    def test_short_row(self):
        path = write(hold_wave(1e-6, 0.175))
        Path(path).write_text(Path(path).read_text() + "1.0e-3 1.2\n")
        with self.assertRaises(SystemExit):
            run(path)

    def test_never_settles(self):
        with self.assertRaises(SystemExit):
            run(write(hold_wave(100e-6, 0.175)))


if __name__ == "__main__":
    unittest.main()
