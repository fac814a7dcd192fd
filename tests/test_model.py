#!/usr/bin/env python3
"""Tests of the model bench's readers, measurements and fits (tools/zamreg_model.py) and of the line
record (tools/line_record.py), on waveforms and data with known answers."""

import filecmp
import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import line_record  # noqa: E402
import zamreg_model as zm  # noqa: E402


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Readers(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_columns(self):
        path = write(self.folder, "a.txt", " 1 2\n 3 4\n")
        self.assertEqual(zm.read_columns(path, 2).tolist(), [[1, 2], [3, 4]])

    def test_columns_garbled_missing_short(self):
        with self.assertRaises(zm.BenchError):
            zm.read_columns(write(self.folder, "b.txt", " 1 2\n 3 x\n"), 2)
        with self.assertRaises(zm.BenchError):
            zm.read_columns(write(self.folder, "c.txt", " 1 2\n 3 4 5\n"), 2)
        with self.assertRaises(zm.BenchError):
            zm.read_columns(os.path.join(self.folder, "none.txt"), 2)
        with self.assertRaises(zm.BenchError):
            zm.read_columns(write(self.folder, "d.txt", " 1 2\n"), 2)
        with self.assertRaises(zm.BenchError):
            zm.read_columns(write(self.folder, "e.txt", " 1 nan\n 2 3\n"), 2)

    def test_single_row(self):
        self.assertEqual(zm.read_columns(write(self.folder, "s.txt", " 1e6 -2 3\n"), 3, single=True), [1e6, -2, 3])
        with self.assertRaises(zm.BenchError):
            zm.read_columns(write(self.folder, "s2.txt", " 1 2 3\n 4 5 6\n"), 3, single=True)
        with self.assertRaises(zm.BenchError):
            zm.read_columns(write(self.folder, "s3.txt", " 1 2\n"), 3, single=True)

    def test_printed(self):
        path = write(self.folder, "log", "n1_op = 6.86e-01 from= 1e-05\nundershoot_mv = 1.87e+01\n")
        self.assertEqual(zm.read_printed(path, ["n1_op", "undershoot_mv"]), {"n1_op": 0.686, "undershoot_mv": 18.7})

    def test_printed_missing_or_doubled(self):
        path = write(self.folder, "log2", "a = 1\na = 2\n")
        with self.assertRaises(zm.BenchError):
            zm.read_printed(path, ["a"])
        with self.assertRaises(zm.BenchError):
            zm.read_printed(path, ["b"])


class Measurements(unittest.TestCase):
    def test_undershoot(self):
        t = np.linspace(0, 40e-6, 40001)
        v = np.full_like(t, 1.2)
        dip = (t > 20e-6) & (t < 22e-6)
        v[dip] -= 0.020 * np.sin(np.pi * (t[dip] - 20e-6) / 2e-6)
        self.assertAlmostEqual(zm.undershoot_mv(t, v), 20.0, delta=0.05)
        # a rise during the step is no undershoot
        self.assertAlmostEqual(zm.undershoot_mv(t, 2.4 - v), 0.0, delta=0.05)

    def test_undershoot_outside_record(self):
        t = np.linspace(0, 10e-6, 100)
        with self.assertRaises(zm.BenchError):
            zm.undershoot_mv(t, np.ones_like(t))

    def test_error_pct_both_orders(self):
        self.assertAlmostEqual(zm.error_pct(16.0, 20.0), 20.0)
        self.assertAlmostEqual(zm.error_pct(20.0, 16.0), 25.0)
        with self.assertRaises(zm.BenchError):
            zm.error_pct(5.0, 0.0)

    def test_deviation_both_signs(self):
        self.assertAlmostEqual(zm.deviation_from_extremes(1.205, 1.192), 8.0, places=6)
        self.assertAlmostEqual(zm.deviation_from_extremes(1.208, 1.195), 8.0, places=6)
        self.assertAlmostEqual(zm.deviation_from_extremes(1.19, 1.18), 20.0, places=6)
        with self.assertRaises(zm.BenchError):
            zm.deviation_from_extremes(1.19, 1.21)


class Fits(unittest.TestCase):
    def test_amplifier(self):
        v = np.linspace(0.3, 0.5, 201)
        gm1, itail, v0, c = 60e-6, 12e-6, 0.4005, 80e-9
        i = itail * np.tanh(gm1 * (v - v0) / itail) + c
        fit = zm.fit_amplifier(v, i)
        self.assertAlmostEqual(fit["gm1"] / gm1, 1.0, delta=0.01)
        self.assertAlmostEqual(fit["itail"] / itail, 1.0, delta=0.01)
        balance = zm.amplifier_balance(fit)
        self.assertAlmostEqual(itail * np.tanh(gm1 * (balance - v0) / itail) + c, 0.0, delta=1e-10)
        # a falling current is a negative transconductance, not a positive one
        self.assertLess(zm.fit_amplifier(v, -i)["gm1"], 0)

    def test_amplifier_swing(self):
        v = np.linspace(0, 1.6, 321)
        i = np.where(v > 1.1, -6e-6, np.where(v < 0.05, 6e-6, 0.0))
        self.assertEqual(zm.amplifier_swing(v, i, 0.7, 12e-6), (v[v < 0.05].max(), v[v > 1.1].min()))
        with self.assertRaises(zm.BenchError):
            zm.amplifier_swing(v, np.zeros_like(v), 0.7, 12e-6)

    def test_second_stage(self):
        v = np.linspace(0.4, 1.0, 301)
        i = 10e-6 * zm.softplus((v - 0.59) / 0.064) ** 2 - 30e-6
        fit = zm.fit_second_stage(v, i)
        self.assertAlmostEqual(fit["is2"] / 10e-6, 1.0, delta=0.02)
        self.assertAlmostEqual(fit["vt2"], 0.59, delta=0.003)
        self.assertAlmostEqual(fit["isink"] / 30e-6, 1.0, delta=0.01)

    def test_damping(self):
        f = np.logspace(3, 7.3, 80)
        w = 2 * np.pi * f
        g, cpg, cm2, r4, gm4 = 4.7e-6, 0.11e-12, 1.95e-12, 120e3, 157e-6
        tau, amp = r4 * cm2, cm2 * (1 + gm4 * r4)
        y = g + 1j * w * cpg + amp * 1j * w / (1 + 1j * w * tau)
        fit = zm.fit_damping(f, y, g)
        self.assertAlmostEqual(fit["tau"] / tau, 1.0, delta=0.03)
        self.assertAlmostEqual(fit["amp"] / amp, 1.0, delta=0.03)
        self.assertAlmostEqual(fit["g"] / g, 1.0, delta=0.05)

    def test_pass(self):
        p = [5.9e-4, 0.58, 0.074, 1.68, 0.21]
        vsg = np.tile(np.linspace(0.5, 1.3, 41), 4)
        vsd = np.repeat([0.15, 0.3, 0.45, 0.65], 41)
        fit = zm.fit_pass(vsg, vsd, zm.pass_current(p, vsg, vsd))
        self.assertLess(fit["rms_rel"], 1e-3)
        i10 = zm.pass_current([fit[k] for k in ("ispass", "vtp", "vsp", "np", "lam")], 0.87, 0.45)
        self.assertAlmostEqual(i10 / zm.pass_current(p, 0.87, 0.45), 1.0, delta=0.005)

    def test_stage_pole(self):
        f = np.logspace(3, 8, 51)
        tau = 0.9e-9
        self.assertAlmostEqual(zm.stage_pole(f, 438e-6 / (1 + 2j * np.pi * f * tau)) / tau, 1.0, delta=0.01)
        with self.assertRaises(zm.BenchError):
            zm.stage_pole(f[:10], np.ones(10))

    def test_divider_capacitance(self):
        f = np.logspace(4, 8, 41)
        r, c = 26.7e3, 0.5e-12
        tap = (1 / 3) / (1 + 2j * np.pi * f * r * c)
        self.assertAlmostEqual(zm.divider_capacitance(f, tap, r) / c, 1.0, delta=0.02)


class LineRecord(unittest.TestCase):
    def test_committed_record_is_the_generators(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "record.txt")
            line_record.write(path)
            self.assertTrue(filecmp.cmp(path, zm.LINE_RECORD, shallow=False))

    def test_record_shape(self):
        levels, bursts = line_record.read(zm.LINE_RECORD)
        self.assertGreaterEqual(bursts[-1][0], 0.999e-3 - 200e-9)
        self.assertEqual(len(bursts), 8000)  # every edge of 4 MHz over 1 ms
        self.assertTrue(all(1.5 <= level <= 1.8 for _, level, _ in levels))
        self.assertLessEqual(max(peak for _, peak, _, _ in bursts), 0.050)
        self.assertGreater(max(peak for _, peak, _, _ in bursts), 0.040)

    def test_ring(self):
        t = np.arange(0, 30e-9, 0.01e-9)
        shape = line_record.ring(t, 0.05, 120e6, 5e-9)
        self.assertAlmostEqual(np.abs(shape).max(), 0.05, delta=0.0005)
        self.assertLess(shape[np.argmax(np.abs(shape))], 0)  # the first swing is downward
        self.assertLess(np.abs(shape[t > 20e-9]).max(), 0.05 * math.exp(-3) * 1.6)

    def test_pwl_rail(self):
        levels = [(0.0, 1.8, 0.0), (10e-6, 1.5, 1.0)]
        t, v = line_record.pwl(levels, [(5e-6, 0.02, 100e6, 5e-9)], length=20e-6)
        self.assertAlmostEqual(np.interp(10.5e-6, t, v), 1.65, places=6)
        self.assertAlmostEqual(v[-1], 1.5, places=6)
        self.assertAlmostEqual(v[(t >= 5e-6) & (t <= 5.03e-6)].min(), 1.78, delta=0.001)

    def test_read_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            for text in ("level 0 1.6 0.5\nburst 1 x 100 5\n", "level 0 1.6 0.5\n", "level 1 1.6 0.5\nburst 1 1 1 1\n",
                         "level 0 1.6\nburst 1 1 1 1\n"):
                path = write(folder, "r.txt", text)
                with self.assertRaises(line_record.RecordError):
                    line_record.read(path)
            with self.assertRaises(line_record.RecordError):
                line_record.read(os.path.join(folder, "none.txt"))


if __name__ == "__main__":
    unittest.main()
