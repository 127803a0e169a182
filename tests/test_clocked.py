#---------------------------------------------------------------------
# test_clocked.py  Clock-period means, tones, corner and settling
#---------------------------------------------------------------------
import contextlib
import io
import math
import os
import runpy
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from spar_measure.clocked import (corner_hz, phasor, running_mean,  # noqa: E402
                                  settle_time, window_mean)
from spar_measure.errors import MeasureError  # noqa: E402

SCRIPT        = os.path.join(ROOT, "benches", "clock_post.py")
CLOCK_PERIOD  = 1 / 4096.0
RIPPLE_RISE   = 0.01
BASE_HZ       = 16.0
FC_HZ         = 250.0


#---------------------------------------------------------------------
# Synthetic records
#---------------------------------------------------------------------
def uneven_time(stop, steps_per_second, seed):
    # steps between 0.2 and 1.8 times the mean
    rng = np.random.default_rng(seed)
    count = int(round(stop * steps_per_second))
    steps = rng.uniform(0.2, 1.8, count)
    steps *= stop / steps.sum()
    return np.concatenate([[0.0], np.cumsum(steps)])


def clock_time(stop, seed):
    # After every clock edge the steps start short and double, as the
    # simulator takes them, then run loose to the next edge. The edge and
    # the peak of the triangle ripple are points of the record.
    rng = np.random.default_rng(seed)
    edges = np.arange(0.0, stop, CLOCK_PERIOD)
    crowd = CLOCK_PERIOD * np.append(1e-4 * (2.0 ** np.arange(11) - 1), RIPPLE_RISE)
    loose = CLOCK_PERIOD * (0.1 + np.cumsum(rng.uniform(0.04, 0.12, (len(edges), 11)), axis=1))
    loose = np.where(loose < 0.97 * CLOCK_PERIOD, loose, 0.0)
    points = np.concatenate([(edges[:, None] + crowd[None, :]).ravel(), (edges[:, None] + loose).ravel(), [stop]])
    return np.unique(points[points <= stop])


def ripple(time, amplitude):
    # triangle of zero mean, a fast rise after the edge and a slow fall
    phase = np.mod(time / CLOCK_PERIOD, 1.0)
    rising = -amplitude + 2 * amplitude * phase / RIPPLE_RISE
    falling = amplitude - 2 * amplitude * (phase - RIPPLE_RISE) / (1 - RIPPLE_RISE)
    return np.where(phase < RIPPLE_RISE, rising, falling)


def charge_ripple(time, amplitude, settle=2e-3):
    # a jump settling exponentially after the edge, then a linear droop,
    # smooth everywhere but at the edge
    phase = np.mod(time / CLOCK_PERIOD, 1.0)
    return amplitude * (1 - 2 * phase) - 2 * amplitude * (1 - phase) * np.exp(-phase / settle)


def tone(time, frequency, amplitude):
    return np.real(amplitude * np.exp(2j * np.pi * frequency * time))


def butterworth3(frequency, fc):
    s = 1j * np.asarray(frequency) / fc
    return 1 / ((s + 1) * (s * s + s + 1))


def first_order(frequency, fc):
    return 1 / (1 + 1j * np.asarray(frequency) / fc)


def shuffled(seed, *arrays):
    order = np.random.default_rng(seed).permutation(len(arrays[0]))
    return [np.asarray(array)[order] for array in arrays]


