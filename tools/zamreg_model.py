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
# (is2, vt2, vs2, th2, ip2; ipl, i3off, wpl; isink).
# The pull's cut-off is sharp: MN3B leaves saturation and MNX's current dies within a few kT/q of X,
# about 1 % of the pull's most (a free width lets the fit trade it against MN3's slope)
PULL_WIDTH = 0.01


def mn3_current(s, v):
    """MN3's current in units of the push (MP4 mirrors it 1:2): i3 = is2 F^2 / (1 + th2 vs2 F),
    F = ln(1 + exp((V(N1) - vt2) / vs2)). MN3B, whose gate is N1 too, carries a fixed share of it."""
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


def stage_current(s, v):
    """Net current into PG from the second stage and PG's fixed sink: push - pull - isink."""
    i3 = mn3_current(s, v)
    return push_from(s, i3) - pull_current(s, i3) - s["isink"]


def push_limit_top(s, vn1, i_pg, vk, isink):
    """ip2, the push's limit, alone on the points more than 0.35 V above the pull's cut-off vk, MN3's
    current as s has it (in log terms; 1 A, no limit, where the sweep holds fewer than five such points)."""
    top = vn1 > vk + 0.35
    push_top = i_pg[top] + isink
    if top.sum() < 5 or np.any(push_top <= 0):
        return 1.0
    i3_top = mn3_current(s, vn1[top])

    def residual(p):
        return np.log(push_from(dict(s, ip2=math.exp(min(p[0], 700.0))), i3_top)) - np.log(push_top)

    (log_ip2,), _ = levenberg_marquardt(residual, [math.log(3 * push_top.max())])
    return math.exp(log_ip2)


def fit_push_pull(vn1, i_pg, i_full, v_on):
    """push - pull - isink above v_on, where MN3 starts to conduct, from the shape of the curve.
    Below the pull's cut-off (the kink where the slope drops most) i + i_full = k i3 with
    k = 1 + ipl / i3off, the ratio of the slopes either side of the kink; above it i + isink = push.
    With i_full = ipl + isink (the pull at its most, no push) and i3off = i(kink) + isink, these give
    isink, ipl and i3off, and MN3's current on both sides, to which its EKV form is fitted in log terms."""
    slope = np.gradient(i_pg, vn1)
    bend = np.gradient(slope, vn1)
    inner = np.flatnonzero((vn1 > v_on + 0.03) & (vn1 < vn1.max() - 0.1))
    if inner.size < 10:
        raise BenchError("second stage: fewer than ten points between MN3's onset and the top")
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
    below = (vn1 > v_on) & (vn1 < vk - 0.006)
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
            q0["is2"] = i3off / float(mn3_current(q0, vk))
            p0 = [math.log(q0["is2"]), vt0, math.log(0.07), math.log(th0), math.log(3 * top)]
            p, cost = levenberg_marquardt(residual, p0, iterations=400)
            if best is None or cost < best[1]:
                best = (p, cost)
    fit = unpack(best[0])
    cost = best[1]
    fit["ip2"] = push_limit_top(fit, vn1, i_pg, vk, isink)
    fit.update({"ipl": ipl, "i3off": i3off, "isink": isink, "wpl": PULL_WIDTH, "vk": vk, "k": k,
                "rms_log": math.sqrt(cost / (below.sum() + above.sum()))})
    return fit


