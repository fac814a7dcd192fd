#!/usr/bin/env python3
"""zamreg model bench: fit model/zamreg.va to block simulations and compare it with the transistors.

    zamreg_model.py fit    bench 'model': block simulations at this corner, the fit, the transistors and
                           the model on the locked load step; prints undershoot_error_pct
    zamreg_model.py line   bench 'model_line': the same fit, then the model through the long record of
                           logic switching noise on the rail (tests/cases/line_record.txt); prints vout_dev_mv
    zamreg_model.py window bench 'line_window': the transistors and the same fit through the 20 us of the
                           record that hold the model's worst point; prints vout_dev_mv and model_dev_mv

Run by signoff as a command bench: it works in $SIGNOFF_DIR and builds its decks from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (the core extracted), with the decks of benches/model/. It exits non-zero, printing no
figure, when a simulation fails or an output is missing or garbled.
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import line_record  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
MODEL_VA = os.path.join(ROOT, "model", "zamreg.va")
LINE_RECORD = os.path.join(ROOT, "tests", "cases", "line_record.txt")


class BenchError(Exception):
    """A simulation, an output file or a fit that the bench cannot use."""


# --- reading simulator output -----------------------------------------------------------------------

def read_columns(path, ncols, single=False):
    """Numbers of a wrdata file: one row a point, exactly ncols columns, at least two rows (or, single,
    exactly one, given back as a list)."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != ncols:
                raise BenchError(f"{path}:{number}: {len(fields)} columns, expected {ncols}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number: {line.strip()}") from None
    if single and len(rows) != 1:
        raise BenchError(f"{path}: {len(rows)} rows, expected one")
    if not single and len(rows) < 2:
        raise BenchError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    return data[0].tolist() if single else data


def read_printed(log_path, names):
    """Values that ngspice printed as 'name = number' (meas and print), each exactly once."""
    if not os.path.isfile(log_path):
        raise BenchError(f"{log_path}: missing")
    with open(log_path) as handle:
        text = handle.read()
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{log_path}: '{name}' printed {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{log_path}: '{name}' is not a number: {found[0]}") from None
    return values


# --- measurements ----------------------------------------------------------------------------------

def undershoot_mv(t, v, t_step=20e-6, t_back=30e-6, settle=2e-6):
    """Mean of v over the settle time before the step, less its lowest point while the step lasts (mV)."""
    t = np.asarray(t)
    v = np.asarray(v)
    before = (t >= t_step - settle) & (t <= t_step)
    during = (t >= t_step) & (t <= t_back)
    if before.sum() < 2 or during.sum() < 2:
        raise BenchError("load step: the waveform does not cover the step")
    return 1000.0 * (np.trapezoid(v[before], t[before]) / (t[before][-1] - t[before][0]) - v[during].min())


def error_pct(model, reference):
    """Distance of the model's figure from the transistors', as a share of the transistors' (%)."""
    if not reference > 0:
        raise BenchError(f"transistors' undershoot {reference} mV: no reference to compare with")
    return 100.0 * abs(model - reference) / reference


def deviation_from_extremes(highest, lowest, target=1.2):
    """Largest distance from target of a waveform whose highest and lowest points are given (mV)."""
    if not highest >= lowest:
        raise BenchError(f"highest {highest} V is below lowest {lowest} V")
    return 1000.0 * max(abs(highest - target), abs(lowest - target))


def mean_over(t, v, start, stop):
    """Mean of v from start to stop (trapezoids on the simulator's own points)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 2:
        raise BenchError(f"fewer than two points from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    return float(np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def record_window(t, v, start, stop, lead):
    """The record's rail from start to stop, after lead of the rail held at its value at start: times from
    0, the window played from lead to lead + stop - start, every point of the record inside it kept."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise BenchError("record: time and rail are not two columns of the same length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise BenchError("record: a value is not finite")
    if np.any(np.diff(t) <= 0):
        raise BenchError("record: time does not rise")
    if not (lead > 0 and t[0] <= start < stop <= t[-1]):
        raise BenchError(f"window {start * 1e6:.3f} to {stop * 1e6:.3f} us, lead {lead * 1e6:.3f} us: "
                         f"not within the record's {t[0] * 1e6:.3f} to {t[-1] * 1e6:.3f} us")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[0.0, lead], t[inside] - start + lead, [stop - start + lead]])
    level = np.interp(start, t, v)
    values = np.concatenate([[level, level], v[inside], [np.interp(stop, t, v)]])
    return times, values


def pwl_source(name, node, t, v):
    """A voltage source from node to ground through the points (t, v), a point a line."""
    lines = [f"{name} {node} 0 PWL("]
    lines += [f"+ {x:.12e} {y:.7f}" for x, y in zip(t, v)]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def window_deviation_mv(t, v, start, stop, settle):
    """Largest distance of v from its settled value over start to stop (mV), the settled value being v's
    mean over the settle time before start; with the settled value (V) and the time of that distance."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t[0] > start - settle or t[-1] < stop - 1e-12:
        raise BenchError(f"the waveform does not cover {(start - settle) * 1e6:.3f} to {stop * 1e6:.3f} us")
    settled = mean_over(t, v, start - settle, start)
    during = (t >= start) & (t <= stop)
    if during.sum() < 2:
        raise BenchError("fewer than two points inside the window")
    k = np.argmax(np.abs(v[during] - settled))
    return 1000.0 * abs(v[during][k] - settled), settled, float(t[during][k])


# --- fitting ---------------------------------------------------------------------------------------

def softplus(x):
    return np.logaddexp(0.0, x)


def levenberg_marquardt(residual, p0, iterations=200):
    """Least squares by Levenberg-Marquardt with a forward-difference Jacobian. A trial step whose
    residual overflows is not taken (its floating-point warnings are silenced)."""
    with np.errstate(all="ignore"):
        return _levenberg_marquardt(residual, p0, iterations)


def _levenberg_marquardt(residual, p0, iterations):
    p = np.array(p0, dtype=float)
    r = residual(p)
    cost = r @ r
    damping = 1e-3
    delta = np.zeros_like(p)
    for _ in range(iterations):
        jac = np.empty((r.size, p.size))
        for k in range(p.size):
            step = 1e-6 * max(abs(p[k]), 1e-9)
            q = p.copy()
            q[k] += step
            jac[:, k] = (residual(q) - r) / step
        normal = jac.T @ jac
        gradient = jac.T @ r
        improved = False
        for _ in range(20):
            try:
                delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            q = p + delta
            rq = residual(q)
            if np.all(np.isfinite(rq)) and rq @ rq < cost:
                p, r, cost = q, rq, rq @ rq
                damping = max(damping / 10, 1e-12)
                improved = True
                break
            damping *= 10
        if not improved or np.max(np.abs(delta) / (np.abs(p) + 1e-12)) < 1e-9:
            break
    return p, cost


def fit_amplifier(vfb, i_n1):
    """i = a tanh((v - v0) / w) + c: a is the tail's reach, a/w the transconductance, v0 the balance."""
    slope = np.gradient(i_n1, vfb)
    centre = vfb[np.argmax(np.abs(slope))]
    amplitude = 0.5 * (i_n1.max() - i_n1.min())
    width = amplitude / max(abs(slope).max(), 1e-12)
    sign = 1.0 if slope[np.argmax(np.abs(slope))] > 0 else -1.0
    scale = amplitude

    def residual(p):
        a, v0, w, c = p
        return (a * np.tanh((vfb - v0) / w) + c - i_n1) / scale

    (a, v0, w, c), cost = levenberg_marquardt(residual, [sign * amplitude, centre, width, 0.0])
    rms = math.sqrt(cost / vfb.size)
    return {"itail": abs(a), "gm1": a / w, "v0": v0, "w": w, "c": c, "rms": rms}


