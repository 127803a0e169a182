#---------------------------------------------------------------------
# test_worst.py  Worst corner of a figure
#---------------------------------------------------------------------
import itertools
import math
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from spar_measure.errors import MeasureError  # noqa: E402
from spar_measure.worst import worst  # noqa: E402

THD = {"tt": 0.48, "slow": 0.69, "fast": 0.27}


class Worst(unittest.TestCase):
    def test_every_order_and_sense(self):
        for order in itertools.permutations(THD.items()):
            with self.subTest(order=[corner for corner, _ in order]):
                self.assertEqual(worst(list(order), "max"), ("slow", 0.69))
                self.assertEqual(worst(dict(order), "max"), ("slow", 0.69))
                self.assertEqual(worst(list(order), "min"), ("fast", 0.27))
                self.assertEqual(worst(dict(order), "min"), ("fast", 0.27))

    def test_two_corners_both_orders(self):
        self.assertEqual(worst([("tt", 0.5), ("slow", 0.7)], "max"), ("slow", 0.7))
        self.assertEqual(worst([("slow", 0.7), ("tt", 0.5)], "max"), ("slow", 0.7))
        self.assertEqual(worst([("tt", 0.5), ("slow", 0.7)], "min"), ("tt", 0.5))
        self.assertEqual(worst([("slow", 0.7), ("tt", 0.5)], "min"), ("tt", 0.5))

    def test_negative_figures(self):
        gain = {"tt": -0.09, "slow": -0.10, "fast": -0.08}
        self.assertEqual(worst(gain, "min"), ("slow", -0.10))
        self.assertEqual(worst(gain, "max"), ("fast", -0.08))

    def test_tie_does_not_depend_on_order(self):
        self.assertEqual(worst([("tt", 1.0), ("fast", 1.0)], "max"), worst([("fast", 1.0), ("tt", 1.0)], "max"))

    def test_bad_input(self):
        cases = {
            "empty dict": {},
            "empty list": [],
            "nan": {"tt": 0.4, "slow": math.nan},
            "not a number": [("tt", "high")],
            "not a pair": [("tt", 0.4, 1)],
            "corner twice": [("tt", 0.4), ("tt", 0.5)],
        }
        for where, values in cases.items():
            for sense in ("max", "min"):
                with self.subTest(where=where, sense=sense), self.assertRaises(MeasureError):
                    worst(values, sense)

    def test_bad_sense(self):
        with self.assertRaises(ValueError):
            worst(THD, "largest")


if __name__ == "__main__":
    unittest.main()
