import os
import re
import sys

import numpy as np


def fail(tool, message):
    sys.exit(f"{tool}: {message}")


def read_lines(path, tool):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        fail(tool, f"cannot read {path}: {error.strerror}")
    if not lines:
        fail(tool, f"{path} is empty")
    return lines


def parse_rows(lines, width, path, tool, what="samples"):
    # The header is line 1, so the first data line is line 2.
    rows = []
    for number, fields in enumerate(lines, start=2):
        if len(fields) != width:
            fail(tool, f"{path} line {number}: {len(fields)} fields, expected {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            fail(tool, f"{path} line {number}: not a number")
        if not np.all(np.isfinite(row)):
            fail(tool, f"{path} line {number}: value not finite")
        rows.append(row)
    if len(rows) < 2:
        fail(tool, f"{path}: fewer than two {what}")
    return np.array(rows)


def uniform_step(time, path, tool):
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0 or np.max(abs(np.diff(time) - step)) > 0.01 * step:
        fail(tool, f"{path}: time step is not uniform (linearize the transient before wrdata)")
    return step


def labelled_files(items, tool):
    # A relative FILE is taken in the run folder that signoff gives the post script.
    files = {}
    for item in items:
        label, separator, path = item.partition("=")
        if not separator or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", label) or not path:
            fail(tool, f"argument {item!r} is not LABEL=FILE")
        if label in files:
            fail(tool, f"label {label} given twice")
        files[label] = os.path.join(os.environ.get("SIGNOFF_DIR", ""), path)
    return files