#---------------------------------------------------------------------
# Window and running means
#---------------------------------------------------------------------
class WindowMean(unittest.TestCase):
    def setUp(self):
        self.time = clock_time(0.02, seed=1)
        self.wave = 0.45 + 2.0 * self.time + ripple(self.time, 0.005)

    def test_ramp_under_ripple(self):
        # a ramp a + b t averages to its value at the window's middle
        for stop, periods in ((0.0153, 8), (0.0199, 1), (0.01, 40), (0.02, 81)):
            with self.subTest(stop=stop, periods=periods):
                expected = 0.45 + 2.0 * (stop - periods * CLOCK_PERIOD / 2)
                self.assertAlmostEqual(window_mean(self.time, self.wave, stop, CLOCK_PERIOD, periods), expected, places=11)

    def test_whole_record(self):
        periods = int(0.02 / CLOCK_PERIOD)
        time = clock_time(periods * CLOCK_PERIOD, seed=2)
        wave = 1.2 - 3.0 * time + ripple(time, 0.01)
        expected = 1.2 - 3.0 * periods * CLOCK_PERIOD / 2
        self.assertAlmostEqual(window_mean(time, wave, time[-1], CLOCK_PERIOD, periods), expected, places=11)

    def test_partial_period_leaves_ripple(self):
        # three half periods leave half a ripple cycle in the mean
        flat = 0.45 + ripple(self.time, 0.005)
        self.assertAlmostEqual(window_mean(self.time, flat, 0.0101, CLOCK_PERIOD, 4), 0.45, places=12)
        self.assertGreater(abs(window_mean(self.time, flat, 0.0101, CLOCK_PERIOD / 2, 3) - 0.45), 1e-4)

    def test_bad_input(self):
        time, wave = self.time, self.wave
        cases = {
            "window starts before the record": dict(stop=0.001, periods=5),
            "window ends after the record": dict(stop=0.0201, periods=1),
            "fractional periods": dict(stop=0.01, periods=2.5),
            "zero periods": dict(stop=0.01, periods=0),
            "zero period": dict(stop=0.01, period=0.0),
            "nan period": dict(stop=0.01, period=math.nan),
            "nan stop": dict(stop=math.nan),
            "nan in wave": dict(stop=0.01, wave=np.where(time > 0.005, np.nan, wave)),
            "lengths differ": dict(stop=0.01, wave=wave[:-1]),
            "time falls": dict(stop=0.01, time=time[::-1]),
            "time repeats": dict(stop=0.01, time=np.concatenate([time[:10], time[9:-1]])),
            "text wave": dict(stop=0.01, wave=np.array(["0.4"] * len(time))),
        }
        for where, change in cases.items():
            arguments = dict(time=time, wave=wave, stop=None, period=CLOCK_PERIOD, periods=2) | change
            with self.subTest(where=where), self.assertRaises(MeasureError):
                window_mean(**arguments)


class RunningMean(unittest.TestCase):
    def test_ramp_under_ripple(self):
        time = clock_time(0.01, seed=3)
        wave = 0.45 + 2.0 * time + ripple(time, 0.005)
        ends, means = running_mean(time, wave, CLOCK_PERIOD)
        self.assertGreaterEqual(ends[0], CLOCK_PERIOD * (1 - 1e-9))
        self.assertEqual(ends[0], time[np.searchsorted(time, CLOCK_PERIOD * (1 - 1e-9))])
        self.assertEqual(ends[-1], time[-1])
        np.testing.assert_allclose(means, 0.45 + 2.0 * (ends - CLOCK_PERIOD / 2), rtol=0, atol=1e-11)

    def test_record_starting_late(self):
        time = 0.003 + clock_time(0.004, seed=4)
        wave = -0.2 + 5.0 * time + ripple(time - 0.003, 0.002)
        ends, means = running_mean(time, wave, CLOCK_PERIOD)
        self.assertGreaterEqual(ends[0], 0.003 + CLOCK_PERIOD * (1 - 1e-9))
        np.testing.assert_allclose(means, -0.2 + 5.0 * (ends - CLOCK_PERIOD / 2), rtol=0, atol=1e-11)

    def test_step_is_spread_over_one_period(self):
        time = np.array([0.0, 1.0, 1.0 + 1e-9, 3.0, 4.0])
        wave = np.array([0.0, 0.0, 1.0, 1.0, 1.0])
        ends, means = running_mean(time, wave, 2.0)
        np.testing.assert_array_equal(ends, [3.0, 4.0])
        np.testing.assert_allclose(means, [1.0 - 0.5e-9 / 2, 1.0], atol=1e-12)

    def test_bad_input(self):
        time = clock_time(0.002, seed=5)
        wave = ripple(time, 0.001)
        with self.assertRaises(MeasureError):
            running_mean(time, wave, 0.0021)
        for period in (0.0, -CLOCK_PERIOD, math.inf):
            with self.subTest(period=period), self.assertRaises(MeasureError):
                running_mean(time, wave, period)
        with self.assertRaises(MeasureError):
            running_mean(time, np.where(time > 0.001, np.inf, wave), CLOCK_PERIOD)
        with self.assertRaises(MeasureError):
            running_mean(time[:1], wave[:1], CLOCK_PERIOD)


