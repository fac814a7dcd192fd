#!/usr/bin/env python3
"""Reads a logic bench's figure from the simulator's log and prints it for signoff.

    python3 tools/logic_log.py failures build/.../cal_bench.log     ->  failures = N

The benches end with one line "NAME = N" and print each item that N counts on a line of its own, starting
"FAIL:" for failures and "UNKNOWN:" for unknown_outputs. The figure is printed only when that line is there
exactly once, N is a whole number, the item lines number N, and the simulator reported no error; otherwise
the reason goes to stderr, nothing to stdout, and the exit status is 1.
"""

import re
import sys
from pathlib import Path

# figure: the prefix of the lines that it counts
FIGURES = {"failures": "FAIL:", "unknown_outputs": "UNKNOWN:"}

# Icarus: VVP ERROR (runtime), ERROR: ($error, exit status 0), FATAL: ($fatal), internal errors
SIMULATOR_ERROR = re.compile(r"^\s*(VVP ERROR|ERROR:|FATAL:|internal error|Segmentation fault|vvp: )", re.IGNORECASE)


class LogError(Exception):
    pass


def read_figure(text, figure):
    """The figure's value in a bench's log, or LogError saying why it can't be trusted."""
    if figure not in FIGURES:
        raise LogError(f"unknown figure {figure!r}; known: {', '.join(sorted(FIGURES))}")
    lines = text.splitlines()
    errors = [line.strip() for line in lines if SIMULATOR_ERROR.match(line)]
    if errors:
        raise LogError(f"the simulator reported an error: {errors[0][:200]}")
    summary = [line for line in lines if re.match(rf"\s*{figure}\s*=", line)]
    if not summary:
        raise LogError(f"no '{figure} = N' line: the bench did not finish")
    if len(summary) > 1:
        raise LogError(f"{len(summary)} '{figure} = N' lines, expected one")
    match = re.fullmatch(rf"\s*{figure}\s*=\s*(\d+)\s*", summary[0])
    if not match:
        raise LogError(f"garbled summary line: {summary[0].strip()[:200]!r}")
    value = int(match[1])
    items = sum(1 for line in lines if line.lstrip().startswith(FIGURES[figure]))
    if items != value:
        raise LogError(f"{figure} = {value} but {items} '{FIGURES[figure]}' lines")
    return value


def main(argv):
    if len(argv) != 3:
        print(f"usage: {argv[0]} {'|'.join(sorted(FIGURES))} LOG", file=sys.stderr)
        return 2
    figure, path = argv[1], Path(argv[2])
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        print(f"logic_log: can't read {path}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        value = read_figure(text, figure)
    except LogError as error:
        print(f"logic_log: {path}: {error}", file=sys.stderr)
        return 1
    print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
