#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from a sign-off run folder (make datasheet)."""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import plots  # noqa: E402

CONFIG = "signoff/zamreg.toml"
RUN_COMMAND = "signoff run signoff/zamreg.toml"
DEFAULT_RUN = ROOT / "build/signoff/zamreg"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
LSTEP_HEADER = ["t_s", "iload_a", "vout_transistor_v", "vout_model_v"]

# benches that simulate no transistors
SOURCE_OF_BENCH = {"model": "model", "model_line": "model", "cal_bench": "RTL", "cal_reset": "RTL", "flow": "flow"}
EXTRACTED_MARK = re.compile(r"^\*\s*core, extracted", re.MULTILINE)

# loop points shown: corner, load, capacitance
LOOP_POINTS = [("tt", 1e-3, 1e-10), ("ff_hot", 5e-5, 1e-11), ("ff_hot", 5e-5, 1e-10), ("tt", 2e-2, 0.0)]
STARTUP_LOGIC_RUN = "tt_iload_0.02"

# calibration sequence, in clocks of the 4 MHz clock (rtl/zamreg_cal.sv)
CLOCK_HZ = 4e6
SYNC_CLOCKS = 2
AOK_CLOCKS = 4
CLOCKS_PER_BIT = 4
BITS = 5
TRIM_STEP_MV = 1.0

PINS = {
    "VIN": ("supply", "Rail, 1.5 to 1.8 V, shared with digital logic. Feeds every analog block and the pass device."),
    "VSS": ("ground", "Ground."),
    "VDDL": ("supply", "The SoC's 1.2 V logic supply. Low side of the level shifters and the comparator's output."),
    "VREF": ("input", "0.4 V reference, for the amplifier and the rail monitor."),
    "VOUT": ("output", "Regulated 1.2 V, 50 uA to 20 mA, 0 to 100 pF. No external capacitor is needed."),
    "EN_L": ("input, VDDL", "Enable, also the logic's en. Low turns the bias off and pulls the pass gate to VIN."),
    "CAL_L": ("input, VDDL", "Calibration mode from the logic's cal: both amplifier inputs on VREF, Cm1 cut at its "
              "VOUT plate, pass device held off."),
    "EQ_L": ("input, VDDL", "N1 to N1D equaliser, from the logic's eq."),
    "CKC_L": ("input, VDDL", "Comparator strobe, from the logic's cmp_clk."),
    "T4_L": ("input, VDDL", "Trim code, most significant bit (logic's trim[4])."),
    "T3_L": ("input, VDDL", "Trim code bit 3."),
    "T2_L": ("input, VDDL", "Trim code bit 2."),
    "T1_L": ("input, VDDL", "Trim code bit 1."),
    "T0_L": ("input, VDDL", "Trim code, least significant bit (logic's trim[0])."),
    "AOK_L": ("output, VDDL", "Analog ready: bias up and rail above the analog-ready threshold. To the logic's aok."),
    "CMP_L": ("output, VDDL", "Comparator decision, to the logic's cmp."),
}

LOGIC_PORTS = {
    "clk": "4 MHz clock from the SoC.",
    "en": "Enable, asynchronous, held low until VDDL is valid. Low resets the logic.",
    "aok": "From AOK_L. A fall restarts the search from mid-scale.",
    "cmp": "From CMP_L, read one clock after the strobe.",
    "cal": "To CAL_L. High from reset until the search ends.",
    "eq": "To EQ_L. High for each bit's trial clock.",
    "trim": "To T4_L to T0_L. Mid-scale (10000) in reset, and held after the search until en falls.",
    "cmp_clk": "To CKC_L. One registered clock a bit, low after the search.",
    "ready": "High once the code is found and the loop is closed.",
}


class DatasheetError(Exception):
    pass


# --- small parsers -----------------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


def printed_figures(path):
    """The 'name = number' lines of a run.log; a name printed twice keeps every value."""
    figures = {}
    for line in read_text(path).splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            figures.setdefault(match.group(1), []).append(number(match.group(2), f"{path}: {match.group(1)}"))
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path} prints no {name}")
    return figures[name][-1]


def read_table(path, need, header=True):
    """Whitespace-separated columns, as ngspice's wrdata writes them; need is the least number of rows."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    names = None
    if header:
        if not lines:
            raise DatasheetError(f"{path} is empty")
        names = [name.lower() for name in lines.pop(0)]
    width = len(names) if names else (len(lines[0]) if lines else 0)
    if len(lines) < need:
        raise DatasheetError(f"{path} holds {len(lines)} rows, fewer than {need}")
    rows = []
    for index, fields in enumerate(lines):
        if len(fields) != width:
            raise DatasheetError(f"{path}: row {index + 1} has {len(fields)} columns, not {width}")
        rows.append([number(field, f"{path}: row {index + 1}") for field in fields])
    return names, np.array(rows)


def increasing(values, path, what):
    if np.any(np.diff(values) <= 0):
        raise DatasheetError(f"{path}: {what} does not increase")


# --- configuration and values -----------------------------------------------------------------------

def load_config(root, path=CONFIG):
    """Corners and rows of the configuration and the limits it includes; each row knows which file holds it."""
    data = tomllib.loads(read_text(Path(root) / path))
    corners, rows = {}, []
    if "include" in data:
        corners, rows = load_config(root, data["include"])
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    for row in data.get("spec", []):
        rows.append(dict(row, file=path))
    return corners, rows


def read_values(path):
    """signoff's spec/values.csv: row name to a list of (where, value, unit, netlist), in file order."""
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: header {header} is not {','.join(VALUES_HEADER)}")
    values = {}
    for index, fields in enumerate(reader):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {index + 2} has {len(fields)} fields")
        name, where, value, unit, netlist = fields
        if not name or not where:
            raise DatasheetError(f"{path}: line {index + 2} names no row or place")
        values.setdefault(name, []).append((where, number(value, f"{path}: line {index + 2}"), unit, netlist))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def corner_of(where):
    return where.split()[0]


