#---------------------------------------------------------------------
# test_clock_cases.py  Results and clock events of the case script
#---------------------------------------------------------------------
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import clock_cases  # noqa: E402

# what signoff sim prints for the startup bench with its own row at
# tramp=10m and a duty set by --at
SIM_OUTPUT = """\
startup tt duty=0.4: settle_ms=11.024, vddl_final=1.3472, points=40123
startup tt duty=0.4 tramp=10m: settle_ms=16.741, vddl_final=1.3471, points=41012
startup slow duty=0.4 tramp=10m: ngspice failed: timestep too small
row startup_slow_ramp, met on the schematic: 16.741 ms (at most 20) at tt duty=0.4 tramp=10m
Not a sign-off. Schematic of bias; runs in build/clock_cases/duty_40/tt/spec
"""


class Results(unittest.TestCase):
    def test_each_run_kept(self):
        found = clock_cases.results_of(SIM_OUTPUT)
        self.assertEqual(sorted(found), [("startup", "slow", "duty=0.4 tramp=10m"),
                                         ("startup", "tt", "duty=0.4"),
                                         ("startup", "tt", "duty=0.4 tramp=10m")])
        self.assertEqual(found[("startup", "tt", "duty=0.4")]["settle_ms"], "11.024")
        self.assertEqual(found[("startup", "tt", "duty=0.4 tramp=10m")]["settle_ms"], "16.741")
        self.assertIn("fault", found[("startup", "slow", "duty=0.4 tramp=10m")])

    def test_each_run_judged(self):
        case = clock_cases.Case("duty_40", "CLK duty 40 %", ["startup"], {"duty": "0.4"})
        run = clock_cases.Run(case, "tt", status=0, results=clock_cases.results_of(SIM_OUTPUT))
        verdicts = []
        lines = clock_cases.run_lines(run, {}, verdicts)
        self.assertEqual(len(lines), 2)
        self.assertIn("settle_ms=11.024", lines[0])
        self.assertIn("settle_ms=16.741", lines[1])
        self.assertEqual([met for _, _, met in verdicts], [True, False])


class ClockReturn(unittest.TestCase):
    def test_moved_as_the_deck_moves_it(self):
        # benches/clock_events.sp starts and stops the clock at 0.95 of a period
        period = 1 / 4096
        for case in clock_cases.CASES:
            if case.clock_return:
                with self.subTest(case=case.name):
                    nominal = clock_cases.seconds(case.at[case.clock_return])
                    moved = clock_cases.return_time(case)
                    self.assertAlmostEqual((moved / period) % 1, 0.95, places=9)
                    self.assertLess(abs(moved - nominal), period)

    def test_clocked_cases_estimated_longest(self):
        runs = [clock_cases.Run(case, corner) for case in clock_cases.CASES for corner in case.corners]
        self.assertEqual(len({(run.case.name, run.corner) for run in runs}), len(runs))
        clocked = [case.cpu_minutes for case in clock_cases.CASES if case.benches in (["clock_events"], ["startup"])]
        cheap = [case.cpu_minutes for case in clock_cases.CASES if case.benches not in (["clock_events"], ["startup"])]
        self.assertGreater(min(clocked), max(cheap))


if __name__ == "__main__":
    unittest.main()