def fit_second_stage(vn1, i_pg, n1_op):
    """The class-AB second stage's current into PG against N1 (PG held), push - pull - isink, over all of N1.
    At the bottom of the sweep MN3 is off: the pull at its most and no push (i_full, the median over the
    sweep's lowest 0.1 V of N1); v_on, where MN3 starts to conduct, is the lowest N1 above which the
    current has risen by more than 2 % of i_full; push and pull start from the curve's shape above it
    (fit_push_pull) and are then fitted together on the current. It fails where PG does not balance at N1's operating point (within 10 % of the curve's
    range) and where the fit misses the curve by more than 5 % of its range rms."""
    vn1 = np.asarray(vn1, dtype=float)
    i_pg = np.asarray(i_pg, dtype=float)
    if vn1.ndim != 1 or vn1.shape != i_pg.shape or vn1.size < 2 or np.any(np.diff(vn1) <= 0):
        raise BenchError("second stage: N1 and the current into PG are not a rising sweep of one length")
    if (vn1 < n1_op - 0.03).sum() < 10 or (vn1 > n1_op + 0.1).sum() < 10:
        raise BenchError("second stage: fewer than ten points either side of N1's operating point")
    # the block is held at the regulator's own operating point, where PG balances
    at_op = float(np.interp(n1_op, vn1, i_pg))
    if abs(at_op) > 0.1 * np.ptp(i_pg):
        raise BenchError(f"second stage: {at_op:.3g} A into PG at N1's operating point, over 10 % of the "
                         "curve's range: not the regulator's operating point")
    bottom = vn1 <= vn1[0] + 0.1
    if bottom.sum() < 5:
        raise BenchError("second stage: fewer than five points in the sweep's lowest 0.1 V of N1")
    i_full = -float(np.median(i_pg[bottom]))
    if not i_full > 0:
        raise BenchError(f"second stage: {-i_full:.3g} A into PG with MN3 off: no pull")
    if np.ptp(i_pg[bottom]) > 0.02 * i_full:
        raise BenchError("second stage: the current into PG is not flat over the sweep's lowest 0.1 V of N1 "
                         "(MN3 not off there)")
    off = np.flatnonzero((i_pg + i_full <= 0.02 * i_full) & (vn1 < n1_op))
    if off.size == 0 or off[-1] + 1 >= vn1.size or vn1[off[-1] + 1] >= n1_op:
        raise BenchError("second stage: the current into PG does not rise from the pull's most below "
                         "N1's operating point")
    v_on = float(vn1[off[-1] + 1])
    start = fit_push_pull(vn1, i_pg, i_full, v_on)
    # then all of it at once on the current itself, from 50 mV below MN3's onset to 0.35 V above the pull's
    # cut-off (the push's limit above that stays the top's), weighted to 1 % of the pull's most and 2 % of
    # each point: the slopes either side of the kink, taken 6 mV from it, hold MN3's own rise there and so
    # split the pull's most between ipl and isink a few % off
    keep = (vn1 >= v_on - 0.05) & (vn1 <= start["vk"] + 0.35)
    v, i = vn1[keep], i_pg[keep]
    weight = 1.0 / (0.01 * i_full + 0.02 * np.abs(i))
    names = ("is2", "vs2", "th2", "ipl", "i3off", "isink")

    def unpack(p):
        q = dict(start, vt2=p[0], wpl=PULL_WIDTH)
        q.update({name: math.exp(min(x, 700.0)) for name, x in zip(names, p[1:])})
        return q

    def residual(p):
        return (stage_current(unpack(p), v) - i) * weight

    p0 = [start["vt2"]] + [math.log(max(start[name], 1e-3 if name == "th2" else 1e-12)) for name in names]
    p, _ = levenberg_marquardt(residual, p0, iterations=400)
    fit = unpack(p)
    fit["ip2"] = push_limit_top(fit, vn1, i_pg, start["vk"], fit["isink"])
    fit["v_on"] = v_on
    fit["rms"] = math.sqrt(np.mean((stage_current(fit, vn1) - i_pg) ** 2))
    if not fit["rms"] < 0.05 * np.ptp(i_pg):
        raise BenchError(f"second stage: the fit misses the curve by {fit['rms']:.3g} A rms, over 5 % of its range")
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
    """(1 - exp(-v / vkn)) (1 + lamn v): the pull's current against PG, unnormalised."""
    return (1 - np.exp(-np.asarray(v) / vkn)) * (1 + lamn * np.asarray(v))


def fit_damping(freq, admittance):
    """Y(PG) = g + j w cpg + A j w / (1 + j w tau): the damping stage's network seen at PG, VIN held.
    With M4 (gm4) from VIN into PG, Cm2 from PG to G4, G4 held to VIN by gk and by its own capacitance
    cg4, A = Cm2 (1 + gm4 / gk) and tau = (Cm2 + cg4) / gk; cpg holds Cm2 and cg4 in series. tau by
    search, the rest by linear least squares on the complex data."""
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