def amplifier_balance(amp):
    """FB at which the fitted amplifier's current into N1 is zero: a tanh((v - v0) / w) + c = 0."""
    a, c = amp["gm1"] * amp["w"], amp["c"]
    if abs(c) >= abs(a):
        raise BenchError("amplifier: its current does not cross zero")
    return amp["v0"] + amp["w"] * math.atanh(-c / a)


def amplifier_swing(vn1, i_n1, n1_op, itail):
    """N1's swing with the amplifier balanced: the nearest points either side of the operating point
    where the current into N1 reaches a quarter of the tail's (sinking above, sourcing below)."""
    above = (vn1 > n1_op) & (i_n1 <= -0.25 * itail)
    below = (vn1 < n1_op) & (i_n1 >= 0.25 * itail)
    if not above.any() or not below.any():
        raise BenchError("amplifier: N1's swing does not end within the sweep")
    return vn1[below].max(), vn1[above].min()


def stage_pole(freq, transadmittance):
    """Time constant of a one-pole transadmittance g / (1 + j w tau), g > 0, from the points lagging 2 to
    45 deg (of the second stage into PG, or of the amplifier into N1 taken against its low-frequency value)."""
    lag = -np.angle(np.asarray(transadmittance))
    keep = (lag > np.radians(2)) & (lag < np.radians(45))
    if keep.sum() < 2:
        raise BenchError("stage pole: fewer than two points lag by 2 to 45 deg")
    return float(np.median(np.tan(lag[keep]) / (2 * np.pi * np.asarray(freq)[keep])))


def divider_capacitance(freq, tap, r_thevenin, f_max=3e6):
    """The one capacitance at the divider's tap that gives its phase lag: phase = -w R C below f_max."""
    keep = (np.asarray(freq) <= f_max) & (np.asarray(freq) >= 1e5)
    if keep.sum() < 2:
        raise BenchError("divider: fewer than two points from 100 kHz to 3 MHz")
    lag = -np.angle(np.asarray(tap)[keep])
    return float(np.median(lag / (2 * np.pi * np.asarray(freq)[keep] * r_thevenin)))


def ekv(x):
    """F(x)^2 = ln^2(1 + exp(x)): a MOS current in EKV form, weak inversion (exp) to strong (square)."""
    return softplus(x) ** 2


def ekv_slope(x):
    """d F(x)^2 / dx."""
    return 2 * softplus(x) * 0.5 * (1 + np.tanh(0.5 * np.asarray(x)))


# The second stage's static current into PG, as model/zamreg.va writes it; s, a dict, holds its parameters
# (is2, vt2, vs2, th2, ip2; ipl, i3off, wpl; i3b, uy, isb, vtb, vsb; isink).
# The pull's cut-off is sharp: MN3B leaves saturation and MNX's current dies within a few kT/q of X,
# about 1 % of the pull's most (a free width lets the fit trade it against MN3's slope)
PULL_WIDTH = 0.01


def mn3_current(s, v):
    """MN3's current in units of the push (MP4 mirrors it 1:2): i3 = is2 F^2 / (1 + th2 vs2 F),
    F = ln(1 + exp((V(N1) - vt2) / vs2)). MN3B and MN3C, whose gates are N1 too, carry fixed shares of it."""
    f = softplus((v - s["vt2"]) / s["vs2"])
    return s["is2"] * f * f / (1 + s["th2"] * s["vs2"] * f)


def push_from(s, i3):
    """MP4's push from VIN: i3 until MN3 leaves saturation as D3 falls, at most ip2:
    i3 / (1 + (i3 / ip2)^4)^(1/4)."""
    return i3 / (1 + (i3 / s["ip2"]) ** 4) ** 0.25


def pull_current(s, i3):
    """MN5's pull to VSS: MP7's fixed current less 1.5 copies of MN3, mirrored onto PG by MNX and MN5, as
    ipl (1 - i3 / i3off) while positive, smoothed over a width wpl (in units of ipl) at its cut-off."""
    return s["ipl"] * s["wpl"] * softplus((1 - i3 / s["i3off"]) / s["wpl"])


def boost_gate(ratio, vin, uy):
    """Y at rest: MP7B's current (1 - exp(-V(VIN, Y) / uy)) equal to ratio times it through MN3C
    (1 - exp(-V(Y) / uy)); ratio = i3 / i3b, the boost's threshold at ratio = 1. Closed form in
    a = exp(-V(VIN, Y) / uy): a^2 - (1 - ratio) a - ratio exp(-vin / uy) = 0."""
    ratio = np.asarray(ratio, dtype=float)
    e = math.exp(-vin / uy)
    p = 1 - ratio
    root = np.sqrt(p * p + 4 * ratio * e)
    with np.errstate(divide="ignore", invalid="ignore"):
        a = np.where(p >= 0, 0.5 * (p + root), 2 * ratio * e / (root - p))
    return vin + uy * np.log(np.maximum(a, 1e-300))


def boost_current(s, y):
    """MB's pull to VSS: isb F((V(Y) - vtb) / vsb)^2."""
    return s["isb"] * ekv((y - s["vtb"]) / s["vsb"])


def stage_current(s, v, vin):
    """Net current into PG from the second stage and PG's fixed sink, Y at rest: push - pull - boost - isink."""
    i3 = mn3_current(s, v)
    y = boost_gate(i3 / s["i3b"], vin, s["uy"])
    return push_from(s, i3) - pull_current(s, i3) - boost_current(s, y) - s["isink"]


