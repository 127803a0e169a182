#---------------------------------------------------------------------
# test_raw.py  ngspice raw reader, binary and ASCII
#---------------------------------------------------------------------
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from spar_measure.raw import RawError, read  # noqa: E402

CASES  = os.path.join(ROOT, "tests", "cases")
BINARY = os.path.join(CASES, "rc_lowpass_binary_raw.bin")
ASCII  = os.path.join(CASES, "rc_lowpass_ascii_raw.txt")
NOISE  = os.path.join(CASES, "noise_small_raw.txt")


class Scratch(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, data, name="case.raw"):
        path = os.path.join(self.folder.name, name)
        with open(path, "wb") as handle:
            handle.write(data)
        return path

    def assertFails(self, data, **options):
        with self.assertRaises(RawError):
            read(self.write(data), **options)


#---------------------------------------------------------------------
# Good files
#---------------------------------------------------------------------
class Reading(unittest.TestCase):
    def test_last_plot_is_the_default(self):
        for path in (BINARY, ASCII):
            with self.subTest(path=os.path.basename(path)):
                raw = read(path)
                self.assertEqual(raw.plot, "AC Analysis")
                self.assertTrue(raw.complex)
                self.assertEqual(sorted(raw.vectors), ["frequency", "v(out)"])
                self.assertEqual(len(raw.vectors["frequency"]), 41)
                self.assertFalse(np.iscomplexobj(raw.vectors["frequency"]))
                self.assertTrue(np.iscomplexobj(raw.vectors["v(out)"]))
                self.assertEqual(raw.vectors["frequency"][0], 10.0)

    def test_plot_by_name(self):
        for path in (BINARY, ASCII):
            with self.subTest(path=os.path.basename(path)):
                raw = read(path, plot="Transient Analysis")
                self.assertEqual(raw.plot, "Transient Analysis")
                self.assertFalse(raw.complex)
                self.assertEqual(sorted(raw.vectors), ["time", "v(out)"])
                self.assertEqual(raw.vectors["time"].dtype, np.float64)
                self.assertEqual(len(raw.vectors["time"]), 60)
                self.assertAlmostEqual(raw.vectors["time"][-1], 1e-3)

    def test_binary_and_ascii_agree(self):
        for plot in ("Transient Analysis", "AC Analysis"):
            binary = read(BINARY, plot=plot).vectors
            ascii_ = read(ASCII, plot=plot).vectors
            for name in binary:
                np.testing.assert_allclose(binary[name], ascii_[name], rtol=1e-14, atol=1e-300)

    def test_known_values(self):
        # 1 kHz RC at 10 Hz: 1 / (1 + j 0.01)
        raw = read(BINARY)
        self.assertAlmostEqual(raw.vectors["v(out)"][0], 1 / (1 + 0.01j), places=12)

    def test_title_marks_the_file_generated(self):
        self.assertIn("make_cases.sh", read(BINARY).title)

    def test_real_ascii_case(self):
        raw = read(NOISE)
        self.assertEqual(raw.plot, "Noise Spectral Density Curves")
        np.testing.assert_array_equal(raw.vectors["frequency"], [10.0, 200.0])

    def test_unknown_plot_name_fails(self):
        with self.assertRaises(RawError):
            read(BINARY, plot="DC transfer characteristic")

    def test_missing_file_fails(self):
        with self.assertRaises(RawError):
            read(os.path.join(CASES, "absent.raw"))


