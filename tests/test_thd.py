#---------------------------------------------------------------------
# test_thd.py  THD of synthesised tones on uneven time steps
#---------------------------------------------------------------------
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from spar_measure.errors import MeasureError  # noqa: E402
from spar_measure.raw import read  # noqa: E402
from spar_measure.thd import thd_pct  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
F0    = 50.0


def uneven_time(periods, steps_per_period, seed):
    # steps between 0.2 and 1.8 times the mean, as a simulator takes them
    rng = np.random.default_rng(seed)
    count = int(periods * steps_per_period)
    steps = rng.uniform(0.2, 1.8, count)
    steps *= periods / F0 / steps.sum()
    return np.concatenate([[0.0], np.cumsum(steps)])


def tone(time, harmonics, amplitude=0.05, offset=0.45):
    signal = amplitude * np.sin(2 * np.pi * F0 * time + 0.3) + offset
    for order, ratio in harmonics.items():
        signal += ratio * amplitude * np.sin(2 * np.pi * order * F0 * time + 0.1 * order)
    return signal


class Distortion(unittest.TestCase):
    def test_known_third_harmonic(self):
        time = uneven_time(7, 300, seed=1)
        self.assertAlmostEqual(thd_pct(time, tone(time, {3: 0.01}), F0), 1.00, delta=0.01)

    def test_several_harmonics(self):
        time = uneven_time(5, 400, seed=2)
        signal = tone(time, {2: 0.003, 3: 0.004, 9: 0.012})
        self.assertAlmostEqual(thd_pct(time, signal, F0), 1.30, delta=0.01)

    def test_harmonics_above_the_count_are_left_out(self):
        time = uneven_time(5, 400, seed=3)
        signal = tone(time, {3: 0.01, 11: 0.05})
        self.assertAlmostEqual(thd_pct(time, signal, F0, harmonics=9), 1.00, delta=0.01)

    def test_pure_tone(self):
        time = uneven_time(4, 300, seed=4)
        self.assertLess(thd_pct(time, tone(time, {}), F0), 0.01)

    def test_only_the_last_periods_count(self):
        # heavy distortion up to the last two periods, none after
        time = uneven_time(6, 300, seed=5)
        signal = tone(time, {})
        early = time < time[-1] - 2 / F0 - 0.1 / F0
        signal[early] += 0.02 * np.sin(2 * np.pi * 3 * F0 * time[early])
        self.assertLess(thd_pct(time, signal, F0, periods=2), 0.01)

        # A window that takes in the change is not one steady tone.
        with self.assertRaises(MeasureError):
            thd_pct(time, signal, F0, periods=5)

    def test_record_exactly_one_window(self):
        time = uneven_time(2, 300, seed=6)
        self.assertAlmostEqual(thd_pct(time, tone(time, {3: 0.01}), F0), 1.00, delta=0.01)

    def test_short_record_fails(self):
        time = uneven_time(1.9, 300, seed=7)
        with self.assertRaises(MeasureError):
            thd_pct(time, tone(time, {3: 0.01}), F0, periods=2)

    def test_tones_off_the_frequency(self):
        raw = read(os.path.join(CASES, "off_tones_raw.bin"))
        time = raw.vectors["time"]
        self.assertAlmostEqual(thd_pct(time, raw.vectors["v(t50)"], F0), 2.236, delta=0.01)
        for name in ("v(t51)", "v(t525)"):
            with self.subTest(tone=name), self.assertRaises(MeasureError):
                thd_pct(time, raw.vectors[name], F0)

    def test_bad_input(self):
        time = uneven_time(3, 100, seed=8)
        signal = tone(time, {})
        cases = {
            "time falls": dict(time=time[::-1], signal=signal),
            "lengths differ": dict(time=time, signal=signal[:-1]),
            "nan in signal": dict(time=time, signal=np.where(time > 0.03, np.nan, signal)),
            "no tone": dict(time=time, signal=np.zeros_like(time)),
            "fractional periods": dict(time=time, signal=signal, periods=1.5),
            "zero frequency": dict(time=time, signal=signal, f0=0.0),
        }
        for where, arguments in cases.items():
            arguments.setdefault("f0", F0)
            with self.subTest(where=where), self.assertRaises(MeasureError):
                thd_pct(**arguments)


if __name__ == "__main__":
    unittest.main()
