import io
import math
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import settle_time  # noqa: E402


def channel_wave(step=0.175, hold_dev=0.0175, hold_tau=1e-6, t_r=72e-6, tau=9e-6, level_r=0.02, high=1.2,
                 dt=1e-7):
    """Two sample periods: clk high from 250 to 500 us and 750 to 1000 us. ra is high for t_R after
    each rise, ps from 0.5 us after ra's fall to the clock's fall. a_out rests at level_r in R and
    approaches level_r - step in S with tau; vout is at 0 in R, follows the step in S and, after
    the fall, starts hold_dev off its held value and returns with hold_tau."""
    rows = []
    for index in range(int(round(1.3e-3 / dt)) + 1):
        time = index * dt
        since_rise = (time - 250e-6) % 500e-6
        clock = high if time >= 250e-6 and since_rise < 250e-6 else 0.0
        ra = high if clock and since_rise < t_r else 0.0
        ps = high if clock and since_rise >= t_r + 0.5e-6 else 0.0
        if clock and ps:
            moved = step * (1 - math.exp(-(since_rise - t_r - 0.5e-6) / tau))
            amplifier, output = level_r - moved, moved
        elif clock:
            amplifier, output = level_r, 0.0
        elif time >= 500e-6:
            held = step * (1 - math.exp(-(250e-6 - t_r - 0.5e-6) / tau))
            amplifier, output = 0.0, held + hold_dev * math.exp(-(since_rise - 250e-6) / hold_tau)
        else:
            amplifier, output = 0.0, 0.0
        rows.append((time, output, clock, amplifier, ra, ps))
    return rows


def write(rows):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    handle.close()
    return handle.name


def run(path):
    out = io.StringIO()
    with redirect_stdout(out):
        settle_time.main([path])
    return {name: float(value) for name, value in (line.split(" = ") for line in out.getvalue().splitlines())}


class KnownAnswer(unittest.TestCase):
    def test_hold_settling(self):
        # 10% of the step off at the fall: ln(100) time constants to 0.1%
        values = run(write(channel_wave()))
        self.assertAlmostEqual(values["t_settle_us"], math.log(100), delta=0.15)
        self.assertAlmostEqual(values["held_step_mv"], 175, delta=0.1)

    def test_twice_the_time_constant_doubles(self):
        one = run(write(channel_wave(hold_tau=1e-6)))["t_settle_us"]
        two = run(write(channel_wave(hold_tau=2e-6)))["t_settle_us"]
        self.assertAlmostEqual(two / one, 2, delta=0.1)

    def test_negative_step(self):
        values = run(write(channel_wave(step=-0.175, hold_dev=-0.0175)))
        self.assertAlmostEqual(values["t_settle_us"], math.log(100), delta=0.15)
        self.assertLess(values["held_step_mv"], 0)

    def test_settled_at_the_fall(self):
        self.assertEqual(run(write(channel_wave(hold_dev=0.0)))["t_settle_us"], 0.0)

    def test_split_timing(self):
        values = run(write(channel_wave(t_r=72e-6, tau=9e-6)))
        self.assertAlmostEqual(values["tr_us"], 72, delta=0.2)
        self.assertAlmostEqual(values["tau_us"], 9, delta=0.1)
        self.assertAlmostEqual(values["tr_over_tau"], 8, delta=0.1)

    def test_split_timing_other_values_and_sign(self):
        values = run(write(channel_wave(step=-0.1, hold_dev=0.0, t_r=60e-6, tau=4e-6)))
        self.assertAlmostEqual(values["tr_us"], 60, delta=0.2)
        self.assertAlmostEqual(values["tau_us"], 4, delta=0.1)
        self.assertAlmostEqual(values["tr_over_tau"], 15, delta=0.4)

    def test_coarse_grid(self):
        # On half-microsecond points the crossings fall between points: 2 us x ln(100) to 0.1%,
        # and a 9 us time constant, each read to a small part of a step.
        values = run(write(channel_wave(hold_tau=2e-6, dt=5e-7)))
        self.assertAlmostEqual(values["t_settle_us"], 2 * math.log(100), delta=0.05)
        self.assertAlmostEqual(values["tau_us"], 9, delta=0.05)

    def test_band_crossing_between_points(self):
        # distance to final falls from 3 to 1 over 1 s, so it passes 2 halfway
        self.assertAlmostEqual(settle_time.band_crossing((0.0, 3.0), (1.0, 1.0), 0.0, 2.0), 0.5)
        self.assertAlmostEqual(settle_time.band_crossing((2.0, -4.0), (4.0, -1.0), 0.0, 1.0), 4.0)


class BadInput(unittest.TestCase):
    def fails(self, path):
        with self.assertRaises(SystemExit) as caught, redirect_stdout(io.StringIO()):
            settle_time.main([path])
        self.assertNotEqual(caught.exception.code, 0)

    def test_missing_file(self):
        self.fails("/nonexistent/settle.txt")

    def test_garbled_row(self):
        path = write(channel_wave())
        Path(path).write_text(Path(path).read_text() + "1.4e-3 nan 0 0 0 0\n")
        self.fails(path)

    def test_short_row(self):
        path = write(channel_wave())
        Path(path).write_text(Path(path).read_text() + "1.4e-3 1.2\n")
        self.fails(path)

    def test_never_settles(self):
        self.fails(write(channel_wave(hold_tau=100e-6)))

    def test_no_split(self):
        rows = [(time, output, clock, amplifier, 0.0, ps) for time, output, clock, amplifier, ra, ps in channel_wave()]
        self.fails(write(rows))

    def test_amplifier_never_settles(self):
        self.fails(write(channel_wave(tau=200e-6, hold_dev=0.0)))


if __name__ == "__main__":
    unittest.main()