def damping_network(amp, tau, cm2, gm4):
    """gk, the diode's ratio nk = gm4 / gk and G4's capacitance to VIN cg4 from the fit of PG's admittance
    (A = Cm2 (1 + gm4 / gk), tau = (Cm2 + cg4) / gk), Cm2 and M4's own gm4 (G4's sweep); with f4, the
    corner 1 / (2 pi tau), and gm4 as PG sees it above f4, gm4 Cm2 / (Cm2 + cg4)."""
    if not cm2 > 0 or not tau > 0 or not amp > cm2 or not gm4 > 0:
        raise BenchError(f"damping stage: A = {amp} F, tau = {tau} s, Cm2 = {cm2} F and gm4 = {gm4} S "
                         "give no gate network")
    gk = gm4 * cm2 / (amp - cm2)
    cg4 = tau * gk - cm2
    if not cg4 >= 0:
        raise BenchError(f"damping stage: G4's capacitance to VIN {cg4:.3g} F: M4's gm4 {gm4:.3g} S is below "
                         f"PG's admittance's {(amp - cm2) / tau:.3g} S")
    return {"gk": gk, "nk": gm4 / gk, "cg4": cg4, "f4": 1 / (2 * np.pi * tau), "gm4_pg": gm4 * cm2 / (cm2 + cg4)}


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


def fit_damping_push(dpg, di, vs0=0.08):
    """M4's current against its gate's fall dpg below its rest (G4 held by a source, PG held):
    di = is4 (F(x0 + dpg / vs4)^2 - F(x0)^2), so that i4dc = is4 F(x0)^2 and gm4 = is4 F'(x0) / vs4,
    its slope at rest. Weighted to 2 uA and each point's own."""
    dpg = np.asarray(dpg, dtype=float)
    di = np.asarray(di, dtype=float)
    if dpg.size < 4 or dpg.shape != di.shape:
        raise BenchError("damping stage: fewer than four points of M4's current, or not one per gate voltage")
    scale = np.abs(di) + 2e-6
    # a start for is4 at each x0 from the sweep's slope within 20 mV of rest
    near = np.abs(dpg) <= 0.02
    if near.sum() < 2:
        raise BenchError("damping stage: fewer than two points of M4's current within 20 mV of G4's rest")
    slope = abs(np.polyfit(dpg[near], di[near], 1)[0])

    def shape(p):
        return math.exp(min(p[0], 700.0)), p[1], math.exp(min(p[2], 700.0))

    def residual(p):
        is4, x0, vs4 = shape(p)
        return (is4 * (ekv(x0 + dpg / vs4) - ekv(x0)) - di) / scale

    best = None
    for x_start in (-2.0, 0.0, 2.0):
        p0 = [math.log(slope * vs0 / float(ekv_slope(x_start))), x_start, math.log(vs0)]
        p, cost = levenberg_marquardt(residual, p0)
        if best is None or cost < best[1]:
            best = (p, cost)
    is4, x0, vs4 = shape(best[0])
    return {"is4": is4, "x0": x0, "vs4": vs4, "i4dc": is4 * float(ekv(x0)),
            "gm4": is4 * float(ekv_slope(x0)) / vs4, "rms_rel": math.sqrt(best[1] / dpg.size)}


def damping_rest(vg4, into_g4):
    """G4's rest on a rising sweep of the source that holds it: the one point where the current that the
    circuit puts into G4 falls through zero (below it the diode and the push limit feed G4, above it the
    sink and the return limit pull it), by linear interpolation."""
    v = np.asarray(vg4, dtype=float)
    i = np.asarray(into_g4, dtype=float)
    if v.ndim != 1 or v.shape != i.shape or v.size < 2 or np.any(np.diff(v) <= 0):
        raise BenchError("G4's sweep: gate voltage and current are not a rising sweep of one length")
    sign = np.sign(i)
    changes = np.flatnonzero(sign[:-1] != sign[1:])
    if changes.size != 1 or not i[changes[0]] > 0:
        raise BenchError(f"G4's sweep: the current into G4 changes sign {changes.size} times, "
                         "expected one fall through zero")
    k = changes[0]
    return float(v[k] + (v[k + 1] - v[k]) * i[k] / (i[k] - i[k + 1]))


