#---------------------------------------------------------------------
# test_noise_contributors.py  Raw reader and noise grouping
#---------------------------------------------------------------------
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from noise_contributors import contributors, group_of  # noqa: E402
from spice_raw import RawError, parse_ascii_raw, read_ascii_raw  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "noise_small_raw.txt")


class RawReader(unittest.TestCase):
    def test_columns(self):
        columns = read_ascii_raw(CASE)
        self.assertEqual(columns["frequency"], [10.0, 200.0])
        self.assertEqual(columns["onoise_spectrum"], [1e-6, 5e-7])

    def test_truncated_file_fails(self):
        with open(CASE, encoding="ascii") as handle:
            lines = handle.read().splitlines()
        for cut in (len(lines) - 1, len(lines) - 7, 9):
            with self.subTest(cut=cut), self.assertRaises(RawError):
                parse_ascii_raw(lines[:cut])

    def test_garbled_value_fails(self):
        with open(CASE, encoding="ascii") as handle:
            text = handle.read().replace("8.000000000000000e-07", "8.0e-0x")
        with tempfile.NamedTemporaryFile("w", suffix=".raw", delete=False) as handle:
            handle.write(text)
        try:
            with self.assertRaises(RawError):
                read_ascii_raw(handle.name)
        finally:
            os.unlink(handle.name)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            read_ascii_raw(os.path.join(ROOT, "tests", "cases", "absent.raw"))


class Grouping(unittest.TestCase):
    def test_groups(self):
        self.assertEqual(group_of("xdut.xladder.xc.xi3.xpb.msky130_fd_pr__pfet_01v8"), "ladder C, pfet")
        self.assertEqual(group_of("xdut.xtune.xopen.xbias.xika.msky130_fd_pr__nfet_01v8"), "tune bias, nfet")
        self.assertEqual(group_of("xdut.xtune.xopen.xr7.xi2.xna.msky130_fd_pr__nfet_01v8_lvt"), "tune replica, nfet")

    def test_input_referred_known_answer(self):
        table = contributors(read_ascii_raw(CASE))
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
