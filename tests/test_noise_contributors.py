#---------------------------------------------------------------------
# test_noise_contributors.py  Raw reader and noise grouping
#---------------------------------------------------------------------
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from noise_contributors import SPECTRUM_PLOT, contributors, group_of  # noqa: E402
from spar_measure.raw import RawError, read  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "noise_small_raw.txt")


def case_vectors():
    return read(CASE, plot=SPECTRUM_PLOT).vectors


class RawReader(unittest.TestCase):
    def test_columns(self):
        vectors = case_vectors()
        np.testing.assert_array_equal(vectors["frequency"], [10.0, 200.0])
        np.testing.assert_array_equal(vectors["onoise_spectrum"], [1e-6, 5e-7])

    def test_missing_vector_fails(self):
        vectors = case_vectors()
        del vectors["inoise_spectrum"]
        with self.assertRaises(RawError):
            contributors(vectors)


class Grouping(unittest.TestCase):
    def test_groups(self):
        self.assertEqual(group_of("xdut.xladder.xc.xi3.xpb.msky130_fd_pr__pfet_01v8"), "ladder C, pfet")
        self.assertEqual(group_of("xdut.xtune.xopen.xbias.xika.msky130_fd_pr__nfet_01v8"), "tune bias, nfet")
        self.assertEqual(group_of("xdut.xtune.xopen.xr7.xi2.xna.msky130_fd_pr__nfet_01v8_lvt"), "tune replica, nfet")

    def test_input_referred_known_answer(self):
        table = contributors(case_vectors())
        freq, total, flicker, rows = table[0]
        self.assertEqual(freq, 10.0)
        # gain 2 at 10 Hz: 0.8 uV and 0.6 uV at the output are 0.4 and 0.3 uV at the input
        self.assertAlmostEqual(rows[0][0], 4e-7)
        self.assertEqual(rows[0][1], "ladder A, nfet")
        self.assertAlmostEqual(rows[1][0], 3e-7)
        self.assertAlmostEqual(flicker, 0.36)
        freq, total, flicker, rows = table[1]
        self.assertAlmostEqual(rows[0][0], 2e-7)
        self.assertEqual(rows[0][1], "tune resistor, resistor")


if __name__ == "__main__":
    unittest.main()
