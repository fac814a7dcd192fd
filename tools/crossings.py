#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings, and the trim drift, and writes doc/crossings.md."""

import argparse
import csv
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "mk/crossings.toml"
LOCKED = "signoff/zamreg.limits.toml"
DOC = ROOT / "doc/crossings.md"
CROSSING_RUNS = ROOT / "build/crossings"
DRIFT_RUNS = ROOT / "build/drift"

# crossing corners of mk/crossings.toml, with what each one crosses
CROSSINGS = {
    "ss_cold_1v8": "slow MOS when cold at the highest rail",
    "ff_hot_1v5": "fast MOS when hot at the lowest rail",
    "ff_cold_1v8": "fast MOS when cold at the highest rail, with fast (bcs) rppd and MIM",
    "ss_cold_bcs": "slow MOS against fast (bcs) rppd and MIM, at the rail and temperature of ss_cold",
    "ff_hot_wcs": "fast MOS against slow (wcs) rppd and MIM, at the rail and temperature of ff_hot",
}

# block, bench, --at settings, the points it runs; longest first, so that two workers end together
BENCHES = [
    ("loop", "loop", [], "its nine load points"),
    ("amplifier and regulation", "regulate", [], "10 mA"),
    ("start-up", "startup", ["iload=5e-05"], "50 uA only, the slower of its two loads"),
    ("trim", "trim_edges", ["planted=-0.0155"], "-15.5 mV planted only, the widest offset inside the range"),
    ("load step", "lstep", [], "one run"),
    ("bias", "biasup", [], "one run"),
    ("comparator", "cmp_decide", [], "one run"),
    ("bias", "bias_loop", [], "one run"),
    ("level shifter", "ls_switch", [], "one run"),
]

# Benches that must run on the schematics, as signoff's --schematic does: none now. The benches that plant
# an offset hold the pair's reference-side gate by its net name, which the extracted core keeps.
SCHEMATIC_ONLY = set()

DRIFT_COLD = -40
DRIFT_HOT = 105
DRIFT_PLANTED = 0.008

# what the runs read: a change here after the commit is named in the document
SOURCES = ["cells", "benches", "rtl", "signoff", "mk/crossings.toml", "tools/crossings.py"]

BEGIN = "<!-- begin generated: {} -->"
END = "<!-- end generated: {} -->"


class ReportError(Exception):
    pass


# --- configuration ---------------------------------------------------------------------------------

def load_config(path, root=ROOT):
    """Corners and rows of a configuration and everything it includes, each with the file it came from."""
    path = Path(path)
    data = tomllib.loads((root / path).read_text())
    corners, rows = {}, {}
    if "include" in data:
        included_corners, included_rows = load_config(data["include"], root)
        corners.update(included_corners)
        rows.update(included_rows)
    for corner in data.get("corner", []):
        corners[corner["name"]] = dict(corner, file=str(path))
    for row in data.get("spec", []):
        rows[row["name"]] = dict(row, file=str(path))
    return corners, rows


def rows_of_bench(rows, bench):
    return [name for name, row in rows.items() if row["figure"].split(".")[0] == bench]


# --- signoff's outputs -----------------------------------------------------------------------------

