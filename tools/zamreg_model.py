#!/usr/bin/env python3
"""zamreg model bench: fit model/zamreg.va to block simulations and compare it with the transistors.

    zamreg_model.py fit    bench 'model': block simulations at this corner, the fit, the transistors and
                           the model on the locked load step; prints undershoot_error_pct
    zamreg_model.py line   bench 'model_line': the same fit, then the model through the long record of
                           logic switching noise on the rail (tests/cases/line_record.txt); prints vout_dev_mv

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


# --- fitting ---------------------------------------------------------------------------------------

def softplus(x):
    return np.logaddexp(0.0, x)


def levenberg_marquardt(residual, p0, iterations=200):
    """Least squares by Levenberg-Marquardt with a forward-difference Jacobian."""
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
    """Time constant of a one-pole transadmittance g / (1 + j w tau), from the points lagging 2 to 45 deg."""
    lag = -np.angle(np.asarray(transadmittance))
    keep = (lag > np.radians(2)) & (lag < np.radians(45))
    if keep.sum() < 2:
        raise BenchError("second stage: fewer than two points lag by 2 to 45 deg")
    return float(np.median(np.tan(lag[keep]) / (2 * np.pi * np.asarray(freq)[keep])))


def divider_capacitance(freq, tap, r_thevenin, f_max=3e6):
    """The one capacitance at the divider's tap that gives its phase lag: phase = -w R C below f_max."""
    keep = (np.asarray(freq) <= f_max) & (np.asarray(freq) >= 1e5)
    if keep.sum() < 2:
        raise BenchError("divider: fewer than two points from 100 kHz to 3 MHz")
    lag = -np.angle(np.asarray(tap)[keep])
    return float(np.median(lag / (2 * np.pi * np.asarray(freq)[keep] * r_thevenin)))


def fit_second_stage(vn1, i_pg):
    """i = is2 ln^2(1 + exp((v - vt2) / vs2)) - isink: the stage's current into PG less the fixed sink."""
    isink0 = -i_pg.min()
    scale = i_pg.max() - i_pg.min()
    rising = i_pg + isink0
    # start from where the current is a tenth of its top, with a slope of about 2 n kT/q
    vt0 = vn1[np.argmin(np.abs(rising - 0.1 * rising.max()))]

    def model(p, v):
        is2, vt2, vs2, isink = p
        return is2 * softplus((v - vt2) / vs2) ** 2 - isink

    def residual(p):
        return (model(p, vn1) - i_pg) / scale

    top = rising.max()
    x_top = (vn1.max() - vt0) / 0.06
    (is2, vt2, vs2, isink), cost = levenberg_marquardt(residual, [top / x_top ** 2, vt0, 0.06, isink0])
    return {"is2": is2, "vt2": vt2, "vs2": abs(vs2), "isink": isink, "rms": math.sqrt(cost / vn1.size) * scale}


