#---------------------------------------------------------------------
# test_response.py  DC gain, corner and polarity
#---------------------------------------------------------------------
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from spar_measure.errors import MeasureError, PolarityError  # noqa: E402
from spar_measure.raw import read  # noqa: E402
from spar_measure.response import check_polarity, corner_hz, dc_gain_db  # noqa: E402

CASES   = os.path.join(ROOT, "tests", "cases")
RAWS    = ("rc_lowpass_binary_raw.bin", "rc_lowpass_ascii_raw.txt")
RC_FC   = 1000.0
GRID_FC = 173.0


def first_order(frequency, fc, gain=1.0):
    return gain / (1 + 1j * np.asarray(frequency) / fc)


def butterworth3(frequency, fc):
    s = 1j * np.asarray(frequency) / fc
    return 1 / ((s + 1) * (s * s + s + 1))


#---------------------------------------------------------------------
# Corner
#---------------------------------------------------------------------
class Corner(unittest.TestCase):
    def test_rc_raw_files(self):
        for name in RAWS:
            with self.subTest(raw=name):
                raw = read(os.path.join(CASES, name), plot="AC Analysis")
                frequency, h = raw.vectors["frequency"], raw.vectors["v(out)"]
                self.assertAlmostEqual(dc_gain_db(frequency, h), 0.0, delta=0.01)
                self.assertAlmostEqual(corner_hz(frequency, h) / RC_FC, 1.0, delta=0.01)

    def test_first_order_arrays(self):
        frequency = np.logspace(0, 5, 51)
        for fc in (33.0, 250.0, 1590.0):
            with self.subTest(fc=fc):
                self.assertAlmostEqual(corner_hz(frequency, first_order(frequency, fc)) / fc, 1.0, delta=0.01)

    def test_corner_is_relative_to_dc_gain(self):
        frequency = np.logspace(0, 4, 81)
        h = first_order(frequency, 250.0, gain=0.5)
        self.assertAlmostEqual(dc_gain_db(frequency, h), -6.02, places=2)
        self.assertAlmostEqual(corner_hz(frequency, h) / 250.0, 1.0, delta=0.01)

    def test_butterworth_third_order(self):
        frequency = np.logspace(-1, 4, 251)
        fc = corner_hz(frequency, butterworth3(frequency, 250.0))
        self.assertAlmostEqual(fc / 250.0, 1.0, delta=0.01)

    def test_corner_between_grid_points(self):
        # 173 Hz on a 10-point-a-decade grid from 1 Hz, whose points
        # fall at 158.5 and 199.5 Hz
        raw = read(os.path.join(CASES, "corner_grid_raw.txt"))
        frequency = raw.vectors["frequency"]
        for name in ("v(rc)", "v(bw)"):
            with self.subTest(vector=name):
                fc = corner_hz(frequency, raw.vectors[name])
                self.assertAlmostEqual(fc / GRID_FC, 1.0, delta=1e-3)

    def test_grid_starting_in_roll_off(self):
        raw = read(os.path.join(CASES, "rolloff_grid_raw.txt"))
        for name in ("v(rc)", "v(bw)"):
            with self.subTest(vector=name), self.assertRaises(MeasureError):
                corner_hz(raw.vectors["frequency"], raw.vectors[name])

    def test_corner_is_half_power(self):
        frequency = np.logspace(-1, 4, 251)
        h = butterworth3(frequency, 250.0)
        self.assertAlmostEqual(corner_hz(frequency, h) / 250.0, 1.0, delta=1e-5)

    def test_unsorted_input(self):
        frequency = np.logspace(0, 5, 51)
        h = first_order(frequency, 250.0)
        order = np.random.default_rng(7).permutation(len(frequency))
        self.assertAlmostEqual(corner_hz(frequency[order], h[order]), corner_hz(frequency, h))

    def test_response_that_never_falls(self):
        frequency = np.logspace(0, 2, 21)
        with self.assertRaises(MeasureError):
            corner_hz(frequency, first_order(frequency, 1000.0))

    def test_bad_input(self):
        frequency = np.logspace(0, 2, 21)
        h = first_order(frequency, 10.0)
        cases = {
            "lengths differ": (frequency, h[:-1]),
            "zero frequency": (np.concatenate([[0.0], frequency[1:]]), h),
            "nan in response": (frequency, np.where(frequency > 50, np.nan, h)),
            "one point": (frequency[:1], h[:1]),
        }
        for where, (f, values) in cases.items():
            with self.subTest(where=where), self.assertRaises(MeasureError):
                corner_hz(f, values)


#---------------------------------------------------------------------
# Polarity
#---------------------------------------------------------------------
class Polarity(unittest.TestCase):
    def test_rc_raw_file(self):
        raw = read(os.path.join(CASES, RAWS[0]))
        frequency, h = raw.vectors["frequency"], raw.vectors["v(out)"]
        self.assertAlmostEqual(check_polarity(frequency, h), 0.0, delta=1.0)
        with self.assertRaises(PolarityError):
            check_polarity(frequency, -h)

    def test_swapped_pair(self):
        frequency = np.logspace(-1, 4, 51)
        outp = 0.5 * butterworth3(frequency, 250.0)
        outn = -outp
        check_polarity(frequency, outp - outn)
        with self.assertRaises(PolarityError):
            check_polarity(frequency, outn - outp)

    def test_real_response(self):
        frequency = np.array([1.0, 10.0])
        check_polarity(frequency, np.array([0.9, 0.5]))
        with self.assertRaises(PolarityError):
            check_polarity(frequency, np.array([-0.9, -0.5]))

    def test_quadrature_is_neither(self):
        frequency = np.array([1.0, 10.0])
        with self.assertRaises(MeasureError) as caught:
            check_polarity(frequency, np.array([1j, 0.5j]))
        self.assertNotIsInstance(caught.exception, PolarityError)


if __name__ == "__main__":
    unittest.main()