def limit_current(p, i4, side):
    """A limit's current against M4's current i4, as model/zamreg.va writes it: the push limit's into G4,
    g w ln(1 + exp((i4 - i0) / w)), the return limit's out of G4, g w ln(1 + exp((i0 - i4) / w)); p holds
    g, i0 and w."""
    x = (np.asarray(i4, dtype=float) - p["i0"]) / p["w"]
    return p["g"] * p["w"] * softplus(x if side == "push" else -x)


def fit_limit(i4, current, i4dc, side):
    """One limit from G4's sweep: current, what it puts into G4 (the diode's and its sink's share taken
    off), against M4's current i4. The push limit on the points above M4's rest i4dc where its current is
    below a quarter of its largest (its mirrors compress beyond), the return limit on the points below,
    its current out of G4 counted positive. Weighted to 2 % of each point and 1 % of the largest; the fit
    fails where the limit does not act within the sweep, where its onset does not lie on its side of the
    rest, or where the onset is as wide as the band between rest and onset."""
    if side not in ("push", "return"):
        raise BenchError(f"limit: no side {side!r}")
    i4 = np.asarray(i4, dtype=float)
    y = np.asarray(current, dtype=float) * (1.0 if side == "push" else -1.0)
    if i4.ndim != 1 or i4.shape != y.shape or not np.all(np.isfinite(i4)) or not np.all(np.isfinite(y)):
        raise BenchError(f"{side} limit: M4's current and the limit's are not two finite columns of one length")
    keep = i4 > i4dc if side == "push" else i4 < i4dc
    if keep.sum() < 10 or not y[keep].max() > 0:
        raise BenchError(f"{side} limit: no current {'into' if side == 'push' else 'out of'} G4 "
                         "on its side of M4's rest")
    top = y[keep].max()
    if side == "push":
        keep &= y <= 0.25 * top
    x, y = i4[keep], y[keep]
    acting = y > 0.05 * top
    if acting.sum() < 10:
        raise BenchError(f"{side} limit: fewer than ten points where it acts")
    # a start from the line through the points where it acts: its slope and where it crosses zero
    slope, offset = np.polyfit(x[acting], y[acting], 1)
    if side == "return":
        slope = -slope
    if not slope > 0:
        raise BenchError(f"{side} limit: its current does not grow away from M4's rest")
    i0 = -offset / slope if side == "push" else offset / slope
    weight = 1.0 / (0.02 * np.abs(y) + 0.01 * top)

    def unpack(p):
        return {"g": math.exp(min(p[0], 700.0)), "i0": p[1] * i4dc, "w": i4dc * math.exp(min(p[2], 700.0))}

    def residual(p):
        return (limit_current(unpack(p), x, side) - y) * weight

    p, cost = levenberg_marquardt(residual, [math.log(slope), i0 / i4dc, math.log(0.02)], iterations=400)
    fit = unpack(p)
    band = abs(fit["i0"] - i4dc)
    if not (fit["i0"] > i4dc if side == "push" else 0 < fit["i0"] < i4dc) or not fit["w"] < 0.5 * band:
        raise BenchError(f"{side} limit: onset {fit['i0']:.3g} A, width {fit['w']:.3g} A, against M4's "
                         f"rest at {i4dc:.3g} A: undecided")
    fit["rms_rel"] = math.sqrt(cost / x.size)
    return fit


def saturating(v, u):
    """1 - exp(-v / u), continued on its tangent below v = -20 u, as model/zamreg.va writes it."""
    v = np.asarray(v, dtype=float)
    return np.where(v > -20 * u, 1 - np.exp(-np.maximum(v, -20 * u) / u),
                    1 - math.exp(20.0) * (1 - (v + 20 * u) / u))


def conducting(v, u):
    """A limit's mirror conducting as its sense node nears the top of its swing: exp((v - 1) / u) below 1,
    continued on its tangent above, as model/zamreg.va writes it; with its slope."""
    v = np.asarray(v, dtype=float)
    e = np.exp(np.minimum(v - 1, 0) / u)
    return np.where(v < 1, e, 1 + (v - 1) / u), np.where(v < 1, e / u, 1 / u)