def fit_damping(freq, admittance, g_dc):
    """Y(PG) = g + j w cpg + A j w / (1 + j w tau): the damping stage's network A = Cm2 (1 + gm4 R4),
    tau = R4 Cm2; tau by search, the rest by linear least squares on the complex data."""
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
    return {"tau": tau, "amp": amp, "g": g, "cpg": cpg, "rms": math.sqrt(err / (2 * w.size)), "g_dc": g_dc}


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
    log = os.path.join(workdir, log_name)
    result = subprocess.run(["ngspice", "-b", deck, "-o", log_name], cwd=workdir,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = ""
    if os.path.isfile(log):
        with open(log) as handle:
            text = handle.read()
    if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|doAnalyses",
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
    # the kit's compiled device models, one thread a run
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            if not os.path.isfile(os.path.join(osdi, name)):
                raise BenchError(f"the kit's {name} is missing from {osdi}")
            handle.write(f"osdi '{os.path.join(osdi, name)}'\n")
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


def characterise(env):
    """Transistor load step and operating point, then the block simulations and the fit."""
    work = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    with open(os.path.join(work, "params.spice"), "w") as handle:
        handle.write("* no parameters yet\n")
    log = run_deck(work, "tr_lstep.spice", "tr_lstep.log")
    op = read_printed(log, ["n1_op", "pg_op", "fb_op", "vout_op", "undershoot_mv"])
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
    swing = read_columns(os.path.join(work, "n1_swing.txt"), 2)
    n1min, n1max = amplifier_swing(swing[:, 0], swing[:, 1], op["n1_op"], amp["itail"])
    # the amplifier's balance with N1 held at its operating point, as FB; vos against VREF = 0.4 V
    vos = amplifier_balance(amp) - 0.4
    # second stage: current into PG from the core is i(VPG)
    stage = fit_second_stage(n1[:, 0], n1[:, 3])
    pg = read_columns(os.path.join(work, "pg_dc.txt"), 2)
    gpg = -np.polyfit(pg[:, 0], pg[:, 1], 1)[0]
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
    pgac = read_columns(os.path.join(work, "pg_ac.txt"), 3)
    band = pgac[:, 0] <= 20e6
    damping = fit_damping(pgac[band, 0], -(pgac[band, 1] + 1j * pgac[band, 2]), gpg)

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
    # driving node j, the source at node i carries i(Vi) = j w C_ij: C from the imaginary parts
    cgg = -cap_pg[2] / w1
    cgd = cap_pg[5] / w1
    cgs = cap_pg[8] / w1
    coo = -cap_out[5] / w1
    cdb = cap_out[8] / w1

    # FB: the amplifier's input capacitance, and the divider's lumped as the one capacitance at its tap
    # that gives the tap's phase lag below 3 MHz
    fbac = read_columns(os.path.join(work, "fb_ac.txt"), 3)
    c_ea_in = np.median(-fbac[fbac[:, 0] <= 1e6, 2] / (2 * np.pi * fbac[fbac[:, 0] <= 1e6, 0]))
    divac = read_columns(os.path.join(work, "divider_ac.txt"), 3)
    c_div = divider_capacitance(divac[:, 0], divac[:, 1] + 1j * divac[:, 2], r_total * ratio * (1 - ratio))

    cm2 = cm2_from_netlist(env["SIGNOFF_NETLIST"])
    r4 = damping["tau"] / cm2
    gm4 = damping["amp"] / damping["tau"] - 1 / r4

    params = {
        "gm1": amp["gm1"], "itail": amp["itail"], "vos": vos, "r1": 1 / g1,
        "c1": max(c_n1 - cm1, 1e-15), "n10": op["n1_op"], "n1min": n1min, "n1max": n1max,
        "tau2": tau2, "is2": stage["is2"], "vt2": stage["vt2"], "vs2": stage["vs2"], "isink": stage["isink"],
        # M4's share of the sink: half, as sized (M4 and MN5 both 12/1 um on 1:3 mirrors of 5 uA); PG's
        # node alone can't tell the two apart at DC
        "i4dc": 0.5 * stage["isink"], "gpg": max(gpg, 0.0), "pg0": op["pg_op"], "gvin": gvin, "vin0": vdd,
        "cpg": max(damping["cpg"], 0.0) + max(cgg - cgs - cgd, 0.0),
        "gm4": max(gm4, 0.0), "cm2": cm2, "r4": r4, "g40": 0.5,
        "ispass": passdev["ispass"], "vtp": passdev["vtp"], "vsp": passdev["vsp"], "np": passdev["np"],
        "lam": passdev["lam"], "cgs": cgs, "cgd": cgd, "cdb": cdb, "cout": max(coo - cgd - cdb, 0.0),
        "cm1": cm1, "rcm1": rcm1, "rtop": r_total * (1 - ratio), "rbot": r_total * ratio,
        "cfb": c_ea_in + c_div,
    }
    checks = {"amplifier_rms_a": amp["rms"], "amplifier_offset_current_a": amp["c"],
              "second_stage_rms_a": stage["rms"], "damping_rms": damping["rms"],
              "pass_rms_rel": passdev["rms_rel"], "transistor_undershoot_mv": op["undershoot_mv"],
              "vout_op": op["vout_op"]}
    for name, value in params.items():
        if not math.isfinite(value):
            raise BenchError(f"fit: {name} = {value}")
    return params, checks


def cm2_from_netlist(netlist):
    """Cm2, the MIM capacitor from PG to the damping stage's gate: its size in the netlist, its value
    from a one-line simulation of that capacitor alone."""
    sizes = []
    for line in open(netlist):
        fields = line.split()
        if len(fields) >= 4 and "cap_cmim" in fields and "PG" in fields[1:3]:
            size = dict(re.findall(r"(\w+)=([0-9.eE+-]+[a-z]*)", line))
            sizes.append((size.get("w"), size.get("l")))
    if len(sizes) != 1 or None in sizes[0]:
        raise BenchError(f"{netlist}: expected one cap_cmim on PG, found {len(sizes)}")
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
    if len(argv) != 2 or argv[1] not in ("fit", "line"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if argv[1] == "fit":
            bench_fit()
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


if __name__ == "__main__":
    sys.exit(main(sys.argv))
