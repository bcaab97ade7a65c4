#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

import wrdata

COLUMNS = ("time", "resp")
MINIMUM_SAMPLES = 5
SMALLEST_STEP = 1e-9  # V
OVERSHOOT_FLOOR = 0.1  # %
SETTLE_FRACTION = 0.2  # default window, the last fifth of the record


def fail(message):
    sys.exit(f"step: {message}")


def read_record(path):
    lines = wrdata.read_lines(path, "step")

    # HEADER
    header = lines[0]
    if tuple(header) != COLUMNS:
        fail(f"{path}: header must be {' '.join(COLUMNS)}, found {' '.join(header)}")

    time, response = wrdata.parse_rows(lines[1:], len(COLUMNS), path, "step").T
    return time, response, wrdata.uniform_step(time, path, "step")


def equivalent_margin(overshoot_pct):
    # An overdamped loop shows no overshoot at all, so overshoot under 0.1 % is taken as
    # 0.1 % and the margin printed there is a lower bound.
    ratio = max(overshoot_pct, OVERSHOOT_FLOOR) / 100
    zeta = -math.log(ratio) / math.sqrt(math.pi ** 2 + math.log(ratio) ** 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def measure(label, path, step_at, settle):
    time, response, step = read_record(path)

    # ngspice prints the linearized time points rounded, so a sample within 1 % of a step
    # of --step-at is left out of both sides and one that close to a settle edge is kept.
    tolerance = 0.01 * step

    # INITIAL LEVEL
    before = time < step_at - tolerance
    if np.count_nonzero(before) < MINIMUM_SAMPLES:
        fail(f"{label}: {np.count_nonzero(before)} samples before the step at {step_at:g} s, "
             f"at least {MINIMUM_SAMPLES} needed")
    initial = np.mean(response[before])

    # FINAL LEVEL
    if settle is None:
        settle = (time[-1] - SETTLE_FRACTION * (time[-1] - time[0]), time[-1])
    start, stop = settle
    if start < time[0] - tolerance or stop > time[-1] + tolerance:
        fail(f"{label}: settle window {start:g} to {stop:g} s is outside the record "
             f"({time[0]:g} to {time[-1]:g} s)")
    if start <= step_at:
        fail(f"{label}: settle window starts at {start:g} s, not after the step at {step_at:g} s")
    inside = (time >= start - tolerance) & (time <= stop + tolerance)
    if np.count_nonzero(inside) < MINIMUM_SAMPLES:
        fail(f"{label}: {np.count_nonzero(inside)} samples in the settle window {start:g} to {stop:g} s, "
             f"at least {MINIMUM_SAMPLES} needed")
    final = np.mean(response[inside])

    # OVERSHOOT
    size = final - initial
    if not np.isfinite(size) or abs(size) < SMALLEST_STEP:
        fail(f"{label}: step of {size:g} V between the initial and final levels is too small to measure")
    after = time > step_at + tolerance
    peak = np.max((response[after] - initial) / size)
    overshoot_pct = max(100 * peak - 100, 0.0)
    if overshoot_pct >= 100:
        fail(f"{label}: overshoot of {overshoot_pct:.4g} % matches no stable second-order loop")
    return overshoot_pct, equivalent_margin(overshoot_pct)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Step overshoot and its equivalent phase margin.")
    parser.add_argument("records", nargs="+", metavar="LABEL=FILE",
                        help="step record of one loop mode; a relative FILE is taken in $SIGNOFF_DIR")
    parser.add_argument("--step-at", type=float, default=100e-9, metavar="SECONDS",
                        help="time at which the step is applied")
    parser.add_argument("--settle-from", type=float, metavar="SECONDS",
                        help="start of the window that gives the final level (default: last fifth of the record)")
    parser.add_argument("--settle-to", type=float, metavar="SECONDS", help="end of that window")
    args = parser.parse_args(argv)

    # ARGUMENTS
    if not math.isfinite(args.step_at):
        fail("--step-at must be finite")
    settle = None
    if (args.settle_from is None) != (args.settle_to is None):
        fail("--settle-from and --settle-to must be given together")
    if args.settle_from is not None:
        settle = (args.settle_from, args.settle_to)
        if not all(math.isfinite(value) for value in settle) or not settle[0] < settle[1]:
            fail("--settle-from must be finite and before --settle-to")
    records = wrdata.labelled_files(args.records, "step")

    # FIGURES
    results = {label: measure(label, path, args.step_at, settle) for label, path in records.items()}
    for label, (overshoot_pct, margin) in results.items():
        print(f"overshoot_{label}_pct = {overshoot_pct:.6g}")
        print(f"pm_step_{label}_deg = {margin:.6g}")


if __name__ == "__main__":
    main()