def limit_response(p, t, i4, side):
    """A limit's current against time for M4's current i4(t) (each step a row, on the grid t, evenly
    spaced, from rest), as model/zamreg.va writes it: the sense node (S for the push limit, U for the
    return limit) from 0 to 1, q dV/dt = x+ (1 - c(V)) - (x+ - x) (1 - exp(-V / u)), x the excess over
    the onset (i4 - i0, or i0 - i4), x+ = w ln(1 + exp(x / w)), c = conducting(V, u); the current
    g x+ c(V), through P's lag tau for the push limit (tau = 0: none). Backward Euler, Newton."""
    t = np.asarray(t, dtype=float)
    i4 = np.atleast_2d(np.asarray(i4, dtype=float))
    dt = t[1] - t[0]
    excess = i4 - p["i0"] if side == "push" else p["i0"] - i4
    pos = p["w"] * softplus(excess / p["w"])
    neg = pos - excess
    u, tau = p["u"], p.get("tau", 0.0)
    node = np.zeros(i4.shape[0])
    lag = conducting(node, u)[0]
    out = np.empty_like(i4)
    for k in range(t.size):
        z = node.copy()
        for _ in range(6):
            c, dc = conducting(z, u)
            sat = saturating(z, u)
            f = p["q"] * (z - node) / dt - pos[:, k] * (1 - c) + neg[:, k] * sat
            df = p["q"] / dt + pos[:, k] * dc + neg[:, k] * np.exp(-np.maximum(z, -20 * u) / u) / u
            z = z - f / df
        node = z
        c = conducting(node, u)[0]
        lag = c if tau <= 0 else (lag + dt / tau * c) / (1 + dt / tau)
        out[:, k] = p["g"] * pos[:, k] * lag
    return out


def fit_limit_delay(t, i4, current, static, side, t_from):
    """A limit's delay from steps of G4 (a row a step, t evenly spaced, from rest): its sense node's charge
    q and width u, and for the push limit P's lag tau, fitted with the static limit (fit_limit) held, on
    the current after t_from (the steps' edges left out), weighted to 2 % of each step's final current
    and 2 % of the largest. It fails where no step turns the limit on."""
    t = np.asarray(t, dtype=float)
    i4 = np.atleast_2d(np.asarray(i4, dtype=float))
    y = np.atleast_2d(np.asarray(current, dtype=float)) * (1.0 if side == "push" else -1.0)
    if t.ndim != 1 or i4.shape != y.shape or i4.shape[1] != t.size or t.size < 10 or np.any(np.diff(t) <= 0):
        raise BenchError(f"{side} limit's steps: time, M4's current and the limit's are not rows of one length")
    final = y[:, -1]
    if not final.max() > 0.05 * static["g"] * static["w"]:
        raise BenchError(f"{side} limit's steps: no step turns the limit on")
    keep = t > t_from
    scale = 0.02 * np.abs(final)[:, None] + 0.02 * final.max()
    lagged = side == "push"
    # a start: the charge that brings the node up in the time the largest step takes to half its current
    big = np.argmax(final)
    after = t[keep]
    half = max(after[np.argmax(y[big][keep] >= 0.5 * final[big])] - t_from, after[1] - after[0])
    q0 = half * final[big] / static["g"]

    def unpack(p):
        q = dict(static, q=math.exp(min(p[0], 700.0)), u=math.exp(min(p[1], 700.0)))
        q["tau"] = math.exp(min(p[2], 700.0)) if lagged else 0.0
        return q

    def residual(p):
        return ((limit_response(unpack(p), t, i4, side) - y) / scale)[:, keep].ravel()

    p0 = [math.log(q0), math.log(0.1)] + ([math.log(2e-9)] if lagged else [])
    p, cost = levenberg_marquardt(residual, p0, iterations=40)
    fit = unpack(p)
    fit["rms_rel"] = math.sqrt(cost / (keep.sum() * y.shape[0]))
    return fit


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


# M4's curve is fitted on G4's sweep (benches/model/damping_block.spice) within this much of G4's rest either
# side: from M4 off to about 8 times its quiescent current at tt, past both limits' onsets
M4_SPAN = 0.3


# the steps of G4 (benches/model/damping_block.spice): to where M4 carries these multiples of its quiescent
# current, from its rest, in STEP_EDGE at STEP_AT
PUSH_STEPS = ("1.45", "1.6", "1.8", "2.3")
RETURN_STEPS = ("0.45", "0.25", "0.1")
STEP_AT, STEP_EDGE = 100e-9, 5e-9


