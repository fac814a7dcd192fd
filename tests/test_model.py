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

    # the second stage as fitted at tt on the schematic (model/zamreg.va's form)
    STAGE = {"is2": 2.67e-6, "vt2": 0.578, "vs2": 0.0584, "th2": 0.08, "ip2": 245e-6, "ipl": 30.2e-6,
             "i3off": 14.95e-6, "wpl": 0.01, "isink": 8.1e-6}

    def stage_data(self):
        s = self.STAGE
        v = np.arange(0, 1.661, 0.002)
        i = zm.stage_current(s, v)
        return s, v, i, v[np.argmin(np.abs(i))]

    def test_second_stage(self):
        s, v, i, op = self.stage_data()
        fit = zm.fit_second_stage(v, i, op)
        model = zm.stage_current(fit, v)
        # the curve over all of N1 within 1 % of its range, and its slope at the operating point within 5 %
        self.assertLess(np.abs(model - i).max(), 0.01 * (i.max() - i.min()))
        k = np.argmin(np.abs(v - op))
        self.assertAlmostEqual(np.gradient(model, v)[k] / np.gradient(i, v)[k], 1.0, delta=0.05)
        # the pull at its most, PG's fixed sink, MN3 in weak and in strong inversion
        self.assertAlmostEqual(fit["ipl"] / s["ipl"], 1.0, delta=0.05)
        self.assertAlmostEqual(fit["isink"] / s["isink"], 1.0, delta=0.1)
        for n1 in (0.55, 0.65, 0.9):
            self.assertAlmostEqual(float(zm.mn3_current(fit, n1) / zm.mn3_current(s, n1)), 1.0, delta=0.15)
        # the pull's cut-off as MN3's current, and MN3's onset below the operating point
        self.assertAlmostEqual(fit["i3off"] / s["i3off"], 1.0, delta=0.15)
        self.assertTrue(0.4 < fit["v_on"] < op)

    def test_second_stage_pull_doubled(self):
        # twice the pull and its cut-off at twice MN3's current: told apart, not fitted as the same stage
        s, v, _, _ = self.stage_data()
        double = dict(s, ipl=2 * s["ipl"], i3off=2 * s["i3off"])
        i = zm.stage_current(double, v)
        fit = zm.fit_second_stage(v, i, v[np.argmin(np.abs(i))])
        self.assertAlmostEqual(fit["ipl"] / double["ipl"], 1.0, delta=0.05)
        self.assertAlmostEqual(fit["i3off"] / double["i3off"], 1.0, delta=0.15)

    def test_second_stage_unusable(self):
        s, v, i, op = self.stage_data()
        # a sign swap: no pull at the bottom of the sweep; turned over: PG does not balance at N1's operating
        # point; the operating point off by 0.2 V
        for turned in (-i, -i[::-1]):
            with self.assertRaises(zm.BenchError):
                zm.fit_second_stage(v, turned, op)
        with self.assertRaises(zm.BenchError):
            zm.fit_second_stage(v, i, op + 0.2)
        # a sweep that stops at the operating point, one that starts above MN3's onset, one garbled
        with self.assertRaises(zm.BenchError):
            zm.fit_second_stage(v[v < op], i[v < op], op)
        with self.assertRaises(zm.BenchError):
            zm.fit_second_stage(v[v > 0.6], i[v > 0.6], op)
        with self.assertRaises(zm.BenchError):
            zm.fit_second_stage(v, i[:-1], op)

    def test_sink_headroom(self):
        v = np.arange(0.05, 1.6, 0.01)
        i = -580e-6 * (1 - np.exp(-v / 0.25)) * (1 + 0.09 * v)
        fit = zm.fit_sink_headroom(v, i, 1.65)
        self.assertAlmostEqual(fit["vkn"], 0.25, delta=0.005)
        self.assertAlmostEqual(fit["lamn"], 0.09, delta=0.01)
        with self.assertRaises(zm.BenchError):
            zm.fit_sink_headroom(v, -i, 1.65)

    def test_damping(self):
        # M4 (gm4) from VIN into PG, Cm2 from PG to G4, G4 held to VIN by gk and its own capacitance cg4
        f = np.logspace(3, 7.3, 80)
        w = 2 * np.pi * f
        g, cpg, cm2, cg4, gk, gm4 = 10e-6, 0.7e-12, 4.06e-12, 0.45e-12, 0.55e-6, 436e-6
        g4 = 1j * w * cm2 / (gk + 1j * w * (cm2 + cg4))    # G4's move per volt of PG
        y = g + 1j * w * cpg + 1j * w * cm2 * (1 - g4) + gm4 * g4
        fit = zm.fit_damping(f, y)
        tau, amp = (cm2 + cg4) / gk, cm2 * (1 + gm4 / gk)
        self.assertAlmostEqual(fit["tau"] / tau, 1.0, delta=0.03)
        self.assertAlmostEqual(fit["amp"] / amp, 1.0, delta=0.03)
        self.assertAlmostEqual(fit["g"] / g, 1.0, delta=0.05)
        network = zm.damping_network(fit["amp"], fit["tau"], cm2, gm4)
        self.assertAlmostEqual(network["gk"] / gk, 1.0, delta=0.03)
        self.assertAlmostEqual(network["nk"] / (gm4 / gk), 1.0, delta=0.03)
        self.assertAlmostEqual(network["cg4"] / cg4, 1.0, delta=0.1)
        self.assertAlmostEqual(network["gm4_pg"] / (gm4 * cm2 / (cm2 + cg4)), 1.0, delta=0.03)
        self.assertAlmostEqual(network["f4"] * 2 * np.pi * tau, 1.0, delta=0.03)
        # a Miller capacitance below Cm2 itself gives no network; a gm4 below PG's own view of it gives a
        # negative capacitance at G4
        with self.assertRaises(zm.BenchError):
            zm.damping_network(0.5 * cm2, tau, cm2, gm4)
        with self.assertRaises(zm.BenchError):
            zm.damping_network(fit["amp"], fit["tau"], cm2, 0.8 * gm4 * cm2 / (cm2 + cg4))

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
        is4, x0, vs4 = 10.3e-6, 1.72, 0.075
        d = np.linspace(-0.3, 0.3, 301)
        di = is4 * (zm.ekv(x0 + d / vs4) - zm.ekv(x0))
        fit = zm.fit_damping_push(d, di)
        i4dc = float(is4 * zm.ekv(x0))
        self.assertAlmostEqual(fit["i4dc"] / i4dc, 1.0, delta=0.01)
        self.assertAlmostEqual(fit["vs4"] / vs4, 1.0, delta=0.02)
        self.assertAlmostEqual(fit["gm4"] / float(is4 * zm.ekv_slope(x0) / vs4), 1.0, delta=0.01)
        self.assertLess(fit["rms_rel"], 1e-3)
        # M4's push is bounded below: G4 raised takes it only down to zero
        self.assertAlmostEqual(di[0], -i4dc, delta=1e-7)
        # twice the current is twice the device, with its quiescent current and gm4
        double = zm.fit_damping_push(d, 2 * di)
        self.assertAlmostEqual(double["i4dc"] / (2 * i4dc), 1.0, delta=0.01)
        self.assertAlmostEqual(double["gm4"] / (2 * fit["gm4"]), 1.0, delta=0.01)
        # a gate moved the other way (a swapped sign) is no MOS curve
        self.assertGreater(zm.fit_damping_push(-d, di)["rms_rel"], 0.05)
        with self.assertRaises(zm.BenchError):
            zm.fit_damping_push(d[:3], di[:3])
        with self.assertRaises(zm.BenchError):
            zm.fit_damping_push(d, di[:-1])

    def test_damping_rest(self):
        # the diode's few nA between the limits, the limits' uA outside; the rest at 0.9084 V
        v = np.arange(0.3, 1.65, 0.002)
        i = np.where(v < 0.88, 40e-6 * (0.88 - v) / 0.1, 0.0) - 2e-8 * (v - 0.9084) / 0.01 \
            - np.where(v > 0.95, 2e-6 * (v - 0.95) / 0.1, 0.0)
        self.assertAlmostEqual(zm.damping_rest(v, i), 0.9084, delta=1e-5)
        # G4 pulled where it is low and fed where it is high (a swapped sign), two crossings, none, garbled
        for bad in (-i, np.where(np.abs(v - 1.2) < 0.01, 1e-9, i), i + 1e-3):
            with self.assertRaises(zm.BenchError):
                zm.damping_rest(v, bad)
        with self.assertRaises(zm.BenchError):
            zm.damping_rest(v[::-1], i[::-1])
        with self.assertRaises(zm.BenchError):
            zm.damping_rest(v, i[:-1])

    # the limits as fitted at tt on the schematic, about M4's quiescent current of 38.5 uA
    PUSH = {"g": 0.889, "i0": 46.2e-6, "w": 0.32e-6}
    RETURN = {"g": 0.146, "i0": 23.9e-6, "w": 1.6e-6}
    I4DC = 38.5e-6

    def test_limits(self):
        i4 = np.linspace(0, 500e-6, 2501)
        # the push limit compresses into G4 towards 120 uA: only its points below a quarter of its largest count
        push = zm.limit_current(self.PUSH, i4, "push")
        push = 120e-6 * np.tanh(push / 120e-6)
        current = push - zm.limit_current(self.RETURN, i4, "return")
        for side, true in (("push", self.PUSH), ("return", self.RETURN)):
            fit = zm.fit_limit(i4, current, self.I4DC, side)
            self.assertAlmostEqual(fit["i0"] / true["i0"], 1.0, delta=0.01)
            self.assertAlmostEqual(fit["g"] / true["g"], 1.0, delta=0.03)
            self.assertLess(fit["w"], 3 * true["w"])
            # twice the gain is told apart
            self.assertAlmostEqual(zm.fit_limit(i4, 2 * current, self.I4DC, side)["g"] / true["g"], 2.0, delta=0.06)
        # a swapped sign: the push limit pulling G4 and the return limit feeding it
        for side in ("push", "return"):
            with self.assertRaises(zm.BenchError):
                zm.fit_limit(i4, -current, self.I4DC, side)
        # no limit within the sweep, a short column, an unknown side
        keep = (i4 > 30e-6) & (i4 < 44e-6)
        with self.assertRaises(zm.BenchError):
            zm.fit_limit(i4[keep], current[keep], self.I4DC, "push")
        with self.assertRaises(zm.BenchError):
            zm.fit_limit(i4, current[:-1], self.I4DC, "push")
        with self.assertRaises(zm.BenchError):
            zm.fit_limit(i4, current, self.I4DC, "both")

    def limit_steps(self, side, p, levels):
        t = np.arange(95e-9, 400e-9, 0.5e-9)
        ramp = np.clip((t - 100e-9) / 5e-9, 0, 1)
        i4 = np.array([self.I4DC * (1 + (m - 1) * ramp) for m in levels])
        return t, i4, zm.limit_response(p, t, i4, side) * (1 if side == "push" else -1)

    def test_limit_response(self):
        # the push limit from rest to 1.7 times M4's quiescent current: nothing for the charge's time, then
        # its static current; the return limit likewise, counted out of G4
        p = dict(self.PUSH, q=0.2e-12, u=0.1, tau=4e-9)
        t, i4, y = self.limit_steps("push", p, (1.0, 1.7))
        self.assertLess(np.abs(y[0]).max(), 1e-12)
        final = float(zm.limit_current(self.PUSH, 1.7 * self.I4DC, "push"))
        self.assertAlmostEqual(y[1, -1] / final, 1.0, delta=0.01)
        dead = 0.2e-12 / (1.7 * self.I4DC - self.PUSH["i0"])
        self.assertLess(np.interp(100e-9 + 0.5 * dead, t, y[1]), 0.05 * final)
        self.assertGreater(np.interp(100e-9 + 2 * dead + 20e-9, t, y[1]), 0.9 * final)
        r = dict(self.RETURN, q=0.6e-12, u=0.12)
        t, i4, y = self.limit_steps("return", r, (0.25,))
        self.assertAlmostEqual(-y[0, -1] / float(zm.limit_current(self.RETURN, 0.25 * self.I4DC, "return")), 1.0,
                               delta=0.01)

    def test_limit_delay(self):
        p = dict(self.PUSH, q=0.2e-12, u=0.1, tau=4e-9)
        levels = tuple(float(m) for m in zm.PUSH_STEPS)
        t, i4, y = self.limit_steps("push", p, levels)
        fit = zm.fit_limit_delay(t, i4, y, self.PUSH, "push", 107e-9)
        for name in ("q", "u", "tau"):
            self.assertAlmostEqual(fit[name] / p[name], 1.0, delta=0.05)
        # twice the charge is told apart
        _, _, slow = self.limit_steps("push", dict(p, q=0.4e-12), levels)
        self.assertAlmostEqual(zm.fit_limit_delay(t, i4, slow, self.PUSH, "push", 107e-9)["q"] / 0.4e-12, 1.0,
                               delta=0.05)
        r = dict(self.RETURN, q=0.6e-12, u=0.12)
        t, i4, y = self.limit_steps("return", r, tuple(float(m) for m in zm.RETURN_STEPS))
        fit = zm.fit_limit_delay(t, i4, y, self.RETURN, "return", 107e-9)
        self.assertAlmostEqual(fit["q"] / r["q"], 1.0, delta=0.05)
        self.assertEqual(fit["tau"], 0.0)
        # the return limit's steps given as the push limit's (a swapped sign), steps that do not act, garbled
        with self.assertRaises(zm.BenchError):
            zm.fit_limit_delay(t, i4, -y, self.RETURN, "return", 107e-9)
        with self.assertRaises(zm.BenchError):
            zm.fit_limit_delay(t, i4, np.zeros_like(y), self.RETURN, "return", 107e-9)
        with self.assertRaises(zm.BenchError):
            zm.fit_limit_delay(t[:-1], i4, y, self.RETURN, "return", 107e-9)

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

    CORE = ".subckt core VIN VSS PG VOUT\n{}.ends core\n"

    def test_cm2_needs_one_capacitor_off_vout(self):
        # Cp (PG to VOUT) alone, two candidates, a size missing, or no core: no simulation is run, the bench fails
        for text in (self.CORE.format("XCP PG VOUT cap_cmim w=45u l=45u\n"),
                     self.CORE.format("XCM2 PG G4 cap_cmim w=52u l=52u\nXC9 PG K cap_cmim w=5u l=5u\n"),
                     self.CORE.format("XCM2 PG G4 cap_cmim w=52u\n"),
                     "XCM2 PG G4 cap_cmim w=52u l=52u\n"):
            with self.assertRaises(zm.BenchError):
                zm.cm2_from_netlist(write(self.folder, "cells.spice", text))

    def test_damping_gate_schematic_and_extracted(self):
        # the schematic: Cm2 inside the damping stage's own subcircuit, instantiated in the core
        schematic = (".subckt dfc VIN VSS PG IB\nXM4 PG G4 VIN VIN sg13_hv_pmos w=128u l=1u ng=128\n"
                     "XCM2 PG G4 cap_cmim w=52u l=52u\n.ends dfc\n"
                     + self.CORE.format("XDFC VIN VSS PG IB dfc\nXCP PG VOUT cap_cmim w=45u l=45u\n"))
        cap = zm.damping_capacitor(write(self.folder, "schematic.spice", schematic))
        self.assertEqual(cap, {"w": "52u", "l": "52u", "gate": "xcore.xdfc.g4"})
        # extracted: flat in the core, the plates in either order, a continuation line
        extracted = self.CORE.format("X171 xdfc_g4 PG cap_cmim\n+ l=52u w=52u\n")
        self.assertEqual(zm.damping_capacitor(write(self.folder, "extracted.spice", extracted))["gate"],
                         "xcore.xdfc_g4")
        # the plate a port of the damping stage's subcircuit: the net the core ties to it
        ported = (".subckt dfc VIN VSS PG GX\nXCM2 PG GX cap_cmim w=52u l=52u\n.ends dfc\n"
                  + self.CORE.format("XDFC VIN VSS PG NET7 dfc\n"))
        self.assertEqual(zm.damping_capacitor(write(self.folder, "ported.spice", ported))["gate"], "xcore.net7")
        # a Cm2 outside the core, or a core whose port Cm2 is on
        with self.assertRaises(zm.BenchError):
            zm.damping_capacitor(write(self.folder, "outside.spice", ".subckt dfc PG G4\nXCM2 PG G4 cap_cmim w=5u "
                                       "l=5u\n.ends dfc\n" + self.CORE.format("R1 PG VOUT 1k\n")))
        with self.assertRaises(zm.BenchError):
            zm.damping_capacitor(write(self.folder, "port.spice", self.CORE.format("XCM2 PG VSS cap_cmim w=5u l=5u\n")))
        with self.assertRaises(zm.BenchError):
            zm.damping_capacitor(os.path.join(self.folder, "none.spice"))

    def test_model_card_names_are_the_models(self):
        # every parameter the fit writes is one that model/zamreg.va declares, and the other way round
        with open(zm.MODEL_VA) as handle:
            declared = set(re.findall(r"^\s*parameter real (\w+)", handle.read(), re.MULTILINE))
        with open(zm.__file__) as handle:
            text = handle.read()
        block = text[text.index("    params = {"):]
        block = block[:block.index("    }\n")]
        written = set(re.findall(r'"(\w+)":', block))
        # the two widths of the outputs' headroom and the limits' sense-node conductance are the model's own,
        # not fitted
        self.assertEqual(written, declared - {"vsat", "vdsat", "gnode"})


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
