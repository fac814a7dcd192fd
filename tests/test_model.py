#!/usr/bin/env python3
"""Tests of the model bench's readers, measurements and fits (tools/zamreg_model.py) and of the line
record (tools/line_record.py), on waveforms and data with known answers."""

import filecmp
import math
import os
import re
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

    # the second stage and its boost as fitted at tt on the schematic (model/zamreg.va's form)
    STAGE = {"is2": 2.25e-6, "vt2": 0.574, "vs2": 0.0554, "th2": 0.5, "ip2": 246e-6, "ipl": 101.7e-6,
             "i3off": 14.95e-6, "wpl": 0.01, "i3b": 0.63e-6, "uy": 0.117, "isb": 0.171e-6, "vtb": 0.5,
             "vsb": 0.0219, "isink": 7.3e-6}

    def stage_data(self):
        s, vin = self.STAGE, 1.65
        v = np.arange(0, 1.661, 0.002)
        i = zm.stage_current(s, v, vin)
        op = v[np.argmin(np.abs(i))]
        v_off = op - np.array([0.2, 0.25, 0.3, 0.4])
        i3 = zm.mn3_current(s, v_off)
        return s, vin, v, i, op, v_off, zm.push_from(s, i3) - zm.pull_current(s, i3) - s["isink"]

    def test_second_stage(self):
        s, vin, v, i, op, v_off, i_off = self.stage_data()
        fit = zm.fit_second_stage(v, i, vin, op, v_off, i_off)
        model = zm.stage_current(fit, v, vin)
        # the curve over all of N1 within 1 % of its range, and its slope at the operating point within 5 %
        self.assertLess(np.abs(model - i).max(), 0.01 * (i.max() - i.min()))
        k = np.argmin(np.abs(v - op))
        self.assertAlmostEqual(np.gradient(model, v)[k] / np.gradient(i, v)[k], 1.0, delta=0.05)
        # the pull at its most, the boost's threshold, MN3 in weak and in strong inversion
        self.assertAlmostEqual(fit["ipl"] / s["ipl"], 1.0, delta=0.05)
        self.assertAlmostEqual(fit["vb"], 0.553, delta=0.004)
        for n1 in (0.55, 0.65, 0.9):
            self.assertAlmostEqual(float(zm.mn3_current(fit, n1) / zm.mn3_current(s, n1)), 1.0, delta=0.15)
        # the pull's cut-off and the boost's threshold as MN3's current
        self.assertAlmostEqual(fit["i3off"] / s["i3off"], 1.0, delta=0.15)
        self.assertAlmostEqual(fit["i3b"] / s["i3b"], 1.0, delta=0.15)

    def test_second_stage_unusable(self):
        s, vin, v, i, op, v_off, i_off = self.stage_data()
        # turned over (a sign swap): no pull cut-off where the slope drops
        with self.assertRaises(zm.BenchError):
            zm.fit_second_stage(v, -i[::-1], vin, op, v_off, i_off)
        # no boost-off current
        with self.assertRaises(zm.BenchError):
            zm.fit_second_stage(v, i, vin, op, v_off[:0], i_off[:0])
        # a sweep that stops at the operating point
        with self.assertRaises(zm.BenchError):
            zm.fit_second_stage(v[v < op], i[v < op], vin, op, v_off, i_off)

    def test_boost_gate(self):
        vin, uy = 1.65, 0.1
        ratio = np.array([1e-3, 0.3, 0.9, 1.0, 1.1, 3.0, 30.0])
        y = zm.boost_gate(ratio, vin, uy)
        # MP7B's current equals ratio times it through MN3C
        up = 1 - np.exp(-(vin - y) / uy)
        down = 1 - np.exp(-y / uy)
        self.assertLess(np.abs(up - ratio * down).max(), 1e-9)
        # Y high below the threshold, low above it
        self.assertGreater(y[0], vin - 0.01)
        self.assertLess(y[-1], 0.01)
        self.assertTrue(np.all(np.diff(y) < 0))

    def test_boost(self):
        s, vin = dict(self.STAGE), 1.65
        t = np.arange(95e-9, 500e-9, 1e-9)
        n1 = np.array([np.where(t < 100e-9, 0.712, np.where(t < 105e-9, 0.712 - d * (t - 100e-9) / 5e-9, 0.712 - d))
                       for d in (0.2, 0.25, 0.3, 0.4)])
        slew = 14.7e6
        i3 = zm.mn3_current(s, n1)
        i = zm.push_from(s, i3) - zm.pull_current(s, i3) - s["isink"] - zm.boost_response(s, t, n1, vin, slew)
        # Y takes some 40 ns to turn MB on, 100 ns to reach most of it, and then MB sinks about 470 uA
        self.assertGreater(i[-1, 45], -115e-6)
        self.assertLess(i[-1, 105], -400e-6)
        self.assertAlmostEqual(i[-1, -1], -581e-6, delta=10e-6)
        start = dict(s, isb=2 * s["isb"], vtb=0.45, vsb=0.03)
        fit = zm.fit_boost(start, t, n1, i, vin)
        self.assertAlmostEqual(fit["slew"] / slew, 1.0, delta=0.05)
        self.assertLess(fit["rms"], 3e-6)
        # a slew twice as fast is told apart
        fast = zm.push_from(s, i3) - zm.pull_current(s, i3) - s["isink"] - zm.boost_response(s, t, n1, vin, 2 * slew)
        self.assertAlmostEqual(zm.fit_boost(start, t, n1, fast, vin)["slew"] / (2 * slew), 1.0, delta=0.05)
        # no step turns the boost on
        with self.assertRaises(zm.BenchError):
            zm.fit_boost(start, t, n1, np.full_like(i, -100e-6), vin)

    def test_sink_headroom(self):
        v = np.arange(0.05, 1.6, 0.01)
        i = -580e-6 * (1 - np.exp(-v / 0.25)) * (1 + 0.09 * v)
        fit = zm.fit_sink_headroom(v, i, 1.65)
        self.assertAlmostEqual(fit["vkn"], 0.25, delta=0.005)
        self.assertAlmostEqual(fit["lamn"], 0.09, delta=0.01)
        with self.assertRaises(zm.BenchError):
            zm.fit_sink_headroom(v, -i, 1.65)

    def test_damping(self):
        # M4 (gm4) from VIN into PG, Cm2 from PG to G4, G4 held to VIN by gk
        f = np.logspace(3, 7.3, 80)
        w = 2 * np.pi * f
        g, cpg, cm2, gk, gm4 = 10e-6, 0.7e-12, 4.06e-12, 0.8e-6, 404e-6
        tau, amp = cm2 / gk, cm2 * (1 + gm4 / gk)
        y = g + 1j * w * cpg + amp * 1j * w / (1 + 1j * w * tau)
        fit = zm.fit_damping(f, y)
        self.assertAlmostEqual(fit["tau"] / tau, 1.0, delta=0.03)
        self.assertAlmostEqual(fit["amp"] / amp, 1.0, delta=0.03)
        self.assertAlmostEqual(fit["g"] / g, 1.0, delta=0.05)
        network = zm.damping_network(fit["amp"], fit["tau"], cm2)
        self.assertAlmostEqual(network["gm4"] / gm4, 1.0, delta=0.03)
        self.assertAlmostEqual(network["gk"] / gk, 1.0, delta=0.03)
        self.assertAlmostEqual(network["nk"] / (gm4 / gk), 1.0, delta=0.05)
        self.assertAlmostEqual(network["f4"], gk / (2 * np.pi * cm2), delta=0.03 * gk / (2 * np.pi * cm2))
        # a Miller capacitance below Cm2 itself gives no gm4
        with self.assertRaises(zm.BenchError):
            zm.damping_network(0.5 * cm2, tau, cm2)

    def test_rail(self):
        f = np.logspace(3, 8, 101)
        w = 2 * np.pi * f
        tau, gm4, grail, taua, taub = 5.1e-6, 405e-6, 424e-6, 63e-9, 50e-9
        y = -9e-6 + 1j * w * 0.36e-12 + gm4 * 1j * w * tau / (1 + 1j * w * tau) \
            - grail * 1j * w * taua / ((1 + 1j * w * taua) * (1 + 1j * w * taub))
        fit = zm.fit_rail(f, y, tau)
        self.assertAlmostEqual(fit["gm4"] / gm4, 1.0, delta=0.02)
        self.assertAlmostEqual(fit["grail"] * fit["taua"] / (grail * taua), 1.0, delta=0.03)
        self.assertAlmostEqual(fit["taua"] / taua, 1.0, delta=0.05)
        self.assertAlmostEqual(fit["taub"] / taub, 1.0, delta=0.05)
        self.assertAlmostEqual(fit["cv"] / 0.36e-12, 1.0, delta=0.1)
        # a sink from the rail (the NMOS stage) reads as a negative push, a pull against the rail as negative
        turned = zm.fit_rail(f, -y, tau)
        self.assertLess(turned["gm4"], 0)
        self.assertLess(turned["grail"], 0)
        with self.assertRaises(zm.BenchError):
            zm.fit_rail(f, y, tau, f_max=2e3)

    def test_damping_push(self):
        is4, x0, vs4 = 15.9e-6, 1.37, 0.1
        d = np.array([0.05, 0.1, 0.2, 0.3, 0.4, 0.5, -0.1, -0.3])
        di = is4 * (zm.ekv(x0 + d / vs4) - zm.ekv(x0))
        gm4 = float(is4 * zm.ekv_slope(x0) / vs4)
        fit = zm.fit_damping_push(d, di, gm4)
        self.assertAlmostEqual(fit["i4dc"] / float(is4 * zm.ekv(x0)), 1.0, delta=0.01)
        self.assertAlmostEqual(fit["vs4"] / vs4, 1.0, delta=0.02)
        self.assertLess(fit["rms_rel"], 1e-3)
        # M4's push is bounded below: the steps up take it only down to zero
        self.assertAlmostEqual(di[-1], -float(is4 * zm.ekv(x0)), delta=1e-6)
        # twice the steps' current at the same gm4 is another device, not a rescaled one
        self.assertGreater(zm.fit_damping_push(d, 2 * di, gm4)["rms_rel"], 0.02)
        with self.assertRaises(zm.BenchError):
            zm.fit_damping_push(d[:3], di[:3], gm4)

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