def summarize(row, values):
    """Least, typical and greatest value of a row, and whether every value keeps its limit."""
    if not values:
        return {"count": 0, "least": None, "greatest": None, "typical": None, "status": "not yet run"}
    numbers = [value for _, value, _, _ in values]
    typical = [value for where, value, _, _ in values if corner_of(where) == "tt"]
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        status = "measured"
    elif all((low is None or value >= low) and (high is None or value <= high) for value in numbers):
        status = "met"
    else:
        status = "missed"
    return {"count": len(numbers), "least": min(numbers), "greatest": max(numbers),
            "typical": (min(typical), max(typical)) if typical else None, "status": status}


def run_folder(run, bench, where):
    """The folder of one run: 'ss_cold cload=1e-10 iload=0.001' is spec/BENCH/ss_cold_cload_1e-10_iload_0.001."""
    return Path(run) / "spec" / bench / where.replace(" ", "_").replace("=", "_")


def netlist_of(run, row, values):
    """What a row simulated: the extracted core with schematics around it, schematics alone, model, RTL or flow."""
    bench = row["figure"].split(".")[0]
    if bench in SOURCE_OF_BENCH:
        return SOURCE_OF_BENCH[bench]
    if not values:
        return "schematic"
    kinds = set()
    for where, _, _, _ in values:
        cells = run_folder(run, bench, where) / "cells.spice"
        kinds.add("extracted core" if EXTRACTED_MARK.search(read_text(cells)) else "schematic")
    if len(kinds) > 1:
        raise DatasheetError(f"row {row['name']} mixes runs on the extracted core and on schematics")
    return kinds.pop()


# --- the run -----------------------------------------------------------------------------------------