#---------------------------------------------------------------------
# Settling
#---------------------------------------------------------------------
class Settling(unittest.TestCase):
    def test_first_order(self):
        # final + d exp(-t/tau) leaves the band at tau ln(|d| / tolerance)
        time = np.linspace(0.0, 0.05, 50001)
        for step in (0.2, -0.2):
            wave = 0.9 + step * np.exp(-time / 0.004)
            with self.subTest(step=step):
                expected = 0.004 * math.log(0.2 / 1e-3)
                self.assertAlmostEqual(settle_time(time, wave, 0.9, 1e-3) / expected, 1.0, delta=1e-5)

    def test_last_exit_counts(self):
        time = np.arange(6.0)
        wave = np.array([0.0, 1.2, 0.9, 1.06, 1.01, 1.0])
        self.assertAlmostEqual(settle_time(time, wave, 1.0, 0.05), 3.2, places=12)
        self.assertAlmostEqual(settle_time(time, 2.0 - wave, 1.0, 0.05), 3.2, places=12)
        self.assertAlmostEqual(settle_time(time, wave, 1.0, 0.3), 0.7 / 1.2, places=12)

    def test_start(self):
        time = np.arange(6.0)
        wave = np.array([0.0, 1.2, 0.9, 1.06, 1.01, 1.0])
        self.assertEqual(settle_time(time, wave, 1.0, 0.05, start=3.5), 3.5)
        self.assertAlmostEqual(settle_time(time, wave, 1.0, 0.05, start=2.5), 3.2, places=12)
        self.assertEqual(settle_time(time, np.ones(6), 1.0, 0.05), 0.0)

    def test_start_between_points(self):
        # the value at start is interpolated and outside the band
        time = np.array([0.0, 1.0, 2.0])
        wave = np.array([2.0, 0.0, 0.0])
        self.assertAlmostEqual(settle_time(time, wave, 0.0, 0.5, start=0.5), 0.75, places=12)

    def test_bad_input(self):
        time = np.arange(6.0)
        wave = np.array([0.0, 1.2, 0.9, 1.06, 1.01, 1.0])
        cases = {
            "outside at the end": dict(final=-1.0),
            "end just outside": dict(wave=np.append(wave[:-1], 1.051)),
            "start after the record": dict(start=6.0),
            "start before the record": dict(start=-1.0),
            "zero tolerance": dict(tolerance=0.0),
            "nan final": dict(final=math.nan),
            "nan in wave": dict(wave=np.append(wave[:-1], np.nan)),
            "lengths differ": dict(wave=wave[:-1]),
        }
        for where, change in cases.items():
            arguments = dict(time=time, wave=wave, final=1.0, tolerance=0.05) | change
            with self.subTest(where=where), self.assertRaises(MeasureError):
                settle_time(**arguments)


#---------------------------------------------------------------------
# Tones
#---------------------------------------------------------------------
class Phasor(unittest.TestCase):
    def test_pure_tone_forty_points_a_period(self):
        for seed in range(6):
            time = uneven_time(6 / 50.0, 40 * 50.0, seed)
            amplitude = 0.1 * np.exp(1j * (0.7 + seed))
            wave = tone(time, 50.0, amplitude) + 0.3
            with self.subTest(seed=seed):
                measured = phasor(time, wave, 50.0, 1 / 50.0, 5 / 50.0)
                self.assertLess(abs(measured / amplitude - 1), 1e-4)

    def test_sign_convention(self):
        time = uneven_time(0.1, 4000.0, seed=7)
        omega = 2 * np.pi * 50.0 * time
        self.assertLess(abs(phasor(time, np.cos(omega), 50.0, 0.0, 0.1) - 1), 1e-5)
        self.assertLess(abs(phasor(time, np.sin(omega), 50.0, 0.0, 0.1) + 1j), 1e-5)
        self.assertLess(abs(phasor(time, -2 * np.sin(omega), 50.0, 0.0, 0.1) - 2j), 1e-5)

    def test_tones_under_clock_ripple(self):
        time = clock_time(0.1, seed=8)
        amplitudes = {16.0: 0.002 * np.exp(0.4j), 240.0: 0.0005 * np.exp(-2.1j), 2048.0: 1e-5 * np.exp(3.0j)}
        wave = 0.45 + charge_ripple(time, 0.003) + sum(tone(time, f, a) for f, a in amplitudes.items())
        for frequency, amplitude in amplitudes.items():
            with self.subTest(frequency=frequency):
                measured = phasor(time, wave, frequency, 0.03, 0.03 + 1 / BASE_HZ)
                self.assertLess(abs(measured - amplitude), 1e-4 * 0.002)

    def test_bad_input(self):
        time = uneven_time(0.1, 4000.0, seed=9)
        wave = tone(time, 50.0, 1.0)
        cases = {
            "half a period over": dict(stop=0.06),
            "a part in 1e5 over": dict(stop=0.05 + 1e-5 / 50.0),
            "shorter than a period": dict(stop=0.01 + 0.5 / 50.0),
            "empty window": dict(stop=0.01),
            "window before the record": dict(start=-0.02, stop=0.02),
            "window after the record": dict(start=0.08, stop=0.12),
            "zero frequency": dict(frequency=0.0),
            "nan frequency": dict(frequency=math.nan),
            "nan start": dict(start=math.nan),
            "nan in wave": dict(wave=np.where(time > 0.05, np.nan, wave)),
            "complex wave": dict(wave=wave + 0j),
        }
        for where, change in cases.items():
            arguments = dict(time=time, wave=wave, frequency=50.0, start=0.01, stop=0.05) | change
            with self.subTest(where=where), self.assertRaises(MeasureError):
                phasor(**arguments)