class BenchPieces(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def step_file(self, name, rest, jump):
        t = np.arange(0, 300e-9, 0.5e-9)
        i = np.where(t < 100e-9, rest, rest + jump)
        np.savetxt(os.path.join(self.folder, name), np.column_stack([t, i]), fmt="%.8e")

    def test_step_waveforms(self):
        for d in ("0.1", "-0.1"):
            self.step_file(f"pg_step_{d}", -2e-6, float(d) * 5e-4)
        waves = zm.step_waveforms(self.folder, "pg_step", ("0.1", "-0.1"), 2, -2e-6, "PG")
        self.assertAlmostEqual(waves[0][-1, 1], 48e-6, delta=1e-12)
        # a transient that starts away from the DC operating point
        with self.assertRaises(zm.BenchError):
            zm.step_waveforms(self.folder, "pg_step", ("0.1",), 2, 20e-6, "PG")
        # a step the bench did not write, or with a column short
        with self.assertRaises(zm.BenchError):
            zm.step_waveforms(self.folder, "pg_step", ("0.2",), 2, -2e-6, "PG")
        write(self.folder, "pg_step_0.3", " 0 1\n 1e-9 2 3\n")
        with self.assertRaises(zm.BenchError):
            zm.step_waveforms(self.folder, "pg_step", ("0.3",), 2, -2e-6, "PG")

    def test_cm2_needs_one_capacitor_off_vout(self):
        # Cp (PG to VOUT) alone, or two candidates: no simulation is run, the bench fails
        for text in ("XCP PG VOUT cap_cmim w=45u l=45u\n",
                     "XCM2 PG G4 cap_cmim w=52u l=52u\nXC9 PG K cap_cmim w=5u l=5u\n",
                     "XCM2 PG G4 cap_cmim w=52u\n"):
            with self.assertRaises(zm.BenchError):
                zm.cm2_from_netlist(write(self.folder, "cells.spice", text))

    def test_model_card_names_are_the_models(self):
        # every parameter the fit writes is one that model/zamreg.va declares, and the other way round
        with open(zm.MODEL_VA) as handle:
            declared = set(re.findall(r"^\s*parameter real (\w+)", handle.read(), re.MULTILINE))
        with open(zm.__file__) as handle:
            text = handle.read()
        block = text[text.index("    params = {"):]
        block = block[:block.index("    }\n")]
        written = set(re.findall(r'"(\w+)":', block))
        # the two widths of the outputs' headroom are the model's own, not fitted
        self.assertEqual(written, declared - {"vsat", "vdsat"})


class Window(unittest.TestCase):
    # a record of five points: 1.8 V, a fall to 1.5 V from 10 to 11 us, a spike at 12 us
    T = np.array([0.0, 10e-6, 11e-6, 12e-6, 20e-6])
    V = np.array([1.8, 1.8, 1.5, 1.45, 1.5])

    def test_slice(self):
        t, v = zm.record_window(self.T, self.V, 5e-6, 15e-6, 60e-6)
        np.testing.assert_allclose(t, [0, 60e-6, 65e-6, 66e-6, 67e-6, 70e-6], rtol=0, atol=1e-15)
        np.testing.assert_allclose(v, [1.8, 1.8, 1.8, 1.5, 1.45, 1.46875], rtol=0, atol=1e-12)

    def test_slice_starts_inside_an_edge(self):
        # held at the rail's value where the window starts, halfway down the fall
        t, v = zm.record_window(self.T, self.V, 10.5e-6, 11.5e-6, 1e-6)
        np.testing.assert_allclose(t, [0, 1e-6, 1.5e-6, 2e-6], rtol=0, atol=1e-15)
        np.testing.assert_allclose(v, [1.65, 1.65, 1.5, 1.475], rtol=0, atol=1e-12)

    def test_committed_window(self):
        # the bench's window of the committed record: the fall to 1.502 V inside, the rail held at 1.785 V
        t, v = line_record.pwl(*line_record.read(zm.LINE_RECORD))
        times, rail = zm.record_window(t, v, *zm.WINDOW, zm.LEAD)
        self.assertAlmostEqual(rail[0], 1.7852, delta=1e-4)
        self.assertAlmostEqual(times[-1], zm.LEAD + 20e-6, delta=1e-15)
        self.assertTrue(np.all(np.diff(times) > 0))
        self.assertLess(np.interp(zm.LEAD + 343.2e-6 - zm.WINDOW[0], times, rail), 1.51)

    def test_slice_garbled(self):
        for t, v, start, stop, lead in ((self.T, self.V, 5e-6, 25e-6, 1e-6),      # past the record's end
                                        (self.T, self.V, 15e-6, 5e-6, 1e-6),      # stop before start
                                        (self.T, self.V, 5e-6, 15e-6, 0.0),       # no lead
                                        (self.T[::-1], self.V, 5e-6, 15e-6, 1e-6),
                                        (self.T, self.V[:4], 5e-6, 15e-6, 1e-6),
                                        (self.T, np.array([1.8, np.nan, 1.5, 1.45, 1.5]), 5e-6, 15e-6, 1e-6)):
            with self.assertRaises(zm.BenchError):
                zm.record_window(t, v, start, stop, lead)

    def test_pwl_source(self):
        text = zm.pwl_source("VVIN", "VIN", [0.0, 1e-6], [1.8, 1.5])
        self.assertEqual(text, "VVIN VIN 0 PWL(\n+ 0.000000000000e+00 1.8000000\n+ 1.000000000000e-06 1.5000000\n+ )\n")

    def test_deviation(self):
        # settled at 1.19 V before 10 us, down 30 mV at 12 us, up 10 mV at 15 us
        t = np.arange(0, 20.001e-6, 0.01e-6)
        v = 1.19 - 0.030 * np.exp(-((t - 12e-6) / 0.3e-6) ** 2) + 0.010 * np.exp(-((t - 15e-6) / 0.3e-6) ** 2)
        dev, settled, at = zm.window_deviation_mv(t, v, 10e-6, 20e-6, 1e-6)
        self.assertAlmostEqual(settled, 1.19, places=9)
        self.assertAlmostEqual(dev, 30.0, places=6)
        self.assertAlmostEqual(at, 12e-6, delta=1e-12)
        self.assertAlmostEqual(zm.mean_over(t, v, 0, 5e-6), 1.19, places=9)

    def test_deviation_needs_the_window(self):
        t = np.linspace(0, 15e-6, 100)
        v = np.full_like(t, 1.2)
        with self.assertRaises(zm.BenchError):
            zm.window_deviation_mv(t, v, 10e-6, 20e-6, 1e-6)      # ends before the window does
        with self.assertRaises(zm.BenchError):
            zm.window_deviation_mv(t, v, 0.5e-6, 10e-6, 1e-6)     # starts after the settling time
        with self.assertRaises(zm.BenchError):
            zm.mean_over(t, v, 1e-6, 1.1e-6)                      # fewer than two points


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