def limit_steps(work, steps, levels, vg4, di, limits, i4dc, nk, dt=0.5e-9):
    """The steps of G4 on an even grid from just before the step: M4's current, from G4's ramp and the
    sweep's static curve, and the limits' current into G4 (VG4's, less the diode's and its sink's share).
    A step whose current has not settled by its end to the sweep's at its level, within 5 % and 0.2 % of
    M4's quiescent current, has no use."""
    order = np.argsort(vg4)
    vg4, di, limits = vg4[order], di[order], limits[order]
    rows_i4, rows_y = [], []
    t = None
    for m in steps:
        data = read_columns(os.path.join(work, f"g4_step_{m}"), 4)
        if t is None:
            t = np.arange(STEP_AT - 5e-9, data[-1, 0] - 1e-12, dt)
        if data[0, 0] > t[0] or data[-1, 0] < t[-1]:
            raise BenchError(f"g4_step_{m}: does not cover {t[0] * 1e9:.1f} to {t[-1] * 1e9:.1f} ns")
        level = levels[f"g4_step_{m}"]
        gate = levels["g4_rest"] + (level - levels["g4_rest"]) * np.clip((t - STEP_AT) / STEP_EDGE, 0, 1)
        i4 = i4dc + np.interp(gate, vg4, di)
        y = np.interp(t, data[:, 0], data[:, 1]) - (i4 - i4dc) / nk
        settled = float(np.interp(level, vg4, limits))
        if abs(y[-1] - settled) > 0.05 * abs(settled) + 0.002 * i4dc:
            raise BenchError(f"g4_step_{m}: {y[-1]:.4g} A into G4 at its end, {settled:.4g} A on the sweep")
        rows_i4.append(i4)
        rows_y.append(y)
    return t, np.array(rows_i4), np.array(rows_y)