def fit_push_pull(vn1, i_pg, i_full, vb):
    """A start for push - pull - isink above the boost's threshold vb, from the shape of the curve.
    Below the pull's cut-off (the kink where the slope drops most) i + i_full = k i3 with
    k = 1 + ipl / i3off, the ratio of the slopes either side of the kink; above it i + isink = push.
    With i_full = ipl + isink (the pull at its most, no push) and i3off = i(kink) + isink, these give
    isink, ipl and i3off, and MN3's current on both sides, to which its EKV form is fitted in log terms."""
    slope = np.gradient(i_pg, vn1)
    bend = np.gradient(slope, vn1)
    inner = np.flatnonzero((vn1 > vb + 0.03) & (vn1 < vn1.max() - 0.1))
    if inner.size < 10:
        raise BenchError("second stage: fewer than ten points between the boost's threshold and the top")
    kink = inner[np.argmin(bend[inner])]
    vk = vn1[kink]
    s_below = np.interp(vk - 0.006, vn1, slope)
    s_above = np.interp(vk + 0.006, vn1, slope)
    if not (s_below > s_above > 0):
        raise BenchError(f"second stage: no pull cut-off at {vk:.3f} V (slopes {s_below:.3g} and {s_above:.3g} S)")
    k = s_below / s_above
    net_k = np.interp(vk, vn1, i_pg)
    isink = (i_full - (k - 1) * net_k) / k
    i3off = net_k + isink
    ipl = i_full - isink
    if not (i3off > 0 and ipl > 0):
        raise BenchError(f"second stage: pull's cut-off at {i3off:.3g} A and most {ipl:.3g} A")
    below = (vn1 > vb + 0.01) & (vn1 < vk - 0.006)
    # first MN3's EKV form to 0.35 V above the kink, then with the push's limit (MN3 in triode) to the top
    above = (vn1 > vk + 0.006) & (vn1 < vk + 0.35)
    i3_below = (i_pg[below] + i_full) / k
    push_above = i_pg[above] + isink
    if below.sum() < 5 or above.sum() < 5 or np.any(i3_below <= 0) or np.any(push_above <= 0):
        raise BenchError("second stage: MN3's current is not positive either side of the pull's cut-off")
    def unpack(p):
        return {"is2": math.exp(min(p[0], 700.0)), "vt2": p[1], "vs2": math.exp(min(p[2], 700.0)),
                "th2": math.exp(min(p[3], 700.0)), "ip2": math.exp(min(p[4], 700.0))}

    def residual(p):
        q = unpack(p)
        return np.concatenate([np.log(mn3_current(q, vn1[below])) - np.log(i3_below),
                               np.log(push_from(q, mn3_current(q, vn1[above]))) - np.log(push_above)])

    best = None
    top = push_above.max()
    for vt0 in (vk - 0.1, vk, vk + 0.1):
        for th0 in (0.3, 1.0, 3.0):
            q0 = {"is2": 1.0, "vt2": vt0, "vs2": 0.07, "th2": th0, "ip2": 3 * top}
            q0["is2"] = np.interp(vk, vn1, i_pg) / float(mn3_current(q0, vk))
            p0 = [math.log(q0["is2"]), vt0, math.log(0.07), math.log(th0), math.log(3 * top)]
            p, cost = levenberg_marquardt(residual, p0, iterations=400)
            if best is None or cost < best[1]:
                best = (p, cost)
    fit = unpack(best[0])
    cost = best[1]
    # the push's limit alone, on the points above
    top = vn1 > vk + 0.35
    push_top = i_pg[top] + isink
    if top.sum() >= 5 and np.all(push_top > 0):
        i3_top = mn3_current(fit, vn1[top])

        def top_residual(p):
            return np.log(push_from(dict(fit, ip2=math.exp(min(p[0], 700.0))), i3_top)) - np.log(push_top)

        (log_ip2,), _ = levenberg_marquardt(top_residual, [math.log(3 * push_top.max())])
        fit["ip2"] = math.exp(log_ip2)
    else:
        fit["ip2"] = 1.0  # no limit within the sweep
    fit.update({"ipl": ipl, "i3off": i3off, "isink": isink, "wpl": PULL_WIDTH, "vk": vk, "k": k,
                "rms_log": math.sqrt(cost / (below.sum() + above.sum()))})
    return fit


def fit_second_stage(vn1, i_pg, vin, n1_op, v_off, i_off):
    """The class-AB second stage's current into PG against N1 (PG held), push - pull - boost - isink.
    v_off, i_off: N1 stepped far below the boost's threshold and the current just after, before Y has
    risen: the pull at its most and no push (i_full, from the lowest N1). The boost's threshold vb is
    where the current falls fastest, up to 50 mV above the operating point; above it push and pull come from the
    curve's shape (fit_push_pull), below it MB's current with Y at rest (boost_gate) is fitted, weighted
    to 2 uA + 5 %, i3b starting at MN3's current at vb."""
    vn1 = np.asarray(vn1, dtype=float)
    i_pg = np.asarray(i_pg, dtype=float)
    v_off = np.asarray(v_off, dtype=float)
    i_off = np.asarray(i_off, dtype=float)
    if v_off.size < 1 or v_off.size != i_off.size:
        raise BenchError("second stage: no current with the boost still off")
    i_full = -i_off[np.argmin(v_off)]
    below = np.flatnonzero(vn1 < n1_op + 0.05)
    if (vn1 < n1_op - 0.03).sum() < 10 or (vn1 > n1_op + 0.1).sum() < 10:
        raise BenchError("second stage: fewer than ten points either side of N1's operating point")
    # the boost turns on within a few mV: the steepest part of the curve, which may lie close below the
    # operating point
    slope = np.gradient(i_pg, vn1)
    vb = vn1[below[np.argmax(slope[below])]]
    s = fit_push_pull(vn1, i_pg, i_full, vb)
    lower = vn1 <= vb + 0.01
    if lower.sum() < 5:
        raise BenchError("second stage: fewer than five points below the boost's threshold")
    v_low, i_low = vn1[lower], i_pg[lower]
    i3 = mn3_current(s, v_low)
    rest = push_from(s, i3) - pull_current(s, i3) - s["isink"]
    boost = rest - i_low
    weight = 1.0 / (2e-6 + 0.05 * np.abs(i_low))

    def unpack(p):
        return dict(s, i3b=math.exp(min(p[0], 700.0)), isb=math.exp(min(p[1], 700.0)), vtb=p[2],
                    vsb=math.exp(min(p[3], 700.0)), uy=math.exp(min(p[4], 700.0)))

    def residual(p):
        q = unpack(p)
        return (rest - boost_current(q, boost_gate(i3 / q["i3b"], vin, q["uy"])) - i_low) * weight

    best = None
    for vtb0 in (0.3 * vin, 0.5 * vin):
        for uy0 in (0.03, 0.1):
            isb0 = max(boost.max(), 1e-7) / float(ekv((vin - vtb0) / 0.1))
            p0 = [math.log(float(mn3_current(s, vb))), math.log(isb0), vtb0, math.log(0.1), math.log(uy0)]
            p, cost = levenberg_marquardt(residual, p0, iterations=400)
            if best is None or cost < best[1]:
                best = (p, cost)
    fit = unpack(best[0])
    fit["vb"] = vb
    fit["rms"] = math.sqrt(np.mean((stage_current(fit, vn1, vin) - i_pg) ** 2))
    return fit


def fit_sink_headroom(vpg, i_pg, vin):
    """PG's sinks at their most (N1 at ground) against PG: i = -a (1 - exp(-v / vkn)) (1 + lamn v),
    their triode below a few vkn and their output conductance above; PG within 0.25 V of the rail is
    left out, where M4 and MP4 leave saturation."""
    keep = np.asarray(vpg) <= vin - 0.25
    if keep.sum() < 10:
        raise BenchError("PG's sinks: fewer than ten points below the rail's 0.25 V")
    v, i = np.asarray(vpg)[keep], np.asarray(i_pg)[keep]
    a0 = -i.min()
    if not a0 > 0:
        raise BenchError("PG's sinks: no current sunk from PG with N1 at ground")

    def residual(p):
        a, vkn, lamn = p
        return (-a * (1 - np.exp(-v / vkn)) * (1 + lamn * v) - i) / a0

    (a, vkn, lamn), cost = levenberg_marquardt(residual, [a0, 0.2, 0.0])
    return {"a": a, "vkn": abs(vkn), "lamn": lamn, "rms_rel": math.sqrt(cost / v.size)}


def sink_headroom(v, vkn, lamn):
    """(1 - exp(-v / vkn)) (1 + lamn v): the pull's and the boost's current against PG, unnormalised."""
    return (1 - np.exp(-np.asarray(v) / vkn)) * (1 + lamn * np.asarray(v))