#---------------------------------------------------------------------
# Corner
#---------------------------------------------------------------------
TONES_HZ = BASE_HZ * np.array([1, 10, 12, 14, 16, 18, 20, 22, 128])


class Corner(unittest.TestCase):
    def test_butterworth(self):
        for fc in (200.0, 240.0, 250.0, 305.0):
            gains = 20 * np.log10(np.abs(butterworth3(TONES_HZ, fc)))
            with self.subTest(fc=fc):
                self.assertAlmostEqual(corner_hz(TONES_HZ, gains, 0.0) / fc, 1.0, delta=1e-3)

    def test_half_power_not_three_db(self):
        # a first order section crosses -3.0103 dB exactly at its pole
        tones = np.array([10.0, 100.0, 200.0, 300.0, 400.0])
        gains = 20 * np.log10(np.abs(first_order(tones, 250.0)))
        self.assertAlmostEqual(corner_hz(tones, gains, 0.0) / 250.0, 1.0, delta=1e-3)

    def test_reference_is_used(self):
        gains = 20 * np.log10(np.abs(0.5 * butterworth3(TONES_HZ, FC_HZ)))
        self.assertAlmostEqual(corner_hz(TONES_HZ, gains, gains[0]) / FC_HZ, 1.0, delta=1e-3)
        self.assertLess(corner_hz(TONES_HZ, gains, gains[0] + 1.0), 0.95 * FC_HZ)
        with self.assertRaises(MeasureError):
            corner_hz(TONES_HZ, gains, 0.0)

    def test_factor_of_two(self):
        tones = BASE_HZ * np.array([1, 20, 24, 28, 32, 36, 40, 44, 128])
        gains = 20 * np.log10(np.abs(butterworth3(tones, 2 * FC_HZ)))
        self.assertAlmostEqual(corner_hz(tones, gains, 0.0) / (2 * FC_HZ), 1.0, delta=1e-3)

    def test_order_does_not_matter(self):
        gains = 20 * np.log10(np.abs(butterworth3(TONES_HZ, FC_HZ)))
        expected = corner_hz(TONES_HZ, gains, 0.0)
        for seed in range(4):
            tones, values = shuffled(seed, TONES_HZ, gains)
            with self.subTest(seed=seed):
                self.assertAlmostEqual(corner_hz(tones, values, 0.0), expected, places=9)
        self.assertAlmostEqual(corner_hz(TONES_HZ[::-1], gains[::-1], 0.0), expected, places=9)

    def test_bad_input(self):
        gains = 20 * np.log10(np.abs(butterworth3(TONES_HZ, FC_HZ)))
        cases = {
            "never falls": (TONES_HZ[:4], gains[:4], 0.0),
            "below at the lowest tone": (TONES_HZ[5:], gains[5:], 0.0),
            "reference far below": (TONES_HZ, gains, -80.0),
            "two points": (TONES_HZ[[0, 8]], gains[[0, 8]], 0.0),
            "tone given twice": (np.append(TONES_HZ, TONES_HZ[3]), np.append(gains, gains[3]), 0.0),
            "zero tone": (np.append(TONES_HZ, 0.0), np.append(gains, 0.0), 0.0),
            "nan gain": (TONES_HZ, np.where(TONES_HZ > 300, np.nan, gains), 0.0),
            "nan reference": (TONES_HZ, gains, math.nan),
            "lengths differ": (TONES_HZ, gains[:-1], 0.0),
            "complex gains": (TONES_HZ, butterworth3(TONES_HZ, FC_HZ), 0.0),
        }
        for where, (tones, values, reference) in cases.items():
            with self.subTest(where=where), self.assertRaises(MeasureError):
                corner_hz(tones, values, reference)