def damping_gate_source(work, netlist):
    """damping_gate.spice, the source that holds G4 in benches/model/damping_block.spice (whose core is XCORE):
    from Cm2's other plate, as damping_capacitor names it."""
    gate = damping_capacitor(netlist)["gate"]
    with open(os.path.join(work, "damping_gate.spice"), "w") as handle:
        handle.write(f"* G4, Cm2's other plate in {os.path.basename(netlist)}, held (tools/zamreg_model.py)\n"
                     f"VG4 {gate} 0 dc 0 pulse(0 0 {STEP_AT:g} {STEP_EDGE:g} {STEP_EDGE:g} 1u 10u)\n")
    return gate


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

    damping_gate_source(work, env["SIGNOFF_NETLIST"])
    run_deck(work, "core_block.spice", "core_block.log")
    run_deck(work, "damping_block.spice", "damping_block.log")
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

    # second stage: current into PG from the core is i(VPG), over all of N1 with PG held
    stage = fit_second_stage(swing[:, 0], swing[:, 3], op["n1_op"])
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
    vinac = read_columns(os.path.join(work, "vin_ac.txt"), 3)
    rail = fit_rail(vinac[:, 0], vinac[:, 1] + 1j * vinac[:, 2], damping["tau"])
    # M4's large signal and the two limits: G4 held and swept, PG and N1 held, so PG's current moves with
    # M4's alone; i(VG4) is what the circuit puts into G4. G4's rest is where that is zero, M4's current
    # there its quiescent one; the limits' currents are G4's less the diode's and its sink's share
    gate = read_columns(os.path.join(work, "g4_dc.txt"), 4)
    vg4, into_g4, i_pg = gate[:, 0], gate[:, 1], gate[:, 3]
    g4_rest = damping_rest(vg4, into_g4)
    di = i_pg - np.interp(g4_rest, vg4, i_pg)
    span = np.abs(vg4 - g4_rest) <= M4_SPAN
    m4 = fit_damping_push(g4_rest - vg4[span], di[span])
    # G4's network from PG's admittance and M4's own gm4: the diode's conductance, and G4's capacitance to
    # VIN (M4's gate), which with Cm2 sets how much of PG's move G4 follows above f4
    network = damping_network(damping["amp"], damping["tau"], cm2, m4["gm4"])
    series = cm2 * network["cg4"] / (cm2 + network["cg4"])
    i4 = m4["i4dc"] + di
    limits = into_g4 - (i4 - m4["i4dc"]) / network["nk"]
    push_limit = fit_limit(i4, limits, m4["i4dc"], "push")
    return_limit = fit_limit(i4, limits, m4["i4dc"], "return")
    # the limits' delays: G4 stepped from its rest to where M4 carries m times its quiescent current
    log = os.path.join(work, "damping_block.log")
    levels = read_printed(log, ["g4_rest"] + [f"g4_step_{m}" for m in PUSH_STEPS + RETURN_STEPS])
    if abs(levels["g4_rest"] - g4_rest) > 1e-3:
        raise BenchError(f"G4's rest: {levels['g4_rest']:.4f} V in the deck, {g4_rest:.4f} V from its sweep")
    delays = {}
    for side, steps in (("push", PUSH_STEPS), ("return", RETURN_STEPS)):
        static = push_limit if side == "push" else return_limit
        t, i4_t, y = limit_steps(work, steps, levels, vg4, di, limits, m4["i4dc"], network["nk"])
        delays[side] = fit_limit_delay(t, i4_t, y, static, side, STEP_AT + STEP_EDGE + 2e-9)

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
        "isink": stage["isink"], "vkn": sinks["vkn"], "lamn": sinks["lamn"],
        "gpg": max(gpg, 0.0), "pg0": op["pg_op"], "gvin": gvin, "vin0": vdd,
        "grail": rail["grail"], "taua": rail["taua"], "taub": rail["taub"],
        "cpg": max(damping["cpg"] - max(rail["cv"], 0.0), 0.0) + max(cgg - cgs - cgd, 0.0),
        "cpv": min(max(rail["cv"] - series, 0.0), max(damping["cpg"] - series, 0.0)),
        "is4": m4["is4"], "vt4": vdd - g4_rest - m4["x0"] * m4["vs4"], "vs4": m4["vs4"], "i4dc": m4["i4dc"],
        "nk": network["nk"], "cm2": cm2, "cg4": network["cg4"],
        "i4hi": push_limit["i0"], "g4hi": push_limit["g"], "w4hi": push_limit["w"],
        "qhi": delays["push"]["q"], "uhi": delays["push"]["u"], "tauhi": delays["push"]["tau"],
        "i4lo": return_limit["i0"], "g4lo": return_limit["g"], "w4lo": return_limit["w"],
        "qlo": delays["return"]["q"], "ulo": delays["return"]["u"],
        "ispass": passdev["ispass"], "vtp": passdev["vtp"], "vsp": passdev["vsp"], "np": passdev["np"],
        "lam": passdev["lam"], "cgs": cgs, "cgd": cgd, "cdb": cdb, "cout": max(coo - cgd - cdb, 0.0),
        "cm1": cm1, "rcm1": rcm1, "rtop": r_total * (1 - ratio), "rbot": r_total * ratio,
        "cfb": c_ea_in + c_div,
    }
    checks = {"amplifier_rms_a": amp["rms"], "amplifier_offset_current_a": amp["c"],
              "second_stage_rms_a": stage["rms"], "second_stage_onset_n1_v": stage["v_on"],
              "sinks_rms_rel": sinks["rms_rel"],
              "damping_rms": damping["rms"], "damping_f4_hz": network["f4"],
              "damping_gm4_s": m4["gm4"], "damping_gm4_seen_at_pg_s": network["gm4_pg"],
              "damping_gm4_from_rail_s": rail["gm4"], "damping_cg4_f": network["cg4"], "rail_rms": rail["rms"],
              "damping_push_rms_rel": m4["rms_rel"], "damping_g4_rest_v": g4_rest,
              "push_limit_onset_rel": push_limit["i0"] / m4["i4dc"], "push_limit_rms_rel": push_limit["rms_rel"],
              "return_limit_onset_rel": return_limit["i0"] / m4["i4dc"],
              "return_limit_rms_rel": return_limit["rms_rel"],
              "push_limit_delay_rms_rel": delays["push"]["rms_rel"],
              "return_limit_delay_rms_rel": delays["return"]["rms_rel"],
              "pass_rms_rel": passdev["rms_rel"], "transistor_undershoot_mv": op["undershoot_mv"],
              # 1 where ngspice's gmin and source stepping failed and a transient stood in for the
              # operating point; then N1's drift over the 4 us before the step shows how far it had settled
              "transistor_op_transient": float(op_transient), "transistor_n1_drift_v": op["n1_op"] - op["n1_early"],
              "vout_op": op["vout_op"]}
    for name, value in params.items():
        if not math.isfinite(value):
            raise BenchError(f"fit: {name} = {value}")
    return params, checks