def fit_damping(freq, admittance):
    """Y(PG) = g + j w cpg + A j w / (1 + j w tau): the damping stage's network seen at PG, VIN held.
    With M4 (gm4) from VIN into PG, Cm2 from PG to G4 and G4 held to VIN by gk, A = Cm2 (1 + gm4 / gk)
    and tau = Cm2 / gk. tau by search, the rest by linear least squares on the complex data."""
    w = 2 * np.pi * np.asarray(freq)
    y = np.asarray(admittance)
    best = None
    for tau in np.logspace(-9, -4, 501):
        basis = np.stack([np.ones_like(w), 1j * w, 1j * w / (1 + 1j * w * tau)], axis=1)
        weights = 1.0 / np.abs(y)
        a = np.concatenate([(basis * weights[:, None]).real, (basis * weights[:, None]).imag])
        b = np.concatenate([(y * weights).real, (y * weights).imag])
        coef, *_ = np.linalg.lstsq(a, b, rcond=None)
        res = a @ coef - b
        err = res @ res
        if best is None or err < best[0]:
            best = (err, tau, coef)
    err, tau, (g, cpg, amp) = best
    return {"tau": tau, "amp": amp, "g": g, "cpg": cpg, "rms": math.sqrt(err / (2 * w.size))}


def damping_network(amp, tau, cm2):
    """gk, gm4 and the diode's ratio nk = gm4 / gk from the fit of PG's admittance and Cm2."""
    if not cm2 > 0 or not tau > 0 or not amp > cm2:
        raise BenchError(f"damping stage: A = {amp} F, tau = {tau} s and Cm2 = {cm2} F give no gm4")
    gk = cm2 / tau
    gm4 = (amp - cm2) / tau
    return {"gk": gk, "gm4": gm4, "nk": gm4 / gk, "f4": gk / (2 * np.pi * cm2)}


def fit_rail(freq, transadmittance, tau, f_max=30e6):
    """The rail's transadmittance into PG, PG and N1 held, below f_max:
    gv + j w cv + gm4 j w tau / (1 + j w tau) - grail j w taua / ((1 + j w taua) (1 + j w taub)).
    The third term is M4's push from VIN above f4 (tau from PG's admittance); the fourth the pull's:
    MP7's gate (IB_SS) lags the rail by taua, so MP7's current, mirrored onto PG, follows the rail's
    changes, through the pull mirror's own lag taub. taua and taub by search (a grid, then a finer one
    about its best), the rest by linear least squares weighted to the data's size."""
    keep = np.asarray(freq) <= f_max
    if keep.sum() < 10:
        raise BenchError("rail into PG: fewer than ten points below the band's top")
    w = 2 * np.pi * np.asarray(freq)[keep]
    y = np.asarray(transadmittance)[keep]
    weights = 1.0 / np.abs(y)
    fixed = [np.ones_like(w), 1j * w, 1j * w * tau / (1 + 1j * w * tau)]
    b = np.concatenate([(y * weights).real, (y * weights).imag])

    def solve(taua, taub):
        basis = np.stack(fixed + [-1j * w * taua / ((1 + 1j * w * taua) * (1 + 1j * w * taub))], axis=1)
        a = np.concatenate([(basis * weights[:, None]).real, (basis * weights[:, None]).imag])
        coef, *_ = np.linalg.lstsq(a, b, rcond=None)
        res = a @ coef - b
        return res @ res, taua, taub, coef

    # swapping the two lags with grail scaled by their ratio gives the same term: taua is the slower
    grid = np.logspace(-10, -5, 51)
    best = min((solve(ta, tb) for ta in grid for tb in grid if tb <= ta), key=lambda fit: fit[0])
    fine = np.logspace(-0.1, 0.1, 11)
    best = min((solve(best[1] * ka, best[2] * kb) for ka in fine for kb in fine if best[2] * kb <= best[1] * ka),
               key=lambda fit: fit[0])
    err, taua, taub, (gv, cv, gm4, grail) = best
    return {"gv": gv, "cv": cv, "gm4": gm4, "grail": grail, "taua": taua, "taub": taub,
            "rms": math.sqrt(err / (2 * w.size))}


def fit_damping_push(dpg, di, gm4, vs0=0.08):
    """M4's current against its gate's move, from PG stepped by -dpg (G4 following through Cm2):
    di = is4 (F((dpg - dvt) / vs4)^2 - F(-dvt / vs4)^2), its slope at 0 held at gm4 (PG's admittance),
    so that i4dc = is4 F(-dvt / vs4)^2 and the shape come from the steps."""
    dpg = np.asarray(dpg, dtype=float)
    di = np.asarray(di, dtype=float)
    if dpg.size < 4:
        raise BenchError("damping stage: fewer than four steps of PG")
    scale = np.abs(di) + 2e-6

    def shape(p):
        x0, vs4 = p[0], math.exp(p[1])
        is4 = gm4 * vs4 / ekv_slope(x0)
        return is4, x0, vs4

    def residual(p):
        is4, x0, vs4 = shape(p)
        return (is4 * (ekv(x0 + dpg / vs4) - ekv(x0)) - di) / scale

    best = None
    for x_start in (-2.0, 0.0, 2.0):
        p, cost = levenberg_marquardt(residual, [x_start, math.log(vs0)])
        if best is None or cost < best[1]:
            best = (p, cost)
    is4, x0, vs4 = shape(best[0])
    return {"is4": is4, "x0": x0, "vs4": vs4, "i4dc": is4 * float(ekv(x0)),
            "rms_rel": math.sqrt(best[1] / dpg.size)}


def boost_response(s, t, vn1, vin, slew):
    """MB's current against time for N1(t) (each waveform a row, on the time grid t, evenly spaced):
    Y charged by MP7B and discharged by MN3C, dY/dt = slew ((1 - exp(-V(VIN, Y) / uy)) - (i3 / i3b)
    (1 - exp(-V(Y) / uy))), slew = iy / cy, from Y at rest at N1's first value; backward Euler, Newton."""
    t = np.asarray(t, dtype=float)
    dt = t[1] - t[0]
    uy = s["uy"]
    ratio = mn3_current(s, np.atleast_2d(vn1)) / s["i3b"]
    y = boost_gate(ratio[:, 0], vin, uy)
    out = np.empty_like(ratio)
    out[:, 0] = y
    h = dt * slew
    for k in range(1, t.size):
        r = ratio[:, k]
        z = y.copy()
        for _ in range(3):
            a = np.exp(-np.clip(vin - z, -0.5, None) / uy)
            b = np.exp(-np.clip(z, -0.5, None) / uy)
            z = z - (z - y - h * ((1 - a) - r * (1 - b))) / (1 + h * (a + r * b) / uy)
        y = z
        out[:, k] = y
    return boost_current(s, out)


def fit_boost(s, t, vn1, i_pg, vin):
    """MB's curve (isb, vtb, vsb) and Y's slew rate iy / cy, together, on the current into PG after N1's
    steps down past the boost's threshold: i = push - pull - isink - MB(Y(t)) (t evenly spaced, a row a
    step). The slew starts from the time the steps take to reach half their boost."""
    t = np.asarray(t, dtype=float)
    vn1 = np.atleast_2d(vn1)
    i_pg = np.atleast_2d(i_pg)
    i3 = mn3_current(s, vn1)
    base = push_from(s, i3) - pull_current(s, i3) - s["isink"]
    boost = base - i_pg
    scale = 2e-6 + 0.05 * np.abs(boost).max()
    half = [t[np.argmax(row >= 0.5 * row[-1])] - t[0] for row in boost if row[-1] > 0]
    if not half or min(half) <= 0:
        raise BenchError("slew boost: no step of N1 turns it on")
    slew0 = 0.5 * vin / float(np.median(half))

    def unpack(p):
        return dict(s, isb=math.exp(min(p[0], 700.0)), vtb=p[1], vsb=math.exp(min(p[2], 700.0))), \
            math.exp(min(p[3], 700.0))

    def residual(p):
        q, slew = unpack(p)
        return (base - boost_response(q, t, vn1, vin, slew) - i_pg).ravel() / scale

    p0 = [math.log(s["isb"]), s["vtb"], math.log(s["vsb"]), math.log(slew0)]
    p, cost = levenberg_marquardt(residual, p0, iterations=40)
    q, slew = unpack(p)
    return {"isb": q["isb"], "vtb": q["vtb"], "vsb": q["vsb"], "slew": slew,
            "rms": math.sqrt(cost / i_pg.size) * scale}