def git(root, *arguments):
    result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} in {root}: {result.stderr.decode().strip()}")
    return result.stdout


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("verdict", "inputs", "checks"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    return report


def run_record(run):
    """Command, commit, date and verdict of a sign-off run, the commit checked against the run's input hashes."""
    run = Path(run).resolve()
    report = read_report(run / "report.json")
    root = Path(git(run, "rev-parse", "--show-toplevel").decode().strip())
    commit = git(root, "rev-parse", "--short", "HEAD").decode().strip()
    checked, differing = 0, []
    for name, digest in sorted(report["inputs"].items()):
        path = os.path.normpath(name)
        shown = subprocess.run(["git", "-C", str(root), "show", f"HEAD:{path}"], capture_output=True)
        if shown.returncode != 0:
            continue
        checked += 1
        if hashlib.sha256(shown.stdout).hexdigest() != digest:
            differing.append(path)
    if checked == 0:
        raise DatasheetError(f"none of the inputs in {run}/report.json is tracked at {root}'s HEAD")
    if differing:
        provenance = (f"the HEAD of {root} is {commit}, but {len(differing)} of the {checked} recorded inputs "
                      f"that it tracks differ from it ({', '.join(differing)}), so the run was made from "
                      "other files")
    else:
        provenance = (f"commit {commit}, the HEAD of the checkout that ran it, whose files match all {checked} "
                      "tracked inputs that report.json records by hash")
    stamp = datetime.fromtimestamp((run / "report.json").stat().st_mtime, timezone.utc)
    return {"root": root, "commit": commit, "differing": differing, "provenance": provenance,
            "date": stamp.strftime("%Y-%m-%d %H:%M UTC"), "verdict": report["verdict"], "report": report,
            "command": RUN_COMMAND, "folder": run, "shown": shown_folder(run)}


def curves_record(folder):
    """The stamp that make datasheet-curves leaves beside its runs."""
    path = Path(folder) / "run.txt"
    fields = {}
    for line in read_text(path).splitlines():
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    for key in ("command", "commit", "date"):
        if not fields.get(key):
            raise DatasheetError(f"{path} names no {key}")
    provenance = f"commit {fields['commit']}"
    if fields.get("changed"):
        provenance += f" with uncommitted changes ({fields['changed']})"
    return {"command": fields["command"], "commit": fields["commit"], "provenance": provenance,
            "date": fields["date"], "folder": Path(folder).resolve(), "shown": shown_folder(folder)}


def check_statuses(rows, summaries, report):
    """Our reading of each row against the run's own. A row that the run passed but whose values miss their
    limit means that the reading is wrong. A row that the run failed although its values keep the limit
    failed on a check of the run's own (a missing sample, a figure without its unit's prefix), and says so."""
    judged = {item["name"]: item["status"] for item in report["checks"].get("spec", {}).get("items", [])}
    for row in rows:
        if row.get("stretch") or judged.get(row["name"]) not in ("pass", "fail"):
            continue
        summary = summaries[row["name"]]
        if judged[row["name"]] == "pass" and summary["status"] not in ("met", "measured"):
            raise DatasheetError(f"row {row['name']}: read as {summary['status']}, but the run passed it")
        if judged[row["name"]] == "fail" and summary["status"] in ("met", "measured"):
            summary["status"] = "failed in the run (see open items)"


# --- curves ------------------------------------------------------------------------------------------

def read_bode(path):
    """loop_bode.txt of benches/loop.spice: frequency with gain (dB) and phase (deg) at the FB and PG breaks."""
    _, table = read_table(path, need=3, header=False)
    if table.shape[1] != 8:
        raise DatasheetError(f"{path} has {table.shape[1]} columns, not 8 (four frequency and value pairs)")
    frequency = table[:, 0]
    for column in (2, 4, 6):
        if not np.allclose(table[:, column], frequency, rtol=1e-9):
            raise DatasheetError(f"{path}: column {column + 1} is not the frequency of column 1")
    increasing(frequency, path, "frequency")
    return {"frequency": frequency, "fb_db": table[:, 1], "fb_deg": table[:, 3],
            "pg_db": table[:, 5], "pg_deg": table[:, 7]}


def wrapped(degrees):
    """A phase taken into (-270, 90] deg, as the loop bench reads it."""
    return degrees - 360 * math.floor((degrees + 270) / 360)


def unity_crossing(frequency, gain_db, phase_deg, last=False):
    """Frequency and phase margin where the gain falls through 0 dB, the first or the last time; None if never."""
    falling = [index for index in range(len(gain_db) - 1) if gain_db[index] > 0 >= gain_db[index + 1]]
    if not falling:
        return None
    index = falling[-1] if last else falling[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_frequency = math.log10(frequency[index]) + share * (math.log10(frequency[index + 1])
                                                            - math.log10(frequency[index]))
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    return 10 ** log_frequency, wrapped(phase) + 180


def read_psr_curve(path):
    names, table = read_table(path, need=3)
    if names != ["frequency", "rejection"]:
        raise DatasheetError(f"{path}: columns {names} are not frequency and rejection")
    increasing(table[:, 0], path, "frequency")
    return {"frequency": table[:, 0], "rejection_db": table[:, 1]}


def read_startup_wave(path):
    """startup_wave.txt: time, VOUT, and enable, ready, aok and cal as fractions of VDDL, and the trim code."""
    names, table = read_table(path, need=3)
    wanted = {"time": "time", "v(vout)": "vout", "enable": "enable", "ready": "ready",
              "aok_level": "aok", "cal_level": "cal", "code": "code"}
    missing = [name for name in wanted if name not in names]
    if missing:
        raise DatasheetError(f"{path} has no column {', '.join(missing)}")
    wave = {key: table[:, names.index(name)] for name, key in wanted.items()}
    increasing(wave["time"], path, "time")
    return wave


def first_rise(time, signal, level=0.5):
    """Time at which a signal first rises through a level, interpolated; None if it never does."""
    above = signal >= level
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    if signal[0] >= level or not len(crossings):
        return None
    index = crossings[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def read_lstep_compare(path):
    """The model bench's load step: transistors and model side by side. None if the model has not run."""
    path = Path(path)
    if not path.exists():
        return None
    lines = read_text(path).splitlines()
    if not lines or [name.strip() for name in lines[0].split(",")] != LSTEP_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(LSTEP_HEADER)}")
    rows = []
    for index, line in enumerate(lines[1:]):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != len(LSTEP_HEADER):
            raise DatasheetError(f"{path}: line {index + 2} has {len(fields)} fields")
        rows.append([number(field, f"{path}: line {index + 2}") for field in fields])
    if len(rows) < 3:
        raise DatasheetError(f"{path} holds {len(rows)} rows, fewer than 3")
    table = np.array(rows)
    increasing(table[:, 0], path, "time")
    return dict(zip(("time", "iload", "vout_transistors", "vout_model"), table.T))


def read_flat_json(path, required=()):
    """A flat JSON object of name: number, as the model benches leave it. None if absent."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(data, dict) or not data:
        raise DatasheetError(f"{path} is not a flat object of names and numbers")
    for name, value in data.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{path}: {name} is not a number")
    missing = [name for name in required if name not in data]
    if missing:
        raise DatasheetError(f"{path} has no {', '.join(missing)}")
    return data


def model_folder(run, bench):
    """The model bench's run folder: the only one, or the one at tt. None if the bench has not run."""
    base = Path(run) / "spec" / bench
    folders = sorted(path for path in base.glob("*") if path.is_dir()) if base.is_dir() else []
    if len(folders) > 1:
        folders = [path for path in folders if path.name == "tt"]
        if len(folders) != 1:
            raise DatasheetError(f"{base} holds several runs and none named tt")
    return folders[0] if folders else None


def bench_runs(source, bench, file_name):
    """Every run folder of a bench in a run, each with its curve file; empty if the bench wrote none."""
    folders = sorted(path for path in (Path(source) / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise DatasheetError(f"{source}/spec/{bench} holds no runs")
    written = [folder for folder in folders if (folder / file_name).exists()]
    if written and len(written) != len(folders):
        absent = sorted(set(folder.name for folder in folders) - set(folder.name for folder in written))
        raise DatasheetError(f"{source}/spec/{bench}: {file_name} is missing in {', '.join(absent)}")
    return written


def curve_runs(record, extra, bench, file_name):
    """The runs of a bench that wrote its curve: from the sign-off run, else from the first extra folder."""
    runs = bench_runs(record["folder"], bench, file_name)
    if runs:
        return record, runs
    for other in extra:
        if (other["folder"] / "spec" / bench).is_dir():
            runs = bench_runs(other["folder"], bench, file_name)
            if runs:
                return other, runs
    raise DatasheetError(f"no run of {bench} wrote {file_name}: the run predates the deck's curve; "
                         "make datasheet-curves and pass CURVES=build/datasheet_curves")


def settings_of(name):
    """'ss_cold_cload_1e-10_iload_0.001' to ('ss_cold', {'cload': 1e-10, 'iload': 0.001})."""
    match = re.match(r"^(tt|ss_cold|ff_hot|[a-z]+_[a-z]+)((?:_[a-z]+_[-+0-9.e]+)*)$", name)
    if not match:
        raise DatasheetError(f"run folder {name} is not CORNER_NAME_VALUE...")
    pairs = re.findall(r"_([a-z]+)_([-+0-9.e]+)", match.group(2))
    return match.group(1), {key: number(value, name) for key, value in pairs}


# --- text --------------------------------------------------------------------------------------------

def fmt(value):
    if value is None:
        return ""
    text = f"{value:.5g}"
    return "0" if text in ("-0", "0") else text


def si(value, unit):
    if value == 0:
        return "0"
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"),
                          (1e-12, "p")):
        if abs(value) >= scale * 0.999:
            return f"{fmt(value / scale)} {prefix}{unit}"
    return f"{fmt(value)} {unit}"


def setting_text(key, value):
    if key == "iload":
        return si(value, "A")
    if key == "cload":
        return si(value, "F") if value else "0 pF"
    if key == "planted":
        return f"{fmt(value * 1e3)} mV"
    if key == "temp":
        return f"{fmt(value)} C"
    if key == "vdd":
        return f"{fmt(value)} V"
    return fmt(value)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{fmt(low)} to {fmt(high)}"
    if low is not None:
        return f"at least {fmt(low)}"
    if high is not None:
        return f"at most {fmt(high)}"
    return "none"


def conditions_text(row, corners):
    names = row.get("corners") or list(corners)
    parts = [", ".join(names)]
    names_of_settings = {"iload": "load", "cload": "capacitance", "planted": "planted offset", "scenario": "case",
                         "temp": "temperature", "vdd": "rail"}
    for key, values in (row.get("at") or {}).items():
        values = values if isinstance(values, list) else [values]
        parts.append(f"{names_of_settings.get(key, key)} {', '.join(setting_text(key, value) for value in values)}")
    if row.get("samples"):
        parts.append(f"{row['samples']} mismatch samples")
    return "; ".join(parts)


def typical_text(summary):
    if summary["typical"] is None:
        return ""
    low, high = summary["typical"]
    return fmt(low) if fmt(low) == fmt(high) else f"{fmt(low)} to {fmt(high)}"


def status_text(row, summary):
    text = summary["status"]
    return f"{text} (stretch)" if row.get("stretch") else text


def characteristics_table(rows, summaries, sources):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status | Netlist |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row, conditions in rows:
        summary = summaries[row["name"]]
        lines.append(f"| {row.get('about', row['name'])} | {conditions} | {fmt(summary['least'])} | "
                     f"{typical_text(summary)} | {fmt(summary['greatest'])} | {row.get('unit', '')} | "
                     f"{limit_text(row)} | {status_text(row, summary)} | {sources[row['name']]} |")
    return "\n".join(lines)


def subckt_pins(path, name):
    text = read_text(path).replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{path} has no .subckt {name}")
    return match.group(1).split()


def module_ports(path, name):
    text = read_text(path)
    match = re.search(rf"\bmodule\s+{name}\s*\((.*?)\);", text, re.DOTALL)
    if not match:
        raise DatasheetError(f"{path} has no module {name}")
    ports = []
    for line in match.group(1).splitlines():
        port = re.match(r"^\s*(input|output)\s+logic\s*(\[[^\]]*\])?\s*(\w+)", line)
        if port:
            ports.append((port.group(3), port.group(1), port.group(2) or ""))
    return ports


def pin_table(root):
    pins = subckt_pins(root / "cells/zamreg.spice", "zamreg")
    unknown = [pin for pin in pins if pin not in PINS]
    stale = [pin for pin in PINS if pin not in pins]
    if unknown or stale:
        raise DatasheetError(f"pins of zamreg and the datasheet's table differ: {unknown + stale}")
    lines = ["| Pin | Type | Function |", "|---|---|---|"]
    lines += [f"| {pin} | {PINS[pin][0]} | {PINS[pin][1]} |" for pin in pins]
    ports = module_ports(root / "rtl/zamreg_cal.sv", "zamreg_cal")
    names = [port for port, _, _ in ports]
    if sorted(names) != sorted(LOGIC_PORTS):
        raise DatasheetError(f"ports of zamreg_cal and the datasheet's table differ: {names}")
    logic = ["| Port | Direction | Function |", "|---|---|---|"]
    logic += [f"| {port}{width} | {direction} | {LOGIC_PORTS[port]} |" for port, direction, width in ports]
    return "\n".join(lines), "\n".join(logic)


def operating_table(corners):
    def spread(key, parameter=False):
        values = [(corner["params"][key] if parameter else corner[key]) for corner in corners.values()]
        typical = corners["tt"]["params"][key] if parameter else corners["tt"][key]
        return fmt(min(values)), fmt(typical), fmt(max(values))

    if "tt" not in corners:
        raise DatasheetError("the configuration has no tt corner")
    rail, logic, temperature = spread("vdd"), spread("vddl", parameter=True), spread("temp")
    rows = [("Rail, VIN", *rail, "V", "ss_cold, tt and ff_hot corners"),
            ("Logic supply, VDDL", *logic, "V", "calibration logic and level shifters"),
            ("Temperature", *temperature, "C", ""),
            ("Load current", "0.05", "", "20", "mA", "the domain never draws less than 50 uA while enabled"),
            ("Load capacitance", "0", "", "100", "pF", "no capacitor is needed"),
            ("Reference, VREF", "", "0.4", "", "V", "from outside the regulator"),
            ("Clock, clk", "", "4", "", "MHz", "runs the calibration; may stop once ready is high")]
    lines = ["| Parameter | Min | Typ | Max | Unit | Note |", "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def reflow(text, width=110):
    """Paragraphs and list items filled to one width; headings, tables and images left as they are."""
    blocks = []
    for block in text.split("\n\n"):
        if block[:1] in "|!#<":
            blocks.append(block)
        elif block.startswith("- "):
            items = re.split(r"\n(?=- )", block)
            blocks.append("\n".join(textwrap.fill(" ".join(item.split()), width, subsequent_indent="  ",
                                                   break_long_words=False, break_on_hyphens=False)
                                     for item in items))
        else:
            blocks.append(textwrap.fill(" ".join(block.split()), width, break_long_words=False,
                                        break_on_hyphens=False))
    return "\n\n".join(blocks)


def caption_of(record, what):
    return (f"{what} From `{record['command']}` at {record['provenance']}, {record['date']}, "
            f"run folder {record['shown']}.")


def shown_folder(folder):
    """A run folder as its own checkout names it, or as it is when it lies in none."""
    folder = Path(folder).resolve()
    found = subprocess.run(["git", "-C", str(folder), "rev-parse", "--show-toplevel"], capture_output=True)
    if found.returncode != 0:
        return str(folder)
    root = Path(found.stdout.decode().strip()).resolve()
    inside = str(folder.relative_to(root))
    return inside if root == ROOT.resolve() else f"{inside} of the checkout {root}"


# --- sections: each reads its inputs and returns its text and the plots that it needs ------------------

def description_section(record):
    return f"""# zamreg

zamreg is a capacitor-less low-dropout regulator for the LO and divider domain of a 2.4 GHz radio SoC on
IHP SG13G2. It delivers 1.2 V within 1.5 % after trim at 50 uA to 20 mA, from a 1.5 to 1.8 V rail shared
with digital logic, from -40 to 105 C, and is stable from 0 to 100 pF of load with no external capacitor.
The loop has three stages with damping-factor-control compensation: a PMOS-input error amplifier, a
class-AB second stage and an hv PMOS pass device, with a damping stage from the rail and its capacitor (Cm2)
at the pass gate that damp the non-dominant pole pair (its large-signal current bounded by a push limit and a
return limit), a capacitor (Cp) across the pass device, and a Miller capacitor (Cm1) from the output to the
amplifier. The load must be 50 uA or more: at 10 uA and less into 100 pF the loop relaxed in a 5 us cycle after
the calibration's release (seen before the limits' devices were drawn in strings; not rerun since). A clamp
holds the pass gate from rising far past where the pass device turns off, at a replica of the pass device's
gate, from the calibration's release on; without it the output cycled after the release at slow transistors
with fast (bcs) rppd and MIM, -40 C and 1.5 V (doc/crossings.md), and rang in one ss_cold mismatch sample.
An rppd divider of one third feeds the output back. At enable, a small calibration logic on the SoC's 1.2 V
supply ties both amplifier inputs to the reference and trims the amplifier's offset by a
successive-approximation search on a 5-bit current DAC in the amplifier's load, about 1 mV a step over
+-16 mV, read by a clocked StrongARM comparator. Then it closes the loop and holds the code until enable
falls. Every analog device is an sg13_hv device, rppd or MIM capacitor, and only the logic uses lv devices.

All figures below come from one sign-off run, `{record['command']}`, at {record['provenance']}, on
{record['date']} (run folder {record['shown']}), except the curves whose captions name another run. Its
verdict was SIGNOFF {record['verdict']}. The core (amplifier, second stage, damping stage, Cm1 and Cm2) is
drawn, and every regulator bench simulates its Magic extraction (capacitance only) with the bias, pass
device, trim DAC, comparator and level shifters as schematics. The tables call that "extracted core"."""


def pins_section(root):
    pins, logic = pin_table(root)
    return f"""## Pins

The regulator, cells/zamreg.spice:

{pins}

The calibration logic, zamreg_cal (rtl/zamreg_cal.sv), runs on VDDL beside it:

{logic}"""


def conditions_section(corners):
    listed = ", ".join(f"{name} ({corner['process']} process, {fmt(corner['vdd'])} V, {fmt(corner['temp'])} C, "
                       f"VDDL {fmt(corner['params']['vddl'])} V)" for name, corner in corners.items())
    return f"""## Operating conditions

{operating_table(corners)}

The sign-off runs at these corners: {listed}."""


def characteristics_section(rows, corners, summaries, sources):
    limit_rows = [(row, conditions_text(row, corners)) for row in rows if row["file"] != CONFIG]
    own_rows = [(row, conditions_text(row, corners)) for row in rows if row["file"] == CONFIG]
    limits_file = limit_rows[0][0]["file"] if limit_rows else CONFIG
    return f"""## Electrical characteristics

One line for each row of the specification ({limits_file}). Min and Max are taken over every corner,
load and mismatch sample that the row runs. Typ is the tt value, or the range of the tt values where the row
has several (loads, samples). Status is met when every value keeps the limit, and a stretch row gates
nothing. Netlist says what was simulated: "extracted core" (the drawn core's extraction with schematics
around it), "schematic", "model" (the Verilog-A model), "RTL" or "flow". A row that has not run yet is
marked so and has no figures.

{characteristics_table(limit_rows, summaries, sources)}

### Design checks

The project's own rows ({CONFIG}), from the same run.

{characteristics_table(own_rows, summaries, sources)}"""


def startup_section(record, extra):
    source, runs = curve_runs(record, extra, "startup", "startup_wave.txt")
    waves, lines = [], []
    for folder in runs:
        corner, settings = settings_of(folder.name)
        log = folder / "run.log"
        wave = read_startup_wave(folder / "startup_wave.txt")
        figures = printed_figures(log)
        aok, ready = first_rise(wave["time"], wave["aok"]), first_rise(wave["time"], wave["ready"])
        if aok is None or ready is None:
            raise DatasheetError(f"{folder}/startup_wave.txt: aok or ready never rises")
        enable = figure(figures, "t_enable", log)
        label = f"{corner}, {setting_text('iload', settings['iload'])}"
        waves.append((label, folder.name, wave))
        lines.append(f"| {label} | {1e6 * (aok - enable):.2f} | {1e6 * (ready - aok):.2f} | "
                     f"{1e6 * (figure(figures, 't_ready', log) - enable):.2f} | "
                     f"{figure(figures, 't_settle_us', log):.2f} | {int(round(wave['code'][-1]))} |")
    shown = [(label, wave) for label, name, wave in waves if name == STARTUP_LOGIC_RUN]
    if not shown:
        raise DatasheetError(f"no start-up run {STARTUP_LOGIC_RUN} for the logic traces")
    logic_label, logic_wave = shown[0]
    search_clocks = SYNC_CLOCKS + AOK_CLOCKS + BITS * CLOCKS_PER_BIT
    caption = caption_of(source, "Start-up with calibration at each corner and load, extracted core, 100 pF. "
                                 f"The lower panels show the logic's signals and the trim code at {logic_label}.")
    text = f"""## Start-up and calibration

While EN_L is low the logic is in reset: cal and eq high, trim at mid-scale (10000), cmp_clk and ready low,
the bias off and the pass gate pulled to VIN. When en rises, a two-flop synchroniser releases the reset. The
bias starts and raises AOK_L, which the logic samples through its own two flops, and the search starts once
aok has been high for {AOK_CLOCKS} clocks. Each of the {BITS} bits, from bit 4 down, takes {CLOCKS_PER_BIT}
clocks: the trial with eq high (N1 tied to N1D) for one clock, two clocks with eq low for N1 to settle, and
one clock of comparator strobe, after which the bit is kept or cleared. Then cal falls, ready rises, the
loop closes, and the code holds until en falls. From the rise of aok that is {search_clocks} clocks,
{search_clocks / CLOCK_HZ * 1e6:.2f} us at 4 MHz, inside the plan's budget of 4 + 25 clocks (7.3 us). A
fall of aok at any time restarts the search from mid-scale.

AOK_L is high while the bias runs and the rail lies above the analog-ready threshold. The bias's rail monitor
compares the rail, divided by 18 equal rppd units (13 over 5), with VREF, so the threshold is 3.6 times VREF,
about 1.44 V on a rising rail and 30 to 40 mV lower on a falling one, at every process, passive corner and
temperature. The analog-ready rows of the design checks give it at the three corners, at 105 C, and over 200
mismatch samples at 105 C.

The start-up runs (rows startup and vout_during_calibration) measured the times below. AOK and READY are
read from the waveforms at half of VDDL, and the code is the one held at the end of the run.

| Corner, load | Enable to AOK (us) | AOK to READY (us) | Enable to READY (us) | Enable to within 1 % (us) | Code |
|---|---|---|---|---|---|
{chr(10).join(lines)}

![Start-up with calibration](datasheet_startup.png)

{caption}"""
    return text, [("datasheet_startup.png", plots.plot_startup, (waves, logic_wave, logic_label))]


def trim_section(record):
    points = {}
    for folder in sorted((record["folder"] / "spec/trim_edges").glob("*")):
        if not folder.is_dir():
            continue
        corner, settings = settings_of(folder.name)
        if "planted" not in settings:
            raise DatasheetError(f"{folder} names no planted offset")
        code = figure(printed_figures(folder / "run.log"), "code", folder / "run.log")
        points.setdefault(corner, []).append((1e3 * settings["planted"], code))
    if not points:
        raise DatasheetError(f"{record['folder']}/spec/trim_edges holds no runs")
    caption = caption_of(record, "Code found by the calibration against an offset planted at the pair's "
                                 "reference-side gate (trim_edges), extracted core, 1 mA, 100 pF. The dashed line "
                                 "is 1 mV a step about mid-scale.")
    text = f"""## Trim

The trim DAC steers five binary-weighted currents between N1 and N1D, about {fmt(TRIM_STEP_MV)} mV a step
at the input over +-16 mV, with mid-scale at 16 (10000). The search leaves a residue of 0 to 1 step, and a
half step moved once it ends centres that on zero, so zero offset falls between codes 15 and 16. A positive
offset at the pair's reference-side gate needs a lower code, and beyond the range the code stays at its end
(row trim_rails_beyond_range).

![Trim transfer](datasheet_trim.png)

{caption}"""
    return text, [("datasheet_trim.png", plots.plot_trim, (points, TRIM_STEP_MV))]


def psr_section(record, extra, rows):
    source, runs = curve_runs(record, extra, "psr", "psr_curve.txt")
    curves = []
    for folder in runs:
        corner, settings = settings_of(folder.name)
        label = f"{corner}, {setting_text('cload', settings['cload'])}"
        curves.append((label, read_psr_curve(folder / "psr_curve.txt")))
    limits = [(row["figure"].split(".")[1], row.get("min"), bool(row.get("stretch"))) for row in rows
              if row["figure"].startswith("psr.") and row["file"] != CONFIG]
    caption = caption_of(source, "Rejection from VIN to VOUT at 10 mA, each corner, 0 and 100 pF, extracted core. "
                                 "The markers are the limits at DC, at 100 kHz and, stretch, at 1 MHz.")
    text = f"""## Supply rejection

![Supply rejection](datasheet_psr.png)

{caption}"""
    return text, [("datasheet_psr.png", plots.plot_psr, (curves, limits))]


def loop_section(record):
    curves, lines = [], []
    for corner, load, capacitance in LOOP_POINTS:
        folder = run_folder(record["folder"], "loop", f"{corner} cload={fmt(capacitance)} iload={fmt(load)}")
        log = folder / "run.log"
        bode = read_bode(folder / "loop_bode.txt")
        figures = printed_figures(log)
        fb = unity_crossing(bode["frequency"], bode["fb_db"], bode["fb_deg"])
        pg = unity_crossing(bode["frequency"], bode["pg_db"], bode["pg_deg"], last=True)
        margins = figures.get("pm_deg", [])
        for crossing, name, index in ((fb, "ugf_fb_hz", 0), (pg, "ugf_pg_hz", 1)):
            printed = figure(figures, name, log)
            if crossing is None or abs(crossing[0] / printed - 1) > 0.02 or len(margins) != 2 \
                    or abs(crossing[1] - margins[index]) > 1.0:
                raise DatasheetError(f"{folder}/loop_bode.txt: its crossing {crossing} does not match the "
                                     f"bench's {name} = {printed} and pm_deg = {margins}")
        label = f"{corner}, {setting_text('iload', load)}, {setting_text('cload', capacitance)}"
        curves.append((label, bode, fb, pg))
        lines.append(f"| {label} | {si(fb[0], 'Hz')} | {fmt(fb[1])} | {si(pg[0], 'Hz')} | {fmt(pg[1])} | "
                     f"{fmt(figure(figures, 'pg_floor_deg', log))} |")
    caption = caption_of(record, "Loop gain magnitude and phase at both breaks, extracted core, at four of the "
                                 "twenty-seven loop points: the typical, the lightest load at ff_hot with 10 pF "
                                 "(the middle of the capacitance range) and with 100 pF, and the heaviest load "
                                 "without capacitance. The dots mark the crossings in the table.")
    text = f"""## Loop gain

The loop bench opens the loop twice by double injection: at the amplifier's FB gate, and at the pass
gate, which every loop passes (the outer loop through the divider and the Miller loop through Cm1). The
phase margin row takes both. The crossings below are read from the curves shown, the last falling crossing
at the pass gate as the bench reads it, and agree with the bench's own figures. The floor is the row
pass_gate_floor, the least distance of the pass-gate phase from -180 deg wherever its gain is above 1.

| Point | FB crossover | FB margin (deg) | PG crossover | PG margin (deg) | PG floor (deg) |
|---|---|---|---|---|---|
{chr(10).join(lines)}

![Loop gain](datasheet_loop.png)

{caption}"""
    return text, [("datasheet_loop.png", plots.plot_loop, (curves,))]


def model_section(record):
    step_folder = model_folder(record["folder"], "model")
    line_folder = model_folder(record["folder"], "model_line")
    step = read_lstep_compare(step_folder / "lstep_compare.csv") if step_folder else None
    fit = read_flat_json(step_folder / "fit.json") if step_folder else None
    line = read_flat_json(line_folder / "line_summary.json", ("vout_dev_mv", "record_ms")) if line_folder else None
    parts, jobs = ["## Load step and the Verilog-A model"], []
    if step is not None:
        parts.append("![Load step](datasheet_lstep.png)")
        parts.append(caption_of(record, "Load step from 1 to 10 mA with 1 us edges into 100 pF at tt: transistors "
                                        "(extracted core) and the fitted Verilog-A model, from lstep_compare.csv."))
        jobs.append(("datasheet_lstep.png", plots.plot_load_step, (step,)))
    else:
        parts.append("Load step of the transistors against the model: not yet run. The run holds no "
                     "spec/model/*/lstep_compare.csv, so there is no plot. The transistors' undershoot is the row "
                     "load_step above.")
        jobs.append(("datasheet_lstep.png", None, ()))
    if fit is not None:
        parts.append("Fitted parameters (fit.json):\n\n| Parameter | Value |\n|---|---|\n"
                     + "\n".join(f"| {name} | {fmt(value)} |" for name, value in fit.items()))
    else:
        parts.append("Fitted parameters: not yet run (no spec/model/*/fit.json).")
    if line is not None:
        parts.append(f"Line transient on the model: the output moves at most {fmt(line['vout_dev_mv'])} mV from "
                     f"1.2 V over a record of {fmt(line['record_ms'])} ms of logic switching noise on the rail.")
    else:
        parts.append("Line transient on the model: not yet run (no spec/model_line/*/line_summary.json).")
    return "\n\n".join(parts), jobs


def layout_section():
    return """## Layout

![Core layout](core_layout.png)

The drawn core (amplifier with its input mux and equaliser, second stage, damping stage, Cm1 with its cut
switch, Cm2), from the GDS that `make layout` writes (`make layout-plot`)."""


def open_section(record, rows, summaries):
    spec = record["report"]["checks"].get("spec", {})
    lines = [f"- {item['name']}: {item.get('pending', item['text'])}" for item in spec.get("items", [])
             if item["status"] != "pass"]
    lines += [f"- {row['name']} (stretch, gates nothing): missed, {fmt(summaries[row['name']]['least'])} to "
              f"{fmt(summaries[row['name']]['greatest'])} {row.get('unit', '')} against {limit_text(row)}"
              for row in rows if row.get("stretch") and summaries[row["name"]]["status"] == "missed"]
    lines += [f"- {note}" for note in spec.get("notes", []) if note.startswith("bench ")]
    if not lines:
        return "## Open items\n\nNone: the run met every row."
    return ("## Open items\n\nRows that the run did not meet or could not run, with the reasons on the pending "
            "list, and the run's notes on its own figures:\n\n" + "\n".join(lines))


# --- the document ------------------------------------------------------------------------------------

def build(run, doc, extra_folders=()):
    """Reads every input first, then writes the plots and datasheet.md; returns the paths written."""
    run = Path(run).resolve()
    doc = Path(doc)
    record = run_record(run)
    extra = [curves_record(folder) for folder in extra_folders]
    corners, rows = load_config(record["root"])
    values = read_values(run / "spec/values.csv")
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise DatasheetError(f"values.csv holds rows that the configuration lacks: {', '.join(unknown)}")
    summaries = {row["name"]: summarize(row, values.get(row["name"], [])) for row in rows}
    sources = {row["name"]: netlist_of(run, row, values.get(row["name"], [])) for row in rows}
    check_statuses(rows, summaries, record["report"])

    texts, jobs = [description_section(record), pins_section(record["root"]), conditions_section(corners),
                   characteristics_section(rows, corners, summaries, sources)], []
    for text, section_jobs in (startup_section(record, extra), trim_section(record), psr_section(record, extra, rows),
                               loop_section(record), model_section(record)):
        texts.append(text)
        jobs += section_jobs
    texts += [layout_section(), open_section(record, rows, summaries)]

    written = {}
    for name, plot, arguments in jobs:
        if plot is None:
            (doc / name).unlink(missing_ok=True)
        else:
            written[name] = plot(*arguments, doc / name)
    command = "make datasheet"
    if run != DEFAULT_RUN.resolve():
        command += f" RUN={run}"
    if extra_folders:
        command += " CURVES=" + " ".join(str(folder) for folder in extra_folders)
    header = f"<!-- Generated by `{command}` (tools/datasheet.py); edit the generator, not this file. -->"
    (doc / "datasheet.md").write_text(header + "\n" + reflow("\n\n".join(texts)) + "\n")
    written["datasheet.md"] = doc / "datasheet.md"
    return written


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(DEFAULT_RUN), help="sign-off run folder")
    parser.add_argument("--curves", action="append", default=[],
                        help="a make datasheet-curves folder, for curves that the run did not write")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder for datasheet.md and its plots")
    arguments = parser.parse_args()
    try:
        written = build(arguments.run, arguments.doc, arguments.curves)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written.values():
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