def netlist_subcircuits(lines):
    """The subcircuits of a netlist's lines (continuations joined): name -> (ports, element lines), names
    and nodes in upper case, as SPICE reads them."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    subcircuits, current = {}, None
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt" and len(fields) >= 2:
            current = fields[1].upper()
            subcircuits[current] = ([f.upper() for f in fields[2:] if "=" not in f], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            subcircuits[current][1].append(line)
    return subcircuits


def damping_capacitor(netlist, top="CORE", instance="xcore"):
    """Cm2 in the netlist: the one cap_cmim on PG whose other plate is not VOUT (where Cp is), inside the
    core. Its w and l, and its other plate, G4, by the name ngspice gives it in a deck that holds the core
    as instance: the path of instances from the core down to the subcircuit that draws Cm2, then the plate
    (a port on the way is followed up to the net it is tied to)."""
    if not os.path.isfile(netlist):
        raise BenchError(f"{netlist}: missing")
    with open(netlist) as handle:
        subcircuits = netlist_subcircuits(handle.read().splitlines())
    if top not in subcircuits:
        raise BenchError(f"{netlist}: no subcircuit {top.lower()}")

    def found_in(name, seen=()):
        """Each Cm2 under subcircuit name: the instances down to it (name, nets, the child's ports), its
        other plate, its size."""
        lines = subcircuits[name][1]
        hits = []
        for line in lines:
            fields = line.split()
            nodes = [f for f in fields if "=" not in f]
            plates = [f.upper() for f in fields[1:3]]
            if len(fields) >= 4 and "cap_cmim" in fields and "PG" in plates and "VOUT" not in plates:
                size = dict(re.findall(r"(\w+)=([0-9.eE+-]+[a-z]*)", line))
                gate = plates[1] if plates[0] == "PG" else plates[0]
                hits.append(([], gate, (size.get("w"), size.get("l"))))
            elif fields[0][0] in "xX" and len(nodes) >= 2 and nodes[-1].upper() in subcircuits \
                    and nodes[-1].upper() not in seen:
                child = nodes[-1].upper()
                for path, gate, size in found_in(child, seen + (name,)):
                    hits.append(([(fields[0].lower(), [n.upper() for n in nodes[1:-1]], subcircuits[child][0])]
                                 + path, gate, size))
        return hits

    hits = found_in(top)
    if len(hits) != 1 or None in hits[0][2]:
        raise BenchError(f"{netlist}: expected one cap_cmim in {top.lower()} from PG to other than VOUT, "
                         f"found {len(hits)}")
    path, gate, (w, l) = hits[0]
    # a plate that is a port of its subcircuit is the net that the instance above ties to that port
    while path and gate in path[-1][2]:
        _, nets, ports = path[-1]
        if len(nets) != len(ports):
            raise BenchError(f"{netlist}: {path[-1][0]} has {len(nets)} nets for {len(ports)} ports")
        gate = nets[ports.index(gate)]
        path = path[:-1]
    if not path and gate in subcircuits[top][0]:
        raise BenchError(f"{netlist}: Cm2's other plate {gate} is a port of {top.lower()}")
    return {"w": w, "l": l, "gate": ".".join([instance] + [inst for inst, _, _ in path] + [gate.lower()])}


def cm2_from_netlist(netlist):
    """Cm2, the MIM capacitor from PG to the damping stage's gate: its size in the netlist
    (damping_capacitor), its value from a one-line simulation of that capacitor alone."""
    cap = damping_capacitor(netlist)
    work = os.path.dirname(netlist)
    header = os.environ["SIGNOFF_HEADER"]
    with open(os.path.join(work, "cm2.spice"), "w") as handle:
        handle.write(f"* Cm2 alone\n.include {header}\nXC A 0 cap_cmim w={cap['w']} l={cap['l']}\n"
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