def pass_current(p, vsg, vsd):
    """The pass device's current as model/zamreg.va writes it (lam VSD held at zero for a reversed device)."""
    ispass, vtp, vsp, npass, lam = p
    return ispass * (softplus((vsg - vtp) / vsp) ** 2 - softplus((vsg - vtp - npass * vsd) / vsp) ** 2) \
        * (1 + lam * 0.05 * softplus(vsd / 0.05))


def fit_pass(vsg, vsd, i_d, i_min=2e-4, i_max=40e-3):
    """EKV form of the pass device, fitted in relative error from 0.2 to 40 mA."""
    keep = (i_d > i_min) & (i_d < i_max)
    if keep.sum() < 10:
        raise BenchError("pass device: fewer than ten points between 0.2 and 40 mA")
    vsg, vsd, i_d = vsg[keep], vsd[keep], i_d[keep]

    def residual(p):
        return pass_current(p, vsg, vsd) / i_d - 1

    best = None
    for vt0 in (0.4, 0.5, 0.6, 0.7):
        for vs0 in (0.05, 0.1, 0.2):
            guess = [1e-3, vt0, vs0, 1.3, 0.1]
            top = i_d.max() / max(pass_current(guess, vsg.max(), 1.0), 1e-30)
            guess[0] *= top
            p, cost = levenberg_marquardt(residual, guess)
            if best is None or cost < best[1]:
                best = (p, cost)
    p, cost = best
    return {"ispass": p[0], "vtp": p[1], "vsp": abs(p[2]), "np": p[3], "lam": p[4],
            "rms_rel": math.sqrt(cost / vsg.size)}


# --- running ngspice -------------------------------------------------------------------------------

def run_deck(workdir, deck, log_name):
    """One deck of benches/model/, copied into the bench's folder and run there."""
    shutil.copy(os.path.join(DECKS, deck), os.path.join(workdir, deck))
    return run_ngspice(workdir, deck, log_name)


def run_ngspice(workdir, deck, log_name):
    """ngspice in batch on a deck in workdir; a failed run or an error in its log fails the bench."""
    return finish_ngspice(start_ngspice(workdir, deck, log_name), workdir, deck, log_name)


def start_deck(workdir, deck, log_name):
    """One deck of benches/model/, copied into the bench's folder and started there, not waited for."""
    shutil.copy(os.path.join(DECKS, deck), os.path.join(workdir, deck))
    return start_ngspice(workdir, deck, log_name)


def start_ngspice(workdir, deck, log_name):
    return subprocess.Popen(["ngspice", "-b", deck, "-o", log_name], cwd=workdir,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)