#---------------------------------------------------------------------
# clock_post.py
#---------------------------------------------------------------------
def raw_bytes(vectors, plot="Transient Analysis"):
    names = list(vectors)
    lines = ["Title: generated by tests/test_clocked.py", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors[names[0]])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    return ("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes()


class ClockPost(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, data):
        with open(os.path.join(self.folder.name, name), "wb") as handle:
            handle.write(data)

    def run_script(self, *arguments, folder=True):
        # in this process, to spare a start of Python and SciPy a run
        stdout, stderr = io.StringIO(), io.StringIO()
        with mock.patch.dict(os.environ), mock.patch.object(sys, "argv", [SCRIPT, *arguments]), \
                contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            os.environ.pop("SIGNOFF_DIR", None)
            if folder:
                os.environ["SIGNOFF_DIR"] = self.folder.name
            try:
                runpy.run_path(SCRIPT, run_name="__main__")
                status = 0
            except SystemExit as done:
                status = done.code if isinstance(done.code, int) else 1
        return subprocess.CompletedProcess(arguments, status, stdout.getvalue(), stderr.getvalue())

    def figures(self, *arguments):
        done = self.run_script(*arguments)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stderr, "")
        figures = {}
        for line in done.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            self.assertTrue(equals, line)
            self.assertNotIn(name, figures)
            figures[name] = float(value)
        return figures

    def assertFails(self, *arguments, folder=True):
        done = self.run_script(*arguments, folder=folder)
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertEqual(done.stdout, "")
        self.assertTrue(done.stderr.strip())
        return done


#---------------------------------------------------------------------
# tones
#---------------------------------------------------------------------
FILTER_TONES = 32.0 * np.array([1, 5, 6, 7, 8, 9, 10, 64])
DC_GAIN      = 0.98
DC_STEP_V    = 0.01
TONE_ARGS    = ["--start", "42.5m", "--stop", "73.75m", "--tones", ",".join(f"{f:g}" for f in FILTER_TONES)]
OFFSET_ARGS  = ["--dc", "--offset-start", "5m", "--offset-stop", "36.25m"]


def filter_record(output_scale=1.0, seed=10):
    # Steady tones through a Butterworth with fc = 250 Hz, a DC step on
    # the input between the two windows and an output offset.
    time = clock_time(0.075, seed)
    rng = np.random.default_rng(seed)
    step = np.where(time > 0.04, DC_STEP_V, 0.0)
    vd = step.copy()
    vo = DC_GAIN * step + 0.003 + charge_ripple(time, 0.002)
    for frequency in FILTER_TONES:
        amplitude = 0.002 * np.exp(1j * rng.uniform(-np.pi, np.pi))
        vd += tone(time, frequency, amplitude)
        vo += tone(time, frequency, DC_GAIN * butterworth3(frequency, FC_HZ) * amplitude)
    return {"time": time, "vd": vd, "vo": output_scale * vo}