def read_values(path):
    """values.csv as {row: [(where, value, unit)]}, values as floats."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ReportError(f"{path} has no row, where, value and unit columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}: {record['row']} has no number: {record['value']!r}")
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return values


def read_table(path, rows):
    """table.md as {row name: its cells}, the row found by its 'about' text."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    by_about = {row.get("about"): name for name, row in rows.items()}
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise ReportError(f"{path} has no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    needed = {"Row", "Limit", "Worst", "Where", "Status"}
    if not needed <= set(header):
        raise ReportError(f"{path}: header {header} lacks {sorted(needed - set(header))}")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise ReportError(f"{path}: a line has {len(cells)} cells, not {len(header)}: {line}")
        entry = dict(zip(header, cells))
        if entry["Row"] not in by_about:
            raise ReportError(f"{path}: no row of the configuration is about {entry['Row']!r}")
        table[by_about[entry["Row"]]] = entry
    return table


def outside_points(row, at):
    """The --at settings that set a parameter of the row's own points to a value it does not list."""
    outside = []
    for setting in at:
        name, value = setting.split("=", 1)
        own = row.get("at", {}).get(name)
        if own is None:
            continue
        own = own if isinstance(own, list) else [own]
        if not any(abs(float(value) - float(point)) <= 1e-9 * max(1.0, abs(float(point))) for point in own):
            outside.append(setting)
    return outside


def measured(status):
    return bool(status) and not status.startswith("not measured")


def number(value):
    return f"{value:.4g}"


def integer_code(value):
    code = round(value)
    if abs(value - code) > 1e-6 or not 0 <= code <= 31:
        raise ReportError(f"trim code {value} is not a code of 0 to 31")
    return code


# --- runs ------------------------------------------------------------------------------------------

def sim_command(bench, corner, at, out):
    out = Path(out)
    if out.is_absolute():
        out = out.relative_to(ROOT)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    if bench in SCHEMATIC_ONLY:
        command.append("--schematic")
    for setting in at:
        command += ["--at", setting]
    return command


def run_all(jobs, workers):
    """Each job is (command, out folder); the log goes beside the folder, which signoff empties."""
    def one(job):
        command, out = job
        out = ROOT / out
        out.parent.mkdir(parents=True, exist_ok=True)
        start = time.monotonic()
        with open(f"{out}.log", "w") as log:
            done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        seconds = time.monotonic() - start
        Path(f"{out}.run").write_text(f"{' '.join(command)}\n{done.returncode}\n{seconds:.0f}\n")
        print(f"{out.relative_to(ROOT)}: exit {done.returncode}, {seconds:.0f} s", flush=True)
        return done.returncode

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


def keep_checkout(runs):
    runs.mkdir(parents=True, exist_ok=True)
    (runs / "checkout").write_text(checkout() + "\n")


def read_checkout(runs):
    try:
        return (runs / "checkout").read_text().strip()
    except OSError:
        return "an unknown commit"


def keep_wall(runs, start, workers):
    """The wall time since start, kept beside the runs for the report."""
    runs.mkdir(parents=True, exist_ok=True)
    (runs / "wall").write_text(f"{time.monotonic() - start:.0f}\n{workers}\n")


def read_wall(runs):
    try:
        seconds, workers = (runs / "wall").read_text().split()
        return f"{float(seconds) / 60:.1f} minutes of wall time with {workers} at once"
    except (OSError, ValueError):
        return "an unknown wall time"


def netlists(out):
    """Which blocks a run took from a layout, from the netlists that signoff wrote for it."""
    folder = Path(out) / "netlists"
    if not folder.is_dir():
        return "configured netlists"
    extracted = sorted(path.name.removesuffix(".spice") for path in folder.glob("*.spice")
                       if not path.name.endswith(".schematic.spice"))
    return f"{', '.join(extracted)} extracted" if extracted else "schematics"


def read_run(out):
    """Command, exit code and seconds of a run that run_all made."""
    record = Path(f"{out}.run")
    if not record.is_file():
        raise ReportError(f"{record} is missing: the run was not made")
    lines = record.read_text().splitlines()
    if len(lines) != 3:
        raise ReportError(f"{record} is garbled")
    return lines[0], int(lines[1]), float(lines[2])


# --- document --------------------------------------------------------------------------------------

def replace_part(text, part, body):
    """Put body between the part's markers, or append the part where it has none yet."""
    begin, end = BEGIN.format(part), END.format(part)
    block = f"{begin}\n{body.rstrip()}\n{end}"
    if begin not in text and end not in text:
        return text.rstrip() + "\n\n" + block + "\n"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ReportError(f"the markers of part {part} are not one begin before one end")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + block + tail


def write_part(part, body, doc=DOC):
    text = doc.read_text() if doc.is_file() else "# Crossings and trim drift\n"
    doc.write_text(replace_part(text, part, body))


def checkout():
    """HEAD and whether the circuit's files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (git did not answer)"
    paths = sorted(line[3:] for line in changed)
    return f"commit {head}" + (f" with these files changed or new: {', '.join(paths)}" if paths else "")


def row_line(name, row, entry, values, locked, outside=()):
    kept = "locked" if row["file"] == locked else row["file"]
    if entry is None:
        return f"| {name} | {kept} | | | no result |", False
    status = entry["Status"]
    if outside:
        status += f"; run at {', '.join(outside)}, which is not one of the row's own points, so it is not counted"
    figures = values.get(name, [])
    if len(figures) == 1:
        shown = f"{number(figures[0][1])} {figures[0][2]}".strip()
    elif figures:
        low = min(value for _, value, _ in figures)
        high = max(value for _, value, _ in figures)
        shown = f"{number(low)} to {number(high)} {figures[0][2]} ({len(figures)} values; worst at {entry['Where']})"
    else:
        shown = ""
    return f"| {name} | {kept} | {entry['Limit']} | {shown.strip()} | {status} |", measured(entry["Status"])


def points(name, values, corner):
    """Every figure of a row with more than one, grouped by where it was taken."""
    figures = values.get(name, [])
    if len(figures) < 2:
        return []
    grouped = {}
    for where, value, _ in figures:
        grouped.setdefault(where.removeprefix(corner).strip() or corner, []).append(number(value))
    listed = "; ".join(f"{where}: {' and '.join(shown)}" for where, shown in grouped.items())
    return [f"- {name} ({figures[0][2]}): {listed}"]


def crossings_report(root=ROOT, runs=CROSSING_RUNS):
    corners, rows = load_config(CONFIG, root)
    lines = [
        "This part was written by tools/crossings.py from the runs of `make crossings` at "
        f"{read_checkout(runs)}; a re-run rewrites it.",
        "",
        "| Crossing | Process | Temperature | Rail | rppd, MIM | Logic supply | Crosses |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, about in CROSSINGS.items():
        corner = corners.get(name)
        if corner is None:
            raise ReportError(f"corner {name} is not in {CONFIG}")
        lines.append(f"| {name} | {corner['process']} | {corner['temp']} C | {corner['vdd']} V | "
                     f"{corner['res']}, {corner['cap']} | {corner.get('params', {}).get('vddl', '')} V | {about} |")
    lines += ["", "| Block | Bench | Points |", "|---|---|---|"]
    for block, bench, _, about in BENCHES:
        lines.append(f"| {block} | {bench} | {about} |")

    failures, missed, total_seconds = [], [], 0.0
    for corner in CROSSINGS:
        lines += ["", f"### {corner}", "",
                  "| Row | Kept in | Limit | Figure | Status |", "|---|---|---|---|---|"]
        details, commands = [], []
        for _, bench, at, _ in BENCHES:
            out = runs / corner / bench
            try:
                command, code, seconds = read_run(out)
                total_seconds += seconds
                commands.append(f"- `{command}` (exit {code}, {seconds:.0f} s, {netlists(out)})")
                table = read_table(out / "spec/table.md", rows)
                values = read_values(out / "spec/values.csv")
            except ReportError as error:
                failures.append(f"{corner} {bench}: {error}")
                table, values = {}, {}
            for name in rows_of_bench(rows, bench):
                outside = outside_points(rows[name], at)
                text, ok = row_line(name, rows[name], table.get(name), values, LOCKED, outside)
                lines.append(text)
                if not ok:
                    failures.append(f"{corner} {name}: {table.get(name, {}).get('Status', 'no result')}")
                elif table[name]["Status"].startswith("missed") and not outside:
                    missed.append(f"{corner} {name}")
                details += points(name, values, corner)
        if details:
            lines += ["", "Figures of the rows with more than one:", ""] + details
        lines += ["", "Commands:", ""] + commands

    lines += ["", "### Summary", "",
              f"{len(CROSSINGS) * len(BENCHES)} runs, {total_seconds / 60:.1f} minutes summed over the runs and "
              f"{read_wall(runs)}."]
    lines.append("Rows missed: " + ("; ".join(missed) if missed else "none") + ".")
    lines.append("Rows without a figure (the run failed or was not made): "
                 + ("; ".join(failures) if failures else "none") + ".")
    return "\n".join(lines), failures


def drift_steps():
    """(label, bench, temperature of the run, temperature of the calibration, run whose code it holds),
    in the order that they can run."""
    return [
        ("trim_cold", "drift_trim", DRIFT_COLD, DRIFT_COLD, None),
        ("trim_hot", "drift_trim", DRIFT_HOT, DRIFT_HOT, None),
        ("hold_hot", "drift_hold", DRIFT_HOT, DRIFT_COLD, "trim_cold"),
        ("hold_cold", "drift_hold", DRIFT_COLD, DRIFT_HOT, "trim_hot"),
    ]


def drift_command(bench, temperature, planted, code, out):
    at = [f"temp={temperature}", f"planted={planted}"]
    if code is not None:
        at.append(f"code={code}")
    return sim_command(bench, "tt", at, out)


def figure(values, row):
    figures = values.get(row, [])
    if len(figures) != 1:
        raise ReportError(f"{row} has {len(figures)} figures, not one")
    return figures[0][1]


def drift_report(planted=DRIFT_PLANTED, root=ROOT, runs=DRIFT_RUNS):
    corners, rows = load_config(CONFIG, root)
    lines = [
        "This part was written by tools/crossings.py from the runs of `make drift` at "
        f"{read_checkout(runs)}; a re-run rewrites it.",
        "",
        f"Typical process at {corners['tt']['vdd']} V, {number(1000 * planted)} mV planted on the input pair's feedback-side "
        "device, 1 mA into 100 pF. FB - VREF is the input-referred offset in regulation.",
        "",
        "| Calibrated at | Code | Run at | VOUT (V) | FB - VREF (mV) | FB - VREF at mid-scale (mV) | Output row | Offset row |",
        "|---|---|---|---|---|---|---|---|",
    ]
    failures, commands = [], []
    results = {}
    for label, bench, temperature, _, source in drift_steps():
        out = runs / label
        try:
            command, code, seconds = read_run(out)
            commands.append(f"- `{command}` (exit {code}, {seconds:.0f} s, {netlists(out)})")
            table = read_table(out / "spec/table.md", rows)
            values = read_values(out / "spec/values.csv")
            prefix = "drift_trim" if bench == "drift_trim" else "drift_hold"
            result = {
                "code": integer_code(figure(values, "drift_trim_code")) if bench == "drift_trim" else None,
                "vout": figure(values, f"{prefix}_vout"),
                "offset": figure(values, f"{prefix}_offset_signed"),
                "mid": figure(values, "drift_hold_untrimmed") if bench == "drift_hold" else None,
                "vout_status": table[f"{prefix}_vout"]["Status"],
                "offset_status": table[f"{prefix}_offset"]["Status"],
            }
            if bench == "drift_hold":
                held = integer_code(figure(values, "drift_hold_code"))
                wanted = results.get(source, {}).get("code")
                if held != wanted:
                    raise ReportError(f"the DAC held code {held}, not the {wanted} calibrated by {source}")
        except (ReportError, KeyError) as error:
            failures.append(f"{label}: {error}")
            continue
        results[label] = result
        if not (measured(result["vout_status"]) and measured(result["offset_status"])):
            failures.append(f"{label}: not measured")
    for label, bench, temperature, calibrated_at, source in drift_steps():
        if label not in results:
            continue
        result = results[label]
        calibrated = results.get(source) if source else result
        code = calibrated["code"] if calibrated else ""
        mid = number(result["mid"]) if result["mid"] is not None else ""
        run_at = f"{temperature} C" + (", code held" if source else "")
        lines.append(f"| {calibrated_at} C | {code} | {run_at} | {number(result['vout'])} | "
                     f"{number(result['offset'])} | {mid} | {result['vout_status']} | {result['offset_status']} |")
    lines += ["", "Commands, in the order they ran (the two calibrations together, then the two holds):", ""]
    lines += commands
    lines += ["", f"The four runs took {read_wall(runs)}.",
              "Runs without a figure: " + ("; ".join(failures) if failures else "none") + "."]
    return "\n".join(lines), failures


# --- targets ---------------------------------------------------------------------------------------

def crossings(workers, report_only):
    if not report_only:
        jobs = []
        for _, bench, at, _ in BENCHES:
            for corner in CROSSINGS:
                out = CROSSING_RUNS / corner / bench
                jobs.append((sim_command(bench, corner, at, out), out))
        keep_checkout(CROSSING_RUNS)
        start = time.monotonic()
        run_all(jobs, workers)
        keep_wall(CROSSING_RUNS, start, workers)
    body, failures = crossings_report()
    write_part("crossings", body)
    return failures


def drift(workers, report_only, planted):
    steps = drift_steps()
    if not report_only:
        keep_checkout(DRIFT_RUNS)
        start = time.monotonic()
        trims = [(drift_command(bench, temperature, planted, None, DRIFT_RUNS / label), DRIFT_RUNS / label)
                 for label, bench, temperature, _, source in steps if source is None]
        run_all(trims, workers)
        holds = []
        for label, bench, temperature, _, source in steps:
            if source is None:
                continue
            out = DRIFT_RUNS / label
            try:
                code = integer_code(figure(read_values(DRIFT_RUNS / source / "spec/values.csv"), "drift_trim_code"))
            except ReportError as error:
                print(f"{label} not run: {error}", file=sys.stderr)
                Path(f"{out}.run").unlink(missing_ok=True)
                continue
            holds.append((drift_command(bench, temperature, planted, code, out), out))
        run_all(holds, workers)
        keep_wall(DRIFT_RUNS, start, workers)
    body, failures = drift_report(planted)
    write_part("drift", body)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", choices=["crossings", "drift"])
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--report-only", action="store_true", help="rewrite the document from the last runs")
    parser.add_argument("--planted", type=float, default=DRIFT_PLANTED, help="drift: pair offset in V")
    args = parser.parse_args(argv)
    if args.target == "crossings":
        failures = crossings(args.jobs, args.report_only)
    else:
        failures = drift(args.jobs, args.report_only, args.planted)
    for failure in failures:
        print(f"no figure: {failure}", file=sys.stderr)
    print(f"{DOC.relative_to(ROOT)} written")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