def finish_ngspice(process, workdir, deck, log_name):
    """Waits for a started ngspice; a failed run or an error in its log fails the bench."""
    returncode = process.wait()
    log = os.path.join(workdir, log_name)
    text = ""
    if os.path.isfile(log):
        with open(log) as handle:
            text = handle.read()
    if returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|doAnalyses",
                                    text, re.MULTILINE):
        raise BenchError(f"ngspice failed on {deck}: see {log}")
    return log


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDL", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def top_subcircuits():
    """The regulator's top level (cells/zamreg.spice) without its includes: the cells come from signoff."""
    with open(os.path.join(ROOT, "cells", "zamreg.spice")) as handle:
        lines = handle.read().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def prepare(env):
    work = env["SIGNOFF_DIR"]
    # signoff's start-up file, which holds the project's [spice] init (the length of the transient that
    # stands in for an operating point ngspice cannot find), then one thread a run and the kit's compiled
    # device models if it lacks them; the bench's folder is ngspice's working folder, whose file wins
    lines = []
    given = os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")
    if os.environ.get("SPICE_USERINIT_DIR") and os.path.isfile(given):
        with open(given) as handle:
            lines = handle.read().splitlines()
    if "set num_threads=1" not in lines:
        lines.insert(0, "set num_threads=1")
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not os.path.isfile(os.path.join(osdi, name)):
            raise BenchError(f"the kit's {name} is missing from {osdi}")
        if not any(line.startswith("osdi") and name in line for line in lines):
            lines.append(f"osdi '{os.path.join(osdi, name)}'")
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(work, "preamble.spice"), "w") as handle:
        handle.write(f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n")
        handle.write(top_subcircuits() + "\n")
        handle.write(f".include {os.path.join(ROOT, 'benches', 'load.spice')}\n")
        handle.write(f".include {os.path.join(ROOT, 'benches', 'controls.spice')}\n")
    with open(os.path.join(work, "preamble_model.spice"), "w") as handle:
        handle.write(f".param vdd={env['SIGNOFF_VDD']}\n.param vddl={env['SIGNOFF_VDDL']}\n")
        handle.write(".option reltol=1e-4 method=gear\n")
        handle.write(f".include {os.path.join(ROOT, 'benches', 'load.spice')}\n")
    result = subprocess.run(["openvaf", MODEL_VA, "-o", os.path.join(work, "zamreg.osdi")],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not os.path.isfile(os.path.join(work, "zamreg.osdi")):
        raise BenchError("openvaf failed on model/zamreg.va:\n" + result.stdout)


# the block bench's steps (benches/model/core_block.spice): PG down by d (up for d < 0), N1 down by d
PG_STEPS = ("0.05", "0.1", "0.2", "0.3", "0.4", "0.5", "-0.1", "-0.3")
N1_STEPS = ("0.2", "0.25", "0.3", "0.4")
STEP_AT, STEP_EDGE = 100e-9, 5e-9
# M4's source-gate voltage at rest, a reference only: G4's diode sets where i4 = i4dc
VSG40 = 0.75


def step_waveforms(work, name, steps, ncols, i_rest, what):
    """The block bench's steps: each file's rows as columns, its current before the step checked against
    the DC operating point (a transient that started elsewhere has no use)."""
    waves = []
    for d in steps:
        data = read_columns(os.path.join(work, f"{name}_{d}"), ncols)
        before = np.interp(0.9 * STEP_AT, data[:, 0], data[:, 1])
        if abs(before - i_rest) > 1e-6 + 0.02 * abs(i_rest):
            raise BenchError(f"{name}_{d}: {what} starts at {before:.4g} A against {i_rest:.4g} A at DC")
        waves.append(data)
    return waves


def characterise(env):
    """Transistor load step and operating point, then the block simulations and the fit."""
    work = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    with open(os.path.join(work, "params.spice"), "w") as handle:
        handle.write("* no parameters yet\n")
    log = run_deck(work, "tr_lstep.spice", "tr_lstep.log")
    op = read_printed(log, ["n1_op", "n1_early", "pg_op", "fb_op", "vout_op", "undershoot_mv"])
    with open(log) as handle:
        op_transient = "Transient op started" in handle.read()
    with open(os.path.join(work, "params.spice"), "w") as handle:
        for name in ("n1_op", "pg_op", "fb_op", "vout_op"):
            handle.write(f".param {name}={op[name]:.6g}\n")

    run_deck(work, "core_block.spice", "core_block.log")
    run_deck(work, "pass_block.spice", "pass_block.log")

    # amplifier: the circuit's current into N1 is what the source at N1 takes, i(VN1)
    ea = read_columns(os.path.join(work, "ea_dc.txt"), 2)
    amp = fit_amplifier(ea[:, 0], ea[:, 1])
    n1 = read_columns(os.path.join(work, "n1_dc.txt"), 4)
    near = np.abs(n1[:, 0] - op["n1_op"]) <= 0.02
    g1 = -np.polyfit(n1[near, 0], n1[near, 1], 1)[0]
    if not g1 > 0:
        raise BenchError(f"amplifier: output conductance {g1} S is not positive")
    swing = read_columns(os.path.join(work, "n1_swing.txt"), 4)
    n1min, n1max = amplifier_swing(swing[:, 0], swing[:, 1], op["n1_op"], amp["itail"])
    # the amplifier's balance with N1 held at its operating point, as FB; vos against VREF = 0.4 V
    vos = amplifier_balance(amp) - 0.4

    # second stage: current into PG from the core is i(VPG), over all of N1 with PG held; the steps of N1
    # give the current just after N1 got below the boost's threshold (boost still off), and the boost's delay
    i_rest = np.interp(op["n1_op"], n1[:, 0], n1[:, 3])
    waves = step_waveforms(work, "n1_step", N1_STEPS, 4, i_rest, "the current into PG")
    grid = np.arange(STEP_AT - 5e-9, STEP_AT + 400e-9, 1e-9)
    n1_t = np.array([np.interp(grid, w[:, 0], w[:, 3]) for w in waves])
    i_t = np.array([np.interp(grid, w[:, 0], w[:, 1]) for w in waves])
    k_off = np.argmin(np.abs(grid - (STEP_AT + STEP_EDGE + 10e-9)))
    stage = fit_second_stage(swing[:, 0], swing[:, 3], vdd, op["n1_op"], n1_t[:, k_off], i_t[:, k_off])
    boost = fit_boost(stage, grid, n1_t, i_t, vdd)
    # PG: its conductance at the operating point, less the sinks' own slope there (the model's triode term)
    pg = read_columns(os.path.join(work, "pg_dc.txt"), 2)
    gpg_all = -np.polyfit(pg[:, 0], pg[:, 1], 1)[0]
    sinks = fit_sink_headroom(*read_columns(os.path.join(work, "pg_sink.txt"), 2).T, vdd)
    i3_op = mn3_current(stage, op["n1_op"])
    pull_op = float(pull_current(stage, i3_op))
    h = 1e-4
    tri = sink_headroom(np.array([op["pg_op"] - h, op["pg_op"], op["pg_op"] + h]), sinks["vkn"], sinks["lamn"])
    gpg = gpg_all - pull_op * (tri[2] - tri[0]) / (2 * h) / tri[1]
    vin = read_columns(os.path.join(work, "vin_dc.txt"), 2)
    gvin = np.polyfit(vin[:, 0], vin[:, 1], 1)[0]

    # N1's admittance and Cm1: the source's current is -Y V
    n1ac = read_columns(os.path.join(work, "n1_ac.txt"), 9)
    low = n1ac[:, 0] <= 1e5
    w = 2 * np.pi * n1ac[low, 0]
    c_n1 = np.median(-n1ac[low, 2] / w)
    cm1 = np.median(n1ac[low, 5] / w)
    # the switch in series with Cm1: the real part of the path's impedance, 1 to 30 MHz
    fast = (n1ac[:, 0] >= 1e6) & (n1ac[:, 0] <= 30e6)
    rcm1 = np.median((1 / (n1ac[fast, 4] + 1j * n1ac[fast, 5])).real)
    if not rcm1 > 0:
        raise BenchError(f"Cm1's series resistance {rcm1} Ohm is not positive")
    # the second stage's current into PG against N1: one pole, from its phase where it lags 2 to 45 deg
    tau2 = stage_pole(n1ac[:, 0], n1ac[:, 7] + 1j * n1ac[:, 8])

    # damping stage: PG's admittance (VIN held) gives tau = Cm2 / gk and A = Cm2 (1 + gm4 / gk), Cm2 the
    # netlist's; the rail's transadmittance into PG gives M4's push from VIN (gm4 again, a check), the
    # pull's following of the rail's changes, and which part of PG's capacitance is to the rail
    pgac = read_columns(os.path.join(work, "pg_ac.txt"), 3)
    band = pgac[:, 0] <= 20e6
    damping = fit_damping(pgac[band, 0], -(pgac[band, 1] + 1j * pgac[band, 2]))
    cm2 = cm2_from_netlist(env["SIGNOFF_NETLIST"])
    network = damping_network(damping["amp"], damping["tau"], cm2)
    vinac = read_columns(os.path.join(work, "vin_ac.txt"), 3)
    rail = fit_rail(vinac[:, 0], vinac[:, 1] + 1j * vinac[:, 2], damping["tau"])
    # M4's large signal: PG stepped by -d, G4 following; its current 5 ns after the edge less PG's DC
    # current at the new level (the sweep at N1's operating point)
    wide = read_columns(os.path.join(work, "pg_wide.txt"), 2)
    i_rest = np.interp(op["pg_op"], wide[:, 0], wide[:, 1])
    waves = step_waveforms(work, "pg_step", PG_STEPS, 2, i_rest, "the current into PG")
    t_sample = STEP_AT + STEP_EDGE + 5e-9
    dpg = np.array([float(d) for d in PG_STEPS])
    di = np.array([np.interp(t_sample, w[:, 0], w[:, 1]) for w in waves]) \
        - np.interp(op["pg_op"] - dpg, wide[:, 0], wide[:, 1])
    m4 = fit_damping_push(dpg, di, network["gm4"])

    # pass device: drain current from the rail is -i(VVIN)
    vsg, vsd, i_d = [], [], []
    for vo in ("1.6", "1.5", "1.4", "1.3", "1.2", "1.1", "1.0", "0.9"):
        data = read_columns(os.path.join(work, f"pass_dc_{vo}"), 4)
        vsg.append(vdd - data[:, 0])
        vsd.append(vdd - data[:, 3])
        i_d.append(-data[:, 1])
    passdev = fit_pass(np.concatenate(vsg), np.concatenate(vsd), np.concatenate(i_d))
    divider = read_columns(os.path.join(work, "divider.txt"), 4, single=True)
    ratio = divider[1] / op["vout_op"]
    r_total = op["vout_op"] / -divider[3]
    # one frequency, three complex currents: i(VPG), i(VVOUT), i(VVIN) as f re im each
    cap_pg = read_columns(os.path.join(work, "pass_ac_pg.txt"), 9, single=True)
    cap_out = read_columns(os.path.join(work, "pass_ac_vout.txt"), 9, single=True)
    w1 = 2 * np.pi * 1e6
    # driving node j, the source at node i carries i(Vi) = j w C_ij: C from the imaginary parts. The pass
    # device's are not reciprocal: PG driven moves more charge into VOUT (4.4 pF at tt and 1 mA, 7.4 at
    # 10 mA) than VOUT driven moves into PG (3.7 pF at both); cgd is the latter, PG's view, which sets
    # the pass gate's own dynamics, and holds Cp, the MIM capacitor from PG to VOUT in the pass cell
    cgg = -cap_pg[2] / w1
    cgd = cap_out[2] / w1
    cgs = cap_pg[8] / w1
    coo = -cap_out[5] / w1
    cdb = cap_out[8] / w1

    # FB: the amplifier's input capacitance, and the divider's lumped as the one capacitance at its tap
    # that gives the tap's phase lag below 3 MHz
    fbac = read_columns(os.path.join(work, "fb_ac.txt"), 6)
    c_ea_in = np.median(-fbac[fbac[:, 0] <= 1e6, 2] / (2 * np.pi * fbac[fbac[:, 0] <= 1e6, 0]))
    # the amplifier's own lag: its transadmittance into N1 against its value at the lowest frequency
    gm_f = fbac[:, 4] + 1j * fbac[:, 5]
    tau1 = stage_pole(fbac[:, 0], gm_f / gm_f[0])
    divac = read_columns(os.path.join(work, "divider_ac.txt"), 3)
    c_div = divider_capacitance(divac[:, 0], divac[:, 1] + 1j * divac[:, 2], r_total * ratio * (1 - ratio))

    params = {
        "gm1": amp["gm1"], "tau1": tau1, "itail": amp["itail"], "vos": vos, "r1": 1 / g1,
        "c1": max(c_n1 - cm1, 1e-15), "n10": op["n1_op"], "n1min": n1min, "n1max": n1max,
        "is2": stage["is2"], "vt2": stage["vt2"], "vs2": stage["vs2"], "th2": stage["th2"], "ip2": stage["ip2"],
        "tau2": tau2, "ipl": stage["ipl"], "i3off": stage["i3off"], "wpl": stage["wpl"],
        "i3b": stage["i3b"], "iy": boost["slew"] * Y_CAPACITANCE, "cy": Y_CAPACITANCE, "uy": stage["uy"],
        "isb": boost["isb"], "vtb": boost["vtb"], "vsb": boost["vsb"],
        "isink": stage["isink"], "vkn": sinks["vkn"], "lamn": sinks["lamn"],
        "gpg": max(gpg, 0.0), "pg0": op["pg_op"], "gvin": gvin, "vin0": vdd,
        "grail": rail["grail"], "taua": rail["taua"], "taub": rail["taub"],
        "cpg": max(damping["cpg"] - max(rail["cv"], 0.0), 0.0) + max(cgg - cgs - cgd, 0.0),
        "cpv": min(max(rail["cv"], 0.0), max(damping["cpg"], 0.0)),
        "is4": m4["is4"], "vt4": VSG40 - m4["x0"] * m4["vs4"], "vs4": m4["vs4"], "i4dc": m4["i4dc"],
        "nk": network["nk"], "cm2": cm2,
        "ispass": passdev["ispass"], "vtp": passdev["vtp"], "vsp": passdev["vsp"], "np": passdev["np"],
        "lam": passdev["lam"], "cgs": cgs, "cgd": cgd, "cdb": cdb, "cout": max(coo - cgd - cdb, 0.0),
        "cm1": cm1, "rcm1": rcm1, "rtop": r_total * (1 - ratio), "rbot": r_total * ratio,
        "cfb": c_ea_in + c_div,
    }
    checks = {"amplifier_rms_a": amp["rms"], "amplifier_offset_current_a": amp["c"],
              "second_stage_rms_a": stage["rms"], "boost_threshold_n1_v": stage["vb"],
              "boost_step_rms_a": boost["rms"], "sinks_rms_rel": sinks["rms_rel"],
              "damping_rms": damping["rms"], "damping_f4_hz": network["f4"],
              "damping_gm4_s": network["gm4"], "damping_gm4_from_rail_s": rail["gm4"], "rail_rms": rail["rms"],
              "damping_push_rms_rel": m4["rms_rel"],
              "pass_rms_rel": passdev["rms_rel"], "transistor_undershoot_mv": op["undershoot_mv"],
              # 1 where ngspice's gmin and source stepping failed and a transient stood in for the
              # operating point; then N1's drift over the 4 us before the step shows how far it had settled
              "transistor_op_transient": float(op_transient), "transistor_n1_drift_v": op["n1_op"] - op["n1_early"],
              "vout_op": op["vout_op"]}
    for name, value in params.items():
        if not math.isfinite(value):
            raise BenchError(f"fit: {name} = {value}")
    return params, checks


# Y's capacitance, nominal (MB's gate and two drains): only iy / cy, Y's slew rate, is fitted
Y_CAPACITANCE = 20e-15


def cm2_from_netlist(netlist):
    """Cm2, the MIM capacitor from PG to the damping stage's gate: its size in the netlist (the one
    cap_cmim on PG whose other plate is not VOUT, where Cp is), its value from a one-line simulation of
    that capacitor alone."""
    sizes = []
    with open(netlist) as handle:
        lines = handle.read().splitlines()
    for line in lines:
        fields = line.split()
        plates = [field.upper() for field in fields[1:3]]
        if len(fields) >= 4 and "cap_cmim" in fields and "PG" in plates and "VOUT" not in plates:
            size = dict(re.findall(r"(\w+)=([0-9.eE+-]+[a-z]*)", line))
            sizes.append((size.get("w"), size.get("l")))
    if len(sizes) != 1 or None in sizes[0]:
        raise BenchError(f"{netlist}: expected one cap_cmim from PG to other than VOUT, found {len(sizes)}")
    work = os.path.dirname(netlist)
    header = os.environ["SIGNOFF_HEADER"]
    with open(os.path.join(work, "cm2.spice"), "w") as handle:
        handle.write(f"* Cm2 alone\n.include {header}\nXC A 0 cap_cmim w={sizes[0][0]} l={sizes[0][1]}\n"
                     "VA A 0 dc 0 ac 1\n.control\nac lin 1 1meg 1meg\nwrdata cm2.txt i(VA)\n.endc\n.end\n")
    run_ngspice(work, "cm2.spice", "cm2.log")
    data = read_columns(os.path.join(work, "cm2.txt"), 3, single=True)
    return -data[2] / (2 * np.pi * 1e6)


def write_model_card(work, params):
    with open(os.path.join(work, "model.spice"), "w") as handle:
        handle.write("* fitted by tools/zamreg_model.py at this corner\n.model zamreg_fit zamreg_model\n")
        for name, value in params.items():
            handle.write(f"+ {name}={value:.8g}\n")
    with open(os.path.join(work, "fit.json"), "w") as handle:
        json.dump(params, handle, indent=1, sort_keys=True)


def fitted_model():
    """The bench's folder made ready, the block simulations run and the model card written from their fit."""
    env = environment()
    prepare(env)
    params, checks = characterise(env)
    write_model_card(env["SIGNOFF_DIR"], params)
    return env["SIGNOFF_DIR"], checks


def bench_fit():
    work, checks = fitted_model()
    log = run_deck(work, "model_lstep.spice", "model_lstep.log")
    model_printed = read_printed(log, ["undershoot_mv", "vout_op"])
    tr = read_columns(os.path.join(work, "lstep_transistor.txt"), 4)
    md = read_columns(os.path.join(work, "lstep_model.txt"), 4)
    u_tr = undershoot_mv(tr[:, 0], tr[:, 1])
    u_md = undershoot_mv(md[:, 0], md[:, 1])
    with open(os.path.join(work, "lstep_compare.csv"), "w") as handle:
        handle.write("t_s,iload_a,vout_transistor_v,vout_model_v\n")
        for t, i, v in zip(tr[:, 0], tr[:, 3], tr[:, 1]):
            handle.write(f"{t:.6e},{i:.6e},{v:.6f},{np.interp(t, md[:, 0], md[:, 1]):.6f}\n")
    for name, value in checks.items():
        print(f"# {name}: {value:.6g}")
    print(f"# model's own measure of its undershoot: {model_printed['undershoot_mv']:.4f} mV")
    print(f"vout_transistor_v = {checks['vout_op']:.5f}")
    print(f"vout_model_v = {model_printed['vout_op']:.5f}")
    print(f"undershoot_transistor_mv = {u_tr:.4f}")
    print(f"undershoot_model_mv = {u_md:.4f}")
    print(f"undershoot_error_pct = {error_pct(u_md, u_tr):.3f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("fit", "line", "window"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if argv[1] == "fit":
            bench_fit()
        elif argv[1] == "window":
            bench_window()
        else:
            bench_line()
    except BenchError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


def bench_line():
    work, checks = fitted_model()
    try:
        levels, bursts = line_record.read(LINE_RECORD)
    except line_record.RecordError as error:
        raise BenchError(str(error)) from None
    t, v = line_record.pwl(levels, bursts)
    np.savetxt(os.path.join(work, "rail.txt"), np.column_stack([t, v]), fmt="%.10e %.6f")
    log = run_deck(work, "model_line.spice", "model_line.log")
    got = read_printed(log, ["vout_max", "vout_min", "t_max", "t_min", "rail_max", "rail_min"])
    worst = deviation_from_extremes(got["vout_max"], got["vout_min"], 1.2)
    at = got["t_max"] if abs(got["vout_max"] - 1.2) >= abs(got["vout_min"] - 1.2) else got["t_min"]
    with open(os.path.join(work, "line_summary.json"), "w") as handle:
        json.dump({"vout_dev_mv": worst, "record_ms": 1e3 * t[-1], "worst_at_s": at,
                   "vout_max_v": got["vout_max"], "vout_min_v": got["vout_min"], "rail_min_v": got["rail_min"],
                   "rail_max_v": got["rail_max"], "vout_static_v": checks["vout_op"]}, handle, indent=1)
    print("# figure from the fitted Verilog-A model (model/zamreg.va), not from the transistors")
    print(f"# record: {1e3 * t[-1]:.3f} ms of tests/cases/line_record.txt, rail {got['rail_min']:.4f} to "
          f"{got['rail_max']:.4f} V; VOUT {got['vout_min']:.5f} to {got['vout_max']:.5f} V, the worst at "
          f"{at * 1e6:.3f} us; the first 2 us left out")
    print(f"vout_dev_mv = {worst:.3f}")


# The 20 us of the record that hold the model's worst point (342.9 us at tt, 0.8 us into the rail's 1 us
# fall from 1.785 to 1.502 V at 342.1 us): they start 0.1 us after the rise to 1.785 V has ended, in the
# gap between two bursts, so the rail held before them is the record's own level, and hold 10 us of the
# recovery at 1.502 V after the fall
WINDOW = (333.6e-6, 353.6e-6)
# the rail held at its level at the window's start before it (tr_window.spice and model_window.spice run
# to LEAD + 20 us); the settled output is VOUT's mean over the last SETTLE of it, and its drift the move
# of that mean from DRIFT earlier
LEAD, SETTLE, DRIFT = 60e-6, 1e-6, 20e-6


def bench_window():
    try:
        levels, bursts = line_record.read(LINE_RECORD)
    except line_record.RecordError as error:
        raise BenchError(str(error)) from None
    t, v = line_record.pwl(levels, bursts)
    times, rail = record_window(t, v, WINDOW[0], WINDOW[1], LEAD)
    # the fit as fitted_model() makes it; the transistors need none, and run through the window on a
    # second core (their 80 us take longer than the block simulations and the fit) once the folder is ready
    env = environment()
    work = env["SIGNOFF_DIR"]
    prepare(env)
    with open(os.path.join(work, "rail_window.spice"), "w") as handle:
        handle.write(f"* the rail: {WINDOW[0] * 1e6:.3f} to {WINDOW[1] * 1e6:.3f} us of tests/cases/line_record.txt "
                     f"from {LEAD * 1e6:.0f} us, held at its start before (tools/zamreg_model.py)\n")
        handle.write(pwl_source("VVIN", "VIN", times, rail))
    transistors = start_deck(work, "tr_window.spice", "tr_window.log")
    try:
        params, checks = characterise(env)
        write_model_card(work, params)
    except BaseException:
        transistors.kill()
        transistors.wait()
        raise
    finish_ngspice(transistors, work, "tr_window.spice", "tr_window.log")
    run_deck(work, "model_window.spice", "model_window.log")
    # the distance from the regulator's own settled output before the window, not from 1.2 V as model_line
    # takes it: where each settles (the fit's output and the transistors' sit apart by their own offsets)
    # is left out, and the window asks how each moves with the rail
    stop = LEAD + WINDOW[1] - WINDOW[0]
    figures = {}
    for who, name in (("transistors", "window_transistor.txt"), ("model", "window_model.txt")):
        data = read_columns(os.path.join(work, name), 4)
        dev, settled, at = window_deviation_mv(data[:, 0], data[:, 1], LEAD, stop, SETTLE)
        drift = 1000.0 * (settled - mean_over(data[:, 0], data[:, 1], LEAD - DRIFT - SETTLE, LEAD - DRIFT))
        # the simulator stops at each of the rail's points: the rail it wrote is the record's window
        rail_seen = np.interp(times, data[:, 0], data[:, 3])
        if np.max(np.abs(rail_seen - rail)) > 1e-3:
            raise BenchError(f"{name}: the rail is not the record's window")
        figures[who] = {"dev_mv": dev, "settled_v": settled, "at_s": WINDOW[0] + at - LEAD, "drift_mv": drift,
                        "t": data[:, 0], "vout": data[:, 1]}
    tr, md = figures["transistors"], figures["model"]
    with open(os.path.join(work, "window_compare.csv"), "w") as handle:
        handle.write("t_record_s,rail_v,vout_transistor_v,vout_model_v\n")
        keep = tr["t"] >= LEAD - SETTLE
        for x, y in zip(tr["t"][keep], tr["vout"][keep]):
            handle.write(f"{WINDOW[0] + x - LEAD:.6e},{np.interp(x, times, rail):.6f},{y:.6f},"
                         f"{np.interp(x, md['t'], md['vout']):.6f}\n")
    with open(os.path.join(work, "window_summary.json"), "w") as handle:
        json.dump({"window_s": list(WINDOW), "lead_s": LEAD, "rail_before_v": float(rail[0]),
                   **{f"{key}_{who}": value[key] for who, value in figures.items()
                      for key in ("dev_mv", "settled_v", "at_s", "drift_mv")},
                   "vout_static_transistor_1ma_v": checks["vout_op"]}, handle, indent=1)
    print(f"# window: {WINDOW[0] * 1e6:.1f} to {WINDOW[1] * 1e6:.1f} us of tests/cases/line_record.txt (the rail's "
          f"fall from 1.785 to 1.502 V at 342.1 us), after {LEAD * 1e6:.0f} us held at {rail[0]:.4f} V; "
          "10 mA into 100 pF")
    print("# each figure: largest distance of VOUT in the window from the regulator's own output settled "
          f"before it (its mean over the last {SETTLE * 1e6:.0f} us), not from 1.2 V")
    for who, value in figures.items():
        print(f"# {who}: settled at {value['settled_v']:.5f} V (moved {value['drift_mv']:+.3f} mV over the "
              f"{DRIFT * 1e6:.0f} us before), worst at {value['at_s'] * 1e6:.3f} us of the record")
    print(f"vout_dev_mv = {tr['dev_mv']:.3f}")
    print(f"model_dev_mv = {md['dev_mv']:.3f}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