#---------------------------------------------------------------------
# Truncated files
#---------------------------------------------------------------------
class Truncated(Scratch):
    def test_binary(self):
        with open(BINARY, "rb") as handle:
            data = handle.read()
        second = data.index(b"Title:", 1)
        values = [data.index(b"Binary:\n", start) + 8 for start in (0, second)]
        cuts = {
            "empty": 0,
            "first header": 100,
            "first values start": values[0],
            "first values, half a number": values[0] + 4,
            "first values, one number short": second - 8,
            "second header": second + 50,
            "second values start": values[1],
            "last number": len(data) - 8,
            "last byte": len(data) - 1,
        }
        for where, cut in cuts.items():
            with self.subTest(where=where):
                self.assertFails(data[:cut])

    def test_ascii(self):
        with open(ASCII, "rb") as handle:
            data = handle.read()
        lines = data.splitlines(keepends=True)
        second = [row for row, line in enumerate(lines) if line.startswith(b"Title:")][1]
        keeps = {
            "first header": 4,
            "first variables": 9,
            "first values, last line dropped": second - 2,
            "second header": second + 5,
            "second variables": second + 9,
            "last line dropped": len(lines) - 2,
        }
        for where, keep in keeps.items():
            with self.subTest(where=where):
                self.assertFails(b"".join(lines[:keep]))

        cuts = {"empty": 0, "last number cut": len(data) - 5, "last value newline": len(data) - 2}
        for where, cut in cuts.items():
            with self.subTest(where=where):
                self.assertFails(data[:cut])

    def test_ascii_line_lost_inside(self):
        with open(ASCII, "rb") as handle:
            lines = handle.read().splitlines(keepends=True)
        for row in (20, 21, 253, 254):
            with self.subTest(row=row):
                self.assertTrue(lines[row].strip())
                self.assertFails(b"".join(lines[:row] + lines[row + 1:]))

    def test_noise_case(self):
        with open(NOISE, "rb") as handle:
            lines = handle.read().splitlines(keepends=True)
        for keep in (len(lines) - 1, len(lines) - 7, 9):
            with self.subTest(keep=keep):
                self.assertFails(b"".join(lines[:keep]))


#---------------------------------------------------------------------
# Garbled files
#---------------------------------------------------------------------
class Garbled(Scratch):
    def edited(self, path, old, new, count=1):
        with open(path, "rb") as handle:
            data = handle.read()
        self.assertIn(old, data)
        return data.replace(old, new, count)

    def test_header_lines(self):
        edits = {
            "points not a number": (b"No. Points: 41", b"No. Points: 4l"),
            "points missing": (b"No. Points: 41\n", b""),
            "line without a colon": (b"Plotname: AC Analysis", b"Plotname AC Analysis"),
            "unknown key": (b"Date:", b"Data:"),
            "unknown flag": (b"Flags: complex", b"Flags: complex fast"),
            "unpadded": (b"Flags: complex", b"Flags: complex unpadded"),
            "real and complex": (b"Flags: complex", b"Flags: real complex"),
            "variable index": (b"\t1\tv(out)\tvoltage", b"\t2\tv(out)\tvoltage"),
            "variable without type": (b"\t1\tv(out)\tvoltage", b"\t1\tv(out)"),
            "unknown vector parameter": (b"grid=3", b"grid=3 shade=2"),
            "no data section": (b"Binary:\n", b"Data:\n"),
        }
        for where, (old, new) in edits.items():
            with self.subTest(where=where):
                # the second plot, the one that is read
                data = self.edited(BINARY, old, new, count=2)
                self.assertFails(data)

    def test_binary_header_in_first_plot(self):
        # the first plot is parsed too, though the last one is returned
        self.assertFails(self.edited(BINARY, b"No. Points: 60", b"No. Points: x60"))

    def test_non_numeric_values(self):
        edits = {
            "letter in real": (b"1.000000000000000e-07", b"1.0000000000000x0e-07"),
            "letter in complex": (b"1.000000000000000e+01,0.000000000000000e+00", b"1.000000000000000e+01,0.0000000000000o0e+00"),
            "nan": (b"3.945362556273667e-07", b"nan"),
            "missing imaginary part": (b"1.000000000000000e+01,0.000000000000000e+00", b"1.000000000000000e+01"),
            "two numbers on a line": (b"\t3.945362556273667e-07", b"\t3.945362556273667e-07 1.0"),
            "point index": (b"\n 7\t", b"\n 8\t"),
        }
        for where, (old, new) in edits.items():
            with self.subTest(where=where):
                self.assertFails(self.edited(ASCII, old, new))

    def test_non_finite_binary_value(self):
        with open(BINARY, "rb") as handle:
            data = bytearray(handle.read())
        start = data.index(b"Binary:\n") + 8
        data[start + 8:start + 16] = np.array([np.nan]).tobytes()
        self.assertFails(bytes(data))

    def test_extra_point(self):
        with open(NOISE, "rb") as handle:
            data = handle.read()
        self.assertFails(data + b" 2\t3.0e+02\n")

    def test_noise_case_value(self):
        data = self.edited(NOISE, b"8.000000000000000e-07", b"8.0e-0x")
        self.assertFails(data)


if __name__ == "__main__":
    unittest.main()