class Tones(ClockPost):
    def test_known_filter(self):
        self.write("ac.raw", raw_bytes(filter_record()))
        figures = self.figures("tones", "ac.raw", *TONE_ARGS, *OFFSET_ARGS)
        names = [f"gain_{f:g}hz_db" for f in FILTER_TONES] + ["fc_hz", "stopband_db", "dc_gain_db"]
        self.assertEqual(list(figures), names)
        for frequency in FILTER_TONES:
            expected = 20 * math.log10(DC_GAIN * abs(butterworth3(frequency, FC_HZ)))
            self.assertAlmostEqual(figures[f"gain_{frequency:g}hz_db"], expected, delta=0.01)
        self.assertAlmostEqual(figures["fc_hz"] / FC_HZ, 1.0, delta=1e-3)
        stopband = 20 * math.log10(abs(butterworth3(FILTER_TONES[0], FC_HZ) / butterworth3(FILTER_TONES[-1], FC_HZ)))
        self.assertAlmostEqual(figures["stopband_db"], stopband, delta=0.05)
        self.assertAlmostEqual(figures["dc_gain_db"], 20 * math.log10(DC_GAIN), delta=0.005)

    def test_as_a_separate_process(self):
        self.write("ac.raw", raw_bytes(filter_record()))
        environment = dict(os.environ, SIGNOFF_DIR=self.folder.name)
        done = subprocess.run([sys.executable, SCRIPT, "tones", "ac.raw", *TONE_ARGS], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=120)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("fc_hz = 2", done.stdout)
        done = subprocess.run([sys.executable, SCRIPT, "tones", "absent.raw", *TONE_ARGS], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=120)
        self.assertEqual(done.returncode, 1)
        self.assertEqual(done.stdout, "")
        self.assertIn("absent.raw", done.stderr)

    def test_tone_order_does_not_matter(self):
        self.write("ac.raw", raw_bytes(filter_record()))
        expected = self.figures("tones", "ac.raw", *TONE_ARGS, *OFFSET_ARGS)
        arguments = list(TONE_ARGS)
        arguments[5] = ",".join(f"{f:g}" for f in FILTER_TONES[::-1])
        figures = self.figures("tones", "ac.raw", *arguments, *OFFSET_ARGS)
        self.assertEqual(sorted(figures), sorted(expected))
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, places=6)

    def test_seconds_and_suffixes_agree(self):
        self.write("ac.raw", raw_bytes(filter_record()))
        expected = self.figures("tones", "ac.raw", *TONE_ARGS, *OFFSET_ARGS)
        figures = self.figures("tones", "ac.raw", "--start", "0.0425", "--stop", "73750u", "--tones",
                               ",".join(f"{f:g}" for f in FILTER_TONES[:-1]) + ",2.048k",
                               "--dc", "--offset-start", "0.005", "--offset-stop", "36.25e-3")
        self.assertEqual(figures, expected)

    def test_without_dc(self):
        self.write("ac.raw", raw_bytes(filter_record()))
        figures = self.figures("tones", "ac.raw", *TONE_ARGS)
        self.assertEqual(len(figures), len(FILTER_TONES) + 3)
        self.assertEqual(figures["dc_gain_db"], figures["gain_32hz_db"])

    def test_factor_of_two(self):
        self.write("ac.raw", raw_bytes(filter_record()))
        self.write("ac2.raw", raw_bytes(filter_record(output_scale=2.0)))
        single = self.figures("tones", "ac.raw", *TONE_ARGS, *OFFSET_ARGS)
        double = self.figures("tones", "ac2.raw", *TONE_ARGS, *OFFSET_ARGS)
        for name in single:
            shift = 0.0 if name in ("fc_hz", "stopband_db") else 20 * math.log10(2)
            self.assertAlmostEqual(double[name] - single[name], shift, delta=1e-3 * max(1, abs(single[name])))

    def test_swapped_output_fails(self):
        self.write("ac.raw", raw_bytes(filter_record(output_scale=-1.0)))
        done = self.assertFails("tones", "ac.raw", *TONE_ARGS, *OFFSET_ARGS)
        self.assertIn("swapped", done.stderr)
        self.assertFails("tones", "ac.raw", *TONE_ARGS)

    def test_bad_runs(self):
        record = filter_record()
        data = raw_bytes(record)
        self.write("ac.raw", data)
        self.write("cut.raw", data[:len(data) - 100])
        self.write("header.raw", data[:60])
        self.write("novo.raw", raw_bytes({"time": record["time"], "vd": record["vd"]}))
        self.write("nan.raw", raw_bytes(record | {"vo": np.where(record["time"] > 0.06, np.nan, record["vo"])}))
        self.write("short.raw", raw_bytes({name: values[:len(values) // 2] for name, values in record.items()}))
        cases = {
            "truncated values": ["cut.raw", *TONE_ARGS],
            "truncated header": ["header.raw", *TONE_ARGS],
            "missing file": ["absent.raw", *TONE_ARGS],
            "no vo": ["novo.raw", *TONE_ARGS],
            "nan in vo": ["nan.raw", *TONE_ARGS],
            "window after the record": ["short.raw", *TONE_ARGS],
            "window not whole periods": ["ac.raw", "--start", "42.5m", "--stop", "70m", *TONE_ARGS[4:]],
            "no crossing": ["ac.raw", *TONE_ARGS[:5], "32,160,192"],
            "tone given twice": ["ac.raw", *TONE_ARGS[:5], "32,160,192,192,256,320,2048"],
            "tone not applied": ["ac.raw", *TONE_ARGS[:5], "32,160,192,224,256,288,320,1024,2048"],
            "garbled time": ["ac.raw", "--start", "42.5x", *TONE_ARGS[2:]],
            "garbled tone": ["ac.raw", *TONE_ARGS[:5], "32,160,,256"],
            "no stop": ["ac.raw", *TONE_ARGS[:2], *TONE_ARGS[4:]],
            "dc without offset window": ["ac.raw", *TONE_ARGS, "--dc"],
            "offset window without dc": ["ac.raw", *TONE_ARGS, *OFFSET_ARGS[1:]],
            "offset window not whole periods": ["ac.raw", *TONE_ARGS, "--dc", "--offset-start", "5m", "--offset-stop", "30m"],
            "offset window outside": ["ac.raw", *TONE_ARGS, "--dc", "--offset-start", "-10m", "--offset-stop", "21.25m"],
        }
        for where, arguments in cases.items():
            with self.subTest(where=where):
                self.assertFails("tones", *arguments)
        with self.subTest(where="no run folder"):
            self.assertFails("tones", "ac.raw", *TONE_ARGS, folder=False)


#---------------------------------------------------------------------
# settle
#---------------------------------------------------------------------
SETTLE_WAVES = {"vddl": (1.34, -0.2, 0.002), "vcm": (0.47, 0.1, 0.005)}
SETTLE_BAND  = 1e-3


def settle_record(seed=12, stop=0.06):
    time = clock_time(stop, seed)
    vectors = {"time": time}
    for name, (final, step, tau) in SETTLE_WAVES.items():
        vectors[name] = final + step * np.exp(-time / tau) + ripple(time, 0.01)
    return vectors


def settle_answer(name, band=SETTLE_BAND):
    # The mean over one period of final + d exp(-t/tau) is
    # final + d exp(-t/tau) (tau/P)(exp(P/tau) - 1).
    _, step, tau = SETTLE_WAVES[name]
    spread = tau / CLOCK_PERIOD * math.expm1(CLOCK_PERIOD / tau)
    return tau * math.log(abs(step) * spread / band)


def settle_final(name, stop=0.06):
    final, step, tau = SETTLE_WAVES[name]
    span = 8 * CLOCK_PERIOD
    return final + step * tau / span * (math.exp(-(stop - span) / tau) - math.exp(-stop / tau))


class Settle(ClockPost):
    def test_known_settling(self):
        self.write("startup.raw", raw_bytes(settle_record()))
        expected = 1e3 * max(settle_answer("vddl"), settle_answer("vcm"))
        for order in (("vddl", "vcm"), ("vcm", "vddl")):
            with self.subTest(order=order):
                figures = self.figures("settle", "startup.raw", "--period", "244.140625u",
                                       "--tolerance", *[f"{name}=1m" for name in order])
                self.assertEqual(sorted(figures), sorted(["settle_ms"] + [f"{name}_final" for name in order]))
                self.assertEqual(list(figures)[0], "settle_ms")
                self.assertAlmostEqual(figures["settle_ms"] / expected, 1.0, delta=1e-3)
                for name in SETTLE_WAVES:
                    self.assertAlmostEqual(figures[f"{name}_final"], settle_final(name), delta=1e-6)

    def test_worst_wave_either_order(self):
        # with a tight band on vddl alone, vddl becomes the slower one
        self.write("startup.raw", raw_bytes(settle_record()))
        band = 1e-6
        expected = 1e3 * max(settle_answer("vddl", band), settle_answer("vcm"))
        self.assertGreater(settle_answer("vddl", band), settle_answer("vcm"))
        for order in (["vddl=1u", "vcm=1m"], ["vcm=1m", "vddl=1u"]):
            with self.subTest(order=order):
                figures = self.figures("settle", "startup.raw", "--period", "244.140625u", "--tolerance", *order)
                self.assertAlmostEqual(figures["settle_ms"] / expected, 1.0, delta=1e-3)

    def test_one_wave(self):
        self.write("startup.raw", raw_bytes(settle_record()))
        figures = self.figures("settle", "startup.raw", "--period", "244.140625u", "--tolerance", "vddl=1m")
        self.assertEqual(list(figures), ["settle_ms", "vddl_final"])
        self.assertAlmostEqual(figures["settle_ms"] / (1e3 * settle_answer("vddl")), 1.0, delta=1e-3)

    def test_bad_runs(self):
        record = settle_record()
        data = raw_bytes(record)
        self.write("startup.raw", data)
        self.write("cut.raw", data[:-8])
        self.write("early.raw", raw_bytes(settle_record(stop=0.015)))
        period = ["--period", "244.140625u"]
        cases = {
            "truncated": ["cut.raw", *period, "--tolerance", "vddl=1m"],
            "still moving at the end": ["early.raw", *period, "--tolerance", "vcm=1m"],
            "no such wave": ["startup.raw", *period, "--tolerance", "vref=1m"],
            "wave named twice": ["startup.raw", *period, "--tolerance", "vddl=1m", "vddl=2m"],
            "garbled tolerance": ["startup.raw", *period, "--tolerance", "vddl:1m"],
            "zero tolerance": ["startup.raw", *period, "--tolerance", "vddl=0"],
            "no tolerance": ["startup.raw", *period],
            "no period": ["startup.raw", "--tolerance", "vddl=1m"],
            "period longer than the record": ["startup.raw", "--period", "70m", "--tolerance", "vddl=1m"],
        }
        for where, arguments in cases.items():
            with self.subTest(where=where):
                self.assertFails("settle", *arguments)


#---------------------------------------------------------------------
# settle --event
#---------------------------------------------------------------------
# A rail that ngspice wrote (tests/cases/make_cases.sh): 1.3 V with a
# square ripple of zero period mean, kicked at 5 ms by -50 mV that
# decays with 1 ms.
KICKED_RAIL  = os.path.join(ROOT, "tests", "cases", "kicked_rail_raw.bin")
KICK_AT_S    = 5e-3
KICK_V       = -0.05
KICK_TAU_S   = 1e-3
RAIL_ARGS    = ["--period", "244.140625u", "--tolerance", "vddl=1m"]


def kick_mean(end):
    # period mean of the kick over [end - P, end], once the window starts after it
    spread = KICK_TAU_S / CLOCK_PERIOD * math.expm1(CLOCK_PERIOD / KICK_TAU_S)
    return KICK_V * spread * math.exp(-(end - KICK_AT_S) / KICK_TAU_S)


class RailMove(ClockPost):
    def setUp(self):
        super().setUp()
        with open(KICKED_RAIL, "rb") as handle:
            self.write("events.raw", handle.read())

    def test_kick(self):
        # The deepest mean is that of the first period after the kick.
        expected = 1e3 * kick_mean(KICK_AT_S + CLOCK_PERIOD)
        figures = self.figures("settle", "events.raw", *RAIL_ARGS, "--event", "5m")
        self.assertEqual(list(figures), ["settle_ms", "vddl_final", "vddl_move_mv"])
        self.assertAlmostEqual(figures["vddl_move_mv"] / expected, 1.0, delta=1e-3)
        settle = KICK_AT_S + KICK_TAU_S * math.log(abs(kick_mean(KICK_AT_S)) / SETTLE_BAND)
        self.assertAlmostEqual(figures["settle_ms"] / (1e3 * settle), 1.0, delta=2e-3)
        self.assertAlmostEqual(figures["vddl_final"], 1.3, delta=1e-4)

    def test_without_event(self):
        plain = self.figures("settle", "events.raw", *RAIL_ARGS)
        moved = self.figures("settle", "events.raw", *RAIL_ARGS, "--event", "5m")
        self.assertEqual(list(plain), ["settle_ms", "vddl_final"])
        for name, value in plain.items():
            self.assertEqual(moved[name], value)

    def test_counted_from_the_period_before(self):
        # Any event before the kick sees the same move. From 7 ms the rail
        # only recovers, so the move is the way back to 1.3 V, upward.
        early = self.figures("settle", "events.raw", *RAIL_ARGS, "--event", "2m")
        late = self.figures("settle", "events.raw", *RAIL_ARGS, "--event", "7m")
        self.assertAlmostEqual(early["vddl_move_mv"] / (1e3 * kick_mean(KICK_AT_S + CLOCK_PERIOD)), 1.0, delta=1e-3)
        self.assertAlmostEqual(late["vddl_move_mv"] / (-1e3 * kick_mean(7e-3)), 1.0, delta=5e-3)

    def test_bad_events(self):
        cases = {
            "no period before": ["--event", "100u"],
            "after the record": ["--event", "20m"],
            "garbled time": ["--event", "5x"],
        }
        for where, extra in cases.items():
            with self.subTest(where=where):
                self.assertFails("settle", "events.raw", *RAIL_ARGS, *extra)


if __name__ == "__main__":
    unittest.main()
